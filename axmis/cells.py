"""Cells stage"""

from pathlib import Path

from axmis import cellmc, devices, drawmap, kit, store, strike
from axmis.ngspice import Runner, RunError, figures

LATCH_DECK = Path("decks") / "latch_write.sp"
LATCH_DECKS = {"sky130": LATCH_DECK, "ihp-sg13g2": Path("decks") / "latch_write_sg13g2.sp"}
LATCH_FIGURES = ("written0_v", "held0_v", "written1_v", "held1_v")

# The grid's Qcrit must lie this close to that of a fine plain step in every case
STEP_TOLERANCE = 0.001
REFERENCE_STEP = 1.25e-12


def result_path(build, result):
    return Path(build) / "cells" / f"{result}.json"


def load(build, result):
    return store.load(result_path(build, result), "cell results", "axmis cells")


def latch_deck(study, header, netlist, project=devices.ROOT):
    if study.kit not in LATCH_DECKS:
        raise RunError(f"no latch write deck of kit '{study.kit}'")
    return devices.assemble(Path(project) / LATCH_DECKS[study.kit], header, netlist, {"vdd": study.corner["vdd"]})


def montecarlo_built(kit_name):
    """Whether the cell Monte Carlo and surrogate serve the kit: through the delvto tables where delvto is the
    kit's one mismatch draw, and through the draw maps on the latch deck where the kit draws w, l, delvto and
    factuo."""
    draws = tuple(kit.kit_info(kit_name)["draws"])
    if draws == ("delvto",):
        return True
    return draws == drawmap.DRAWS and bool(strike.kit_deck(kit_name)["montecarlo"])


def uses_maps(kit_name):
    return tuple(kit.kit_info(kit_name)["draws"]) == drawmap.DRAWS


def reference_step(study, taus=None):
    """The plain step of the step study's reference, min(1.25 ps, tau_r/4), at the study's time constants or at
    taus (tau_rise_ps, tau_fall_ps)."""
    rise = taus[0] if taus else study.strike["tau_rise_ps"]
    return min(REFERENCE_STEP, rise * 1e-12 / 4)


def step_taus(study):
    """The time constants (tau_rise_ps, tau_fall_ps) of the step study, the study's own first."""
    strike = study.strike
    return [(strike["tau_rise_ps"], strike["tau_fall_ps"])] + [(float(rise), float(fall))
                                                                for rise, fall in strike["step_study_taus_ps"]]


def taus_label(taus):
    return f"{taus[0]:g}-{taus[1]:g}ps"


def time_points(log, label):
    """Time points of the last transient of a search, which the deck prints."""
    printed = figures(log)
    if "timepoints" not in printed:
        raise RunError(f"the {label} log gives no timepoints")
    return int(printed["timepoints"])


def step_errors(searched, reference):
    """Each case's Qcrit against the reference, relative; a case missing from either fails."""
    missing = sorted(set(reference) ^ set(searched))
    if missing:
        raise RunError(f"the step study has no reference or no search of {missing[0]}")
    return {name: searched[name] / reference[name] - 1 for name in reference}


def check_steps(errors, tolerance=STEP_TOLERANCE):
    """Fail where a case's Qcrit lies further than the tolerance from the reference."""
    worst = max(errors, key=lambda name: abs(errors[name]))
    if abs(errors[worst]) > tolerance:
        raise RunError(f"step study: {worst} lies {errors[worst]:+.3%} from the reference step, "
                       f"more than {tolerance:.1%}")
    return worst


def nominal_search(study, runner, project=devices.ROOT, label="strike", **changes):
    """Nominal Qcrit of every case in one shared deck, and the run's record."""
    every = strike.cases(project, study.kit)
    deck = strike.deck(kit.header(study.kit, study.corner), strike.cell_netlist(project, study.kit),
                       strike.params(study, **changes), every, project=project, kit_name=study.kit)
    record = runner.run_cached(deck, [], f"{study.result}-{label}", None, strike.instance_names(every))
    return strike.qcrit(record["log"], every), record


