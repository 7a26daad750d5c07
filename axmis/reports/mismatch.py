"""Mismatch report"""

import math
from pathlib import Path

import numpy as np

from axmis import decktime as deck_time
from axmis import kit, mismatch, spec, store
from axmis.reports.common import BIN, histogram, listing, percent, pyplot, significant, size_label

LABELS = {"vth0": "Vth0", "dibl": "DIBL", "rc": "r_c"}

FORMS = {"reduced": "reduced", "full": "full", "area_law": "area law", "corrected": "corrected"}

# Forms of the decomposition of the full form's miss, in order
STAGES = {"full": "full", "exact": "exact overdrive", "corrected": "corrected"}

BASES = {"cov": "CoV", "sd": "SD"}

CHECKED = ("lowest", "VG_ref", "VDD")


def worst_cell(entry, form):
    if form not in entry["worst"]:
        return "not made" if form in entry.get("failed", {}) else "not predicted"
    error, vg = entry["worst"][form]
    return f"{percent(error)} at {vg:.2f} V"


def step_errors(entry, form):
    """predicted / Monte Carlo - 1 at every step of a size that lies above threshold."""
    monte_carlo = np.asarray(entry["monte_carlo"], float)
    predicted = np.asarray(entry["predicted"][form], float)
    if predicted.shape != monte_carlo.shape or monte_carlo.ndim != 1:
        raise ValueError(f"the {form} prediction has {predicted.size} steps against "
                         f"{monte_carlo.size} of Monte Carlo")
    return predicted / monte_carlo - 1.0


def sizes_section(result, model):
    floors = result["floors"]
    in_model = set(model["sigma_id"])
    in_corrected = set(model["sigma_id_corrected"])
    settings = result["corrected"]
    lines = [
        "## Sizes",
        "",
        "The error of a form is its predicted sigma_ID/ID divided by the Monte Carlo sigma_ID/ID, less one, "
        "at each gate step above threshold in every sample. The worst error is the largest in magnitude, "
        "given with its gate voltage (a magnitude for pfets). The reduced form keeps the variance terms of "
        "Vth0, DIBL and r_c alone, the full form adds their covariance terms, and the area-law form is the "
        "full form with each CoV taken from an area law. The corrected form draws "
        f"{settings['draws']} parameter vectors of each size from its means and covariance (numpy seed "
        f"{settings['seed']}), moves the nominal VD = VDD curve to each draw's threshold x = Vth0 - DIBL VD, and "
        "scales the current by the part of the draw's r_c that the move does not explain, through "
        "G(r) = (1 - r)/(1 + r). The nominal sweep for it ran on to "
        f"{settings['sweep_stop']:.2f} V.",
        "",
        "A spread is marked below floor where its SD is less than the floor of its size and parameter. "
        "The floor is the SD of the nominal device's figure over four phases of the coarse gate grid. "
        "A spread below it lies within the scatter of the method itself.",
        "",
        "| Size | Vth0 mean (V) | Vth0 SD (V) | Vth0 CoV | DIBL CoV | r_c CoV | Corr. Vth0-DIBL | "
        "Corr. Vth0-r_c | Corr. DIBL-r_c | Worst reduced | Worst full | Worst area law | Worst corrected | "
        "In sigma_ID model | In corrected model |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|---|",
    ]
    for name, entry in result["sizes"].items():
        low = {parameter: entry["sd"][parameter] < floors[name][parameter] for parameter in LABELS}

        def marked(value, parameter):
            return f"{significant(value)} (below floor)" if low[parameter] else significant(value)

        correlation = entry["correlation"]
        row = [name, f"{entry['mean']['vth0']:.4f}", marked(entry["sd"]["vth0"], "vth0"),
                 marked(entry["cov"]["vth0"], "vth0"), marked(entry["cov"]["dibl"], "dibl"),
                 marked(entry["cov"]["rc"], "rc"), f"{correlation[0][1]:.4f}", f"{correlation[0][2]:.4f}",
                 f"{correlation[1][2]:.4f}"]
        row += [worst_cell(entry, form) for form in FORMS]
        row += ["yes" if name in in_model else "no", "yes" if name in in_corrected else "no"]
        lines.append("| " + " | ".join(row) + " |")

    count = sum(name in in_model for name in result["sizes"])
    corrected_count = sum(name in in_corrected for name in result["sizes"])
    lines += [
        "",
        f"{count} of {len(result['sizes'])} sizes are in the sigma_ID model, which holds the sizes whose full "
        f"prediction lies within {spec.BOUND:.0%} of Monte Carlo at every step above threshold, and "
        f"{corrected_count} are in the corrected model, which holds them by the same rule on the corrected form. "
        f"The plot build/reports/mismatch_{result['result']}_sigma_id.png shows the reduced, full and corrected "
        "predictions against Monte Carlo for every size.",
        "",
    ]
    return lines


