import math
import re

import pytest

import benchdeck
from conftest import CASES, PDK_ROOT, ROOT

RING = ROOT / "benches" / "ring.sp"
CROSSOVER = ROOT / "benches" / "crossover.sp"
SKEW = ROOT / "benches" / "crossing_skew.sp"
SPEED = CASES / "speed"
BUFFER = (ROOT / "cdl" / "mcml_buf_1.cdl").read_text()
KIT_CELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
TYPICAL = "typ_1p20V_25C"
STAGES = 5
ARCS = ["a_y_rise_ps", "a_y_fall_ps", "a_yn_rise_ps", "a_yn_fall_ps",
        "an_y_rise_ps", "an_y_fall_ps", "an_yn_rise_ps", "an_yn_fall_ps"]


def kit_inverter():
    found = re.search(r"^\.subckt sg13g2_inv_1 .*?^\.ends", KIT_CELLS.read_text(), re.M | re.S | re.I)
    assert found, f"no sg13g2_inv_1 in {KIT_CELLS}"
    return found[0] + "\n"


def cases(*names):
    return "".join((SPEED / name).read_text() + "\n" for name in names)


def one(values, name):
    assert name in values, f"no {name} in {sorted(values)}"
    assert len(values[name]) == 1, f"{name} printed {len(values[name])} times: {values[name]}"
    return values[name][0]


# Stages that switch at their input crossing and settle as one RC: the output
# starts each edge from where the last half period left it, so the stage delay
# t solves t = tau * ln(2 / (1 + exp(-STAGES * t / tau))).
def ideal_ring_period(tau):
    ratio = math.log(2)
    for _ in range(100):
        ratio = math.log(2) - math.log(1 + math.exp(-STAGES * ratio))
    return 2 * STAGES * ratio * tau


# ring measurement

def test_ring_of_ideal_stages_gives_the_known_periods(tmp_path):
    values = benchdeck.run(RING, cases("ring_stage.cdl", "inv_stage.cdl"), tmp_path, TYPICAL)
    period = one(values, "period_ps")
    inverter = one(values, "inv_period_ps")
    assert period == pytest.approx(ideal_ring_period(300), rel=0.02)
    assert inverter == pytest.approx(ideal_ring_period(100), rel=0.02)
    assert one(values, "stage_ps") == pytest.approx(period / (2 * STAGES), rel=1e-6)
    assert one(values, "inv_stage_ps") == pytest.approx(inverter / (2 * STAGES), rel=1e-6)


# A 5-stage ring needs a gain of 1 / cos(36 deg) = 1.24 per stage to oscillate.
def test_ring_with_gain_just_below_oscillation_gives_no_period(tmp_path):
    try:
        values = benchdeck.run(RING, cases("ring_stage_weak.cdl", "inv_stage.cdl"), tmp_path, TYPICAL)
    except benchdeck.BenchError:
        return
    assert "period_ps" not in values, f"a ring with a gain of 1.1 gave {values['period_ps']}"


def test_ring_with_gain_just_above_oscillation_gives_its_period(tmp_path):
    values = benchdeck.run(RING, cases("ring_stage_marginal.cdl", "inv_stage.cdl"), tmp_path, TYPICAL)
    small_signal = 2 * math.pi * 300 / math.tan(math.pi / STAGES)
    assert one(values, "period_ps") == pytest.approx(small_signal, rel=0.05)


def test_ring_without_the_inverter_fails(tmp_path):
    with pytest.raises(benchdeck.BenchError):
        benchdeck.run(RING, cases("ring_stage.cdl"), tmp_path, TYPICAL)


# ring against 2 N 0.69 R C, on the schematic

