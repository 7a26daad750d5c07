"""Bench predict"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from axmis import cellmc, corrected, devices, drawmap, kit, mismatch, regression, store, strike, surrogate


def check_netlist(project, kit_name="sky130"):
    """Under signoff, the configured netlist must hold the device handles that the samples ran."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        return
    text = Path(path).read_text()
    handles = (Path(project) / devices.netlist_path(kit_name)).read_text()
    included = [Path(name) for name in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.M | re.I)]
    if handles not in text and not any(name.is_file() and name.read_text() == handles for name in included):
        raise store.StoreError(f"{path}: does not hold the device handles of {devices.netlist_path(kit_name)}, "
                               "which the kept samples ran")


# Kits whose surrogate stage is built. At any other kit the bench prints the device figures alone and says so,
# while at these a missing surrogate model fails the bench.
SURROGATE_KITS = ("sky130", "ihp-sg13g2")


def figures(study, build, project=devices.ROOT):
    """Every figure of the bench, redone from the kept sweeps: name to value."""
    values, stats = device_figures(study, build)
    if study.kit not in SURROGATE_KITS:
        print(f"predict: the surrogate stage of {study.kit} is not built, so this bench prints the sigma_ID and "
              "area-law figures alone", file=sys.stderr, flush=True)
        return values
    values.update(surrogate_figures(study, build, stats, project))
    return values


def device_figures(study, build):
    """The sigma_ID and area-law figures redone from the kept sweeps, and the statistics of every size."""
    corner = study.result
    result = mismatch.load(build, corner)
    ceff = mismatch.nominal_ceff(devices.load(build, corner))
    records = [kept_record(build, name) for name in result["samples"]]
    print(f"predict: extracting {len(records)} kept samples", flush=True)
    _, stats, laws = mismatch.analyse(study, records, ceff)

    # corrected form from the kept extended nominal sweep
    if not isinstance(result.get("nominal"), str):
        raise store.StoreError(f"{mismatch.result_path(build, corner)}: names no kept nominal sweep for the corrected "
                               "form; run 'axmis mismatch' again")
    nominal = mismatch.nominal_curves(study, kept_record(build, result["nominal"]), ceff)
    print(f"predict: {corrected.DRAWS} draws of each size for the corrected form", flush=True)
    mismatch.corrected_forms(study, stats, nominal, ceff)

    values = {}
    for device in study.devices:
        entry = stats[device.name]
        label = mismatch.figure_name(device.name)
        values[f"sigma_id_error_{label}"] = abs(entry["worst"]["full"][0])
        for number, index in enumerate(entry["checked"], start=1):
            values[f"vg_{label}_s{number}"] = float(entry["vg"][index])
            values[f"pred_{label}_s{number}"] = float(entry["predicted"]["full"][index])

        # a size without a corrected form prints none of its figures, so its rows fail
        if "corrected" not in entry["worst"]:
            print(f"predict: {device.name} has no corrected form: {entry['failed']['corrected']}", file=sys.stderr,
                  flush=True)
            continue
        values[f"corrected_error_{label}"] = abs(entry["worst"]["corrected"][0])
        for number, index in enumerate(entry["checked"], start=1):
            values[f"cpred_{label}_s{number}"] = float(entry["predicted"]["corrected"][index])
    for law in laws:
        if "failed" not in law:
            values[f"law_error_{law['kind']}_{law['parameter']}_{mismatch.law_label(law)}"] = abs(law["worst"][1])
    return values, stats


def kept_record(build, name):
    """A run record that the mismatch stage kept, or a StoreError that says what to do."""
    try:
        return store.read(Path(build) / name)
    except store.StoreError as error:
        raise store.StoreError(f"kept sweep {error}; run 'axmis mismatch' again") from None