def forms_section(result):
    lines = [
        "## Forms",
        "",
        "The worst error of a form is the largest in magnitude over every size that the form predicts, and a "
        f"size counts as within {spec.BOUND:.0%} where the form's worst error at that size lies within it.",
        "",
        f"| Form | Worst error | Size | VG (V) | Sizes within {spec.BOUND:.0%} |",
        "|---|---:|---|---:|---:|",
    ]
    for form, label in FORMS.items():
        predicted = [(name, entry["worst"][form]) for name, entry in result["sizes"].items() if form in entry["worst"]]
        if not predicted:
            lines.append(f"| {label} | not made | | | 0 of {len(result['sizes'])} |")
            continue

        # take the first of equal magnitudes, which is the first size in the table
        name, (error, vg) = max(predicted, key=lambda item: abs(item[1][0]))
        within = sum(abs(value[0]) <= spec.BOUND for _, value in predicted)
        lines.append(f"| {label} | {percent(error)} | {name} | {vg:.2f} | {within} of {len(result['sizes'])} |")
    return lines + [""]


def decomposition_section(result):
    lines = [
        "## The full form's miss",
        "",
        "Each size is read at the step of the full form's worst error. The exact-overdrive form takes the "
        "corrected form's draws through Idsat = W C_eff v_inj (VG - x) G(r_c(VG) r_c / mean r_c), which is the "
        "full form's own model without its linearisation, because the draw's relative r_c applies at the step's "
        "mean r_c(VG) where the full form takes its r_c sensitivity. Its difference from the full form is "
        "therefore the curvature in Vov (and in G) that the first order leaves out. The corrected form lets r_c "
        "follow the overdrive along the nominal curve, so its further difference is the part that comes from "
        "r_c(VG). Both parts are in points of error.",
        "",
        "| Size | VG (V) | Full | Exact overdrive | Corrected | Curvature in Vov | r_c(VG) |",
        "|---|---:|---:|---:|---:|---:|---:|",
    ]
    parts = {}
    for name, entry in result["sizes"].items():
        _, vg = entry["worst"]["full"]
        index = int(np.argmin(np.abs(np.asarray(entry["vg"], float) - vg)))
        errors = {form: step_errors(entry, form)[index] if form in entry["worst"] else None for form in STAGES}
        cells = [percent(value) if value is not None else "not made" for value in errors.values()]
        if None in errors.values():
            cells += ["", ""]
        else:
            curvature = errors["exact"] - errors["full"]
            rc_part = errors["corrected"] - errors["exact"]
            parts[name] = (errors["full"], curvature, rc_part)
            cells += [f"{curvature * 100:+.1f}", f"{rc_part * 100:+.1f}"]
        lines.append(f"| {name} | {vg:.2f} | " + " | ".join(cells) + " |")
    lines.append("")

    missed = {name: value for name, value in parts.items() if abs(value[0]) > spec.BOUND}
    if missed:
        # count a part as closing the miss where it moves the error towards zero
        for name, (full, curvature, rc_part) in missed.items():
            lines.append(f"{name} misses by {percent(full)}. Of that miss, {-np.sign(full) * rc_part * 100:.1f} "
                         f"points come from r_c(VG) and {-np.sign(full) * curvature * 100:.1f} from the curvature "
                         "in Vov.")
        lines += ["", "A negative share widens the miss instead of closing it.", ""]
    return lines


