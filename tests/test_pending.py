"""Pending list tests"""

import tomllib

import pytest

from axmis import pending
from axmis.pending import PendingError
from axmis.study import result_name


@pytest.fixture
def limits(cases):
    return cases / "pending" / "axmis.limits.toml"


def write_rows(folder, *rows):
    path = folder / "pending"
    path.write_text("".join(row + "\n" for row in rows))
    return path


# Reading rows

def test_good_list_reads(cases):
    rows = pending.read_rows(cases / "pending" / "good")
    print(f"good list: {rows}")
    assert [key for key, _ in rows] == ["brief:mismatch", "brief:cells", "miss:dibl_long", "axmis:spec:dibl_long"]
    assert rows[0][1] == "mismatch stage is not built yet"


def test_reason_of_three_words_passes(tmp_path):
    rows = pending.read_rows(write_rows(tmp_path, "brief:cells  cells not built"))
    print(f"three words: {rows}")
    assert rows == [("brief:cells", "cells not built")]


def test_reason_of_two_words_fails(tmp_path):
    with pytest.raises(PendingError) as error:
        pending.read_rows(write_rows(tmp_path, "brief:mismatch  stage is not built", "brief:cells  not built"))
    print(f"two words: {error.value}")
    assert ":2:" in str(error.value)
    assert "brief:cells" in str(error.value)


def test_garbled_line_fails(cases):
    with pytest.raises(PendingError) as error:
        pending.read_rows(cases / "pending" / "garbled")
    print(f"garbled: {error.value}")
    assert ":2:" in str(error.value)


def test_key_alone_fails(tmp_path):
    with pytest.raises(PendingError) as error:
        pending.read_rows(write_rows(tmp_path, "axmis:spec:vth0_difference"))
    print(f"key alone: {error.value}")


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError) as error:
        pending.read_rows(tmp_path / "pending")
    print(f"missing list: {error.value}")
    assert "no pending list" in str(error.value)


# Rows that cover accuracy items

def test_accuracy_items_leave_out_stretch_rows(limits):
    items = pending.accuracy_items(limits)
    print(f"accuracy items: {items}")
    assert items == [("spec", "vth0_difference"), ("goals", "sigma_id_error_pct")]


@pytest.mark.parametrize("key, item", [
    ("axmis:spec:vth0_difference", "spec:vth0_difference"),
    ("axmis:spec:*", "spec:vth0_difference"),
    ("axmis:goals:*", "goals:sigma_id_error_pct"),
    ("axmis:*", "spec:vth0_difference"),
])
def test_row_covering_accuracy_item_is_flagged(limits, key, item):
    hits = pending.covered([(key, "reason of three words")], pending.accuracy_items(limits), "axmis")
    print(f"{key}: flags {hits}")
    assert (key, item) in hits


@pytest.mark.parametrize("key", [
    "brief:vth0_difference",
    "miss:vth0_difference",
    "miss:sigma_id_error_pct",
    "axmis:spec:dibl_long",
    "signoff:spec:vth0_difference",
])
def test_other_rows_are_not_flagged(limits, key):
    hits = pending.covered([(key, "reason of three words")], pending.accuracy_items(limits), "axmis")
    print(f"{key}: flags {hits}")
    assert hits == []


# Command

@pytest.mark.parametrize("name, status, stream, text", [
    ("covers_spec", 1, "err", "axmis:spec:vth0_difference"),
    ("good", 0, "out", "4 rows"),
    ("garbled", 1, "err", "not a row"),
])
def test_main_on_lists(cases, limits, capsys, name, status, stream, text):
    result = pending.main([str(cases / "pending" / name), str(limits)])
    message = getattr(capsys.readouterr(), stream)
    print(f"{name} list: status {result}, {message.strip()}")
    assert result == status
    assert text in message


def test_main_fails_on_missing_limits(cases, tmp_path, capsys):
    status = pending.main([str(cases / "pending" / "good"), str(tmp_path / "axmis.limits.toml")])
    message = capsys.readouterr().err
    print(f"missing limits: status {status}, {message.strip()}")
    assert status == 1
    assert "no limits file" in message


# Misses of signoff's goals in the project's own list

def limits_by_result(root):
    """The limits of every signoff configuration of the project, by the result name of each of its corners."""
    found = {}
    for path in sorted((root / "signoff").glob("axmis*.limits.toml")):
        data = tomllib.loads(path.read_text())
        for corner in data["corner"]:
            found[result_name(data["kit"], corner)] = data
    return found


def test_signoff_miss_takes_the_predicted_sigma_alone(root):
    # a case whose prediction missed signoff's goal keeps its replay and attribution rows, and loses its
    # predicted-sigma row and goal alone
    limits = limits_by_result(root)
    rows = [(key, reason) for key, reason in pending.read_rows(root / pending.LIST) if key.startswith("miss:signoff/")]
    print(f"{len(rows)} rows of signoff misses: {[key for key, _ in rows]}")
    for key, reason in rows:
        _, result, case = key.split("/")
        data = limits[result]
        specs = {row["name"]: row for row in data["spec"]}
        goals = {goal["figure"] for goal in data.get("goal", [])}
        print(f"{key}: replay {specs[f'replay_{case}']}, attribution {specs[f'attribution_{case}']}")
        assert reason.startswith("predicted sigma_Qcrit ")
        assert "leaves the predicted sigma_Qcrit out of the written model" in reason
        assert not any(word in reason for word in ("replay", "attribution", "the case out"))
        for name in (f"replay_{case}", f"attribution_{case}"):
            assert specs[name]["max"] == 1 and not specs[name].get("stretch")
        assert specs[f"mcq_{case}"]["stretch"]
        assert f"sigma_qcrit_{case}" not in specs and f"gap_qcrit_{case}" not in goals


def test_limits_are_found_for_each_result(root):
    limits = limits_by_result(root)
    print(sorted(limits))
    assert {"sky130_tt_1p80v_24p85c", "sg13g2_tt_1p20v_24p85c"} <= set(limits)
    with pytest.raises(KeyError):
        limits["nokit_tt_1p80v_24p85c"]