def sigma_figure(entry, name, path, sizes, transistors):
    """The predicted sigma_Qcrit of a written case, or nothing where the model left it out."""
    if not surrogate.keeps_sigma(entry, name, path):
        print(f"predict: the predicted sigma_Qcrit of {name} is left out of {path}, so this bench prints the case's "
              "attribution alone", file=sys.stderr, flush=True)
        return {}
    return {f"sigma_qcrit_{name}": surrogate.predictions(entry["coefficients"], sizes, transistors)["full"]}


def surrogate_figures(study, build, stats, project=devices.ROOT):
    """Predicted sigma_Qcrit and the worst attribution ratio of every case of the written surrogate model,
    with the mismatch statistics just redone. A case whose predicted sigma_Qcrit the model left out gives its
    attribution ratio alone."""
    if tuple(kit.kit_info(study.kit)["draws"]) == drawmap.DRAWS:
        return map_surrogate_figures(study, build, stats, project)
    corner = study.result
    path = surrogate.model_path(build, corner)
    model = store.load(path, "surrogate model", "axmis surrogate")
    cell_result = cellmc.load(build, corner)
    surrogate.check_same_run(model, cell_result, path, cellmc.result_path(build, corner))
    written = model["cases"]
    table = cellmc.load_table(build, corner)
    sizes = {name: mismatch.summary(entry) for name, entry in stats.items()}
    values = {}
    for case in strike.cases(project):
        if case.name not in written:
            continue
        entry = written[case.name]
        transistors = [tuple(pair) for pair in entry["transistors"]]
        sigma_mc = float(np.std([sample["qcrit_fc"][case.name] for sample in cell_result["montecarlo"]], ddof=1))
        simulated = np.array([cell_result["attribution"][case.name][instance]["change_fc"]
                              for instance, _ in transistors])
        changes = regression.evaluate(entry["coefficients"], surrogate.shifted_rows(table, transistors))
        ratios = regression.attribution_ratio(changes[1:] - changes[0], simulated, sigma_mc)
        values.update(sigma_figure(entry, case.name, path, sizes, transistors))
        values[f"attribution_{case.name}"] = float(np.max(ratios))
    return values


def map_surrogate_figures(study, build, stats, project=devices.ROOT):
    """Predicted sigma_Qcrit and the worst attribution ratio over the delvto and factuo shifts of every latch
    case of the written surrogate model, through the written draw maps."""
    corner = study.result
    path = surrogate.model_path(build, corner)
    model = store.load(path, "surrogate model", "axmis surrogate")
    cell_result = cellmc.load(build, corner)
    surrogate.check_same_run(model, cell_result, path, cellmc.result_path(build, corner))
    maps = drawmap.load(build, corner)["maps"]
    if model["run"].get("maps_checksum") != store.checksum(maps):
        raise store.StoreError(f"{path}: fitted through other draw maps than {drawmap.result_path(build, corner)}; "
                               "run 'axmis surrogate' again")
    sizes = {name: mismatch.summary(entry) for name, entry in stats.items()}
    values = {}
    for case in strike.corner_cases(study, project, latch=True):
        if case.name not in model["cases"]:
            continue
        entry = model["cases"][case.name]
        transistors = [tuple(pair) for pair in entry["transistors"]]
        sigma_mc = float(np.std([sample["qcrit_fc"][case.name] for sample in cell_result["montecarlo"]], ddof=1))
        shifted, simulated, _ = surrogate.map_attribution(maps, transistors, cell_result, case.name)
        changes = regression.evaluate(entry["coefficients"], shifted)
        ratios = regression.attribution_ratio(changes[1:] - changes[0], simulated, sigma_mc)
        values.update(sigma_figure(entry, case.name, path, sizes, transistors))
        values[f"attribution_{case.name}"] = float(np.max(ratios))
    if not values:
        print(f"predict: the written surrogate model of {corner} holds no case, so this bench prints no sigma_Qcrit "
              "or attribution figure", file=sys.stderr, flush=True)
    return values


def main(study, build="build", project=devices.ROOT):
    check_netlist(project, study.kit)
    for name, value in figures(study, build, project).items():
        print(f"{name} = {value:.6e}")
    return 0
