"""Draw map report"""

from pathlib import Path

from axmis.reports.common import size_label

NAMES = {"vth0": "Vth0", "dibl": "DIBL", "rc": "r_c"}
UNITS = {"vth0": "mV", "dibl": "mV/V", "rc": "1e-3"}


def scaled(value):
    return f"{value * 1e3:+.4f}"


def maps_markdown(result):
    corner = result["corner"]
    run = result["run"]
    design = result["design"]
    altered = result["alter_check"]
    limit = result["share_limit"]
    lines = [
        f"# Draw maps at {result['result']}",
        "",
        f"On {result['kit']} every transistor instance draws four mismatch values (w, l, delvto and factuo), so "
        "a cell transistor's Vth0, DIBL and fitted r_c are read from a draw map of its size. A map is a "
        "least-squares fit in the standardised draws z = (draw - nominal)/(kit sigma). It holds a cubic in "
        "each draw, the six pairwise products, z_w^2 times each other draw and a constant, and along w a "
        "cubic hinge at each knot (" + ", ".join(f"{value:+g}" for value in design["knots"]) + " sigmas). "
        "Where the kit's model takes another branch along w, the map is split there, and each split adds the "
        "first three powers of its hinge and the hinge times each other draw. A hinge is the distance of z_w "
        "past its knot away from the centre. You can evaluate a map from build/maps with numpy alone, and a "
        f"draw beyond {design['span']:g} kit sigmas fails with the instance, draw and value in its message.",
        "",
        f"Each size's design holds {design['points']} copies of the nominal device in {design['decks']} decks: "
        f"the w axis at {design['w_axis_points']} values and every other draw's axis at "
        f"{design['axis_points']} values from -{design['span']:g} to +{design['span']:g} sigmas, the corners "
        "of the 4-cube at " + " and ".join(f"plus and minus {value:g}" for value in design["corner_sigmas"])
        + f" sigmas, each other draw at plus and minus {design['cross_sigma']:g} sigmas beside w at "
        + ", ".join(f"{value:+g}" for value in design["cross_w"]) + " sigmas, and the centre. The draws are "
        "set with alter after the operating point and read back, and the copies are swept and extracted as "
        "the device stage does. A nominal instance of each size with the four draws of a mismatch sample "
        f"(seed {altered['seed']}) altered in gave that sample's currents at VG = VDD to a relative "
        f"{altered['difference']:.2g} ({altered['at']}).",
        "",
        "Splits are searched for one at a time on the design's w axis, each at the axis point or midpoint "
        "that leaves the least residual of the w terms, with each parameter scaled by its range along the "
        f"axis, and each is placed to {design['split_step']:g} sigmas by a cubic with a hinge over the axis "
        f"near it. A split is kept only while dropping it raises that residual at least "
        f"{design['split_gain']:g}-fold, so a smooth axis gets none.",
        "",
        "| Size | Splits of w (sigma) | Drawn W at the splits (um) | Residual rise without each split | "
        "Splits tried and dropped | Terms |",
        "|---|---|---|---|---|---:|",
    ]
    for name, entry in result["fitted"].items():
        kept = [trial for trial in entry["split_trials"] if trial["kept"]]
        refused = [trial for trial in entry["split_trials"] if not trial["kept"]]
        sigma_w = entry["sigma"]["w"] * 1e6
        lines.append(f"| {entry['kind']} {size_label(name)} | "
                     + (", ".join(f"{trial['split']:+.3f}" for trial in kept) or "none") + " | "
                     + (", ".join(f"{entry['width'] + trial['split'] * sigma_w:.4f}" for trial in kept) or "none")
                     + " | " + (", ".join(f"{trial['before'] / trial['after']:.0f}-fold" for trial in kept) or "none")
                     + " | " + (", ".join(f"{trial['split']:+.3f} ({trial['before'] / trial['after']:.1f}-fold)"
                                          for trial in refused) or "none")
                     + f" | {len(entry['powers'])} |")
    lines += [
        "",
        f"Made by `{run['command']}` at commit {run['commit']} from {Path(result['study']).name}, with section "
        f"mos_{corner['process']} of the {result['kit']} models at {corner['vdd']:g} V and {corner['temp']:g} C.",
        "",
        "## Map test",
        "",
        f"Each map is held against {run['check_draws']} direct kit draws of its size, copies that draw their own "
        f"mismatch in one deck with section mos_{corner['process']}_mismatch and a seed of their own (from "
        f"{run['check_seed_base']}). Every copy's four draws are read back, and its parameters are extracted from "
        "its own sweeps and evaluated from the map. The error is the map's value less the direct one, and a "
        f"size whose worst error exceeds {limit:.0%} of its parameter's Monte Carlo sigma there is left out "
        "of the written maps and listed in signoff/pending.",
        "",
    ]
    if run["sigma_source"] == "mismatch":
        made = run.get("mismatch_run") or {}
        lines.append(f"The Monte Carlo sigma is the SD of the mismatch stage's {made.get('samples')} samples at the "
                     f"size, from seed {made.get('seed_base')}, made by `{made.get('command')}` at commit "
                     f"{made.get('commit')}.")
    else:
        lines.append(f"The mismatch stage had not run, so the Monte Carlo sigma is the SD over {run['sigma_draws']} "
                     "direct kit draws that the stage runs for this alone, in "
                     f"{run['sigma_decks']} decks of copies a size with seeds from {run['sigma_seed_base']} on. It "
                     "is a stand-in for the mismatch stage's sigma and is replaced by it once that stage has run.")
    lines += [
        "",
        "| Size | Parameter | Worst error | MC sigma | Share of sigma | "
        "Largest residual on the design | Result |",
        "|---|---|---:|---:|---:|---:|---|",
    ]
    for name, entry in result["checks"].items():
        residual = result["fitted"][name]["design_residual"]
        for parameter in NAMES:
            worst = entry["worst"][parameter]
            lines.append(f"| {result['fitted'][name]['kind']} {size_label(name)} | {NAMES[parameter]} "
                         f"({UNITS[parameter]}) | {scaled(worst['error'])} | {worst['sigma'] * 1e3:.4f} | "
                         f"{worst['share']:.1%} | {abs(residual[parameter]) * 1e3:.4f} | "
                         f"{'miss' if worst['missed'] else 'within'} |")
    lines += ["", f"The draws of the map test reach {max(entry['largest_sigmas'] for entry in result['checks'].values()):.2f} "
              "kit sigmas at most.", ""]

    lines += ["## Misses", ""]
    if result["misses"]:
        for miss in result["misses"]:
            entry = result["fitted"][miss["size"]]
            at = entry["design_residual_at"][miss["parameter"]]
            point = ", ".join(f"{name} {value:+g}" for name, value in zip(entry["draws"], at))
            lines.append(f"- {miss['size']} {NAMES[miss['parameter']]}: worst error {miss['error']:+.4g}, "
                         f"{miss['share']:.1%} of the Monte Carlo sigma. The fit's largest residual on the design, "
                         f"{entry['design_residual'][miss['parameter']]:.4g}, lies at ({point}) sigmas.")
        lines += ["", "A size with a miss is left out of the written maps in build/maps and stands in signoff/pending as "
                  "miss:maps/RESULT/SIZE, so the cell Monte Carlo cannot take its transistors' parameters from a "
                  "map that misses."]
    else:
        lines.append(f"No map exceeds {limit:.0%} of its Monte Carlo sigma at the direct draws.")

    lines += ["", "## Deck times", "",
              f"The decks ran on {run['workers']} workers at once, one ngspice thread each. The map decks "
              "column adds up a size's design decks, and the map test deck holds the direct draws of one size."
              + (" The sigma column adds up the stand-in sigma decks of the size." if run["sigma_source"] == "own"
                 else ""), "",
              "| Size | Map decks (s) | Map test deck (s) |" + (" Sigma deck (s) |" if run["sigma_source"] == "own" else ""),
              "|---|---:|---:|" + ("---:|" if run["sigma_source"] == "own" else "")]
    for name, entry in result["timing"].items():
        row = f"| {result['fitted'][name]['kind']} {size_label(name)} | {entry['map']:.2f} | {entry['check']:.2f} |"
        if run["sigma_source"] == "own":
            row += f" {entry['sigma']:.2f} |"
        lines.append(row)
    lines += ["", f"The alter check took {altered['seconds']:.2f} s, and this run of the stage {run['seconds']:.1f} s "
              "including extraction and fits. A deck that a run reuses from build/maps keeps the time of the run "
              "that made it.", ""]
    return "\n".join(lines)
