import tomllib

import pytest

from conftest import ROOT, run

CONFIG = tomllib.loads((ROOT / "signoff" / "sg13g2_mcml.toml").read_text())
FAULTS = [fault for fault in CONFIG.get("fault", []) if "patch" in fault]


def test_faults_are_listed():
    assert {fault["name"] for fault in FAULTS} >= {"tail_no_contact", "vn_to_vss"}


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_patch_says_what_it_is_and_applies(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug:")

    code, stdout, stderr = run(["patch", "-p1", "--dry-run", "--force", "-i", patch], cwd=ROOT)

    assert code == 0, stdout + stderr
    assert "FAILED" not in stdout and "fuzz" not in stdout
