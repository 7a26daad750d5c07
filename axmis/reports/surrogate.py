"""Surrogate report"""

import math

import numpy as np

from axmis import cellmc, devices, drawmap, kit, regression, resample, spec, store, strike, surrogate
from axmis.reports.common import GARBLED, histogram, listing, per_mark, percent, ratio_histogram

RELATIVE_BIN = 0.005
ABSOLUTE_BIN = 0.01

# The users' range of mismatch sample counts
USER_SAMPLES = (50, 200)


def cell_facts(cell_result, project=devices.ROOT):
    """Nominal Qcrit and cell of every case, the cell run, and the sample count and seed base of its Monte Carlo."""
    seeds = [sample["seed"] for sample in cell_result["montecarlo"]]
    if not seeds:
        raise ValueError("the cell Monte Carlo holds no sample")
    every = strike.cases(project)
    return {"nominal": {name: float(value) for name, value in cell_result["nominal"].items()},
            "cells": {case.name: case.cell for case in every},
            "run": cell_result["run"], "samples": len(seeds), "seed_base": min(seeds)}


def describe(cell, instance, project=devices.ROOT):
    """A transistor named by its role in the cell netlist (the pull-up of q gated by qb) and its instance."""
    found = strike.cell_transistors(cell, project)
    roles = {item.instance: item.role for item in found}
    if instance not in roles:
        raise ValueError(f"cells/{cell}.sp has no transistor {instance}")
    return f"{instance} ({roles[instance]})"


def largest_shares(split):
    """The fewest transistors, largest share first, that together carry more than half of the variance."""
    ranked = sorted(split.items(), key=lambda item: item[1], reverse=True)
    chosen, total = [], 0.0
    for instance, share in ranked:
        chosen.append((instance, share))
        total += share
        if total > 0.5:
            break
    return chosen


def written_label(entry):
    """What the written model holds of a case: its regression and predicted sigma_Qcrit, its regression alone,
    or nothing."""
    if entry["sigma_written"]:
        return "yes"
    return "regression alone" if entry["written"] else "no"


def surrogate_cases_section(entries, facts, corner):
    lines = [
        "## Cases",
        "",
        f"The Monte Carlo mean and sigma_Qcrit are taken over all {facts['samples']} samples of the cell Monte "
        "Carlo. The error of a prediction is the predicted sigma_Qcrit over the Monte Carlo sigma_Qcrit, less "
        "one. The penalty is the ridge alpha on the standardised terms. The regression of a case is written to "
        f"the model (build/surrogate/model_{corner}.json) where its worst replay ratio and its worst attribution "
        "ratio are both 1 or less. Its predicted sigma_Qcrit is written with it where the full prediction also "
        f"lies within {spec.BOUND:.0%} of the Monte Carlo sigma_Qcrit and signoff/pending lists no miss of "
        "signoff's goal for the case. You can evaluate a written surrogate with numpy alone.",
        "",
        "| Case | Nominal Qcrit (fC) | MC mean (fC) | MC sigma_Qcrit (fC) | Full (fC) | Full error | "
        "Reduced (fC) | Reduced error | Degree | Penalty | Worst replay | Worst attribution | Written |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|",
    ]
    for name, entry in entries.items():
        sigma = entry["sigma_mc"]
        full, reduced = entry["predicted"]["full"], entry["predicted"]["reduced"]
        lines.append(f"| {name} | {facts['nominal'][name]:.4f} | {entry['mean_mc']:.4f} | {sigma:.4f} | "
                     f"{full:.4f} | {percent(full / sigma - 1)} | {reduced:.4f} | {percent(reduced / sigma - 1)} | "
                     f"{entry['degree']} | {entry['alpha']:.3g} | {max(entry['replay']):.3f} | "
                     f"{max(entry['attribution']):.3f} | {written_label(entry)} |")
    lines += [
        "",
        f"Signoff holds the full prediction of each case within {spec.BOUND:.0%} of its own Monte Carlo of "
        f"{spec.STRIKE_SAMPLES} samples (goal gap_qcrit_CASE), while the reduced form draws Vth0, DIBL and r_c of "
        "each transistor independently, which breaks the tie that the one delvto of the transistor sets between "
        "them on sky130. This report does not run signoff.",
        "",
    ]
    return lines


