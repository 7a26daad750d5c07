"""Shared fixtures"""

import hashlib
import re
import shutil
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
    """A function that copies the default study into a folder with its sizes cut to a given list and
    no unseen sizes."""

    def write(folder, sizes):
        text = (ROOT / "axmis.toml").read_text()
        rows = "".join(f'    ["{kind}", {width}, {length}],\n' for kind, width, length in sizes)
        text, count = re.subn(r"^sizes = \[\n.*?^\]\n", f"sizes = [\n{rows}]\n", text, flags=re.M | re.S)
        assert count == 1, "the default study has no sizes list to cut"
        text, count = re.subn(r"^unseen = .*$", "unseen = []", text, flags=re.M)
        assert count == 1, "the default study has no unseen list"
        path = Path(folder) / "axmis.toml"
        path.write_text(text)
        return path

    return write


def copy_project(copy, source=ROOT, build=None):
    """Copy the study, decks, cells, reports and signoff files of a project, and the build folder of that name
    where one is named, as the copy's build."""
    for name in ("decks", "cells", "reports", "signoff"):
        shutil.copytree(source / name, copy / name)
    shutil.copy(source / "axmis.toml", copy / "axmis.toml")
    if build:
        shutil.copytree(source / build, copy / "build")
    return copy


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the project's study, decks, cells, reports and signoff files, made the current folder."""
    copy = copy_project(tmp_path / "project")
    monkeypatch.chdir(copy)
    return copy


def snapshot(folder):
    """Every file below a folder with the hash of its contents."""
    folder = Path(folder)
    if not folder.exists():
        return {}
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*")) if path.is_file()}


def section(text, heading):
    """Lines below a heading up to the next heading of the same or a higher level."""
    level = heading.split()[0]
    lines = text.splitlines()
    start = lines.index(heading) + 1
    for end in range(start, len(lines)):
        if lines[end].startswith("#") and len(lines[end].split()[0]) <= len(level):
            return lines[start:end]
    return lines[start:]
