"""delvto tables or draw maps, cell Monte Carlo and attribution decks"""

import math
import re
import time
from pathlib import Path

import numpy as np

from axmis import devices, drawmap, evaluation, extract, kit, spec, store, strike
from axmis.evaluation import PARAMETERS, table_path
from axmis.ngspice import Runner, RunError, figures
from axmis.study import QUANTISATION_SHARE, Device

CELL_SIZES = (("nfet", 0.42, 0.15), ("nfet", 0.84, 0.15), ("pfet", 0.42, 0.15), ("pfet", 0.84, 0.15))
OUTPUTS = [f"{name}.txt" for name in devices.SWEEPS]


def kit_sigma(kind, width, length):
    """Sigma in V of the kit's delvto mismatch draw, W and L in um.

    The kit (models_fet.spice, models_global.spice) scales the nfet draw by its geometric factors,
    written there as (0.008*8/l + 0.992)(0.035*7/w + 0.965)(0.001*56/(w*l) + 0.999). The pfet draw is
    added after the factors, so only its corner shift carries them.
    """
    area = width * length
    if kind == "nfet":
        return (3.356e-3 / math.sqrt(area) * (0.992 + 0.064 / length) * (0.965 + 0.245 / width)
                * (0.999 + 0.056 / area))
    if kind == "pfet":
        return 5.856e-3 / math.sqrt(area)
    raise ValueError(f"no kit sigma of delvto for {kind!r}, only nfet and pfet")


def load_table(build, result):
    return store.load(table_path(build, result), "delvto tables", "axmis cells")


def result_path(build, result):
    return Path(build) / "cellmc" / f"{result}.json"


def load(build, result):
    return store.load(result_path(build, result), "cell Monte Carlo and attribution", "axmis cells")


# Decks

def parameter(study, index, kind):
    """The delvto of device index as ngspice names it."""
    return f"@m.x{index}.x0.{kit.kit_info(study.kit)['instance'][kind]}[delvto]"


def instance_names(entries):
    return {f"x{index}": f"device {device.name} at delvto {value:+.6f} V"
            for index, (device, value) in enumerate(entries, start=1)}


def delvto_deck(study, header, netlist, entries, project=devices.ROOT):
    """The Id-VG deck of (Device, delvto) entries, each delvto set by alter and printed back.

    Note that alter replaces the whole delvto of the kit's instance, so at a skewed corner the value
    must include the corner's own shift, which is zero at tt.
    """
    if not entries:
        raise ValueError("a delvto deck needs at least one device")
    deck = devices.idvg_deck(study, header, netlist, [device for device, _ in entries], project)
    alters = "".join(f"alter {parameter(study, index, device.kind)} = {value:.12g}\n"
                     for index, (device, value) in enumerate(entries, start=1))
    prints = "".join(f"print {parameter(study, index, device.kind)}\n"
                     for index, (device, _) in enumerate(entries, start=1))

    # Set each delvto first and print it back before the first sweep
    start = "\n.control\nset noaskquit\n"
    if start not in deck:
        raise ValueError("the Id-VG deck has no control section that starts with set noaskquit")
    deck = deck.replace(start, start + alters, 1)
    sweep = re.search(r"^dc ", deck, re.M)
    if not sweep:
        raise ValueError("the Id-VG deck has no dc sweep")
    return deck[:sweep.start()] + prints + deck[sweep.start():]


def grid(device, points, span):
    """delvto values from -span to +span kit sigmas, the middle one exactly zero."""
    if points < 2:
        raise ValueError(f"a table needs at least two points, not {points}")
    sigma = kit_sigma(device.kind, device.width, device.length)
    shares = (2 * np.arange(points) - (points - 1)) / (points - 1)
    return [float(share * span * sigma) for share in shares]


def as_device(size):
    return size if isinstance(size, Device) else Device(size[0], float(size[1]), float(size[2]))


def table_deck(study, header, netlist, sizes, points=41, span=6.0, project=devices.ROOT):
    """One deck of every size at each delvto of its grid, and its (Device, delvto) entries in deck order."""
    chosen = [as_device(size) for size in sizes]
    for device in chosen:
        if chosen.count(device) > 1:
            raise ValueError(f"{device.name} is listed twice")
    entries = [(device, value) for device in chosen for value in grid(device, points, span)]
    return delvto_deck(study, header, netlist, entries, project), entries


