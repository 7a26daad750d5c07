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
        "least-squares polynomial in the standardised draws z = (draw - nominal)/(kit sigma), with a cubic in "
        "each draw, the six pairwise products and a constant (19 terms). You can evaluate it from "
        "build/maps with numpy alone, and a draw beyond "
        f"{design['span']:g} kit sigmas fails with the instance, draw and value in its message.",
        "",
        f"Each size's design holds {design['points']} copies of the nominal device in one deck: every draw's "
        f"axis at {design['axis_points']} values from -{design['span']:g} to +{design['span']:g} sigmas, the "
        "corners of the 4-cube at " + " and ".join(f"plus and minus {value:g}" for value in design["corner_sigmas"])
        + " sigmas, and the centre. The draws are set with alter after the operating point and read back, and "
        "the copies are swept and extracted as the device stage does. A nominal instance of each size with the "
        f"four draws of a mismatch sample (seed {altered['seed']}) altered in gave that sample's currents at "
        f"VG = VDD to a relative {altered['difference']:.2g} ({altered['at']}).",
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
        f"map whose worst error exceeds {limit:.0%} of its parameter's Monte Carlo sigma at its size fails "
        "the stage.",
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
              f"The decks ran on {run['workers']} workers at once, one ngspice thread each. The map test deck "
              "holds the direct draws of one size."
              + (" The sigma column adds up the stand-in sigma decks of the size." if run["sigma_source"] == "own"
                 else ""), "",
              "| Size | Map deck (s) | Map test deck (s) |" + (" Sigma deck (s) |" if run["sigma_source"] == "own" else ""),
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
