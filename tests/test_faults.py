import tomllib

import pytest

from conftest import ROOT, run

CONFIG = tomllib.loads((ROOT / "signoff" / "sg13g2_mcml.toml").read_text())
FAULTS = [fault for fault in CONFIG.get("fault", []) if "patch" in fault]


def test_faults_are_listed():
    assert {fault["name"] for fault in FAULTS} >= {"tail_no_contact", "vn_to_vss"}


# the configuration's faults and the ones that tests apply themselves
PATCHES = sorted({ROOT / fault["patch"] for fault in FAULTS} | set((ROOT / "tests" / "faults").glob("*.patch")))


def test_every_configured_patch_exists():
    assert all(path.exists() for path in PATCHES)


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_patch_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug:")

    code, stdout, stderr = run(["patch", "-p1", "--dry-run", "--force", "-i", patch], cwd=ROOT)

    assert code == 0, stdout + stderr
    assert "FAILED" not in stdout and "fuzz" not in stdout