# Reading a run

def readback(study, log, entries, label="deck"):
    """The delvto of every entry as the log prints it, each checked against the value set."""
    printed = {}
    for name, value in re.findall(r"^\s*(@m\.\S+\[delvto\])\s*=\s*(\S+)\s*$", log, re.M):
        printed[name.lower()] = float(value)
    found = []
    for index, (device, value) in enumerate(entries, start=1):
        name = parameter(study, index, device.kind).lower()
        if name not in printed:
            raise RunError(f"{label}: the log gives no {name} ({device.name})")
        if not math.isclose(printed[name], value, rel_tol=1e-10, abs_tol=1e-15):
            raise RunError(f"{label}: {device.name} reads delvto {printed[name]:.12g} V, "
                           f"it was set to {value:.12g} V")
        found.append(printed[name])
    return found


def characterise(study, entries, outputs, log, ceff):
    """Vth0, DIBL and r_c of every entry, as the device stage extracts them.

    ceff maps each type to its C_eff in F/m2.
    """
    sweep, fit = study.sweep, study.fit
    vdd = study.corner["vdd"]
    per_device, _ = devices.curves(outputs, log, len(entries))
    rows = []
    for (device, value), curve in zip(entries, per_device):
        label = f"{device.name} at delvto {value:+.6f} V"
        try:
            values = extract.thresholds(curve, vdd, sweep["vd_lin"])
            vg, idsat = curve["sat_coarse"]
            rc = extract.fit_rc(vg, idsat, device.width * 1e-6, ceff[device.kind], study.v_inj(device.kind),
                                values["vth0"], values["dibl"], vdd, fit["vg_ref"], fit["half_window"],
                                device=label)
        except extract.ExtractError as error:
            message = str(error)
            raise extract.ExtractError(message if label in message else f"{label}: {message}") from None
        rows.append({"vth0": values["vth0"], "dibl": values["dibl"], "rc": rc})
    return rows


def tabulate(study, build, project=devices.ROOT, sizes=CELL_SIZES, points=41):
    """Tabulate Vth0, DIBL and r_c of each size against delvto and write build/tables/RESULT.json."""
    corner = study.corner
    path = table_path(build, study.result)
    ceff = {kind: values["capacitance"] for kind, values in devices.load(build, study.result)["ceff"].items()}
    header = kit.header(study.kit, corner)
    store.remove(path)
    deck, entries = table_deck(study, header, devices.own_netlist(project, study.kit), sizes, points, project=project)

    # Run the table deck
    chosen = list(dict.fromkeys(device for device, _ in entries))
    print(f"tables: sweeping {len(chosen)} sizes at {points} delvto points each ({len(entries)} devices) "
          f"at {study.result}", flush=True)
    record = Runner(build, "tables").run_cached(deck, OUTPUTS, f"{study.result}-table", None,
                                                instance_names(entries))
    print(f"tables: the deck ran in {record['seconds']:.1f} s", flush=True)

    # Check the readback and extract
    readback(study, record["log"], entries, "table")
    rows = characterise(study, entries, record["outputs"], record["log"], ceff)

    # Collect each size's rows
    result = {}
    for device in chosen:
        picked = [(value, row) for (owner, value), row in zip(entries, rows) if owner == device]
        result[device.name] = {"kind": device.kind, "width": device.width, "length": device.length,
                               "kit_sigma": kit_sigma(device.kind, device.width, device.length),
                               "delvto": [value for value, _ in picked],
                               **{name: [row[name] for _, row in picked] for name in PARAMETERS}}
        entry = result[device.name]
        print(f"tables: {device.name:18s} sigma {entry['kit_sigma'] * 1e3:.2f} mV  "
              f"Vth0 {entry['vth0'][0]:.4f} to {entry['vth0'][-1]:.4f} V  "
              f"DIBL {entry['dibl'][0]:.4f} to {entry['dibl'][-1]:.4f} V/V  "
              f"r_c {entry['rc'][0]:.4f} to {entry['rc'][-1]:.4f}", flush=True)
    store.write(path, result)
    print(f"tables: wrote {path}", flush=True)
    return result


