import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from benchdeck import run
from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("stack_study", ROOT / "scripts" / "stack_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

STANDIN = CASES / "standin"
COLD = "slow_1p08V_m40C"


def test_standin_is_the_generated_one(tmp_path):
    out = tmp_path / "vn_standin.sp"
    subprocess.run(["tclsh", str(ROOT / "scripts" / "write_standin.tcl"), str(ROOT), str(out)], check=True)
    assert out.read_text() == (ROOT / "benches" / "vn_standin.sp").read_text()


# The buffer's load is a chain of the replica's segments, so its resistance
# is the replica load's times the ratio of the segment counts.
def load_ratio():
    library = (ROOT / "sizes" / "library.tcl").read_text()
    replica = int(re.search(r"^replica .*load rppd .* segments (\d+)", library, re.M)[1])
    cell = int(re.search(r"^load rppd .* segments (\d+)", (ROOT / "sizes" / "mcml_buf_1.tcl").read_text(), re.M)[1])
    return cell / replica


def tail_and_resistance(fixture, folder):
    """The buffer's tail current under a fixture, and the replica load's resistance, at ss, 1.08 V, -40 C."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = (STANDIN / "tail_current.sp").read_text().replace("@FIXTURE@", Path(fixture).read_text())
    (folder / "tail_current.sp").write_text(deck)
    cells = (ROOT / "cdl" / "mcml_buf_1.cdl").read_text()
    cell = run(folder / "tail_current.sp", cells, folder / "cell", corner=COLD)
    load = run(STANDIN / "load_resistance.sp", "", folder / "load", corner=COLD)
    return cell["tail_ua"][0] * 1e-6, cell["swing_v"][0], load["resistance_ohm"][0]


# The second simulation: the tail current is the swing over the load's own resistance.
def test_tail_current_is_swing_over_load(tmp_path):
    current, swing, resistance = tail_and_resistance(ROOT / "benches" / "vn_standin.sp", tmp_path)
    assert 9e3 < resistance < 13e3, resistance
    assert current == pytest.approx(0.30 / (resistance * load_ratio()), rel=0.01)
    assert swing == pytest.approx(0.30, abs=0.003)


def test_retired_diode_fixture_misses_swing_over_load(tmp_path):
    current, _, resistance = tail_and_resistance(STANDIN / "diode_fixture.sp", tmp_path)
    assert abs(current / (0.30 / (resistance * load_ratio())) - 1) > 0.1, (current, resistance)


def test_load_resistance_deck_is_the_library_load():
    library = (ROOT / "sizes" / "library.tcl").read_text()
    found = re.search(r"^replica .*load rppd w (\S+) l (\S+) segments (\d+)", library, re.M)
    deck = (STANDIN / "load_resistance.sp").read_text()
    segments = re.findall(r"^xr\d+ .* rppd w=(\S+)u l=(\S+)u", deck, re.M)
    assert len(segments) == int(found[3])
    assert {(float(w), float(l)) for w, l in segments} == {(float(found[1]), float(found[2]))}


def test_standin_has_one_operating_point_cold(tmp_path):
    result = study.run_standin(study.CONDITION[COLD], tmp_path)
    assert result.unique and result.agrees, result


# A strong sink at VN under a small follower (6/1 um on 24 uA) flattens the
# replica's current cold (finding H1), and the power-up no longer meets the
# operating point.
def test_strong_sink_fails_the_operating_point(tmp_path):
    text = (ROOT / "benches" / "vn_standin.sp").read_text()
    text, followers = re.subn(r"^(Xfixture_follower .* sg13_lv_nmos) w=\S+ l=1u ng=\d+", r"\1 w=6u l=1u ng=4",
                              text, flags=re.M)
    strong, sinks = re.subn(r"^(Xfixture_sink .* sg13_lv_nmos) w=\S+ l=1u ng=\d+", r"\1 w=9.6u l=1u ng=4",
                            text, flags=re.M)
    assert followers == sinks == 1
    fixture = tmp_path / "strong.sp"
    fixture.write_text(strong)
    result = study.run_standin(study.CONDITION[COLD], tmp_path / "run", fixture)
    assert not (result.unique and result.agrees), result


def test_standin_without_its_supply_line_fails(tmp_path):
    fixture = tmp_path / "broken.sp"
    fixture.write_text((ROOT / "benches" / "vn_standin.sp").read_text().replace("vfixture fixture_vdd 0 {vdd}",
                                                                                "vfixture fixture_vdd 0 1.2"))
    with pytest.raises(study.StudyError, match="vfixture"):
        study.run_standin(study.CONDITION[COLD], tmp_path / "run", fixture)