def intervals_section(result, facts):
    entries = result["cases"]
    resampling = result["resampling"]
    mismatch_run = resampling["mismatch_run"]
    draws = resampling["draws"]
    lines = [
        "## Sampling intervals",
        "",
        f"The interval of the predicted sigma_Qcrit holds the middle 95% of the prediction over "
        f"{resampling['resamples']} resamples of the {resampling['mismatch_samples']} mismatch samples (from seed "
        f"{mismatch_run['seed_base']}, made by `{mismatch_run['command']}` at commit {mismatch_run['commit']}), "
        f"each a draw of {resampling['mismatch_samples']} with replacement from numpy seed {resampling['seed']}. "
        "A resample recomputes the means, CoVs and correlation of every transistor size of the case, draws "
        f"{draws} parameter sets from seed {result['draw_seed']} and evaluates the case's surrogate. The "
        f"interval therefore also carries the draw error of {draws} draws, about "
        f"{1 / math.sqrt(2 * (draws - 1)):.1%} of sigma_Qcrit. The interval of the Monte Carlo sigma_Qcrit "
        f"resamples the {facts['samples']} cell Monte Carlo samples {resampling['monte_carlo_resamples']} times "
        "from the same seed.",
        "",
        "The interval of the prediction resamples the project's own mismatch samples, so it gives the "
        "prediction's sampling error given those samples and not its error against the kit. Signoff's Monte "
        f"Carlo of {spec.STRIKE_SAMPLES} samples is the independent check.",
        "",
        "| Case | Full (fC) | Full interval (fC) | MC sigma_Qcrit (fC) | MC interval (fC) | Overlap |",
        "|---|---:|---|---:|---|---|",
    ]
    apart = []
    for name, entry in entries.items():
        predicted, monte_carlo = entry["intervals"]["predicted"], entry["intervals"]["monte_carlo"]
        shared = resample.overlap(predicted, monte_carlo)
        lines.append(f"| {name} | {entry['predicted']['full']:.4f} | {predicted[0]:.4f} to {predicted[1]:.4f} | "
                     f"{entry['sigma_mc']:.4f} | {monte_carlo[0]:.4f} to {monte_carlo[1]:.4f} | "
                     f"{'yes' if shared else 'no'} |")
        if not shared:
            apart.append(name)
    lines += ["", f"The intervals overlap in {len(entries) - len(apart)} of {len(entries)} cases."]
    if apart:
        lines[-1] += f" They lie apart in {listing(apart)}."

    # Name the case nearest its bound
    name = max(entries, key=lambda case: abs(entries[case]["predicted"]["full"] / entries[case]["sigma_mc"] - 1))
    entry = entries[name]
    full = entry["predicted"]["full"]
    low, high = entry["intervals"]["predicted"]
    lines += ["", f"The case nearest its bound is {name}, whose full prediction lies "
                  f"{percent(full / entry['sigma_mc'] - 1)} from the project's Monte Carlo. Its predicted "
                  f"sigma_Qcrit of {full:.4f} fC has an interval of {low:.4f} to {high:.4f} fC "
                  f"({percent(low / full - 1)} to {percent(high / full - 1)} of the prediction) from the sampling "
                  "of the mismatch samples alone. More mismatch samples would narrow the interval, but the users' "
                  f"range of {USER_SAMPLES[0]} to {USER_SAMPLES[1]} samples ends at {USER_SAMPLES[1]}, and this run "
                  f"took {resampling['mismatch_samples']}."]
    return lines + [""]