# Lookup

def lookup(table, name, delvto):
    """Vth0, DIBL and r_c of a size at delvto (V), a number or an array, linear in delvto between the
    table's points."""
    values = np.asarray(delvto, float)
    listed = np.atleast_1d(values).tolist()
    points, columns = evaluation.table_columns(table, name, listed[0] if listed else math.nan)
    for value in listed:
        evaluation.check_inside(name, points, value)
    found = {key: np.interp(values, points, columns[key]) for key in PARAMETERS}
    if values.ndim == 0:
        return {key: float(value) for key, value in found.items()}
    return found


def feature_row(table, transistors, delvto):
    """Vth0, DIBL and r_c of each (instance, size) in turn at its delvto, the surrogate's features."""
    return evaluation.feature_row(table, transistors, delvto, lookup)


# Attribution decks

def attribution_shifts(study, every, project=devices.ROOT):
    """One nominal search a transistor position: (label, [(case, instance, kind, delvto, alter line)])."""
    listed = [strike.transistors(case.cell, project) for case in every]
    decks = []
    for position in range(max(len(found) for found in listed)):
        shifted = []
        for index, (case, found) in enumerate(zip(every, listed), start=1):
            if position < len(found):
                instance, kind, width, length = found[position]
                value = spec.ATTRIBUTION_SIGMAS * kit_sigma(kind, width, length)
                shifted.append((case, instance, kind, value,
                                f"alter {strike.device_path(index, instance, kind)} = {value:.9g}\n"))
        decks.append((f"attribution-{position + 1}", shifted))
    return decks


def attribution_results(decks, by_label, nominal, every):
    """Each transistor's shifted delvto and the Qcrit change it caused, checked against the readback."""
    found = {case.name: {} for case in every}
    for label, shifted in decks:
        log = by_label[label]["log"]
        printed = figures(log)
        searched = strike.qcrit(log, every)
        for case, instance, _, value, _ in shifted:
            read = printed.get(strike.delvto_name(case, instance))

            # the log prints seven significant digits
            if read is None or abs(read - value) > 1e-6 * abs(value):
                raise RunError(f"{label}: {case.name} {instance} reads delvto {read}, it was set to {value:.6g}")
            found[case.name][instance] = {"delvto": value, "qcrit_fc": searched[case.name],
                                          "change_fc": searched[case.name] - nominal[case.name]}
    return found


# Cell Monte Carlo

