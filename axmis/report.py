"""Reports of the default study"""

import math
import re
from collections import Counter
from pathlib import Path

import numpy as np

from axmis import decktime as deck_time
from axmis import cells, devices, mismatch, qcrit, store, surrogate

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


def histogram(errors, width=BIN, bar=BAR, edge="{:+7.1%}"):
    """Lines of # over bins of the given width, each bin holding its lower edge, and the steps per #."""
    # Round before the floor, so that an error on an edge is not lost to the division
    bins = [math.floor(round(error / width, 6)) for error in errors]
    counts = Counter(bins)
    scale = max(1, math.ceil(max(counts.values()) / bar))
    lines = []
    for index in range(min(bins), max(bins) + 1):
        count = counts.get(index, 0)
        bars = "#" * math.ceil(count / scale)
        label = f"{edge.format(index * width)} to {edge.format((index + 1) * width)}"
        lines.append(f"{label} | {bars:<{bar}} {count}")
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


# Surrogate report

SIGNOFF_SAMPLES = 300
GAP_BOUND = 0.2
RATIO_BIN = 0.05
RELATIVE_BIN = 0.005
ABSOLUTE_BIN = 0.01
GARBLED = (KeyError, IndexError, TypeError, ValueError, AttributeError, ZeroDivisionError)

# Roles of the transistors, as the comments of cells/*.sp give them
KEEPER_ROLES = {"xpq": "the pull-up of the inverter that drives q",
                "xnq": "the pull-down of the inverter that drives q",
                "xpb": "the pull-up of the inverter that drives qb",
                "xnb": "the pull-down of the inverter that drives qb"}
ROLES = {
    "keeper": KEEPER_ROLES,
    "keeper_asym": KEEPER_ROLES,
    "sram6t": {"xpq": "the pull-up of q", "xpb": "the pull-up of qb", "xnq": "the pull-down of q",
               "xnb": "the pull-down of qb", "xaq": "the pass gate of q", "xab": "the pass gate of qb"},
    "latch_node": {"xtn": "the nfet of the input transmission gate",
                   "xtp": "the pfet of the input transmission gate",
                   "xfp": "the pull-up of the forward inverter", "xfn": "the pull-down of the forward inverter",
                   "xbp1": "the pull-up of the clocked feedback inverter",
                   "xbp2": "the enb-clocked pfet of the feedback inverter",
                   "xbn2": "the en-clocked nfet of the feedback inverter",
                   "xbn1": "the pull-down of the clocked feedback inverter",
                   "xop": "the pull-up of the output inverter", "xon": "the pull-down of the output inverter"},
}


def cell_facts(cell_result):
    """Nominal Qcrit and cell of every case, the cell run, and the sample count and seed base of its Monte Carlo."""
    rows = {row["name"]: row for row in cell_result["cases"]}
    seeds = [sample["seed"] for sample in cell_result["montecarlo"]]
    if not seeds:
        raise ValueError("the cell Monte Carlo holds no sample")
    return {"nominal": {name: float(row["qcrit_fc"]) for name, row in rows.items()},
            "cells": {name: row["cell"] for name, row in rows.items()},
            "run": cell_result["run"], "samples": len(seeds), "seed_base": min(seeds)}


def ratio_histogram(ratios, width=RATIO_BIN, bar=BAR):
    """Lines of # over bins from 0 to 1, each bin holding its upper edge, one bin above 1, and the samples per #."""
    top = round(1 / width)
    counts = [0] * (top + 1)
    for ratio in ratios:
        if ratio > 1:
            index = top
        else:
            # Round before the ceiling, so that a ratio on an edge stays in the bin below it
            index = min(top - 1, max(0, math.ceil(round(ratio / width, 6)) - 1))
        counts[index] += 1
    scale = max(1, math.ceil(max(counts) / bar))
    labels = [f"{index * width:.2f} to {(index + 1) * width:.2f}" for index in range(top)] + ["above 1"]
    lines = [f"{label:<12} | {'#' * math.ceil(count / scale):<{bar}} {count}" for label, count in zip(labels, counts)]
    return lines, scale


