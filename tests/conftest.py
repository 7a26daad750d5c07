"""Shared fixtures"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def study_copy():
    """A function that copies the default study into a folder with its sizes cut to a given list."""

    def write(folder, sizes):
        text = (ROOT / "axmis.toml").read_text()
        rows = "".join(f'    ["{kind}", {width}, {length}],\n' for kind, width, length in sizes)
        text, count = re.subn(r"^sizes = \[\n.*?^\]\n", f"sizes = [\n{rows}]\n", text, flags=re.M | re.S)
        assert count == 1, "the default study has no sizes list to cut"
        path = Path(folder) / "axmis.toml"
        path.write_text(text)
        return path

    return write
