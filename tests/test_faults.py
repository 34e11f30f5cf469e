import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert [path.name for path in PATCHES] == ["cascode_short.patch", "cmfb_compensation_removed.patch",
                                              "guard_ring_deleted.patch", "half_input_width.patch",
                                              "model_gm_doubled.patch", "nmos_cascode_half_width.patch",
                                              "tables_swapped.patch"]


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(path):
    assert path.read_text().lower().startswith("deliberate test bug")


# A patch that no longer applies to the sources would plant nothing, and signoff would
# report the fault's build as failed rather than the fault as missed.
@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_sources(path):
    done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