def histogram_section(result):
    lines = [
        "## Error distribution",
        "",
        f"Each line counts the steps whose error lies in a {BIN:.0%} bin, from its lower edge up to but not "
        "including its upper edge, over every step above threshold of every size.",
        "",
    ]
    for form in ("full", "corrected", "reduced"):
        if not all(form in entry["worst"] for entry in result["sizes"].values()):
            lines += [f"### {FORMS[form].capitalize()} form", "", "Not made at every size, so not counted.", ""]
            continue
        errors = np.concatenate([step_errors(entry, form) for entry in result["sizes"].values()])
        rows, scale = histogram(errors)
        unit = "one step" if scale == 1 else f"{scale} steps, rounded up"
        lines += [f"### {FORMS[form].capitalize()} form", "",
                  f"{errors.size} steps. Each # stands for {unit}.", "", "```", *rows, "```", ""]
    return lines


def misses_section(result):
    lines = [
        "## Misses",
        "",
        f"A size misses in a form where the form's worst error exceeds {spec.BOUND:.0%}. The full form "
        "decides whether a size enters the sigma_ID model and the corrected form whether it enters the corrected "
        "model. The reduced and area-law forms are listed for comparison.",
        "",
    ]
    rows = []
    counts = []
    for form, label in FORMS.items():
        predicted = [name for name, entry in result["sizes"].items() if form in entry["worst"]]
        missed = [name for name in predicted if abs(result["sizes"][name]["worst"][form][0]) > spec.BOUND]
        rows += [(label, name) + tuple(result["sizes"][name]["worst"][form]) for name in missed]
        counts.append(f"{len(missed)} of {len(predicted)}")
    lines += [f"The reduced form misses at {counts[0]} sizes, the full form at {counts[1]}, the area-law "
              f"form at {counts[2]} and the corrected form at {counts[3]}.", ""]
    if rows:
        lines += ["| Form | Size | Worst error | VG (V) |", "|---|---|---:|---:|"]
        lines += [f"| {form} | {name} | {percent(error)} | {vg:.2f} |" for form, name, error, vg in rows]
        lines.append("")
    unpredicted = [name for name, entry in result["sizes"].items() if "area_law" not in entry["worst"]]
    if unpredicted:
        lines += [f"{', '.join(unpredicted)} {'has' if len(unpredicted) == 1 else 'have'} no area-law form, "
                  "because a parameter of its type has no fitted law.", ""]
    for name, entry in result["sizes"].items():
        if "corrected" in entry.get("failed", {}):
            lines += [f"{name} has no corrected form: {entry['failed']['corrected']}.", ""]
    return lines


def with_error(name, value, error):
    if error is None:
        return f"{name} = {significant(value)} (standard error not estimated)"
    return f"{name} = {significant(value)} ± {significant(error)}"


def intervals_section(result):
    resampling = result["resampling"]
    lines = [
        "## Sampling intervals",
        "",
        f"An interval holds the middle 95% of a figure over {resampling['resamples']} resamples of the "
        f"{result['run']['samples']} samples, each drawn with replacement from numpy seed {resampling['seed']}. "
        "For the full prediction a resample recomputes the spreads, CoVs and correlations, and the sensitivities "
        "at its own means. For Monte Carlo it recomputes sigma_ID/ID from the Idsat of the same resampled "
        "samples. Both are given at the three steps that signoff checks.",
        "",
        "The interval of the prediction resamples the project's own mismatch samples, so it gives the "
        "prediction's sampling error given those samples and not its error against the kit. Signoff's Monte "
        f"Carlo of {spec.DEVICE_SAMPLES} samples at the same steps is the independent check. Where the two "
        "intervals do not overlap, the gap between prediction and Monte Carlo is larger than the sampling of "
        "these samples explains.",
        "",
        "| Size | Step | VG (V) | Full | Full interval | Monte Carlo | Monte Carlo interval | Overlap |",
        "|---|---|---:|---:|---|---:|---|---|",
    ]
    apart = []
    count = 0
    for name, entry in result["sizes"].items():
        intervals = entry["intervals"]
        counts = {len(intervals[key]) for key in ("vg", "full", "monte_carlo")} | {len(entry["checked"])}
        if counts != {len(CHECKED)}:
            raise ValueError(f"{name} holds intervals that do not match its {len(CHECKED)} checked steps")
        shared = mismatch.overlaps(entry)
        for step, (label, index) in enumerate(zip(CHECKED, entry["checked"])):
            vg = entry["vg"][index]
            if abs(intervals["vg"][step] - vg) > 1e-9:
                raise ValueError(f"{name} has its {label} interval at {intervals['vg'][step]:.3f} V, "
                                 f"its checked step at {vg:.3f} V")
            full, monte_carlo = intervals["full"][step], intervals["monte_carlo"][step]
            lines.append(f"| {name} | {label} | {vg:.2f} | {significant(entry['predicted']['full'][index])} | "
                         f"{significant(full[0])} to {significant(full[1])} | "
                         f"{significant(entry['monte_carlo'][index])} | "
                         f"{significant(monte_carlo[0])} to {significant(monte_carlo[1])} | "
                         f"{'yes' if shared[step] else 'no'} |")
            count += 1
            if not shared[step]:
                apart.append(f"{name} at {vg:.2f} V")
    lines += ["", f"The intervals overlap at {count - len(apart)} of {count} checked steps."]
    if apart:
        lines[-1] += f" They lie apart at {listing(apart)}."
    return lines + [""]


