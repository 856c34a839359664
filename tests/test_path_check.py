import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from conftest import CASES, ROOT, run

sys.path.insert(0, str(ROOT / "scripts"))
import liberty_check  # noqa: E402
import path_check as path  # noqa: E402

CHECK = CASES / "path_check"
CONFIG = ROOT / "signoff" / "sg13g2_mcml.toml"


# OpenSTA's report

def sta_log(name):
    return (CHECK / name).read_text()


def test_report_of_the_300ps_index_is_read():
    arrivals, violators = path.parse_sta(sta_log("sta_300ps.txt"))
    assert arrivals == {"rise": 1.8427, "fall": 1.8799}
    assert len(violators) == 8
    assert ("stage1/Y", 2.1378, 0.3) in violators


def test_report_with_every_slew_met_has_no_violator():
    arrivals, violators = path.parse_sta(sta_log("sta_met.txt"))
    assert set(arrivals) == {"rise", "fall"}
    assert violators == []


@pytest.mark.parametrize("old, new, words", [
    ("max_slew_start\n", "", "no max_slew section"),
    ("(VIOLATED)", "(BROKEN)", "is not read"),
    ("data arrival time", "arrival", "no single arrival"),
    ("^ Y (out)", "v Y (out)", "no single arrival"),
    ("Startpoint: A_N", "Error: no paths found.\nStartpoint: A_N", "sta said"),
])
def test_garbled_report_fails(old, new, words):
    text = sta_log("sta_300ps.txt")
    assert old in text
    with pytest.raises(path.CheckError, match=words):
        path.parse_sta(text.replace(old, new, 1))


def test_report_whose_slew_section_is_empty_fails():
    text = sta_log("sta_met.txt")
    start = text.index("max_slew_start\n") + len("max_slew_start\n")
    with pytest.raises(path.CheckError, match="names no pin"):
        path.parse_sta(text[:start] + text[text.index("max_slew_end"):])


# the 10% limit and the worst row

@pytest.mark.parametrize("sta, fails", [(0.899, True), (0.901, False), (1.2, False)])
def test_limit(sta, fails):
    rows, _ = path.judge("typ", {"rise": 1.0, "fall": 1.0}, {"rise": sta, "fall": 1.0}, [])
    assert rows[0]["fails"] == fails and not rows[1]["fails"]


def test_violator_is_a_row_of_its_own():
    _, slew_rows = path.judge("typ", {"rise": 1.0, "fall": 1.0}, {"rise": 1.0, "fall": 1.0},
                              [("stage2/Y", 0.31, 0.30)])
    assert slew_rows == [{"corner": "typ", "pin": "stage2/Y", "slew": 0.31, "limit": 0.30}]


@pytest.mark.parametrize("first, second", [(0.05, -0.02), (-0.02, 0.05)])
def test_worst_in_either_order(first, second):
    rows = [{"short": first, "corner": "a"}, {"short": second, "corner": "b"}]
    assert path.worst(rows)["short"] == 0.05


def test_no_row_fails():
    with pytest.raises(path.CheckError, match="no delay row"):
        path.worst([])


# measurement on a waveform

def row_waves(delay=3.5, tau=0.5, settled=True):
    """Input pair crossing at each edge, output pair crossing 'delay' ns later."""
    time = np.arange(0, path.START + 2 * path.HALF, 0.001)
    ramp = path.SLEW / 0.6
    rise, fall = path.START, path.START + path.HALF
    din = np.interp(time, [0, rise, rise + ramp, fall, fall + ramp, time[-1]],
                    [-0.3, -0.3, 0.3, 0.3, -0.3, -0.3])
    # first-order edges that cross zero 'delay' after the input's crossing
    start = [rise + ramp / 2 + delay - tau * np.log(2), fall + ramp / 2 + delay - tau * np.log(2)]
    dout = np.full_like(time, -0.3)
    up = time > start[0]
    dout[up] = -0.3 + 0.6 * (1 - np.exp(-(time[up] - start[0]) / tau))
    down = time > start[1]
    level = dout[np.searchsorted(time, start[1])]
    dout[down] = level - (level + 0.3) * (1 - np.exp(-(time[down] - start[1]) / tau))
    if not settled:
        late = (time > fall - 1.0) & (time <= fall)
        dout[late] += np.linspace(0, 0.01, np.count_nonzero(late))
    return {"time": time * 1e-9, "v(a)": 1.05 + din / 2, "v(a_n)": 1.05 - din / 2,
            "v(y)": 1.05 + dout / 2, "v(y_n)": 1.05 - dout / 2}


def test_measure_reads_a_known_row():
    delays = path.measure(row_waves(), 0.3)
    assert delays["rise"] == pytest.approx(3.5, abs=0.002)
    assert delays["fall"] == pytest.approx(3.5, abs=0.002)


def test_measure_refuses_an_unsettled_row():
    with pytest.raises(path.CheckError, match="not settled"):
        path.measure(row_waves(settled=False), 0.3)


def test_measure_refuses_a_missing_wave():
    waves = row_waves()
    del waves["v(y_n)"]
    with pytest.raises(path.CheckError, match="no v\\(y_n\\)"):
        path.measure(waves, 0.3)


def test_deck_refuses_other_ports():
    with pytest.raises(path.CheckError, match="has ports"):
        path.deck({"name": "typ", "process": "tt", "res": "typ", "temp": 25, "vdd": 1.2},
                  "cell.spice", ["A", "A_N", "Y", "Y_N", "VDD", "VSS"], "", 0.9, 1.2)


def test_missing_liberty_fails(tmp_path, capsys):
    code = path.main([str(CONFIG), str(tmp_path / "out"), "--lib-dir", str(tmp_path)])
    assert code == 1
    assert "no Liberty file" in capsys.readouterr().err


# the row on the extracted cell at the four locked corners

@pytest.fixture(scope="session")
def transistors(tmp_path_factory):
    code, stdout, stderr = run(["make", "build/extracted/mcml_buf_1.spice"], timeout=600, cwd=ROOT)
    assert code == 0, stdout[-2000:] + stderr[-2000:]
    config = liberty_check.configuration(CONFIG)
    cell = [cell for cell in liberty_check.cells_of(config, ROOT / "build" / "extracted")
            if cell["name"] == path.CELL][0]
    folder = tmp_path_factory.mktemp("path_check")
    jobs = liberty_check.job_count()

    def one(corner):
        return corner, path.transistor_delays(corner, cell, config["library"]["fixture"],
                                              folder / corner["name"])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, config["corner"])), folder


def sta_rows(transistors, lib_dir, name):
    delays, folder = transistors
    rows, slew_rows = [], []
    for corner, measured in delays:
        sta, violators = path.run_sta(liberty_check.liberty_file(corner, lib_dir), folder / corner["name"] / name)
        more_rows, more_slews = path.judge(corner["name"], measured, sta, violators)
        rows += more_rows
        slew_rows += more_slews
    return rows, slew_rows


def test_committed_liberty_times_the_row(transistors):
    rows, slew_rows = sta_rows(transistors, None, "committed")
    assert len(rows) == 8
    assert [row for row in rows if row["fails"]] == []
    assert slew_rows == []


def test_liberty_indexed_to_300ps_fails(transistors):
    rows, slew_rows = sta_rows(transistors, CHECK / "lib_300ps", "300ps")
    assert all(row["fails"] for row in rows)
    assert len(slew_rows) == 4 * 8
