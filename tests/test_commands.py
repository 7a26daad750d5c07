"""Command line on a copy of the project"""

import json
import re
import shutil

import pytest
from conftest import snapshot

from axmis import cli, reports, store, study as studies
from axmis.ngspice import deck_hash


RESULT = "sky130_tt_1p80v_24p85c"


@pytest.fixture
def small(project, study_copy):
    """The project copy with a study of one nfet."""
    study_copy(project, [("nfet", 0.42, 0.15)])
    return project


def run(capsys, *argv):
    """Exit code, output and error lines of one command."""
    code = cli.main(list(argv))
    captured = capsys.readouterr()
    print(f"axmis {' '.join(argv)}: exit {code}\n{captured.out}{captured.err}")
    return code, captured.out, captured.err


def result_file(project, label):
    found = list((project / "build" / "devices" / "results").glob(f"{RESULT}-{label}-*.json"))
    assert len(found) == 1, found
    return found[0]


def device_result(project):
    return store.read(project / "build" / "devices" / f"{RESULT}.json")["devices"][0]


# Stored results

def test_rerun_reuses_and_says_so(small, capsys):
    assert run(capsys, "devices")[0] == 0
    code, out, _ = run(capsys, "devices")
    assert code == 0
    assert len(re.findall(rf"^devices: reused build/devices/results/{RESULT}-(idvg|ceff)-\w+\.json$", out, re.M)) == 2


def test_edited_netlist_is_run_again(small, capsys):
    assert run(capsys, "devices")[0] == 0
    before = device_result(small)

    # double every width in the device handles
    netlist = small / "cells" / "devices.sp"
    netlist.write_text(netlist.read_text().replace("w={w}", "w={2*w}"))
    code, out, _ = run(capsys, "devices")
    after = device_result(small)
    print(f"r_c {before['rc']['1']:.4f} before the edit, {after['rc']['1']:.4f} after it")
    assert code == 0
    assert f"reused build/devices/results/{RESULT}-idvg" not in out
    assert f"reused build/devices/results/{RESULT}-ceff" not in out
    assert after["rc"]["1"] != pytest.approx(before["rc"]["1"], abs=1e-3)


def test_key_follows_nested_includes(tmp_path):
    inner = tmp_path / "inner.sp"
    inner.write_text("R1 a 0 1k\n")
    outer = tmp_path / "outer.sp"
    outer.write_text(".include inner.sp\n")
    deck = f"* title\n.include {outer}\n.end\n"
    first = deck_hash(deck)
    inner.write_text("R1 a 0 2k\n")
    second = deck_hash(deck)
    print(f"key {first} before and {second} after editing a file that an included file includes")
    assert first != second