def replay_section(entries):
    measured = np.concatenate([np.asarray(entry["unseen_qcrit"], float) for entry in entries.values()])
    predicted = np.concatenate([np.asarray(entry["unseen_predicted"], float) for entry in entries.values()])
    ratios = np.concatenate([np.asarray(entry["replay"], float) for entry in entries.values()])
    if not measured.shape == predicted.shape == ratios.shape:
        raise ValueError(f"{measured.size} unseen Qcrit values, {predicted.size} predictions and "
                         f"{ratios.size} replay ratios")
    lines = [
        "## Replay",
        "",
        f"Every unseen sample of every case is replayed through the surrogate of its case, {ratios.size} samples "
        f"over {len(entries)} cases. The replay ratio is abs(Q_regression - Q_ngspice) / "
        f"max({regression.REPLAY_SHARE:g} Q_ngspice, {regression.REPLAY_FLOOR:g} fC), and a case passes where "
        "every ratio is 1 or less.",
        "",
    ]
    rows, scale = ratio_histogram(ratios)
    lines += ["### Replay ratio", "",
              "Each bin holds its upper edge and the first also holds 0, so a ratio of exactly 1, which passes, "
              f"is counted below the bound. Each # stands for {per_mark(scale)}.", "", "```", *rows, "```", ""]
    rows, scale = histogram(predicted / measured - 1, RELATIVE_BIN)
    lines += ["### Relative error", "",
              f"Q_regression / Q_ngspice - 1 in bins of {RELATIVE_BIN:.1%}, each bin holding its lower edge. "
              f"Each # stands for {per_mark(scale)}.", "", "```", *rows, "```", ""]
    rows, scale = histogram(predicted - measured, ABSOLUTE_BIN, edge="{:+6.2f}")
    lines += ["### Error in fC", "",
              f"Q_regression - Q_ngspice in bins of {ABSOLUTE_BIN:g} fC, each bin holding its lower edge. "
              f"Each # stands for {per_mark(scale)}.", "", "```", *rows, "```", ""]
    return lines


def attribution_section(entries):
    lines = [
        "## Attribution",
        "",
        f"The delvto of one transistor at a time is set to +{spec.ATTRIBUTION_SIGMAS:g} kit sigma of its size in "
        "a nominal search of `axmis cells`, and the surrogate is evaluated at the same shift. The ratio is "
        f"abs(surrogate change - simulated change) / max({regression.ATTRIBUTION_SHARE:g} abs(simulated change), "
        f"{regression.ATTRIBUTION_SIGMA_SHARE:g} sigma_Qcrit), with the Monte Carlo sigma_Qcrit of the case, and "
        "must be 1 or less. The share is the transistor's share of the predicted variance.",
        "",
        "| Case | Transistor | Size | Simulated change (fC) | Surrogate change (fC) | Ratio | Share |",
        "|---|---|---|---:|---:|---:|---:|",
    ]
    for name, entry in entries.items():
        columns = (entry["transistors"], entry["simulated_change"], entry["surrogate_change"], entry["attribution"])
        if len({len(column) for column in columns}) != 1:
            raise ValueError(f"{name} has {', '.join(str(len(column)) for column in columns)} transistors, "
                             "changes and ratios")
        for (instance, size), simulated, change, ratio in zip(*columns):
            lines.append(f"| {name} | {instance} | {size} | {simulated:+.4f} | {change:+.4f} | {ratio:.3f} | "
                         f"{entry['predicted']['split'][instance]:.1%} |")
    lines.append("")
    return lines


def shares_section(entries, facts):
    lines = [
        "## Largest share",
        "",
        "A share is the variance of the surrogate Qcrit with one transistor drawn and every other at its mean, "
        "over the sum of those variances. Each case names the fewest transistors, largest first, that together "
        "carry more than half of the predicted variance.",
        "",
        "| Case | Transistor | Share |",
        "|---|---|---:|",
    ]
    for name, entry in entries.items():
        for instance, share in largest_shares(entry["predicted"]["split"]):
            lines.append(f"| {name} | {describe(facts['cells'][name], instance)} | {share:.1%} |")
    lines += [
        "",
        "The delvto of a transistor moves its Vth0 and r_c together on sky130, so the variance splits by "
        "transistor and not by parameter, and the parameter behind each share is the transistor's threshold "
        "shift, not DIBL or r_c alone.",
        "",
    ]
    return lines