def per_mark(scale):
    return "one sample" if scale == 1 else f"{scale} samples, rounded up"


def describe(cell, instance):
    role = ROLES.get(cell, {}).get(instance)
    return f"{role} ({instance})" if role else instance


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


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


def surrogate_cases_section(entries, facts, corner):
    lines = [
        "## Cases",
        "",
        f"The Monte Carlo mean and sigma_Qcrit are taken over all {facts['samples']} samples of the cell Monte "
        "Carlo. The error of a prediction is the predicted sigma_Qcrit over the Monte Carlo sigma_Qcrit, less "
        "one. The penalty is the ridge alpha on the standardised terms. A case is written to the model "
        f"(build/surrogate/model_{corner}.json) where its worst replay ratio and its worst attribution ratio are "
        f"both 1 or less and its full prediction lies within {qcrit.SIGMA_BOUND:.0%} of the Monte Carlo "
        "sigma_Qcrit. You can evaluate a written surrogate with numpy alone.",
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
                     f"{max(entry['attribution']):.3f} | {'yes' if entry['written'] else 'no'} |")
    lines += [
        "",
        f"Signoff holds the full prediction of each case within {GAP_BOUND:.0%} of its own Monte Carlo of "
        f"{SIGNOFF_SAMPLES} samples (goal gap_qcrit_CASE), while the reduced form draws Vth0, DIBL and r_c of "
        "each transistor independently, which breaks the tie that the one delvto of the transistor sets between "
        "them on sky130. This report does not run signoff.",
        "",
    ]
    return lines


def replay_section(entries):
    measured = np.concatenate([np.asarray(entry["unseen_qcrit"], float) for entry in entries.values()])
    regression = np.concatenate([np.asarray(entry["unseen_predicted"], float) for entry in entries.values()])
    ratios = np.concatenate([np.asarray(entry["replay"], float) for entry in entries.values()])
    if not measured.shape == regression.shape == ratios.shape:
        raise ValueError(f"{measured.size} unseen Qcrit values, {regression.size} predictions and "
                         f"{ratios.size} replay ratios")
    lines = [
        "## Replay",
        "",
        f"Every unseen sample of every case is replayed through the surrogate of its case, {ratios.size} samples "
        f"over {len(entries)} cases. The replay ratio is abs(Q_regression - Q_ngspice) / "
        f"max({surrogate.REPLAY_SHARE:g} Q_ngspice, {surrogate.REPLAY_FLOOR:g} fC), and a case passes where "
        "every ratio is 1 or less.",
        "",
    ]
    rows, scale = ratio_histogram(ratios)
    lines += ["### Replay ratio", "",
              "Each bin holds its upper edge and the first also holds 0, so a ratio of exactly 1, which passes, "
              f"is counted below the bound. Each # stands for {per_mark(scale)}.", "", "```", *rows, "```", ""]
    rows, scale = histogram(regression / measured - 1, RELATIVE_BIN)
    lines += ["### Relative error", "",
              f"Q_regression / Q_ngspice - 1 in bins of {RELATIVE_BIN:.1%}, each bin holding its lower edge. "
              f"Each # stands for {per_mark(scale)}.", "", "```", *rows, "```", ""]
    rows, scale = histogram(regression - measured, ABSOLUTE_BIN, edge="{:+6.2f}")
    lines += ["### Error in fC", "",
              f"Q_regression - Q_ngspice in bins of {ABSOLUTE_BIN:g} fC, each bin holding its lower edge. "
              f"Each # stands for {per_mark(scale)}.", "", "```", *rows, "```", ""]
    return lines


