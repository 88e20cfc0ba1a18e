# Planted fault patches

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_patch_is_registered():
    configuration = (ROOT / "signoff" / "efuse_otp.toml").read_text()
    for patch in PATCHES:
        assert f'patch = "tests/faults/{patch.name}"' in configuration, patch.name


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_says_it_is_a_test_bug_and_applies(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
    print(f"faults: dry run of {patch.name}")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--input", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