def sigma_misses(result):
    """Lines on the cases whose regression is written without its predicted sigma_Qcrit, by the project's own
    Monte Carlo and by signoff's."""
    entries = result["cases"]
    own = [name for name, entry in entries.items() if surrogate.sigma_missed(entry)]
    signoff = [name for name, entry in entries.items() if entry.get("signoff_miss")]
    lines = []
    if own:
        lines += ["The cases below pass replay and attribution, so each keeps its regression in the written model "
                  "and its rows replay_CASE and attribution_CASE bind. Their full prediction lies more than "
                  f"{spec.BOUND:.0%} from the project's own Monte Carlo, so only the predicted sigma_Qcrit is left "
                  "out, and the predict bench prints no sigma_qcrit_CASE for them.", "",
                  "| Case | Full (fC) | MC sigma_Qcrit (fC) | Full error | Worst replay | Worst attribution |",
                  "|---|---:|---:|---:|---:|---:|"]
        for name in own:
            entry = entries[name]
            lines.append(f"| {name} | {entry['predicted']['full']:.4f} | {entry['sigma_mc']:.4f} | "
                         f"{percent(entry['sigma_error'])} | {max(entry['replay']):.3f} | "
                         f"{max(entry['attribution']):.3f} |")
        lines.append("")
    if signoff:
        lines += ["signoff/pending lists a miss of signoff's goal against its own Monte Carlo for "
                  f"{listing(signoff)}. The regression of such a case stays in the written model where it passes "
                  "replay and attribution, and only its predicted sigma_Qcrit is left out:", ""]
        lines += [f"- miss:signoff/{result['result']}/{name}: {entries[name]['signoff_miss']}" for name in signoff]
        lines.append("")
    return lines


def surrogate_misses_section(result):
    entries = result["cases"]
    missed = [name for name, entry in entries.items() if not entry["written"]]
    lines = ["## Misses", ""]
    if missed:
        lines += [f"{len(missed)} of {len(entries)} cases miss the replay or attribution bound at their chosen "
                  "degree and are left out of the written model whole. Degree 2 is fitted only where degree 1 "
                  "misses the replay or attribution bound, and sigma_Qcrit is predicted at the chosen degree "
                  "alone.", "",
                  "| Case | Degree | Worst replay | Worst attribution | Full error | Chosen |",
                  "|---|---:|---:|---:|---:|---|"]
        for name in missed:
            entry = entries[name]
            for degree, worst in sorted(entry["degrees"].items()):
                chosen = int(degree) == entry["degree"]
                error = percent(entry["predicted"]["full"] / entry["sigma_mc"] - 1) if chosen else "not predicted"
                lines.append(f"| {name} | {degree} | {worst['worst_replay']:.3f} | {worst['worst_attribution']:.3f} "
                             f"| {error} | {'yes' if chosen else 'no'} |")
        lines.append("")
    elif not any(surrogate.sigma_missed(entry) for entry in entries.values()):
        lines += ["Every case passes its replay, attribution and sigma_Qcrit bounds against the project's own "
                  "Monte Carlo at its chosen degree.", ""]
    lines += sigma_misses(result)

    rows = surrogate.misses(result)
    lines += ["## Pending rows", ""]
    if not rows:
        return lines + ["No case missed, so this run adds no miss:surrogate or miss:sigma_qcrit row to "
                        "signoff/pending.", ""]
    counted = "This row of this run goes" if len(rows) == 1 else f"These {len(rows)} rows of this run go"
    lines += [f"{counted} into signoff/pending.", "", "```"]
    lines += [f"{key:<30} {reason}" for key, reason in rows]
    return lines + ["```", ""]


def surrogate_markdown(result, cell_result):
    facts = cell_facts(cell_result)
    corner = result["corner"]
    run = result["run"]
    entries = result["cases"]
    if not entries:
        raise ValueError("the result holds no case")

    samples, seed_base = facts["samples"], facts["seed_base"]
    counts = {len(entry["unseen_qcrit"]) for entry in entries.values()}
    if len(counts) != 1:
        raise ValueError(f"the cases hold {', '.join(map(str, sorted(counts)))} unseen samples")
    unseen = counts.pop()

    lines = [
        f"# Surrogate at {result['result']}",
        "",
        "The surrogate of a strike case gives its Qcrit (fC) from the Vth0, DIBL and r_c of every transistor of "
        "its cell, each read from the delvto tables at the transistor's delvto. It is a ridge regression on "
        "standardised polynomial terms of degree 1, or of degree 2 where degree 1 misses the replay or "
        "attribution bound, with the penalty chosen by cross-validation on the training samples. The predicted "
        f"sigma_Qcrit is the SD of the surrogate over {result['draws']} draws of every transistor from the "
        f"mismatch model, from seed {result['draw_seed']}.",
        "",
        f"Made by `{run['command']}` and `axmis report` at commit {run['commit']}. The cell Monte Carlo, with "
        f"section {corner['process']}_mm of the {result['kit']} models at {corner['vdd']:g} V and "
        f"{corner['temp']:g} C, was made by `{facts['run']['command']}` at commit {facts['run']['commit']} and "
        f"holds {samples} samples from seed {seed_base}. The first {result['training']} samples train each "
        f"surrogate, and the other {unseen} are kept from the fit for the replay.",
        "",
    ]
    lines += surrogate_cases_section(entries, facts, result["result"])
    lines += intervals_section(result, facts)
    lines += replay_section(entries)
    lines += attribution_section(entries)
    lines += shares_section(entries, facts)
    lines += surrogate_misses_section(result)
    return "\n".join(lines)


