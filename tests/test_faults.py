"""Planted faults"""

import subprocess

import pytest
from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_is_listed():
    configs = [ROOT / "signoff" / "axmis.toml", ROOT / "signoff" / "axmis_sg13g2.toml"]
    text = "".join(path.read_text() for path in configs)
    print("patches: " + ", ".join(path.name for path in PATCHES))
    assert len(PATCHES) == 7
    for path in PATCHES:
        assert f'patch = "tests/faults/{path.name}"' in text


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_so_and_applies_to_the_tree(path):
    # a patch that no longer applies cleanly would leave the fault to patch's fuzz
    assert path.read_text().startswith("Deliberate test bug: ")
    check = subprocess.run(["git", "apply", "--check", str(path)], cwd=ROOT, capture_output=True, text=True)
    print(f"{path.name}: git apply --check exit {check.returncode} {check.stderr.strip()}")
    assert check.returncode == 0
