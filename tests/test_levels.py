import re
import tomllib

from conftest import ROOT

CONFIG = ROOT / "signoff" / "sg13g2_mcml.toml"
LEVEL = re.compile(r"^vdd(?: - (?P<below>\d+(?:\.\d+)?))?$")


def library_swing(text):
    values = re.findall(r"^swing\s+(\S+)\s*$", text, re.M)
    assert len(values) == 1, "sizes/library.tcl must give exactly one swing"
    return float(values[0])


def below_vdd(level):
    found = LEVEL.match(level)
    assert found, f"level '{level}' is not 'vdd' or 'vdd - N'"
    return float(found["below"] or 0)


def input_levels(config):
    cells = [config.get("library", {})] + config.get("cell", [])
    for cell in cells:
        for pin, (low, high) in cell.get("levels", {}).items():
            if not pin.startswith("Y"):
                yield cell.get("name", "library"), pin, low, high


def test_every_input_is_driven_at_the_library_swing():
    swing = library_swing((ROOT / "sizes" / "library.tcl").read_text())
    config = tomllib.loads(CONFIG.read_text())
    checked = 0
    for cell, pin, low, high in input_levels(config):
        assert below_vdd(high) == 0, f"{cell}.{pin} high level is not vdd"
        assert abs(below_vdd(low) - swing) < 1e-9, f"{cell}.{pin} is driven at {low}, not vdd - {swing}"
        checked += 1
    assert checked >= 2


def test_level_parser_refuses_other_forms():
    for level in ["vdd-0.35", "0.85", "vdd + 0.1", "vdd - x"]:
        assert LEVEL.match(level) is None


def test_swing_reader_wants_exactly_one():
    assert library_swing("swing 0.35\n") == 0.35
    for text in ["", "swing 0.35\nswing 0.30\n"]:
        try:
            library_swing(text)
        except AssertionError:
            continue
        raise AssertionError(f"accepted {text!r}")