def attribution_section(entries):
    lines = [
        "## Attribution",
        "",
        f"The delvto of one transistor at a time is set to +{qcrit.ATTRIBUTION_SIGMAS:g} kit sigma of its size in "
        "a nominal search of `axmis cells`, and the surrogate is evaluated at the same shift. The ratio is "
        f"abs(surrogate change - simulated change) / max({surrogate.ATTRIBUTION_SHARE:g} abs(simulated change), "
        f"{surrogate.ATTRIBUTION_SIGMA_SHARE:g} sigma_Qcrit), with the Monte Carlo sigma_Qcrit of the case, and "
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
        "over the sum of those variances. Vth0, DIBL and r_c of a transistor all follow its delvto on sky130, so "
        "the variance splits by transistor and not by parameter. Each case names the fewest transistors, largest "
        "first, that together carry more than half of the predicted variance.",
        "",
    ]
    for name, entry in entries.items():
        chosen = largest_shares(entry["predicted"]["split"])
        named = listing(describe(facts["cells"][name], instance) for instance, _ in chosen)
        shares = listing(f"{share:.1%}" for _, share in chosen)
        if len(chosen) == 1:
            lines.append(f"- In {name}, {named} carries {shares} of the predicted variance, and because its delvto "
                         "moves its Vth0 and r_c together on sky130, the parameter behind the share is its "
                         "threshold shift, not DIBL or r_c alone.")
        else:
            lines.append(f"- In {name}, {named} carry {shares} of the predicted variance, and because the delvto "
                         "of each moves its Vth0 and r_c together on sky130, the parameter behind the shares is "
                         "their threshold shift, not DIBL or r_c alone.")
    lines.append("")
    return lines


def surrogate_misses_section(result):
    entries = result["cases"]
    missed = [name for name, entry in entries.items() if not entry["written"]]
    lines = ["## Misses", ""]
    if missed:
        lines += [f"{len(missed)} of {len(entries)} cases miss at their chosen degree and are left out of the "
                  "written model. Degree 2 is fitted only where degree 1 misses the replay or attribution bound, "
                  "and sigma_Qcrit is predicted at the chosen degree alone.", "",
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
    else:
        lines += ["Every case passes at its chosen degree and is in the written model.", ""]

    rows = qcrit.misses(result)
    lines += ["## Pending rows", ""]
    if not rows:
        return lines + ["No case missed, so this run adds no miss:surrogate row to signoff/pending.", ""]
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

    # Take the sample count and seed base from the study where the result carries its section
    section = result.get("cells")
    if isinstance(section, dict) and "samples" in section and "seed_base" in section:
        samples, seed_base = section["samples"], section["seed_base"]
    else:
        samples, seed_base = facts["samples"], facts["seed_base"]
    counts = {len(entry["unseen_qcrit"]) for entry in entries.values()}
    if len(counts) != 1:
        raise ValueError(f"the cases hold {', '.join(map(str, sorted(counts)))} unseen samples")
    unseen = counts.pop()

    lines = [
        f"# Surrogate at {corner['name']}",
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
    lines += surrogate_cases_section(entries, facts, corner["name"])
    lines += replay_section(entries)
    lines += attribution_section(entries)
    lines += shares_section(entries, facts)
    lines += surrogate_misses_section(result)
    return "\n".join(lines)


def surrogate_report(build, corner):
    """The surrogate report of one corner, checked against the cell result it was made from."""
    path = qcrit.result_path(build, corner)
    result = qcrit.load(build, corner)
    cell_result = cells.load(build, corner)
    try:
        cell_facts(cell_result)
    except GARBLED as error:
        raise store.StoreError(f"{cells.result_path(build, corner)}: does not hold the cell results "
                               f"({type(error).__name__} {error}); run 'axmis cells' again") from None
    try:
        text = surrogate_markdown(result, cell_result)
        made_from = result["run"]["cell_run"]
    except GARBLED as error:
        raise store.StoreError(f"{path}: does not hold the surrogate results ({type(error).__name__} {error}); "
                               "run 'axmis surrogate' again") from None
    if made_from != cell_result["run"]:
        raise store.StoreError(f"{path}: made from another run than {cells.result_path(build, corner)}; "
                               "run 'axmis surrogate' again")
    return text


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

    # Make the surrogate report where the stage has run
    if qcrit.result_path(build, corner).exists():
        texts[f"surrogate_{corner}.md"] = surrogate_report(build, corner)
    else:
        print(f"report: no {qcrit.result_path(build, corner)}, so no surrogate report", flush=True)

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
