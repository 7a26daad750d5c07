"""Commit named by a run"""

import subprocess

import pytest

from axmis import devices

TRACKED = {"axmis/strike.py": "# strike\n", "cells/keeper.sp": "* keeper\n", "reports/surrogate_x.md": "# x\n",
           "decks/generated/strike_x.sp": "* strike x\n", "signoff/pending": "brief:x  not built yet\n",
           ".gitignore": "build/\n"}


def git(folder, *arguments):
    return subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def repository(tmp_path, monkeypatch):
    """A git repository with one commit of a file in each stage output and two files elsewhere, and its short
    hash."""
    monkeypatch.setenv("GIT_CONFIG_GLOBAL", "/dev/null")
    monkeypatch.setenv("GIT_CONFIG_NOSYSTEM", "1")
    for name in ("AUTHOR", "COMMITTER"):
        monkeypatch.setenv(f"GIT_{name}_NAME", "axmis tests")
        monkeypatch.setenv(f"GIT_{name}_EMAIL", "tests@axmis.invalid")
    folder = tmp_path / "project"
    for name, text in TRACKED.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    git(folder, "init", "-q")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "first")
    return folder, git(folder, "rev-parse", "--short", "HEAD")


def append(folder, name, text="changed\n"):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a") as handle:
        handle.write(text)


def test_clean_tree_names_the_commit(repository):
    folder, head = repository
    found = devices.commit(folder)
    print(f"clean: {found}")
    assert found == head


@pytest.mark.parametrize("name", ["reports/surrogate_x.md", "reports/surrogate_y.md", "decks/generated/strike_x.sp",
                                  "decks/generated/strike_y.sp", "signoff/pending"],
                         ids=["report", "new_report", "deck", "new_deck", "pending"])
def test_stage_output_alone_names_the_commit(repository, name):
    folder, head = repository
    append(folder, name)
    found = devices.commit(folder)
    print(f"{name}: {found}")
    assert found == head


@pytest.mark.parametrize("name", ["axmis/strike.py", "cells/new.sp", "signoff/pending.old", "decks/strike_x.sp",
                                  "reportsx/a.md"],
                         ids=["edited", "untracked", "beside_pending", "beside_generated", "beside_reports"])
def test_other_change_names_the_file(repository, name):
    folder, head = repository
    append(folder, name)
    found = devices.commit(folder)
    print(f"{name}: {found}")
    assert found == f"{head} with uncommitted changes to {name}"


def test_both_name_the_other_files_alone(repository):
    folder, head = repository
    for name in ("reports/surrogate_x.md", "decks/generated/strike_x.sp", "signoff/pending", "axmis/strike.py",
                 "cells/keeper.sp"):
        append(folder, name)
    found = devices.commit(folder)
    print(f"both: {found}")
    assert found == f"{head} with uncommitted changes to axmis/strike.py and cells/keeper.sp"


def test_ignored_file_does_not_count(repository):
    folder, head = repository
    append(folder, "build/surrogate/model_x.json")
    assert devices.commit(folder) == head
    append(folder, "build.json")
    found = devices.commit(folder)
    print(f"ignored and not: {found}")
    assert found == f"{head} with uncommitted changes to build.json"


def test_rename_names_both_paths(repository):
    folder, head = repository
    git(folder, "mv", "axmis/strike.py", "axmis/strikes.py")
    found = devices.commit(folder)
    print(f"rename: {found}")
    assert found == f"{head} with uncommitted changes to axmis/strike.py and axmis/strikes.py"


@pytest.mark.parametrize("count", [devices.NAMED_CHANGES, devices.NAMED_CHANGES + 1], ids=["named", "counted"])
def test_many_changes_are_counted(repository, count):
    folder, head = repository
    names = [f"cells/cell{index}.sp" for index in range(count)]
    for name in names:
        append(folder, name)
    append(folder, "reports/surrogate_x.md")
    found = devices.commit(folder)
    print(f"{count} files: {found}")
    if count <= devices.NAMED_CHANGES:
        assert found == f"{head} with uncommitted changes to {', '.join(names[:-1])} and {names[-1]}"
    else:
        assert found == f"{head} with uncommitted changes to {count} files"


def test_no_repository_gives_no_commit(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    folder = tmp_path / "plain"
    folder.mkdir()
    found = devices.commit(folder)
    print(f"no repository: {found}")
    assert found == "no commit"


def test_no_git_gives_no_commit(repository, tmp_path, monkeypatch):
    folder, _ = repository
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    found = devices.commit(folder)
    print(f"no git: {found}")
    assert found == "no commit"