@pytest.fixture(scope="module")
def ring_and_hand(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_hand")
    ring = benchdeck.run(RING, BUFFER + kit_inverter(), folder / "ring", TYPICAL)
    hand = benchdeck.run(SPEED / "ring_hand.sp", BUFFER, folder / "hand", TYPICAL)
    return one(ring, "period_ps"), {name: one(hand, name) for name in
                                    ("r_ohm", "av", "cjd_ff", "cgd_ff", "cgs_ff", "cgb_ff", "dv", "is_ua")}


def ring_against_estimate(period, hand, miller):
    """The ring period over 2 N 0.69 R C, C_gd of the next stage counted 'miller' times."""
    own = hand["cjd_ff"] + hand["cgd_ff"] * (1 + 1 / hand["av"])
    next_gate = hand["cgs_ff"] + hand["cgb_ff"] + hand["cgd_ff"] * miller
    capacitance = own + next_gate
    estimate = 2 * STAGES * 0.69 * hand["r_ohm"] * capacitance * 1e-3
    return period / estimate, (
        f"ring {period:.1f} ps against 2*{STAGES}*0.69*R*C = {estimate:.1f} ps; "
        f"R = {hand['r_ohm']:.0f} ohm (dV {hand['dv']:.4f} V / I_S {hand['is_ua']:.2f} uA), "
        f"A_v = {hand['av']:.3f}, C = {capacitance:.2f} fF: C_jd {hand['cjd_ff']:.2f} + "
        f"C_gd {hand['cgd_ff']:.2f}*(1 + 1/A_v) own, C_gs {hand['cgs_ff']:.2f} + C_gb {hand['cgb_ff']:.2f} "
        f"+ C_gd*{miller:.2f} next")


# The plan's hand check counts the next stage's C_gd as C_gd*(1 + A_v). At the
# sized buffer's gain of 3.26 and its wide pair that puts the estimate 1.76
# times over the ring, so the case is a listed miss.
@pytest.mark.xfail(strict=True, reason="C_gd*(1 + A_v) counts the small-signal gain over a full swing: "
                   "the estimate is 1.76 times the ring at the sized buffer")
def test_ring_period_against_rc_estimate(ring_and_hand):
    period, hand = ring_and_hand
    ratio, text = ring_against_estimate(period, hand, 1 + hand["av"])
    assert 1 / 1.5 <= ratio <= 1.5, text


# Over a full edge the next stage's drain moves by the swing as its gate
# does, so its C_gd takes twice the swing's charge.
def test_ring_period_against_rc_estimate_at_full_swing(ring_and_hand):
    period, hand = ring_and_hand
    ratio, text = ring_against_estimate(period, hand, 2.0)
    assert 1 / 1.5 <= ratio <= 1.5, text


# crossover against I_S V_DD / (C V_DD^2), on the schematic

def test_crossover_against_switched_capacitance(tmp_path):
    bench = benchdeck.run(CROSSOVER, BUFFER + kit_inverter(), tmp_path / "bench", TYPICAL)
    hand = benchdeck.run(SPEED / "crossover_hand.sp", BUFFER + kit_inverter(), tmp_path / "hand", TYPICAL)
    assert len(bench.get("crossover_ghz", [])) == 2, f"crossover_ghz: {bench.get('crossover_ghz')}"
    slow, fast = bench["crossover_ghz"]
    assert slow == pytest.approx(fast, rel=0.01), f"0.5 GHz gives {slow:.3f} GHz, 2 GHz gives {fast:.3f} GHz"

    supply = one(hand, "supply")
    current = one(hand, "buf_supply_ua")
    junction = (one(hand, "cjd_high_ff") + one(hand, "cjd_low_ff")) / 2
    gate_drain = (one(hand, "cgd_high_ff") + one(hand, "cgd_low_ff")) / 2

    # The input swings rail to rail against the output, so C_gd carries twice
    # the output step.
    capacitance = 10 + junction + 2 * gate_drain
    estimate = current * 1e-6 * supply / (capacitance * 1e-15 * supply ** 2) / 1e9
    ratio = fast / estimate
    assert 1 / 1.5 <= ratio <= 1.5, (
        f"crossover {fast:.3f} GHz against I_S*V_DD/(C*V_DD^2) = {estimate:.3f} GHz (ratio {ratio:.3f}); "
        f"I_S {current:.2f} uA, V_DD {supply:.2f} V, C = {capacitance:.2f} fF: 10 fF load + C_jd {junction:.2f} "
        f"+ 2*C_gd {gate_drain:.2f}; bench energy {bench['inv_energy_fj']} fJ")


def test_crossover_without_the_inverter_fails(tmp_path):
    with pytest.raises(benchdeck.BenchError):
        benchdeck.run(CROSSOVER, BUFFER, tmp_path, TYPICAL)


# crossing skew

# A rising edge of one wire that comes d late moves the crossing by about d / 2,
# so a 6 ps delay shows as +3 ps on that wire's arcs and -3 ps on the other
# wire's arcs of the same input edge.
@pytest.mark.parametrize("case, late, early", [
    ("skew_late_y.cdl", {"a_y_rise_ps", "an_y_rise_ps"}, {"a_yn_fall_ps", "an_yn_fall_ps"}),
    ("skew_late_yn.cdl", {"a_yn_rise_ps", "an_yn_rise_ps"}, {"a_y_fall_ps", "an_y_fall_ps"}),
])
def test_skew_shows_the_late_wire_and_edge(tmp_path, case, late, early):
    values = benchdeck.run(SKEW, cases(case), tmp_path, TYPICAL)
    skews = values.get("skew_ps", [])
    assert len(skews) == 3 * len(ARCS), f"skew_ps printed {len(skews)} times"
    for arc in ARCS:
        assert len(values.get(arc, [])) == 3, f"{arc}: {values.get(arc)}"
        for skew in values[arc]:
            expected = 3 if arc in late else -3 if arc in early else 0
            assert skew == pytest.approx(expected, abs=0.4), f"{arc} = {skew} ps, expected {expected}"
    assert sorted(skews) == sorted(sum((values[arc] for arc in ARCS), []))


def test_skew_without_y_n_fails(tmp_path):
    with pytest.raises(benchdeck.BenchError):
        benchdeck.run(SKEW, cases("skew_no_yn.cdl"), tmp_path, TYPICAL)
