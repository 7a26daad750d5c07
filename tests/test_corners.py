"""Corners and kits in every name"""

import re
import shutil

import pytest

from axmis import cellmc, cli, devices, mismatch, pending, strike, study as studies, surrogate
from axmis.cells import nominal_search
from axmis.ngspice import RunError, Runner, deck_hash

HOT = "sky130_tt_1p80v_125c"
ROOM = "sky130_tt_1p80v_24p85c"


def two_corners(project):
    """The project's study cut to two devices, with a second corner at 125 C."""
    text = (project / "axmis.toml").read_text()
    text = re.sub(r"^sizes = \[\n.*?^\]\n", 'sizes = [\n    ["nfet", 0.42, 0.15],\n    ["pfet", 0.42, 0.15],\n]\n',
                  text, flags=re.M | re.S)
    text = re.sub(r"^unseen = .*$", "unseen = []", text, flags=re.M)
    first = re.search(r"^\[\[corner\]\]\n(?:.+\n)*", text, re.M).group(0)
    second = first.replace('name = "tt"', 'name = "tt_hot"').replace("temp = 24.85", "temp = 125.0")
    (project / "axmis.toml").write_text(text.replace(first, first + "\n" + second, 1))
    return studies.load(project / "axmis.toml")


def test_two_corners_keep_their_results_reports_and_decks(project):
    study = two_corners(project)
    assert [corner.result for corner in study.each()] == [ROOM, HOT]
    shutil.rmtree(project / "reports")

    # Run the device stage and the reports of both corners
    for command in ("devices", "report"):
        print(f"axmis {command} on two corners")
        assert cli.main([command]) == 0
    results = {name: devices.load(project / "build", name) for name in (ROOM, HOT)}
    for name, result in results.items():
        vth0 = result["devices"][0]["vth0"]
        print(f"{name}: {result['corner']['temp']:g} C, nfet Vth0 {vth0:.4f} V")
        assert result["result"] == name
        assert (project / "reports" / f"devices_{name}.md").read_text().startswith(f"# Devices at {name}")
        assert (project / "build" / "reports" / f"devices_{name}_idvg.png").is_file()
    assert results[HOT]["devices"][0]["vth0"] < results[ROOM]["devices"][0]["vth0"] - 0.02

    # Search the nominal Qcrit of both corners and write each corner's deck
    runner = Runner(project / "build", "cells")
    nominal = {}
    for corner in study.each():
        nominal[corner.result], _ = nominal_search(corner, runner, project)
        strike.write_generated(corner, nominal[corner.result], project)
    for corner in study.each():
        found = {case.name: case.qnom for case in strike.corner_cases(corner, project)}
        text = strike.generated_path(corner, project).read_text()
        print(f"{corner.result}: keeper_q0 {found['keeper_q0']:.2f} fC")
        assert found == {name: round(value, 2) for name, value in nominal[corner.result].items()}
        assert f"for {corner.result}," in text.splitlines()[1]
    assert nominal[HOT]["keeper_q0"] < 0.95 * nominal[ROOM]["keeper_q0"]


def miss_result(result, error):
    """A mismatch result of one size whose full prediction misses by error and corrected one by half of it
    less 10 points."""
    size = {"worst": {"full": [error, 0.95], "corrected": [error / 2 - 0.1, 0.95]}, "failed": {}}
    return {"result": result, "run": {"samples": 200, "seed_base": 100001}, "sizes": {"nfet_w0.42_l0.15": size},
            "laws": []}


@pytest.mark.parametrize("order", [(ROOM, HOT), (HOT, ROOM)], ids=["room_first", "hot_first"])
def test_misses_of_two_corners_both_stay(project, order):
    path = project / pending.LIST
    errors = {ROOM: -0.221, HOT: -0.305}
    for name in order:
        pending.replace_rows(path, mismatch.miss_key(name), mismatch.misses(miss_result(name, errors[name])))
    rows = dict(pending.read_rows(path))
    for name, error in errors.items():
        for model, value in (("sigma_id", error), ("sigma_id_corrected", error / 2 - 0.1)):
            key = f"miss:{model}/{name}/nfet_w0.42_l0.15"
            print(f"{key}  {rows.get(key)}")
            assert f"{value:+.1%}" in rows[key]

    # A rerun of one corner that no longer misses removes its own rows alone
    pending.replace_rows(path, mismatch.miss_key(order[0]), mismatch.misses(miss_result(order[0], -0.1)))
    rows = dict(pending.read_rows(path))
    for model in ("sigma_id", "sigma_id_corrected"):
        assert f"miss:{model}/{order[0]}/nfet_w0.42_l0.15" not in rows
        assert f"miss:{model}/{order[1]}/nfet_w0.42_l0.15" in rows


def test_surrogate_misses_carry_their_corner(project):
    path = project / pending.LIST
    before = [key for key, _ in pending.read_rows(path) if key.startswith("miss:surrogate/")]
    entry = {"written": False, "degree": 2, "degrees": {"2": {"worst_replay": 1.2, "worst_attribution": 0.4}},
             "sigma_error": -0.05}
    for name in (ROOM, HOT):
        rows = surrogate.misses({"result": name, "cases": {"latch_n1": entry}})
        pending.replace_rows(path, surrogate.miss_key(name), rows)
    keys = [key for key, _ in pending.read_rows(path) if key.startswith("miss:surrogate/")]
    print(f"surrogate misses: {keys}")
    assert keys == before + [f"miss:surrogate/{ROOM}/latch_n1", f"miss:surrogate/{HOT}/latch_n1"]


def test_stored_key_does_not_follow_the_checkout(project, tmp_path):
    # The same deck from two checkouts in other folders must keep one key
    other = tmp_path / "elsewhere" / "checkout"
    shutil.copytree(project, other)
    study = studies.load(project / "axmis.toml").at("tt")
    keys = []
    for folder in (project, other):
        deck = devices.idvg_deck(study, "", devices.own_netlist(folder), project=folder)
        assert str(folder) in deck
        keys.append(deck_hash(deck))
    print(f"keys: {keys}")
    assert keys[0] == keys[1]

    # An edit of an included file still changes the key
    netlist = other / devices.DEVICE_NETLIST
    netlist.write_text(netlist.read_text().replace("w=0.42 l=0.15", "w=0.84 l=0.15", 1))
    deck = devices.idvg_deck(study, "", devices.own_netlist(other), project=other)
    assert deck_hash(deck) != keys[0]


def test_monte_carlo_refuses_a_stale_generated_deck(project):
    # the corner's deck brackets keeper_q1 from 7.07 fC, and a nominal search that found 7.2 fC must stop
    # the Monte Carlo before any run
    study = studies.load(project / "axmis.toml").at("tt")
    nominal = {case.name: 10.0 + index for index, case in enumerate(strike.cases(project))}
    nominal["keeper_q1"] = 7.07
    strike.write_generated(study, nominal, project)
    with pytest.raises(RunError, match="brackets keeper_q1 from 7.07 fC") as error:
        cellmc.run(study, dict(nominal, keeper_q1=7.2), project / "build", project)
    print(f"stale deck: {error.value}")
    assert not (project / "build").exists()