def surrogate_report(build, corner):
    """The surrogate report of one corner, checked against the cell result it was made from."""
    path = surrogate.result_path(build, corner)
    result = surrogate.load(build, corner)
    cell_result = cellmc.load(build, corner)
    if result.get("kit") in kit.KITS and tuple(kit.kit_info(result["kit"])["draws"]) == drawmap.DRAWS:
        surrogate.check_same_run(result, cell_result, path, cellmc.result_path(build, corner))
        try:
            return map_surrogate_markdown(result, cell_result)
        except GARBLED as error:
            raise store.StoreError(f"{path}: does not hold the surrogate results ({type(error).__name__} {error}); "
                                   "run 'axmis surrogate' again") from None
    try:
        cell_facts(cell_result)
    except GARBLED as error:
        raise store.StoreError(f"{cellmc.result_path(build, corner)}: does not hold the cell Monte Carlo "
                               f"({type(error).__name__} {error}); run 'axmis cells' again") from None
    surrogate.check_same_run(result, cell_result, path, cellmc.result_path(build, corner))
    try:
        return surrogate_markdown(result, cell_result)
    except GARBLED as error:
        raise store.StoreError(f"{path}: does not hold the surrogate results ({type(error).__name__} {error}); "
                               "run 'axmis surrogate' again") from None


# Kits of several draws

PARAMETER_NAMES = {"vth0": "Vth0", "dibl": "DIBL", "rc": "r_c"}


def largest_parameter_shares(split):
    """The fewest (transistor, parameter) pairs, largest share first, that together carry more than half of the
    variance."""
    ranked = sorted(((instance, parameter, share) for instance, shares in split.items()
                     for parameter, share in shares.items()), key=lambda item: item[2], reverse=True)
    chosen, total = [], 0.0
    for item in ranked:
        chosen.append(item)
        total += item[2]
        if total > 0.5:
            break
    return chosen


def parameter_totals(split):
    """Each parameter's share summed over the transistors."""
    return {parameter: sum(shares[parameter] for shares in split.values()) for parameter in regression.PARAMETERS}


def map_describe(cell, instance, kit_name, project=devices.ROOT):
    roles = {item.instance: item.role for item in strike.cell_transistors(cell, project, kit_name)}
    if instance not in roles:
        raise ValueError(f"{cell} has no transistor {instance}")
    return f"{instance} ({roles[instance]})"


def map_cases_section(entries, samples):
    lines = [
        "## Cases",
        "",
        f"The Monte Carlo mean and sigma_Qcrit are taken over all {samples} samples of the cell Monte Carlo. The "
        "full prediction draws each transistor's Vth0, DIBL and r_c with the correlations of its size, and the "
        "reduced prediction draws them independently. On this kit the four draws move the three parameters "
        "apart, so the two forms differ for a physical reason. The regression of a case is written to the model "
        "where its worst replay and attribution ratios are 1 or less, and its predicted sigma_Qcrit with it where "
        f"the full prediction also lies within {spec.BOUND:.0%} of the Monte Carlo sigma_Qcrit and "
        "signoff/pending lists no miss of signoff's goal for the case.",
        "",
        "| Case | MC mean (fC) | MC sigma_Qcrit (fC) | Full (fC) | Full error | Reduced (fC) | Reduced error | "
        "Degree | Penalty | Worst replay | Worst attribution | Written |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|",
    ]
    for name, entry in entries.items():
        sigma = entry["sigma_mc"]
        full, reduced = entry["predicted"]["full"], entry["predicted"]["reduced"]
        lines.append(f"| {name} | {entry['mean_mc']:.4f} | {sigma:.4f} | {full:.4f} | {percent(full / sigma - 1)} | "
                     f"{reduced:.4f} | {percent(reduced / sigma - 1)} | {entry['degree']} | {entry['alpha']:.3g} | "
                     f"{max(entry['replay']):.3f} | {max(entry['attribution']):.3f} | {written_label(entry)} |")
    return lines + [""]


