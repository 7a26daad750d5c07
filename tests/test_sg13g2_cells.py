"""SG13G2 storage cells and strike decks"""

import re
import shutil

import pytest
from conftest import ROOT

from axmis import cellmc, cells, cli, kit, strike, study as studies
from axmis.ngspice import RunError, Runner, figures

KIT = "ihp-sg13g2"
CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 24.85}
WIDTHS = {0.42: 0.15, 0.84: 0.3}
SAMPLE_SEED = 512347


@pytest.fixture(scope="module")
def study():
    return studies.load(ROOT / "axmis_sg13g2.toml").at("tt")


@pytest.fixture(scope="module")
def every():
    return strike.cases(kit_name=KIT)


# Cell netlists

@pytest.mark.parametrize("cell", strike.CELLS)
def test_cells_mirror_the_sky130_topologies(cell):
    reference = strike.cell_transistors(cell)
    found = strike.cell_transistors(f"sg13_{cell}", kit_name=KIT)
    print(f"sg13_{cell}: " + ", ".join(f"{item.instance} {item.kind} {item.width:g}/{item.length:g}" for item in found))
    assert [(item.instance, item.kind, item.drain, item.gate, item.source, item.group) for item in found] == \
        [(item.instance, item.kind, item.drain, item.gate, item.source, item.group) for item in reference]
    assert [item.width for item in found] == [WIDTHS[item.width] for item in reference]
    assert {item.length for item in found} == {0.13}


def test_cells_instantiate_the_kit_devices_directly():
    for cell in strike.kit_cells(KIT):
        text = (ROOT / kit.cell_folder(KIT) / f"{cell}.sp").read_text()
        devices = re.findall(r"^X\w+ (?:\S+ ){4}(\S+) w=(\S+) l=(\S+)$", text, re.M)
        print(f"{cell}: {len(devices)} transistors, {sorted(set(devices))}")
        assert f".subckt {cell} " in text and f".ends {cell}\n" in text
        assert devices and {model for model, _, _ in devices} <= {"sg13_lv_nmos", "sg13_lv_pmos"}
        assert {width for _, width, _ in devices} <= {"0.15u", "0.3u"} and {length for _, _, length in devices} == {"0.13u"}


@pytest.mark.parametrize("text, kit_name, expected", [("0.15u", KIT, 0.15), ("130n", KIT, 0.13),
                                                      ("3e-7", KIT, 0.3), ("0.42", "sky130", 0.42)])
def test_sizes_read_in_um(text, kit_name, expected):
    found = strike.micrometres(text, kit_name)
    print(f"{text} at {kit_name}: {found:g} um")
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["0.15x", "w", "0.15uu", ""])
def test_garbled_size_fails(text):
    with pytest.raises(RunError, match="cannot read the size") as error:
        strike.micrometres(text, KIT)
    print(f"{text!r}: {error.value}")