def monte_carlo(study, build, every, runner, project=devices.ROOT):
    """Every sample's delvto of each transistor and Qcrit of each case, from the corner's strike deck with the
    mismatch section."""
    corner = study.corner
    section = study.data["cells"]
    seeds = range(section["seed_base"], section["seed_base"] + section["samples"])
    template = strike.generated_path(study, project)
    values = strike.params(study, montecarlo=1)
    netlist = strike.cell_netlist(project)
    jobs = [(strike.deck(kit.header(study.kit, corner, seed=seed, mismatch=True), netlist, values, every,
                         template=template, project=project), [], f"{study.result}-sample-{seed}", seed,
             strike.instance_names(every)) for seed in seeds]

    def progress(done, total, label):
        if done == total or done % max(1, total // 10) == 0:
            print(f"cells: {done} of {total} Monte Carlo samples done ({label})", flush=True)

    print(f"cells: {len(seeds)} Monte Carlo samples of {len(every)} cases from seed {seeds[0]} on {runner.jobs} "
          f"workers", flush=True)
    # Read each case's transistors once, not once a sample
    readback = {case.name: [strike.delvto_name(case, instance)
                            for instance, _, _, _ in strike.transistors(case.cell, project)] for case in every}
    samples = []
    for seed, record in zip(seeds, runner.map(jobs, progress)):
        printed = figures(record["log"])
        entry = {"seed": seed, "qcrit_fc": strike.qcrit(record["log"], every), "delvto": {},
                 "seconds": record["seconds"]}
        for case in every:
            names = readback[case.name]
            missing = [name for name in names if name not in printed]
            if missing:
                raise RunError(f"sample {seed}: the strike log gives no {missing[0]}")
            entry["delvto"][case.name] = {name.removeprefix(f"delvto_{case.name}_"): printed[name] for name in names}
        samples.append(entry)
    return samples


# Resolution of the Monte Carlo search

def quantisation_sd(nominal, low, high, halvings):
    """SD in fC of the rounding of a Monte Carlo search: its last bracket width over sqrt(12)."""
    return (high - low) * nominal / 2 ** halvings / math.sqrt(12)


def check_quantisation(samples, nominal, settings):
    """Each case's quantisation SD against its Monte Carlo sigma_Qcrit; a case past the share fails the stage."""
    found = {}
    for name, value in nominal.items():
        qcrit = np.array([sample["qcrit_fc"][name] for sample in samples], float)
        if qcrit.size < 2:
            raise RunError(f"{name}: {qcrit.size} Monte Carlo samples give no sigma_Qcrit")
        sigma = float(np.std(qcrit, ddof=1))
        sd = quantisation_sd(value, settings["mc_low_factor"], settings["mc_high_factor"], settings["mc_halvings"])
        found[name] = {"quantisation_fc": sd, "sigma_fc": sigma, "share": sd / sigma if sigma > 0 else math.inf}
        if not found[name]["share"] <= QUANTISATION_SHARE:
            raise RunError(f"{name}: the Monte Carlo search's quantisation SD of {sd:.4g} fC is "
                           f"{found[name]['share']:.1%} of its sigma_Qcrit of {sigma:.4g} fC, more than "
                           f"{QUANTISATION_SHARE:.0%}; give strike.mc_halvings more halvings")
    return found


# Stage

def run(study, nominal, build="build", project=devices.ROOT):
    """delvto tables, attribution searches and the cell Monte Carlo of the study's corner.

    nominal maps each case to the Qcrit of the nominal search, from which the attribution changes are taken.
    The Monte Carlo brackets from the table of the corner's generated deck, which must hold the same values.
    """
    path = result_path(build, study.result)
    every = strike.corner_cases(study, project)
    bracket = {case.name: case.qnom for case in every}
    stale = [name for name, value in bracket.items() if name not in nominal or value != round(nominal[name], 2)]
    if stale:
        raise RunError(f"{strike.generated_path(study, project).relative_to(project)} brackets {stale[0]} from "
                       f"{bracket[stale[0]]} fC, not from the nominal search's Qcrit; run 'axmis cells' again")
    header = kit.header(study.kit, study.corner)
    netlist = strike.cell_netlist(project)
    template = strike.generated_path(study, project)
    store.remove(path)

    tabulate(study, build, project)

    # attribution decks, one transistor position of every case at a time
    runner = Runner(build, "cellmc", compress=True)
    decks = attribution_shifts(study, every, project)
    values = strike.params(study)
    jobs = [(strike.deck(header, netlist, values, every, "".join(item[4] for item in shifted), template=template,
                         project=project), [], f"{study.result}-{label}", None, strike.instance_names(every))
            for label, shifted in decks]
    print(f"cells: {len(jobs)} attribution searches at {study.result}", flush=True)
    records = runner.map(jobs)
    by_label = {label: record for (label, _), record in zip(decks, records)}
    shifted = attribution_results(decks, by_label, nominal, every)

    samples = monte_carlo(study, build, every, runner, project)
    resolution = check_quantisation(samples, bracket, study.strike)
    worst = max(resolution, key=lambda name: resolution[name]["share"])
    print(f"cells: quantisation SD at most {resolution[worst]['share']:.1%} of sigma_Qcrit ({worst})", flush=True)
    result = {"corner": study.corner, "kit": study.kit, "result": study.result, "study": str(study.path),
              "run": {"command": "axmis cells", "commit": devices.commit(),
                      "seed_base": study.data["cells"]["seed_base"], "samples": len(samples)},
              "nominal": nominal, "bracket": bracket, "attribution": shifted, "montecarlo": samples,
              "resolution": resolution}
    store.write(path, result)
    print(f"cells: wrote {path}", flush=True)
    return result


# Kits of several draws: the latch deck, its Monte Carlo and attribution through the draw maps

ATTRIBUTION_DRAWS = ("delvto", "factuo")


def map_transistors(case, project=devices.ROOT, kit_name="ihp-sg13g2"):
    """(instance, size name) of every transistor of a case, in feature order."""
    return [(instance, Device(kind, width, length).name)
            for instance, kind, width, length in strike.transistors(case.cell, project, kit_name)]


def unmapped_cases(maps, every, project=devices.ROOT, kit_name="ihp-sg13g2"):
    """Each case with a transistor whose size has no written map, and the message that fails it."""
    failed = {}
    for case in every:
        try:
            evaluation.check_mapped(maps, map_transistors(case, project, kit_name), case.name)
        except evaluation.MissingMap as error:
            failed[case.name] = str(error)
    return failed


def draw_shifts(study, every, draw, project=devices.ROOT):
    """One nominal search a transistor position with one draw at +2 kit sigmas of its size:
    (label, [(case, instance, value, alter line)])."""
    listed = [strike.transistors(case.cell, project, study.kit) for case in every]
    decks = []
    for position in range(max(len(found) for found in listed)):
        shifted = []
        for index, (case, found) in enumerate(zip(every, listed), start=1):
            if position < len(found):
                instance, kind, width, length = found[position]
                sigma = kit.draw_sigmas(study.kit, kind, width, length)[draw]
                value = drawmap.nominal_draws(width, length)[draw] + spec.ATTRIBUTION_SIGMAS * sigma
                path = strike.device_path(index, instance, kind, study.kit, draw)
                shifted.append((case, instance, value, f"alter {path} = {value:.9g}\n"))
        decks.append((f"attribution-{draw}-{position + 1}", shifted))
    return decks


def draw_attribution_results(decks, by_label, nominal, every, draw):
    """Each transistor's shifted draw and the Qcrit change it caused, checked against the readback."""
    found = {case.name: {} for case in every}
    for label, shifted in decks:
        log = by_label[label]["log"]
        printed = figures(log)
        searched = strike.qcrit(log, every)
        for case, instance, value, _ in shifted:
            read = printed.get(strike.draw_name(case, instance, draw))

            # the log prints seven significant digits
            if read is None or abs(read - value) > 1e-6 * abs(value):
                raise RunError(f"{label}: {case.name} {instance} reads {draw} {read}, it was set to {value:.6g}")
            found[case.name][instance] = {draw: value, "qcrit_fc": searched[case.name],
                                          "change_fc": searched[case.name] - nominal[case.name]}
    return found


def draw_monte_carlo(study, every, runner, project=devices.ROOT):
    """Every sample's four draws of each transistor and Qcrit of each case, from the latch deck with the
    mismatch section."""
    section = study.data["cells"]
    seeds = range(section["seed_base"], section["seed_base"] + section["samples"])
    template = strike.generated_path(study, project, latch=True)
    values = strike.params(study, montecarlo=1)
    netlist = strike.cell_netlist(project, study.kit)
    jobs = [(strike.deck(kit.header(study.kit, study.corner, seed=seed, mismatch=True), netlist, values, every,
                         template=template, project=project, kit_name=study.kit), [],
             f"{study.result}-sample-{seed}", seed, strike.instance_names(every)) for seed in seeds]

    def progress(done, total, label):
        if done == total or done % max(1, total // 10) == 0:
            print(f"cells: {done} of {total} Monte Carlo samples done ({label})", flush=True)

    print(f"cells: {len(seeds)} Monte Carlo samples of {', '.join(case.name for case in every)} from seed "
          f"{seeds[0]} on {runner.jobs} workers", flush=True)
    transistors = {case.name: map_transistors(case, project, study.kit) for case in every}
    samples = []
    for seed, record in zip(seeds, runner.map(jobs, progress)):
        printed = figures(record["log"])
        entry = {"seed": seed, "qcrit_fc": strike.qcrit(record["log"], every), "draws": {},
                 "seconds": record["seconds"]}
        for case in every:
            try:
                entry["draws"][case.name] = evaluation.read_draws(printed, case.name, transistors[case.name],
                                                                   f"sample {seed}")
            except ValueError as error:
                raise RunError(str(error)) from None
        samples.append(entry)
    return samples


def run_maps(study, nominal, build="build", project=devices.ROOT):
    """Attribution searches and the cell Monte Carlo of the latch cases of a kit whose transistors draw
    several parameters, read through the written draw maps.

    A case with a transistor whose size has no written map fails with a message. Where every case fails,
    the stage runs no sample, because no surrogate could take them.
    """
    path = result_path(build, study.result)
    every = strike.corner_cases(study, project, latch=True)
    bracket = {case.name: case.qnom for case in every}
    template = strike.generated_path(study, project, latch=True)
    stale = [name for name, value in bracket.items() if name not in nominal or value != round(nominal[name], 2)]
    if stale:
        raise RunError(f"{template.relative_to(project)} brackets {stale[0]} from {bracket[stale[0]]} fC, not from "
                       "the nominal search's Qcrit; run 'axmis cells' again")
    store.remove(path)
    maps = drawmap.load(build, study.result)["maps"]
    failed = unmapped_cases(maps, every, project, study.kit)
    for name, message in failed.items():
        print(f"cells: {name} fails: {message}", flush=True)
    result = {"corner": study.corner, "kit": study.kit, "result": study.result, "study": str(study.path),
              "deck": str(template.relative_to(project)),
              "run": {"command": "axmis cells", "commit": devices.commit(),
                      "seed_base": study.data["cells"]["seed_base"], "samples": 0},
              "nominal": {case.name: nominal[case.name] for case in every}, "bracket": bracket,
              "failed": failed, "attribution": {}, "montecarlo": [], "resolution": {}, "times": {}}
    if len(failed) == len(every):
        print(f"cells: no latch case of {study.result} has a written map of every transistor, so the stage runs "
              "no Monte Carlo sample and no attribution search", flush=True)
        store.write(path, result)
        print(f"cells: wrote {path}", flush=True)
        return result

    # attribution decks, one draw of one transistor position of both cases at a time
    runner = Runner(build, "cellmc", compress=True)
    header = kit.header(study.kit, study.corner)
    netlist = strike.cell_netlist(project, study.kit)
    values = strike.params(study)
    decks = [deck for draw in ATTRIBUTION_DRAWS for deck in draw_shifts(study, every, draw, project)]
    jobs = [(strike.deck(header, netlist, values, every, "".join(item[3] for item in shifted), template=template,
                         project=project, kit_name=study.kit), [], f"{study.result}-{label}", None,
             strike.instance_names(every)) for label, shifted in decks]
    print(f"cells: {len(jobs)} attribution searches at {study.result}", flush=True)
    started = time.perf_counter()
    records = runner.map(jobs)
    result["times"]["attribution_s"] = time.perf_counter() - started
    result["times"]["attribution_cpu_s"] = sum(record["seconds"] for record in records)
    by_label = {label: record for (label, _), record in zip(decks, records)}
    for draw in ATTRIBUTION_DRAWS:
        chosen = [(label, shifted) for label, shifted in decks if label.startswith(f"attribution-{draw}-")]
        result["attribution"][draw] = draw_attribution_results(chosen, by_label, nominal, every, draw)
    print(f"cells: attribution searches took {result['times']['attribution_s']:.1f} s "
          f"({result['times']['attribution_cpu_s']:.1f} s of ngspice) on {runner.jobs} workers", flush=True)

    # Monte Carlo of both cases, which share each sample's deck
    started = time.perf_counter()
    samples = draw_monte_carlo(study, every, runner, project)
    result["times"]["montecarlo_s"] = time.perf_counter() - started
    result["times"]["sample_s"] = float(np.mean([sample["seconds"] for sample in samples]))
    result["times"]["workers"] = runner.jobs
    print(f"cells: {len(samples)} samples took {result['times']['montecarlo_s']:.1f} s, "
          f"{result['times']['sample_s']:.2f} s a sample on one worker", flush=True)
    resolution = check_quantisation(samples, bracket, study.strike)
    worst = max(resolution, key=lambda name: resolution[name]["share"])
    print(f"cells: quantisation SD at most {resolution[worst]['share']:.1%} of sigma_Qcrit ({worst})", flush=True)
    result["run"]["samples"] = len(samples)
    result.update(montecarlo=samples, resolution=resolution)
    store.write(path, result)
    print(f"cells: wrote {path}", flush=True)
    return result
