"""SG13G2 cell Monte Carlo and surrogate through the draw maps"""

import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest
from conftest import CASES, ROOT

from axmis import (cellmc, cells, devices, drawmap, evaluation, extract, kit, mapfeatures, pending, regression, store,
                   strike, study as studies, surrogate)
from axmis.ngspice import Runner, figures
from axmis.reports import surrogate as surrogate_report
from axmis.study import Device

KIT = "ihp-sg13g2"
MAPS = json.loads((CASES / "sg13g2_draw_maps.json").read_text())
SAMPLE_SEED = 400001


@pytest.fixture(scope="module")
def study():
    return studies.load(ROOT / "axmis_sg13g2.toml").at("tt")


@pytest.fixture(scope="module")
def latch(study):
    return strike.corner_cases(study, ROOT, latch=True)


def written_maps():
    """The maps that the maps stage writes at present, the 0.3 um sizes alone."""
    return {name: MAPS["maps"][name] for name in MAPS["written"]}


# Sizes without a written map

def test_a_transistor_without_a_written_map_fails_its_case(latch):
    transistors = cellmc.map_transistors(latch[0], ROOT, KIT)
    draws = mapfeatures.nominal_draws(MAPS["maps"], transistors)
    with pytest.raises(evaluation.MissingMap) as caught:
        mapfeatures.features(written_maps(), transistors, draws, "latch_n1")
    print(caught.value)
    assert "xtn (nfet_w0.15_l0.13)" in str(caught.value) and "xfp (pfet_w0.15_l0.13)" in str(caught.value)
    assert "xop" not in str(caught.value).split(";")[0]

    # the same draws through every map give one row of 30 features
    row = mapfeatures.features(MAPS["maps"], transistors, draws, "latch_n1")
    assert row.shape == (1, 3 * len(transistors))


def test_unmapped_cases_name_both_latch_cases(latch):
    failed = cellmc.unmapped_cases(written_maps(), latch, ROOT, KIT)
    print(failed)
    assert sorted(failed) == ["latch_n0", "latch_n1"]
    assert cellmc.unmapped_cases(MAPS["maps"], latch, ROOT, KIT) == {}


class RefusedRunner:
    def __init__(self, *arguments, **options):
        raise AssertionError("a sample ran although no case can be mapped")