def map_attribution_section(entries):
    lines = [
        "## Attribution",
        "",
        f"The delvto and then the factuo of one transistor at a time is set to +{spec.ATTRIBUTION_SIGMAS:g} kit "
        "sigmas of its size in a nominal search of `axmis cells`, and the surrogate is evaluated through the draw "
        "maps at the same draws. The ratio is abs(surrogate change - simulated change) / "
        f"max({regression.ATTRIBUTION_SHARE:g} abs(simulated change), {regression.ATTRIBUTION_SIGMA_SHARE:g} "
        "sigma_Qcrit), with the Monte Carlo sigma_Qcrit of the case, and must be 1 or less.",
        "",
        "| Case | Shifted draw | Simulated change (fC) | Surrogate change (fC) | Ratio |",
        "|---|---|---:|---:|---:|",
    ]
    for name, entry in entries.items():
        columns = (entry["attribution_shifts"], entry["simulated_change"], entry["surrogate_change"],
                   entry["attribution"])
        if len({len(column) for column in columns}) != 1:
            raise ValueError(f"{name} has {', '.join(str(len(column)) for column in columns)} shifts, changes "
                             "and ratios")
        for label, simulated, change, ratio in zip(*columns):
            lines.append(f"| {name} | {label} | {simulated:+.4f} | {change:+.4f} | {ratio:.3f} |")
    return lines + [""]


def map_shares_section(entries, cells, kit_name):
    lines = [
        "## Variance split",
        "",
        "A transistor's share is the variance of the surrogate Qcrit with that transistor's three parameters "
        "drawn and every other at its mean, over the sum of those variances. A parameter's share draws one "
        "parameter of one transistor alone in the same way, over the sum over every parameter of every "
        "transistor. The two splits are normalised apart, so the shares by parameter of a transistor need not add up to its transistor share.",
        "",
        "| Case | Transistor | Transistor share | Vth0 | DIBL | r_c |",
        "|---|---|---:|---:|---:|---:|",
    ]
    for name, entry in entries.items():
        split, parameters = entry["predicted"]["split"], entry["predicted"]["split_parameters"]
        for instance in sorted(split, key=lambda key: split[key], reverse=True):
            shares = parameters[instance]
            lines.append(f"| {name} | {instance} | {split[instance]:.1%} | {shares['vth0']:.1%} | "
                         f"{shares['dibl']:.1%} | {shares['rc']:.1%} |")
    lines += ["", "### Largest shares", "",
              "Each case names the fewest parameters, largest first, that together carry more than half of the "
              "predicted variance, and the share of each parameter summed over the transistors.", "",
              "| Case | Transistor | Parameter | Share |", "|---|---|---|---:|"]
    for name, entry in entries.items():
        for instance, parameter, share in largest_parameter_shares(entry["predicted"]["split_parameters"]):
            lines.append(f"| {name} | {map_describe(cells[name], instance, kit_name)} | "
                         f"{PARAMETER_NAMES[parameter]} | {share:.1%} |")
    lines += ["", "| Case | Vth0 | DIBL | r_c |", "|---|---:|---:|---:|"]
    for name, entry in entries.items():
        totals = parameter_totals(entry["predicted"]["split_parameters"])
        lines.append(f"| {name} | {totals['vth0']:.1%} | {totals['dibl']:.1%} | {totals['rc']:.1%} |")
    return lines + [""]


