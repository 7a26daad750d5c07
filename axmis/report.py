"""Reports of the default study"""

import math
import re
from collections import Counter
from pathlib import Path

import numpy as np

from axmis import decktime as deck_time
from axmis import cells, devices, mismatch, store

ROOT = Path(__file__).resolve().parent.parent


def devices_markdown(result):
    corner = result["corner"]
    factors = sorted(result["devices"][0]["rc"], key=float)
    decades = result["sweep"]["weak_decades"]
    vd_lin = result["sweep"]["vd_lin"]
    lines = [
        f"# Devices at {corner['name']}",
        "",
        f"Nominal characterisation of nfet_01v8 and pfet_01v8 with the {result['kit']} models of section "
        f"{corner['process']}, at {corner['vdd']:g} V and {corner['temp']:g} C. "
        f"Made by `axmis devices` and `axmis report` from {Path(result['study']).name} "
        f"at commit {result['run']['commit']}. Pfet figures are magnitudes of a mirrored sweep.",
        "",
        "## Thresholds",
        "",
        f"I_crit is the thesis's critical current, the current of the {vd_lin * 1e3:g} mV curve at VG = Vth0. "
        f"DIBL is taken at I_ref = I_crit / (1 - exp(-q VD/kT)) / {10 ** decades:g}, with the {vd_lin * 1e3:g} mV "
        "curve divided by the same drain factor. The thesis's DIBL compares the two curves as they are at I_crit, "
        "with the VDD curve read on the coarse grid. It is given for comparison and is used nowhere else.",
        "",
        "| Device | Vth0 (V) | I_crit (A) | I_ref (A) | DIBL (V/V) | Thesis DIBL at I_crit (V/V) | "
        "Thesis / own | Vth_sat (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in result["devices"]:
        ratio = row["dibl_thesis"] / row["dibl"] if row["dibl"] else float("inf")
        lines.append(f"| {row['name']} | {row['vth0']:.4f} | {row['icrit']:.3e} | {row['i_ref']:.3e} | "
                     f"{row['dibl']:.5f} | {row['dibl_thesis']:.5f} | {ratio:.1f} | {row['vth_sat']:.4f} |")

    lines += [
        "",
        "## Backscattering coefficient",
        "",
        f"r_c is fitted over VG = {result['fit']['vg_ref']:g} +- {result['fit']['half_window']:g} V at VD = VDD. "
        "The column with the thesis's DIBL refits r_c at v_inj with that DIBL in place of the project's.",
        "",
        "| Device | " + " | ".join(f"r_c at {float(f):g} v_inj" for f in factors)
        + " | r_c with the thesis's DIBL | r_c(VG) range |",
        "|---|" + "---|" * len(factors) + "---|---|",
    ]
    for row in result["devices"]:
        steps = row["rc_steps"]["rc"]
        lines.append(f"| {row['name']} | " + " | ".join(f"{row['rc'][f]:.4f}" for f in factors)
                     + f" | {row['rc_thesis']:.4f} | {min(steps):.3f} to {max(steps):.3f} |")

    ceff = result["ceff"]
    lines += [
        "",
        "## Effective capacitance",
        "",
        "C_eff is -(csg + cdg) of W = 2 um devices of two lengths at VD = 0, differenced over the lengths, "
        f"averaged over VG = {result['fit']['vg_ref']:g} +- {result['fit']['half_window']:g} V. The charge method "
        "takes the slope of -(qs + qd) over the same window. C_ox is epsrox eps0 / toxe of the model card.",
        "",
        "| Type | C_eff (uF/cm2) | Charge method (uF/cm2) | Difference | toxe (nm) | C_ox (uF/cm2) | C_eff / C_ox |",
        "|---|---|---|---|---|---|---|",
    ]
    for kind, cap in ceff.items():
        difference = cap["charge"] / cap["capacitance"] - 1
        lines.append(f"| {kind} | {cap['capacitance'] * 100:.4f} | {cap['charge'] * 100:.4f} | {difference:+.2%} | "
                     f"{cap['toxe'] * 1e9:.3f} | {cap['oxide'] * 100:.4f} | {cap['capacitance'] / cap['oxide']:.3f} |")

    lines += ["", "## Injection velocity", "", "| Type | v_inj (cm/s) | Basis |", "|---|---|---|"]
    for kind, velocity in result["v_inj"].items():
        lines.append(f"| {kind} | {velocity * 100:.3g} | {result['basis'][kind]} |")

    lines += [
        "",
        "## Extraction check",
        "",
        "The deck extracts Vth0 and DIBL a second time in ngspice's own control commands from the same sweeps. "
        "Largest differences in this run:",
        "",
    ]
    dvth0 = max(abs(row["vth0"] - row["ngspice"]["vth0"]) for row in result["devices"])
    ddibl = max(abs(row["dibl"] - row["ngspice"]["dibl"]) for row in result["devices"])
    lines += [f"| Figure | Largest difference |", "|---|---|",
              f"| Vth0 | {dvth0 * 1e3:.4f} mV |", f"| DIBL | {ddibl:.2e} V/V |", ""]
    return "\n".join(lines)


def pyplot(folder):
    """matplotlib's pyplot on the Agg backend, and the plot folder made."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return plt, folder


def plot_devices(result, folder):
    plt, folder = pyplot(folder)
    name = result["corner"]["name"]
    rows = result["devices"]

    # Id-VG of every device
    figure, axes = plt.subplots(4, 4, figsize=(16, 14), sharex=True)
    for axis, row in zip(axes.flat, rows):
        for key, label in (("lin_coarse", "VD = 10 mV"), ("sat_coarse", "VD = VDD")):
            vg, current = row["curves"][key]
            axis.semilogy(vg, current, label=label)
        axis.axvline(row["vth0"], color="grey", linestyle=":")
        axis.set_title(row["name"], fontsize=9)
    axes[0, 0].legend(fontsize=8)
    figure.supxlabel("|VG| (V)")
    figure.supylabel("|Id| (A)")
    figure.tight_layout()
    figure.savefig(folder / f"devices_{name}_idvg.png", dpi=80)
    plt.close(figure)

    # r_c at each gate step
    figure, axis = plt.subplots(figsize=(8, 6))
    for row in rows:
        axis.plot(row["rc_steps"]["vg"], row["rc_steps"]["rc"], label=row["name"],
                  linestyle="-" if row["kind"] == "nfet" else "--")
    axis.axvline(result["fit"]["vg_ref"], color="grey", linestyle=":")
    axis.set_xlabel("|VG| (V)")
    axis.set_ylabel("r_c")
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(folder / f"devices_{name}_rc.png", dpi=80)
    plt.close(figure)


# Mismatch report

LABELS = {"vth0": "Vth0", "dibl": "DIBL", "rc": "r_c"}
FORMS = {"reduced": "reduced", "full": "full", "area_law": "area law"}
BASES = {"cov": "CoV", "sd": "SD"}
CHECKED = ("lowest", "VG_ref", "VDD")
BIN = 0.05
BAR = 50


def size_label(name):
    """W/L in um of a device name (nfet_w0.84_l0.15 gives 0.84/0.15)."""
    match = re.search(r"_w([\d.]+)_l([\d.]+)$", name)
    return f"{match.group(1)}/{match.group(2)}" if match else name


def percent(value):
    return f"{value:+.1%}"


def significant(value):
    """Four significant figures, trailing zeros kept."""
    return f"{value:#.4g}".rstrip(".")


def worst_cell(entry, form):
    if form not in entry["worst"]:
        return "not predicted"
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


def histogram(errors, width=BIN, bar=BAR):
    """Lines of # over bins of the given width, each bin holding its lower edge, and the steps per #."""
    # Round before the floor, so that an error on an edge is not lost to the division
    bins = [math.floor(round(error / width, 6)) for error in errors]
    counts = Counter(bins)
    scale = max(1, math.ceil(max(counts.values()) / bar))
    lines = []
    for index in range(min(bins), max(bins) + 1):
        count = counts.get(index, 0)
        bars = "#" * math.ceil(count / scale)
        lines.append(f"{index * width:+7.1%} to {(index + 1) * width:+7.1%} | {bars:<{bar}} {count}")
    return lines, scale


def sizes_section(result, model):
    floors = result["floors"]
    in_model = set(model["sigma_id"])
    lines = [
        "## Sizes",
        "",
        "The error of a form is its predicted sigma_ID/ID divided by the Monte Carlo sigma_ID/ID, less one, "
        "at each gate step above threshold in every sample. The worst error is the largest in magnitude, "
        "given with its gate voltage (a magnitude for pfets). The reduced form keeps the variance terms of "
        "Vth0, DIBL and r_c alone, the full form adds their covariance terms, and the area-law form is the "
        "full form with each CoV taken from an area law.",
        "",
        "A spread is marked below floor where its SD is less than the floor of its size and parameter. "
        "The floor is the SD of the nominal device's figure over four phases of the coarse gate grid. "
        "A spread below it lies within the scatter of the method itself.",
        "",
        "| Size | Vth0 mean (V) | Vth0 SD (V) | Vth0 CoV | DIBL CoV | r_c CoV | Corr. Vth0-DIBL | "
        "Corr. Vth0-r_c | Corr. DIBL-r_c | Worst reduced | Worst full | Worst area law | In sigma_ID model |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|",
    ]
    for name, entry in result["sizes"].items():
        low = {parameter: entry["sd"][parameter] < floors[name][parameter] for parameter in LABELS}

        def marked(value, parameter):
            return f"{significant(value)} (below floor)" if low[parameter] else significant(value)

        correlation = entry["correlation"]
        cells = [name, f"{entry['mean']['vth0']:.4f}", marked(entry["sd"]["vth0"], "vth0"),
                 marked(entry["cov"]["vth0"], "vth0"), marked(entry["cov"]["dibl"], "dibl"),
                 marked(entry["cov"]["rc"], "rc"), f"{correlation[0][1]:.4f}", f"{correlation[0][2]:.4f}",
                 f"{correlation[1][2]:.4f}"]
        cells += [worst_cell(entry, form) for form in FORMS]
        cells.append("yes" if name in in_model else "no")
        lines.append("| " + " | ".join(cells) + " |")

    count = sum(name in in_model for name in result["sizes"])
    lines += [
        "",
        f"{count} of {len(result['sizes'])} sizes are in the sigma_ID model, which holds the sizes whose full "
        f"prediction lies within {mismatch.BOUND:.0%} of Monte Carlo at every step above threshold. "
        f"The plot build/reports/mismatch_{result['corner']['name']}_sigma_id.png shows the full and reduced "
        "predictions against Monte Carlo for every size.",
        "",
    ]
    return lines


def histogram_section(result):
    lines = [
        "## Error distribution",
        "",
        f"Each line counts the steps whose error lies in a {BIN:.0%} bin, from its lower edge up to but not "
        "including its upper edge, over every step above threshold of every size.",
        "",
    ]
    for form in ("full", "reduced"):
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
        f"A size misses in a form where the form's worst error exceeds {mismatch.BOUND:.0%}. Only the full form "
        "decides whether a size enters the sigma_ID model, and the other two forms are listed for comparison.",
        "",
    ]
    rows = []
    counts = []
    for form, label in FORMS.items():
        predicted = [name for name, entry in result["sizes"].items() if form in entry["worst"]]
        missed = [name for name in predicted if abs(result["sizes"][name]["worst"][form][0]) > mismatch.BOUND]
        rows += [(label, name) + tuple(result["sizes"][name]["worst"][form]) for name in missed]
        counts.append(f"{len(missed)} of {len(predicted)}")
    lines += [f"The reduced form misses at {counts[0]} sizes, the full form at {counts[1]} and the area-law "
              f"form at {counts[2]}.", ""]
    if rows:
        lines += ["| Form | Size | Worst error | VG (V) |", "|---|---|---:|---:|"]
        lines += [f"| {form} | {name} | {percent(error)} | {vg:.2f} |" for form, name, error, vg in rows]
        lines.append("")
    unpredicted = [name for name, entry in result["sizes"].items() if "area_law" not in entry["worst"]]
    if unpredicted:
        lines += [f"{', '.join(unpredicted)} {'has' if len(unpredicted) == 1 else 'have'} no area-law form, "
                  "because a parameter of its type has no fitted law.", ""]
    return lines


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
        f"on the CoV. A law is written to the model only where it lies within {mismatch.BOUND:.0%} at every "
        "fitted and unseen size.",
        "",
        "| Type | Parameter | Law | Basis | Parameters | " + " | ".join(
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
        values = ", ".join(f"{key} = {significant(value)}" for key, value in law["parameters"].items())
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

    lowest = min(abs(entry["correlation"][0][2]) for entry in result["sizes"].values())
    lines += [
        "",
        f"Vth0 and r_c move together on sky130, with a correlation of {lowest:.3f} or more in magnitude at "
        "every size, because both follow the one delvto draw of each transistor. The split is therefore not "
        "a separation of causes.",
        "",
    ]
    return lines


def pending_section(result):
    rows = mismatch.misses(result)
    lines = ["## Pending rows", ""]
    if not rows:
        return lines + ["No size or law missed, so this run adds no row to signoff/pending.", ""]
    lines += [f"These {len(rows)} rows of this run go into signoff/pending.", "", "```"]
    lines += [f"{key:<30} {reason}" for key, reason in rows]
    return lines + ["```", ""]


def mismatch_markdown(result, model, decktime=None):
    corner = result["corner"]
    run = result["run"]
    lines = [
        f"# Mismatch at {corner['name']}",
        "",
        f"Monte Carlo mismatch of nfet_01v8 and pfet_01v8 with section {corner['process']}_mm of the "
        f"{result['kit']} models, at {corner['vdd']:g} V and {corner['temp']:g} C. Made by `{run['command']}` "
        f"and `axmis report` from {Path(result['study']).name} at commit {run['commit']}, with "
        f"{run['samples']} samples from seed {run['seed_base']}. Pfet figures are magnitudes of a mirrored sweep. "
        "The only mismatch parameter of sky130 is the "
        "BSIM4 instance parameter delvto, which is what the kit varies, so every per-transistor parameter "
        "moves with it.",
        "",
    ]
    lines += sizes_section(result, model)
    lines += histogram_section(result)
    lines += misses_section(result)
    lines += laws_section(result)
    lines += split_section(result)
    if decktime is None:
        lines += ["## Deck time", "",
                  "The deck-time comparison was not run with this report, and `axmis deck-time` measures it.", ""]
    else:
        lines += deck_time.markdown(decktime).splitlines() + [""]
    lines += pending_section(result)
    return "\n".join(lines)


def plot_mismatch(result, folder):
    plt, folder = pyplot(folder)
    name = result["corner"]["name"]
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
    if not isinstance(model, dict) or not isinstance(model.get("sigma_id"), dict):
        raise store.StoreError(f"{path}: does not hold the mismatch model (no sigma_id); "
                               "run 'axmis mismatch' again")
    if not isinstance(result, dict) or model.get("run") != result.get("run"):
        raise store.StoreError(f"{path}: written by another run than {mismatch.result_path(build, corner)}; "
                               "run 'axmis mismatch' again")
    return result, model


def cells_markdown(result):
    corner = result["corner"]
    strike = result["strike"]
    long_stop = 2 * strike["stop_ns"]
    long_settle = long_stop - (strike["stop_ns"] - strike["settle_ns"])
    lines = [
        f"# Cells at {corner['name']}",
        "",
        f"Nominal Qcrit of every strike case with the {result['kit']} models of section {corner['process']}, at "
        f"{corner['vdd']:g} V and {corner['temp']:g} C. Made by `{result['run']['command']}` and `axmis report` "
        f"from {Path(result['study']).name} at commit {result['run']['commit']}.",
        "",
        f"The strike is I0 [exp(-t/tau_f) - exp(-t/tau_r)] from {strike['start_ps']:g} ps, with tau_r = "
        f"{strike['tau_rise_ps']:g} ps and tau_f = {strike['tau_fall_ps']:g} ps, so its nominal charge is "
        f"I0 x {strike['tau_fall_ps'] - strike['tau_rise_ps']:g} ps. The maximum step is tau_r/2. A trial flips "
        f"where the struck node stays on the far side of VDD/2, more than {strike['margin_v']:g} V from it, from "
        f"{strike['settle_ns']:g} to {strike['stop_ns']:g} ns. Each search runs both ends of 0 to "
        f"{strike['q_high_fc']:g} fC and then {strike['halvings']} halvings, and Qcrit is the charge that the "
        "smallest flipping trial delivered.",
        "",
        "## Nominal Qcrit",
        "",
        "Every case is searched in the shared deck, again in a deck of its own, and again with the run "
        f"extended to {long_stop:g} ns and the settling window moved to {long_settle:g} to {long_stop:g} ns.",
        "",
        "| Case | Cell | Node | Holds | Strike | Qcrit (fC) | Alone (fC) | Alone - shared (fC) | "
        f"To {long_stop:g} ns (fC) | Difference (fC) |",
        "|---|---|---|---:|---|---:|---:|---:|---:|---:|",
    ]
    for row in result["cases"]:
        lines.append(f"| {row['name']} | {row['cell']} | {row['node']} | {row['holds']} | {row['polarity']} | "
                     f"{row['qcrit_fc']:.4f} | {row['alone_fc']:.4f} | {row['alone_fc'] - row['qcrit_fc']:+.2e} | "
                     f"{row['long_fc']:.4f} | {row['long_fc'] - row['qcrit_fc']:+.2e} |")

    lines += ["", "## Step study", "",
              f"{result['step_case']} searched alone at "
              "three maximum steps. A step whose delivered charge is off by more than 0.5% fails its run, and the "
              "table gives the failure instead of a value.", "",
              "| Maximum step (ps) | Share of tau_r | Qcrit (fC) | Against tau_r/2 |", "|---:|---:|---:|---:|"]
    reference = next((step["qcrit"] for step in result["steps"] if step["share"] == 0.5 and "qcrit" in step), None)
    for step in result["steps"]:
        if "qcrit" in step:
            against = f"{step['qcrit'] / reference - 1:+.3%}" if reference else "no reference"
            lines.append(f"| {step['step_ps']:g} | {step['share']:g} | {step['qcrit']:.4f} | {against} |")
        else:
            lines.append(f"| {step['step_ps']:g} | {step['share']:g} | failed: {step['failed'][:120]} | |")

    latch = result["latch_write"]
    lines += ["", "## Latch write", "",
              "latch_node is written through its input gate with the feedback off, then held for 1 ns with the "
              "gate closed, the feedback on and the data input moved to the other level.", "",
              "| Level | Written (V) | Held after 1 ns (V) |", "|---:|---:|---:|",
              f"| 0 | {latch['written0_v']:.4f} | {latch['held0_v']:.4f} |",
              f"| 1 | {latch['written1_v']:.4f} | {latch['held1_v']:.4f} |"]

    times = result["times"]
    alone = times["alone_s"]
    lines += ["", "## Deck time", "",
              f"Wall times of the runs of this stage, which ran on {times['workers']} workers at once, so each "
              "shared the machine with the others.", "",
              "| Deck | Time (s) |", "|---|---:|",
              f"| shared deck of {len(alone)} cases | {times['shared_s']:.2f} |"]
    lines += [f"| {name} alone | {seconds:.2f} |" for name, seconds in alone.items()]
    lines += [f"| sum of the {len(alone)} decks of one case | {sum(alone.values()):.2f} |", ""]
    return "\n".join(lines)


def write(build, corner, reports=ROOT / "reports", decktime=None):
    result = devices.load(build, corner)
    try:
        text = devices_markdown(result)
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise store.StoreError(f"{devices.result_path(build, corner)}: does not hold the device results "
                               f"({type(error).__name__} {error}); run 'axmis devices' again") from None
    texts = {f"devices_{corner}.md": text}

    # Make the mismatch report where the stage has run
    staged = mismatch.result_path(build, corner).exists()
    if staged:
        stage, model = mismatch_results(build, corner)
        try:
            texts[f"mismatch_{corner}.md"] = mismatch_markdown(stage, model, decktime)
        except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
            raise store.StoreError(f"{mismatch.result_path(build, corner)}: does not hold the mismatch results "
                                   f"({type(error).__name__} {error}); run 'axmis mismatch' again") from None
    else:
        print(f"report: no {mismatch.result_path(build, corner)}, so no mismatch report", flush=True)

    # Make the cells report where the stage has run
    if cells.result_path(build, corner).exists():
        staged_cells = cells.load(build, corner)
        try:
            texts[f"cells_{corner}.md"] = cells_markdown(staged_cells)
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise store.StoreError(f"{cells.result_path(build, corner)}: does not hold the cell results "
                                   f"({type(error).__name__} {error}); run 'axmis cells' again") from None
    else:
        print(f"report: no {cells.result_path(build, corner)}, so no cells report", flush=True)

    # Write the reports only once every one of them is made
    for name, text in texts.items():
        path = Path(reports) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"report: wrote {path}", flush=True)
    plot_devices(result, Path(build) / "reports")
    if staged:
        plot_mismatch(stage, Path(build) / "reports")
    print(f"report: plots in {Path(build) / 'reports'}", flush=True)
    return Path(reports) / f"devices_{corner}.md"