def laws_section(result):
    laws = result["laws"]
    fitted_columns = []
    unseen_columns = []
    for law in laws:
        fitted_columns += [size_label(name) for name in law["fitted"] if size_label(name) not in fitted_columns]
        unseen_columns += [size_label(name) for name in law["unseen"] if size_label(name) not in unseen_columns]
    unseen_columns = [label for label in unseen_columns if label not in fitted_columns]
    columns = fitted_columns + unseen_columns
    lines = [
        "## Area laws",
        "",
        "Each law is fitted on the area-law sizes and judged at every size of its type. The columns are W/L in "
        "um. A fitted size gives the residual of the fit and an unseen size gives the error of the law, both "
        "as the law's value over the Monte Carlo value, less one. An SD law is fitted on the SD and a CoV law "
        f"on the CoV. A law is written to the model only where it lies within {spec.BOUND:.0%} at every "
        "fitted and unseen size.",
        "",
        "Each parameter is fitted with lmfit and given with its standard error, which lmfit takes from the "
        "covariance of the fit scaled by the reduced chi-square of the residuals. Where lmfit cannot estimate "
        "it, the table says not estimated.",
        "",
        "| Type | Parameter | Law | Basis | Parameters ± standard error | " + " | ".join(
            label if label in fitted_columns else f"{label} unseen" for label in columns)
        + " | Worst | Written |",
        "|---|---|---|---|---|" + "---:|" * len(columns) + "---:|---|",
    ]
    failed = []
    for law in laws:
        if "failed" in law:
            failed.append(law)
            continue
        by_label = {size_label(name): law["residuals"][name] for name in law["fitted"]}
        by_label.update({size_label(name): law["errors"][name] for name in law["unseen"]})
        values = ", ".join(with_error(key, value, law["stderr"][key]) for key, value in law["parameters"].items())
        cells = [law["kind"], LABELS[law["parameter"]], law["law"], BASES[law["basis"]], values]
        cells += [percent(by_label[label]) if label in by_label else "" for label in columns]
        name, error = law["worst"]
        cells += [f"{percent(error)} at {size_label(name)}", "yes" if law["written"] else "no"]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")

    if failed:
        lines += ["These fits failed and are not in the table:", ""]
        lines += [f"- {law['kind']} {LABELS[law['parameter']]}, {law['law']} law on the "
                  f"{BASES[law['basis']]}: {law['failed']}" for law in failed]
        lines.append("")
    else:
        lines += ["Every law was fitted.", ""]

    # Name the laws that the area-law form took, by type
    kinds = {}
    for law in laws:
        for name in law["fitted"] + law["unseen"]:
            kinds.setdefault(law["kind"], name)
    used = {kind: result["sizes"].get(name, {}).get("laws_used") for kind, name in kinds.items()}
    used = {kind: chosen for kind, chosen in used.items() if chosen}
    if used:
        lines += ["The area-law form takes the written law of each parameter with the least worst error, "
                  "else the thesis's law, which is the first of its parameter in the table above.", "",
                  "| Type | " + " | ".join(LABELS.values()) + " |", "|---|" + "---|" * len(LABELS)]
        lines += [f"| {kind} | " + " | ".join(chosen[parameter] for parameter in LABELS) + " |"
                  for kind, chosen in used.items()]
        lines.append("")
    return lines