def map_misses_section(result):
    entries = result["cases"]
    lines = ["## Misses", ""]
    failed = [name for name, entry in entries.items() if entry.get("failed")]
    missed = [name for name, entry in entries.items() if not entry.get("failed") and not entry["written"]]
    if failed:
        lines += [f"{len(failed)} of {len(entries)} cases fail before any fit, and have no surrogate:", ""]
        lines += [f"- {entries[name]['failed']} ({entries[name]['stage']})" for name in failed]
        lines.append("")
    if missed:
        lines += [f"{len(missed)} of {len(entries)} cases miss the replay or attribution bound at their chosen "
                  "degree and are left out of the written model whole.", "",
                  "| Case | Degree | Worst replay | Worst attribution | Full error |", "|---|---:|---:|---:|---:|"]
        for name in missed:
            entry = entries[name]
            worst = entry["degrees"][str(entry["degree"])]
            lines.append(f"| {name} | {entry['degree']} | {worst['worst_replay']:.3f} | "
                         f"{worst['worst_attribution']:.3f} | {percent(entry['sigma_error'])} |")
        lines.append("")
    if not failed and not missed and not any(surrogate.sigma_missed(entry) for entry in entries.values()):
        lines += ["Every case passes its replay, attribution and sigma_Qcrit bounds against the project's own "
                  "Monte Carlo at its chosen degree.", ""]
    lines += sigma_misses(result)
    rows = surrogate.misses(result)
    lines += ["## Pending rows", ""]
    if not rows:
        return lines + ["No case missed, so this run adds no miss:surrogate or miss:sigma_qcrit row to "
                        "signoff/pending.", ""]
    lines += ["These rows of this run go into signoff/pending.", "", "```"]
    lines += [f"{key} {reason}" for key, reason in rows]
    return lines + ["```", ""]


def map_surrogate_markdown(result, cell_result, project=devices.ROOT):
    corner = result["corner"]
    run = result["run"]
    entries = result["cases"]
    if not entries:
        raise ValueError("the result holds no case")
    fitted = {name: entry for name, entry in entries.items() if not entry.get("failed")}
    cells = {case.name: case.cell for case in strike.cases(project, result["kit"])}
    samples = len(cell_result["montecarlo"])
    lines = [
        f"# Surrogate at {result['result']}",
        "",
        "The surrogate of a latch case gives its Qcrit (fC) from the Vth0, DIBL and r_c of every transistor of "
        "the cell. Each transistor's parameters come from the written draw map of its size at its four printed "
        "draws (w, l, delvto and factuo). The regression and its degree rule are those of sky130, and the "
        f"predicted sigma_Qcrit is the SD of the surrogate over {result['draws']} draws of every transistor from "
        f"the mismatch model, from seed {result['draw_seed']}.",
        "",
        f"Made by `{run['command']}` and `axmis report` at commit {run['commit']}, with the draw maps of "
        f"{', '.join(result['written_maps']) or 'no size'}. The cell Monte Carlo on "
        f"{cell_result['deck']}, with the kit's mismatch section at {corner['vdd']:g} V and {corner['temp']:g} C, "
        f"was made by `{cell_result['run']['command']}` at commit {cell_result['run']['commit']} and holds "
        f"{samples} samples from seed {cell_result['run']['seed_base']}.",
        "",
    ]
    if not samples:
        lines[-2] = (f"Made by `{run['command']}` and `axmis report` at commit {run['commit']}, with the draw maps "
                     f"of {', '.join(result['written_maps']) or 'no size'}. `{cell_result['run']['command']}` at "
                     f"commit {cell_result['run']['commit']} ran no sample of {cell_result['deck']} and no "
                     "attribution search, because no latch case could be mapped.")
    if fitted:
        lines[-2] += (f" The first {result['training']} samples train each surrogate, and the others are kept "
                      "from the fit for the replay.")
        lines += map_cases_section(fitted, samples)
        lines += intervals_section({**result, "cases": fitted}, {"samples": samples})
        lines += replay_section(fitted)
        lines += map_attribution_section(fitted)
        lines += map_shares_section(fitted, cells, result["kit"])
    else:
        lines += ["No case has a surrogate in this run, so the report holds no prediction, replay, attribution "
                  "or variance split.", ""]
    lines += map_misses_section(result)
    return "\n".join(lines)