def run(study, build="build", project=devices.ROOT):
    """Nominal Qcrit of every case, the step and run-length studies and the latch write, then the delvto
    tables, the attribution searches and the cell Monte Carlo of cellmc where they serve the kit."""
    corner = study.corner
    path = result_path(build, study.result)
    every = strike.cases(project, study.kit)
    runner = Runner(build, "cells")
    header = kit.header(study.kit, corner)
    netlist = strike.cell_netlist(project, study.kit)
    settings = study.strike
    store.remove(path)
    print(f"cells: {len(every)} strike cases at {study.result}, tau_rise {settings['tau_rise_ps']:g} ps, "
          f"tau_fall {settings['tau_fall_ps']:g} ps", flush=True)

    # shared deck, the plain steps, each case alone, the long run and the latch write
    def job(label, values, chosen=None, grid=None):
        chosen = every if chosen is None else chosen
        return (strike.deck(header, netlist, values, chosen, grid=grid, project=project, kit_name=study.kit), [],
                f"{study.result}-{label}", None, strike.instance_names(chosen))

    values = strike.params(study)
    plain = settings["tau_rise_ps"] * 1e-12 / 2
    taus = step_taus(study)
    jobs = [job("strike", values), job("strike-long", strike.params(study, tstop=2 * values["tstop"])),
            job("step-plain", strike.params(study, tmax=plain), grid=())]
    for pair in taus:
        jobs.append(job(f"step-reference-{taus_label(pair)}",
                        strike.params(study, pair, tmax=reference_step(study, pair)), grid=()))
    jobs += [job(f"step-grid-{taus_label(pair)}", strike.params(study, pair)) for pair in taus[1:]]
    jobs += [job(f"alone-{case.name}", values, [case]) for case in every]
    jobs.append((latch_deck(study, header, netlist, project), [], f"{study.result}-latch_write", None,
                 {"xl": f"cell {strike.kit_deck(study.kit)['prefix']}latch_node"}))
    records = runner.map(jobs)
    by_label = {job[2].removeprefix(f"{study.result}-"): record for job, record in zip(jobs, records)}

    nominal = strike.qcrit(by_label["strike"]["log"], every)
    long = strike.qcrit(by_label["strike-long"]["log"], every)
    alone = {case.name: strike.qcrit(by_label[f"alone-{case.name}"]["log"], [case])[case.name] for case in every}
    latch = figures(by_label["latch_write"]["log"])
    missing = [name for name in LATCH_FIGURES if name not in latch]
    if missing:
        raise RunError(f"the latch_write log gives no {', '.join(missing)}")

    # step study of every case against a fine plain step, at the study's time constants and the further pairs
    studies = []
    for pair in taus:
        runs = {"grid": "strike" if pair == taus[0] else f"step-grid-{taus_label(pair)}",
                "reference": f"step-reference-{taus_label(pair)}"}
        found = {name: strike.qcrit(by_label[label]["log"], every) for name, label in runs.items()}
        errors = step_errors(found["grid"], found["reference"])
        worst = check_steps(errors)
        pair_values = strike.params(study, pair)
        reference_ps = reference_step(study, pair) * 1e12
        studies.append({"tau_rise_ps": pair[0], "tau_fall_ps": pair[1], "reference_ps": reference_ps,
                        "stop_ns": pair_values["tstop"] * 1e9, "largest_step_ps": pair_values["tmax"] * 1e12,
                        **found, "worst": worst,
                        "time_points": {name: time_points(by_label[label]["log"], label) for name, label in runs.items()},
                        "seconds": {name: by_label[label]["seconds"] for name, label in runs.items()}})
        print(f"cells: step study at {pair[0]:g}/{pair[1]:g} ps worst {worst} {errors[worst]:+.4%} against a plain "
              f"step of {reference_ps:g} ps", flush=True)
    steps = {"plain_ps": plain * 1e12, "plain": strike.qcrit(by_label["step-plain"]["log"], every),
             "plain_seconds": by_label["step-plain"]["seconds"],
             "plain_time_points": time_points(by_label["step-plain"]["log"], "step-plain"), "studies": studies}

    # deck times, each run on one of the runner's workers
    times = {"workers": runner.jobs, "shared_s": by_label["strike"]["seconds"],
             "alone_s": {case.name: by_label[f"alone-{case.name}"]["seconds"] for case in every}}

    rows = []
    for case in every:
        rows.append({"name": case.name, "cell": case.cell, "node": case.node, "holds": case.holds,
                     "polarity": "n" if case.holds else "p", "qcrit_fc": nominal[case.name],
                     "alone_fc": alone[case.name], "long_fc": long[case.name]})
        print(f"cells: {case.name:10s} Qcrit {nominal[case.name]:.4f} fC (alone {alone[case.name]:.4f}, "
              f"to {2 * values['tstop'] * 1e9:g} ns {long[case.name]:.4f})", flush=True)
    strike.write_generated(study, nominal, project)
    if strike.kit_deck(study.kit)["montecarlo"]:
        strike.write_generated(study, nominal, project, latch=True)

    result = {"corner": corner, "kit": study.kit, "result": study.result, "study": str(study.path),
              "strike": settings, "stop_ns": values["tstop"] * 1e9, "largest_step_ps": values["tmax"] * 1e12,
              "grid_points": len(strike.breakpoints(values["taur"], values["tauf"], values["tstrike"], values["tstop"])),
              "run": {"command": "axmis cells", "commit": devices.commit()}, "cases": rows,
              "steps": steps, "latch_write": {name: latch[name] for name in LATCH_FIGURES}, "times": times}
    store.write(path, result)
    print(f"cells: wrote {path}", flush=True)

    # delvto tables or draw maps, attribution and the cell Monte Carlo, which bracket from the nominal Qcrit
    # just written
    if not montecarlo_built(study.kit):
        print(f"cells: {study.kit} has no cell Monte Carlo, so the stage ends after the nominal searches and the "
              "latch write", flush=True)
        return result
    if uses_maps(study.kit):
        cellmc.run_maps(study, nominal, build, project)
    else:
        cellmc.run(study, nominal, build, project)
    return result