def split_section(result):
    lines = [
        "## Variance split",
        "",
        "Shares of the full variance held by the terms of Vth0, DIBL and r_c and by all covariance terms "
        "together, at the three steps that signoff checks: the lowest step above threshold, the step nearest "
        "VG_ref and the step at VDD.",
        "",
        "| Size | Step | VG (V) | Vth0 | DIBL | r_c | Covariance |",
        "|---|---|---:|---:|---:|---:|---:|",
    ]
    for name, entry in result["sizes"].items():
        split = entry["split"]
        for label, index in zip(CHECKED, entry["checked"]):
            shares = [percent(split[parameter][index]) for parameter in (*LABELS, "covariance")]
            lines.append(f"| {name} | {label} | {entry['vg'][index]:.2f} | " + " | ".join(shares) + " |")

    correlations = [entry["correlation"][0][2] for entry in result["sizes"].values()]
    if result["kit"] == "sky130":
        lines += [
            "",
            f"Vth0 and r_c move together on sky130, with a correlation of {min(map(abs, correlations)):.3f} or more "
            "in magnitude at every size, because both follow the one delvto draw of each transistor. The split is "
            "therefore not a separation of causes.",
            "",
        ]
    else:
        lines += [
            "",
            f"The correlation of Vth0 with r_c lies between {min(correlations):+.2f} and {max(correlations):+.2f} "
            f"over the sizes, because {result['kit']} moves each transistor by several independent draws. The "
            "covariance terms are therefore small beside the variance terms, and the reduced and full forms differ "
            "where the sensitivities are large, not through collinear parameters.",
            "",
        ]
    return lines


def draws_section(result):
    """Shares of each parameter's variance that each draw of the kit explains, at every size."""
    sizes = {name: entry["draws"] for name, entry in result["sizes"].items() if entry.get("draws")}
    if not sizes:
        return []
    names = next(iter(sizes.values()))["names"]
    lines = [
        "## Draws",
        "",
        f"Each sample deck prints the {len(names)} draws of every instance ({', '.join(names)}) as ngspice read "
        "them, and the stage keeps them beside the sample's Vth0, DIBL and r_c. Each parameter is fitted by least "
        "squares on the standardised draws (each draw less its nominal value, over the kit's sigma at the size) "
        "and a constant. The share of a draw is its coefficient times its covariance with the parameter, over the "
        "parameter's variance, so the shares of the draws and the rest, the variance that the fit leaves, add up "
        "to 100%.",
        "",
        "| Size | Parameter | " + " | ".join(names) + " | Rest |",
        "|---|---|" + "---:|" * (len(names) + 1),
    ]
    for size, entry in sizes.items():
        for parameter, label in LABELS.items():
            shares = entry["shares"][parameter]
            lines.append(f"| {size} | {label} | " + " | ".join(percent(shares[name]) for name in names)
                         + f" | {percent(shares['rest'])} |")

    ratios = {name: [entry["sd_ratio"][name] for entry in sizes.values()] for name in names}
    lines += [
        "",
        "SD of each read-back draw over its kit sigma, over the sizes:",
        "",
        "| Draw | Least | Greatest |",
        "|---|---:|---:|",
    ]
    lines += [f"| {name} | {min(values):.3f} | {max(values):.3f} |" for name, values in ratios.items()]
    return lines + [""]


def pending_section(result):
    rows = mismatch.misses(result)
    lines = ["## Pending rows", ""]
    if not rows:
        return lines + ["No size or law missed, so this run adds no row to signoff/pending.", ""]
    lines += [f"These {len(rows)} rows of this run go into signoff/pending.", "", "```"]
    lines += [f"{key:<30} {reason}" for key, reason in rows]
    return lines + ["```", ""]


def devices_named(result):
    if result["kit"] == "sky130":
        return "nfet_01v8 and pfet_01v8"
    models = kit.kit_info(result["kit"])["models"]
    return f"{models['nfet']} and {models['pfet']}"