def test_unmapped_cases_stand_as_misses_and_run_nothing(study, tmp_path, monkeypatch, capsys):
    for folder in ("decks", "cells", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    build = tmp_path / "build"
    store.write(drawmap.result_path(build, study.result), {"maps": written_maps()})
    store.write(build / "mismatch" / f"model_{study.result}.json", {"run": {}, "sizes": {}})
    monkeypatch.setattr(cellmc, "Runner", RefusedRunner)
    nominal = {case.name: case.qnom for case in strike.corner_cases(study, ROOT, latch=True)}

    result = cellmc.run_maps(study, nominal, build, tmp_path)
    assert result["montecarlo"] == [] and sorted(result["failed"]) == ["latch_n0", "latch_n1"]
    found = surrogate.run(study, build, tmp_path)
    out = capsys.readouterr().out
    print(out)
    assert all(entry["failed"] and not entry["written"] for entry in found["cases"].values())
    assert store.read(surrogate.model_path(build, study.result))["cases"] == {}
    rows = dict(pending.read_rows(tmp_path / pending.LIST))
    for name in ("latch_n1", "latch_n0"):
        reason = rows[f"miss:surrogate/{study.result}/{name}"]
        assert "no written draw map of xtn (nfet_w0.15_l0.13)" in reason and "left out of the written model" in reason
    assert "No case has a surrogate in this run" in surrogate_report.map_surrogate_markdown(found, result, tmp_path)


# Variance split

def linear(coefficients):
    count = len(coefficients)
    return {"names": [f"f{index}" for index in range(count)], "degree": 1,
            "powers": np.eye(count, dtype=int).tolist(), "mean": [0.0] * count, "scale": [1.0] * count,
            "coef": list(coefficients), "intercept": 5.0, "alpha": 1.0}


def two_sizes():
    return {"a": {"mean": {"vth0": 0.5, "dibl": 0.03, "rc": 0.3}, "cov": {"vth0": 0.04, "dibl": 0.05, "rc": 0.02},
                  "correlation": np.eye(3).tolist()},
            "b": {"mean": {"vth0": 0.45, "dibl": 0.02, "rc": 0.4}, "cov": {"vth0": 0.03, "dibl": 0.1, "rc": 0.05},
                  "correlation": np.eye(3).tolist()}}


def test_split_by_parameter_against_a_hand_calculation():
    sizes = two_sizes()
    coefficients = [-20.0, 3.0, 8.0, 5.0, -40.0, -2.0]
    transistors = [("xa", "a"), ("xb", "b")]
    split = regression.split_by_parameter(linear(coefficients), sizes, transistors, 20000, 1)

    # Each share is (coefficient times SD) squared over the sum of those squares
    terms = {}
    for index, (instance, size) in enumerate(transistors):
        for offset, parameter in enumerate(regression.PARAMETERS):
            sd = sizes[size]["cov"][parameter] * sizes[size]["mean"][parameter]
            terms[(instance, parameter)] = (coefficients[3 * index + offset] * sd) ** 2
    total = sum(terms.values())
    for (instance, parameter), value in terms.items():
        print(f"{instance} {parameter}: {split[instance][parameter]:.4f} against {value / total:.4f} by hand")
        assert split[instance][parameter] == pytest.approx(value / total, rel=0.04, abs=1e-4)
    assert sum(sum(shares.values()) for shares in split.values()) == pytest.approx(1.0)


def test_largest_parameter_shares_in_both_orders():
    first = {"xa": {"vth0": 0.45, "dibl": 0.01, "rc": 0.04}, "xb": {"vth0": 0.1, "dibl": 0.0, "rc": 0.4}}
    second = {"xb": first["xb"], "xa": first["xa"]}
    for split in (first, second):
        chosen = surrogate_report.largest_parameter_shares(split)
        assert [(instance, parameter) for instance, parameter, _ in chosen] == [("xa", "vth0"), ("xb", "rc")]
    totals = surrogate_report.parameter_totals(first)
    assert totals == pytest.approx({"vth0": 0.55, "dibl": 0.01, "rc": 0.44})


def test_split_refuses_a_surrogate_of_other_width():
    with pytest.raises(ValueError, match="need 6 features"):
        regression.split_by_parameter(linear([1.0, 2.0, 3.0]), two_sizes(), [("xa", "a"), ("xb", "b")], 100, 1)


# Replay post script

def sample_record(study, latch, build):
    values = strike.params(study, montecarlo=1)
    deck = strike.deck(kit.header(KIT, study.corner, seed=SAMPLE_SEED, mismatch=True),
                       strike.cell_netlist(ROOT, KIT), values, latch,
                       template=strike.generated_path(study, ROOT, latch=True), project=ROOT, kit_name=KIT)
    return Runner(build, "sample").run_cached(deck, [], f"sample-{SAMPLE_SEED}", SAMPLE_SEED,
                                              strike.instance_names(latch))


def test_replay_post_script_against_the_stage_at_one_sample(study, latch, tmp_path):
    record = sample_record(study, latch, tmp_path / "runs")
    printed = figures(record["log"])
    qcrit = strike.qcrit(record["log"], latch)

    # Stage: the sample's draws as the cell Monte Carlo reads them, through the maps of every size
    model, expected = {}, {}
    generator = np.random.default_rng(3)
    for case in latch:
        transistors = cellmc.map_transistors(case, ROOT, KIT)
        draws = evaluation.read_draws(printed, case.name, transistors, "sample")
        row = mapfeatures.features(MAPS["maps"], transistors, draws, case.name)
        coefficients = linear(generator.normal(0, 1, row.shape[1]))
        coefficients.update(mean=row[0].tolist(), scale=np.abs(row[0]).tolist(), intercept=qcrit[case.name] * 1.03)
        model[case.name] = {"transistors": transistors, "coefficients": coefficients}
        expected[case.name] = float(regression.replay_ratio(regression.evaluate(coefficients, row)[0],
                                                            qcrit[case.name]))
    print(f"stage: {expected}")
    assert all(0 < ratio < 1 for ratio in expected.values())

    # Post script: the written model, the written maps and the sample's log in signoff's run folder
    build = tmp_path / "build"
    store.write(drawmap.result_path(build, study.result), {"maps": MAPS["maps"]})
    store.write(evaluation.model_path(build, study.result),
                {"run": {"maps_checksum": store.checksum(MAPS["maps"])}, "cases": model})
    run = tmp_path / "signoff-run"
    run.mkdir()
    (run / "run.log").write_text(record["log"])
    environment = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.2",
                       SIGNOFF_TEMP="24.85", PYTHONPATH=str(ROOT))
    script = ("import sys\nfrom axmis import replay\ncode = replay.main(['ihp-sg13g2'])\n"
              "print('imported', [name for name in ('scipy', 'lmfit', 'sklearn', 'matplotlib') if name in sys.modules])\n"
              "raise SystemExit(code)\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, env=environment, capture_output=True,
                          text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "imported []" in done.stdout
    found = {name: float(value) for name, value in re.findall(r"^replay_(\w+) = (\S+)$", done.stdout, re.M)}
    assert found.keys() == expected.keys()
    for name, ratio in expected.items():
        assert found[name] == pytest.approx(ratio, rel=1e-6)

    # a maps file other than the one the model was fitted through fails the script
    changed = json.loads(json.dumps(MAPS["maps"]))
    changed["nfet_w0.3_l0.13"]["coefficients"]["rc"][0] += 1e-3
    store.write(drawmap.result_path(build, study.result), {"maps": changed})
    done = subprocess.run([sys.executable, "-m", "axmis.replay", "ihp-sg13g2"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1 and "other draw maps" in done.stderr


@pytest.mark.parametrize("line, match", [
    ("w_latch_n1_xtn = 1.5e-07x", "not a number"),
    ("qcrit_latch_n1_fc = 0", "must be above 0"),
    ("factuo_latch_n1_xtn = nan", "is nan"),
])
def test_replay_log_refuses_garbled_lines(line, match):
    from axmis import replay

    with pytest.raises(ValueError, match=match):
        replay.read_draw_log(f"qcrit_latch_n0_fc = 5.3\n{line}\n")


def test_replay_refuses_a_log_without_a_draw(latch):
    from axmis import replay

    transistors = cellmc.map_transistors(latch[0], ROOT, KIT)
    model = {"latch_n1": {"transistors": transistors, "coefficients": linear([1.0] * 30)}}
    with pytest.raises(ValueError, match="gives no w_latch_n1_xtn"):
        replay.map_ratios({"cases": model, "maps": MAPS["maps"]}, "qcrit_latch_n1_fc = 3.9\n")
    with pytest.raises(ValueError, match="holds no case"):
        replay.map_ratios({"cases": {}, "maps": MAPS["maps"]}, "qcrit_latch_n1_fc = 3.9\n")


# Map test of the features

def direct_parameters(study, device, draws, build):
    """Vth0, DIBL and r_c of one nominal instance with draws altered in after the operating point, swept and
    extracted as the device stage does."""
    header = kit.header(KIT, study.corner)
    deck = devices.idvg_deck(study, header, devices.own_netlist(ROOT, KIT), [device], ROOT)
    lines = "op\n" + "".join(f"alter {kit.device_parameter(KIT, device.kind, 'x1.x0', name)} = {value:.12g}\n"
                             for name, value in draws.items())
    lines += "".join(f"print {kit.device_parameter(KIT, device.kind, 'x1.x0', name)}\n" for name in draws)
    sweep = re.search(r"^dc ", deck, re.M)
    deck = deck[:sweep.start()] + lines + deck[sweep.start():]
    outputs = [f"{name}.txt" for name in devices.SWEEPS]
    record = Runner(build, "direct").run_cached(deck, outputs, f"direct-{device.name}", None,
                                                {"x1": device.name})
    printed = {key.lower(): float(value) for key, value in
               re.findall(r"^\s*(@\S+\[\w+\])\s*=\s*([-+0-9.eE]+)\s*$", record["log"], re.M)}
    for name, value in draws.items():
        read = printed[kit.device_parameter(KIT, device.kind, "x1.x0", name).lower()]
        assert read == pytest.approx(value, rel=1e-9)
    (curve,), _ = devices.curves(record["outputs"], record["log"], 1)
    vdd = study.corner["vdd"]
    values = extract.thresholds(curve, vdd, study.sweep["vd_lin"])
    vg, idsat = curve["sat_coarse"]
    rc = extract.fit_rc(vg, idsat, device.width * 1e-6, MAPS["ceff"][device.kind], study.v_inj(device.kind),
                        values["vth0"], values["dibl"], vdd, study.fit["vg_ref"], study.fit["half_window"],
                        device=device.name)
    return {"vth0": values["vth0"], "dibl": values["dibl"], "rc": rc}


def test_mapped_factuo_against_direct_sweep(study, tmp_path):
    device = Device("nfet", 0.3, 0.13)
    entry = MAPS["maps"][device.name]
    draws = dict(entry["nominal"])
    draws["factuo"] += 2.0 * entry["sigma"]["factuo"]
    draws["delvto"] -= 1.0 * entry["sigma"]["delvto"]
    direct = direct_parameters(study, device, draws, tmp_path)
    mapped = mapfeatures.features({device.name: entry}, [("xon", device.name)],
                                  {"xon": {name: [value] for name, value in draws.items()}}, "map test")[0]
    shares = {}
    for index, name in enumerate(regression.PARAMETERS):
        shares[name] = abs(mapped[index] - direct[name]) / MAPS["sd"][device.name][name]
        print(f"{name}: mapped {mapped[index]:.6g}, direct {direct[name]:.6g}, {shares[name]:.2%} of the Monte Carlo "
              "SD")
    assert max(shares.values()) <= drawmap.SIGMA_SHARE


# Attribution of factuo against a second simulation

def factuo_subcircuit(value):
    """The kit's sg13_lv_nmos as a subcircuit of its own whose PSP instance takes factuo as a netlist
    parameter, so the shift is set when the netlist is read and not by alter."""
    path = kit.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"
    text = path.read_text()
    body = re.search(r"^\.subckt sg13_lv_nmos .*?^\.ends", text, re.M | re.S | re.I).group(0)
    body = body.replace(".subckt sg13_lv_nmos d g s b", ".subckt sg13_lv_nmos_factuo d g s b factuo_set=1", 1)
    body = re.sub(r"^(\s*)\.include (\S+)", lambda match: f"{match.group(1)}.include {path.parent / match.group(2)}", body,
                  flags=re.M)
    body, count = re.subn(r"^(\s*\+\s*)factuo=1\s*$", r"\1factuo=factuo_set", body, flags=re.M)
    assert count >= 1, "the kit's sg13_lv_nmos sets no factuo=1 line"
    return body + f"\n.param factuo_shifted={value:.12g}\n"


def test_factuo_attribution_against_a_second_simulation(study, latch, tmp_path):
    decks = cellmc.draw_shifts(study, latch, "factuo", ROOT)
    instance = "xfn"
    position = [item[0] for item in strike.transistors("sg13_latch_node", ROOT, KIT)].index(instance)
    label, shifted = decks[position]
    value = shifted[0][2]
    assert shifted[0][1] == instance and shifted[1][1] == instance
    assert value == pytest.approx(1 + 2 * kit.draw_sigmas(KIT, "nfet", 0.15, 0.13)["factuo"])

    # Product: the nominal search and the alter of the attribution deck
    header = kit.header(KIT, study.corner)
    netlist = strike.cell_netlist(ROOT, KIT)
    values = strike.params(study)
    template = strike.generated_path(study, ROOT, latch=True)
    jobs = [(strike.deck(header, netlist, values, latch, template=template, project=ROOT, kit_name=KIT), [],
             "nominal", None, strike.instance_names(latch)),
            (strike.deck(header, netlist, values, latch, "".join(item[3] for item in shifted), template=template,
                         project=ROOT, kit_name=KIT), [], label, None, strike.instance_names(latch))]

    # Second simulation: the cell with that transistor built from a copy of the kit's subcircuit
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in strike.kit_cells(KIT):
        text = (ROOT / kit.cell_folder(KIT) / f"{name}.sp").read_text()
        if name == "sg13_latch_node":
            text, count = re.subn(r"^(Xfn m n vss vss) sg13_lv_nmos (w=\S+ l=\S+)$",
                                  r"\1 sg13_lv_nmos_factuo \2 factuo_set={factuo_shifted}", text, flags=re.M)
            assert count == 1
            text = factuo_subcircuit(value) + text
        (folder / f"{name}.sp").write_text(text)
    second = "".join(f".include {folder / name}.sp\n" for name in strike.kit_cells(KIT))
    jobs.append((strike.deck(header, second, values, latch, template=template, project=ROOT, kit_name=KIT), [],
                 "second", None, strike.instance_names(latch)))
    records = dict(zip(("nominal", label, "second"), Runner(tmp_path / "build", "attribution").map(jobs)))

    nominal = strike.qcrit(records["nominal"]["log"], latch)
    found = cellmc.draw_attribution_results([(label, shifted)], records, nominal, latch, "factuo")
    printed = figures(records["second"]["log"])
    assert printed["factuo_latch_n1_xfn"] == pytest.approx(value, rel=1e-6)
    assert printed["factuo_latch_n1_xtn"] == 1.0
    searched = strike.qcrit(records["second"]["log"], latch)

    # Hold each case's change to the search's resolution, and require a change well above it
    resolution = study.strike["q_high_fc"] / 2 ** study.strike["halvings"]
    for case in latch:
        product = found[case.name][instance]["change_fc"]
        direct = searched[case.name] - nominal[case.name]
        print(f"{case.name}: factuo of {instance} at {value:.6f} moves Qcrit by {product:+.5f} fC by alter and "
              f"{direct:+.5f} fC in the second simulation (resolution {resolution:.5f} fC)")
        assert abs(product - direct) <= 2 * resolution
    assert max(abs(found[case.name][instance]["change_fc"]) for case in latch) > 10 * resolution


# Wiring

def test_cell_montecarlo_serves_both_kits():
    assert cells.montecarlo_built("sky130") and cells.montecarlo_built(KIT)
    assert cells.uses_maps(KIT) and not cells.uses_maps("sky130")


def test_surrogate_model_path_is_shared():
    assert surrogate.model_path("build", "x") == evaluation.model_path("build", "x")