def test_cell_without_transistors_fails(tmp_path):
    folder = tmp_path / kit.cell_folder(KIT)
    folder.mkdir(parents=True)
    (folder / "sg13_keeper.sp").write_text(".subckt sg13_keeper q qb vdd vss\n"
                                           "Xpq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                                           ".ends sg13_keeper\n")
    with pytest.raises(RunError, match="no transistor") as error:
        strike.cell_transistors("sg13_keeper", tmp_path, KIT)
    print(f"a sky130 device in an SG13G2 cell: {error.value}")


# Strike template and generated decks

def test_template_blocks_rebuild_the_deck(every):
    text = (ROOT / strike.template_path(KIT)).read_text()
    built = strike.blocks(every, kit_name=KIT)
    print("cases: " + ", ".join(f"{case.name} in {case.cell}" for case in every))
    assert [case.name for case in every] == [case.name for case in strike.cases()]
    assert {case.cell for case in every} == set(strike.kit_cells(KIT))
    assert f"* cases\n{built['cases']}* end cases\n" in text
    assert f"* draws\n{built['draws']}* end draws\n" in text
    assert built["draws"].count("print ") == 4 * (4 + 4 + 4 + 4 + 6 + 6 + 10 + 10)
    assert "let factuo_latch_n0_xon = @n.xc8.xon.nsg13_lv_nmos[factuo]\n" in built["draws"]
    assert "sky130" not in text and ".param vdd=1.2 " in text


@pytest.mark.parametrize("latch, names", [(False, [case.name for case in strike.cases()]),
                                          (True, ["latch_n1", "latch_n0"])])
def test_generated_decks_are_up_to_date(study, latch, names):
    path = strike.generated_path(study, latch=latch)
    found = strike.corner_cases(study, latch=latch)
    nominal = {case.name: case.qnom for case in found}
    print(f"{path.name}: {nominal}")
    assert [case.name for case in found] == names
    assert all(value > 0 for value in nominal.values())
    assert strike.generated_text(study, nominal, latch=latch) == path.read_text()


def test_latch_deck_carries_the_nominal_of_the_full_deck(study):
    full = {case.name: case.qnom for case in strike.corner_cases(study)}
    latch = {case.name: case.qnom for case in strike.corner_cases(study, latch=True)}
    assert latch == {name: full[name] for name in ("latch_n1", "latch_n0")}


def test_generated_deck_with_other_cases_fails(study, tmp_path):
    for folder in ("decks", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    path = strike.generated_path(study, tmp_path, latch=True)
    path.write_text(path.read_text().replace("latch_n0", "latch_nx"))
    with pytest.raises(RunError) as error:
        strike.corner_cases(study, tmp_path, latch=True)
    print(f"renamed case: {error.value}")


# Readback against a direct operating point

def test_readback_draws_give_the_sample_current(study, every, tmp_path):
    # The readback of xnq in a mismatch sample of keeper_q1, set into a lone nominal device at the
    # sample's own terminal voltages, must give the sample's drain current. A nominal device at the
    # same voltages shows how far off a wrong or missing draw would be.
    case = [every[0]]
    probe = "@n.xc1.xnq.nsg13_lv_nmos[ids]"
    # return to the constant plot after the op, where the deck's own vectors must stand for its transients
    shifts = (f"op\nlet ids_sample = {probe}\nprint ids_sample\nlet vq = v(s1)\nprint vq\nlet vqb = v(o1)\nprint vqb\n"
              "setplot const\n")
    header = kit.header(KIT, CORNER, seed=SAMPLE_SEED, mismatch=True)
    deck = strike.deck(header, strike.cell_netlist(kit_name=KIT), strike.params(study, halvings=0), case, shifts,
                       kit_name=KIT)
    log, _ = Runner(tmp_path / "sample", "strike", jobs=1).run(deck, [], "sample", names=strike.instance_names(case))
    printed = figures(log)
    draws = {draw: printed[strike.draw_name(case[0], "xnq", draw)] for draw in kit.kit_info(KIT)["draws"]}
    print(f"keeper_q1 xnq, seed {SAMPLE_SEED}: {draws}, ids {printed['ids_sample']:.6e} A at "
          f"q {printed['vq']:.6g} V, qb {printed['vqb']:.6g} V")
    assert draws["w"] != 0.15e-6 and draws["l"] != 0.13e-6 and draws["delvto"] != 0 and draws["factuo"] != 1

    def lone(values):
        alters = "".join(f"alter @n.x1.nsg13_lv_nmos[{name}] = {values[name]!r}\n" for name in ("delvto", "factuo"))
        text = (f"* lone device\n{kit.header(KIT, CORNER)}Vd d 0 {printed['vq']!r}\nVg g 0 {printed['vqb']!r}\n"
                f"X1 d g 0 0 sg13_lv_nmos w={values['w']!r} l={values['l']!r}\n"
                f".control\n{alters}op\nlet ids_lone = @n.x1.nsg13_lv_nmos[ids]\nprint ids_lone\n.endc\n.end\n")
        log, _ = Runner(tmp_path / "lone", "op", jobs=1).run(text, [], "lone")
        return figures(log)["ids_lone"]

    drawn = lone(draws)
    nominal = lone({"w": 0.15e-6, "l": 0.13e-6, "delvto": 0.0, "factuo": 1.0})
    print(f"lone device: {drawn:.6e} A with the draws, {nominal:.6e} A nominal")
    assert drawn == pytest.approx(printed["ids_sample"], rel=1e-5)
    assert abs(nominal / printed["ids_sample"] - 1) > 1e-2


# Cells stage at a kit without the cell Monte Carlo

class CannedRunner:
    """Runner whose strike logs give every case the same Qcrit and a transient's time points, and whose latch
    log writes and holds."""

    def __init__(self, build, stage):
        self.jobs = 2

    def map(self, jobs):
        records = []
        for deck, _, label, _, _ in jobs:
            names = re.search(r"^set names = \( (.*) \)$", deck, re.M)
            if names:
                log = "".join(f"qcrit_{name}_fc = 4.5\n" for name in names.group(1).split())
                log += "transients = 20\ntimepoints = 346\n"
            else:
                log = "written0_v = 1e-05\nheld0_v = 5e-05\nwritten1_v = 1.19998\nheld1_v = 1.19984\n"
            records.append({"log": log, "seconds": 1.0, "label": label})
        return records


def test_cells_stage_runs_the_map_monte_carlo_after_the_nominal_part(study, tmp_path, monkeypatch, capsys):
    for folder in ("decks", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    monkeypatch.setattr(cells, "Runner", CannedRunner)
    called = []

    def refused(*arguments, **options):
        raise AssertionError("the delvto tables ran at a kit of four draws")

    def recorded(stage_study, nominal, build, project):
        assert cells.result_path(build, stage_study.result).is_file()
        called.append(nominal)

    monkeypatch.setattr(cellmc, "run", refused)
    monkeypatch.setattr(cellmc, "run_maps", recorded)
    result = cells.run(study, tmp_path / "build", tmp_path)
    print(capsys.readouterr().out)
    assert [row["qcrit_fc"] for row in result["cases"]] == [4.5] * 8
    assert called == [{row["name"]: 4.5 for row in result["cases"]}]
    assert (tmp_path / strike.generated_path(study, latch=True).relative_to(ROOT)).is_file()


def test_surrogate_command_needs_the_cell_monte_carlo(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    code = cli.main(["--study", "axmis_sg13g2.toml", "--build", str(tmp_path), "surrogate"])
    err = capsys.readouterr().err
    print(err)
    assert code == 1 and "run 'axmis cells' first" in err