def section_named(result):
    if result["kit"] == "sky130":
        return f"{result['corner']['process']}_mm"
    return kit.kit_info(result["kit"])["sections"][1].format(process=result["corner"]["process"])


def mismatch_markdown(result, model, decktime=None):
    corner = result["corner"]
    run = result["run"]
    lines = [
        f"# Mismatch at {result['result']}",
        "",
        f"Monte Carlo mismatch of {devices_named(result)} with section {section_named(result)} of the "
        f"{result['kit']} models, at {corner['vdd']:g} V and {corner['temp']:g} C. Made by `{run['command']}` "
        f"and `axmis report` from {Path(result['study']).name} at commit {run['commit']}, with "
        f"{run['samples']} samples from seed {run['seed_base']}. Pfet figures are magnitudes of a mirrored sweep. "
        + ("The kit's combined model library (libs.tech/combined, section tt_mm) draws mismatch into the BSIM4 "
           "instance parameter delvto alone, so every per-transistor parameter moves with it." if result["kit"] == "sky130" else
           "The kit draws w, l, delvto and factuo of every instance independently, so the three parameters of a "
           "transistor are separable and the section Draws splits their variance by draw."),
        "",
    ]
    lines += sizes_section(result, model)
    lines += forms_section(result)
    lines += decomposition_section(result)
    lines += histogram_section(result)
    lines += misses_section(result)
    lines += intervals_section(result)
    lines += laws_section(result)
    lines += split_section(result)
    lines += draws_section(result)
    if decktime is None:
        lines += ["## Deck time", "",
                  "The deck-time comparison was not run with this report, and `axmis deck-time` measures it.", ""]
    else:
        lines += deck_time.markdown(decktime).splitlines() + [""]
    lines += pending_section(result)
    return "\n".join(lines)


def plot_mismatch(result, folder):
    plt, folder = pyplot(folder)
    name = result["result"]
    run = result["run"]
    sizes = result["sizes"]

    # sigma_ID of every size, one panel each
    columns = math.ceil(math.sqrt(len(sizes)))
    rows = math.ceil(len(sizes) / columns)
    figure, axes = plt.subplots(rows, columns, figsize=(4 * columns, 3.5 * rows), squeeze=False)
    for axis, (size, entry) in zip(axes.flat, sizes.items()):
        axis.plot(entry["vg"], np.asarray(entry["monte_carlo"]) * 100, color="black", label="Monte Carlo")
        axis.plot(entry["vg"], np.asarray(entry["predicted"]["full"]) * 100, label="full")
        axis.plot(entry["vg"], np.asarray(entry["predicted"]["reduced"]) * 100, linestyle="--", label="reduced")
        if "corrected" in entry["predicted"]:
            axis.plot(entry["vg"], np.asarray(entry["predicted"]["corrected"]) * 100, linestyle=":",
                      label="corrected")
        axis.set_title(size, fontsize=9)
    for axis in axes.flat[len(sizes):]:
        axis.set_visible(False)
    axes[0, 0].legend(fontsize=8)
    figure.supxlabel("|VG| (V)")
    figure.supylabel("sigma_ID / ID (%)")
    figure.suptitle(f"{name}: {run['command']} at {run['commit']}, {run['samples']} samples from seed "
                    f"{run['seed_base']}", fontsize=10)
    figure.tight_layout()
    path = folder / f"mismatch_{name}_sigma_id.png"
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


def mismatch_results(build, corner):
    """The stage result and the model of one corner, both from the same run."""
    result = mismatch.load(build, corner)
    path = mismatch.model_path(build, corner)
    try:
        model = store.read(path)
    except store.StoreError as error:
        raise store.StoreError(f"{error}; run 'axmis mismatch' again to remake it") from None
    for key in ("sigma_id", "sigma_id_corrected"):
        if not isinstance(model, dict) or not isinstance(model.get(key), dict):
            raise store.StoreError(f"{path}: does not hold the mismatch model (no {key}); run 'axmis mismatch' again")
    if not isinstance(result, dict) or model.get("run") != result.get("run"):
        raise store.StoreError(f"{path}: written by another run than {mismatch.result_path(build, corner)}; "
                               "run 'axmis mismatch' again")
    return result, model