@pytest.mark.parametrize("damage", ["digit", "truncated", "empty", "garbled"])
def test_damaged_stored_result_is_run_again(small, capsys, damage):
    assert run(capsys, "devices")[0] == 0
    good = device_result(small)
    path = result_file(small, "idvg")
    text = path.read_text()
    changed = {"digit": lambda: text.replace(re.search(r"\d\.\d{5}", text).group(0), "9.99999", 1),
               "truncated": lambda: text[:len(text) // 2],
               "empty": lambda: "",
               "garbled": lambda: "\xff\xfe" + text[2:]}[damage]()
    path.write_bytes(changed.encode("latin-1", errors="replace") if damage == "garbled" else changed.encode())

    code, out, _ = run(capsys, "devices")
    again = device_result(small)
    assert code == 0
    line = [line for line in out.splitlines() if "damaged" in line]
    assert len(line) == 1 and str(path.relative_to(small)) in line[0] and "running the deck again" in line[0]
    assert f"reused build/devices/results/{RESULT}-idvg" not in out
    assert again["rc"] == good["rc"]
    store.read(result_file(small, "idvg"))


# Stage results and the report

@pytest.mark.parametrize("damage", ["digit", "truncated", "empty", "garbled", "old_form"])
def test_damaged_stage_result_stops_the_report(small, capsys, damage):
    assert run(capsys, "devices")[0] == 0
    path = small / "build" / "devices" / f"{RESULT}.json"
    text = path.read_text()
    changed = {"digit": lambda: text.replace('"vth0": 0.7', '"vth0": 0.8', 1).encode(),
               "truncated": lambda: text[:len(text) // 3].encode(),
               "empty": lambda: b"",
               "garbled": lambda: b"\xff\xfe" + text[2:].encode(),
               "old_form": lambda: json.dumps(json.loads(text)["data"]).encode()}[damage]()
    assert changed != text.encode()
    path.write_bytes(changed)
    reports = snapshot(small / "reports")

    code, _, err = run(capsys, "report")
    assert code == 1
    assert len(err.splitlines()) == 1
    assert err.startswith(f"axmis: {path.relative_to(small)}: ")
    assert "run 'axmis devices' again" in err
    assert snapshot(small / "reports") == reports


def test_failed_stage_leaves_no_result(small, capsys):
    assert run(capsys, "devices")[0] == 0
    reports = snapshot(small / "reports")

    # a length that no bin of the kit accepts
    study = small / "axmis.toml"
    study.write_text(study.read_text().replace('["nfet", 0.42, 0.15]', '["nfet", 0.42, 0.1]'))
    code, _, err = run(capsys, "run")
    assert code == 1
    assert "could not find a valid modelname" in err and "(device nfet_w0.42_l0.1)" in err
    assert not (small / "build" / "devices" / f"{RESULT}.json").exists()

    code, _, err = run(capsys, "report")
    assert code == 1
    assert err == f"axmis: build/devices/{RESULT}.json: no device results, run 'axmis devices' first\n"
    assert snapshot(small / "reports") == reports


def test_report_write_refuses_missing_and_garbled_results(root, tmp_path):
    study = studies.load(root / "axmis.toml").at("tt")
    with pytest.raises(store.StoreError, match="no device results"):
        reports.write(study, tmp_path / "build", tmp_path / "reports")
    store.write(tmp_path / "build" / "devices" / f"{RESULT}.json", {"corner": {"name": "tt"}})
    with pytest.raises(store.StoreError, match="does not hold the device results") as error:
        reports.write(study, tmp_path / "build", tmp_path / "reports")
    print(f"report of a result without devices: {error.value}")
    assert not (tmp_path / "reports").exists()


# Failed runs

@pytest.mark.parametrize("case", ["length", "command", "vector"])
def test_deck_error_is_quoted_with_its_device(small, capsys, case):
    deck = small / "decks" / "idvg.sp"
    study = small / "axmis.toml"
    if case == "length":
        study.write_text(study.read_text().replace('["nfet", 0.42, 0.15]', '["nfet", 0.42, 0.15],\n    ["nfet", 0.42, 0.1]'))
        expected = ["Error on line", "could not find a valid modelname", "(device nfet_w0.42_l0.1)"]
    elif case == "command":
        deck.write_text(deck.read_text().replace("alter Vdn dc = $&vdd", "altr Vdn dc = $&vdd", 1))
        expected = ["altr: no such command"]
    else:
        deck.write_text(deck.read_text().replace("wrdata lin_coarse.txt $names", "wrdata lin_coarse.txt $names v(nonode)"))
        expected = ["no such vector nonode"]

    code, _, err = run(capsys, "devices")
    assert code == 1
    assert "ngspice exited" not in err and "never reaches" not in err
    for words in expected:
        assert words in err


def test_failed_entry_keeps_seed_and_goes_on_success(small, capsys):
    study = small / "axmis.toml"
    good = study.read_text()
    study.write_text(good.replace('["nfet", 0.42, 0.15]', '["nfet", 0.42, 0.1]'))
    assert run(capsys, "devices")[0] == 1
    kept = small / "build" / "failed" / f"devices-{RESULT}-idvg"
    assert (kept / "seed").read_text() == "nominal\n"
    assert "could not find a valid modelname" in (kept / "reason").read_text()
    assert (kept / "run.log").is_file() and (kept / "deck.sp").is_file()

    # the same label run well clears the entry
    study.write_text(good)
    assert run(capsys, "devices")[0] == 0
    assert not kept.exists()


# Every error on one line

@pytest.mark.parametrize("raised, code, words", [(ValueError("a table of no size"), 1, "ValueError: a table of no size"),
                                                 (KeyError("vth0"), 1, "KeyError: 'vth0'"),
                                                 (KeyboardInterrupt(), 130, "devices interrupted")])
def test_any_error_ends_in_one_line(small, capsys, monkeypatch, raised, code, words):
    from axmis import devices

    def fail(*args, **kwargs):
        raise raised

    monkeypatch.setattr(devices, "run", fail)
    found, out, err = run(capsys, "devices")
    assert found == code
    assert len(err.splitlines()) == 1 and err.startswith("axmis: ") and words in err
    assert "Traceback" not in out + err


# Inputs checked before results are removed

def test_missing_kit_keeps_the_last_results(small, capsys, monkeypatch, tmp_path):
    # start from no reports, because those of the default study have no results in this copy
    shutil.rmtree(small / "reports")
    assert run(capsys, "devices")[0] == 0
    assert run(capsys, "report")[0] == 0
    kept = snapshot(small / "build" / "devices"), snapshot(small / "reports")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, _, err = run(capsys, "devices")
    assert code == 1 and "kit library not found" in err
    assert (snapshot(small / "build" / "devices"), snapshot(small / "reports")) == kept
    assert (small / "build" / "devices" / f"{RESULT}.json").is_file()
