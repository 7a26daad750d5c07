"""Cells report"""

from pathlib import Path

from axmis.cells import STEP_TOLERANCE, montecarlo_built


def cells_markdown(result):
    corner = result["corner"]
    strike = result["strike"]
    stop = result["stop_ns"]
    long_stop = 2 * stop
    long_settle = long_stop - strike["window_ns"]
    lines = [
        f"# Cells at {result['result']}",
        "",
        f"Nominal Qcrit of every strike case with the {result['kit']} models of section {corner['process']}, at "
        f"{corner['vdd']:g} V and {corner['temp']:g} C. Made by `{result['run']['command']}` and `axmis report` "
        f"from {Path(result['study']).name} at commit {result['run']['commit']}.",
        "",
        f"The strike is I0 [exp(-t/tau_f) - exp(-t/tau_r)] from {strike['start_ps']:g} ps, with tau_r = "
        f"{strike['tau_rise_ps']:g} ps and tau_f = {strike['tau_fall_ps']:g} ps, so its nominal charge is "
        f"I0 x {strike['tau_fall_ps'] - strike['tau_rise_ps']:g} ps. The step is held by a grid of "
        f"{result['grid_points']} breakpoints through the strike, finest on its rise, and may grow to "
        f"{result['largest_step_ps']:g} ps elsewhere. A trial flips where the struck node stays on the far side "
        f"of VDD/2, more than {strike['margin_v']:g} V from it, from {stop - strike['window_ns']:g} to {stop:g} ns. "
        f"Each nominal search runs both ends of 0 to {strike['q_high_fc']:g} fC and then {strike['halvings']} "
        "halvings, and Qcrit is the charge that the smallest flipping trial delivered.",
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

    steps = result["steps"]
    own = steps["studies"][0]
    lines += ["", "## Step study", "",
              "Every case is searched again with a plain maximum step everywhere, the reference, of min(1.25 ps, "
              "tau_r/4). The grid's search must lie within "
              f"{STEP_TOLERANCE:.1%} of the reference in every case at every pair of time constants, or the stage "
              "fails. The grid ends 10 tau_f after the start of the strike, and the largest step alone holds the rest "
              "of the run. At the study's own time constants each case is also searched with the plain step of "
              f"{steps['plain_ps']:g} ps (tau_r/2).", "",
              f"| Case | Reference, {own['reference_ps']:g} ps (fC) | Grid (fC) | Against the reference | "
              f"Plain {steps['plain_ps']:g} ps (fC) | Against the reference |", "|---|---:|---:|---:|---:|---:|"]
    for row in result["cases"]:
        name = row["name"]
        reference = own["reference"][name]
        lines.append(f"| {name} | {reference:.4f} | {own['grid'][name]:.4f} | {own['grid'][name] / reference - 1:+.3%} | "
                     f"{steps['plain'][name]:.4f} | {steps['plain'][name] / reference - 1:+.3%} |")
    for entry in steps["studies"][1:]:
        lines += ["", f"At tau_r = {entry['tau_rise_ps']:g} ps and tau_f = {entry['tau_fall_ps']:g} ps the run ends at "
                  f"{entry['stop_ns']:g} ns and the largest step is {entry['largest_step_ps']:g} ps.", "",
                  f"| Case | Reference, {entry['reference_ps']:g} ps (fC) | Grid (fC) | Against the reference |",
                  "|---|---:|---:|---:|"]
        for row in result["cases"]:
            name = row["name"]
            reference = entry["reference"][name]
            lines.append(f"| {name} | {reference:.4f} | {entry['grid'][name]:.4f} | "
                         f"{entry['grid'][name] / reference - 1:+.3%} |")
    lines += ["", "Each search is a nominal search of every case in one deck, run beside the stage's other decks, "
              "and its time points are those of its last transient.", "",
              "| tau_r/tau_f (ps) | Step | Time points of a transient | Search (s) |", "|---|---|---:|---:|"]
    for entry in steps["studies"]:
        pair = f"{entry['tau_rise_ps']:g}/{entry['tau_fall_ps']:g}"
        lines += [f"| {pair} | grid | {entry['time_points']['grid']} | {entry['seconds']['grid']:.2f} |",
                  f"| {pair} | plain {entry['reference_ps']:g} ps | {entry['time_points']['reference']} | "
                  f"{entry['seconds']['reference']:.2f} |"]
        if entry is own:
            lines.append(f"| {pair} | plain {steps['plain_ps']:g} ps | {steps['plain_time_points']} | "
                         f"{steps['plain_seconds']:.2f} |")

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

    # Say where the stage ended before the cell Monte Carlo
    if not montecarlo_built(result["kit"]):
        lines += ["## Not run", "",
                  f"The delvto tables, the attribution searches and the cell Monte Carlo were not run, because "
                  f"{result['kit']} draws more than delvto for every transistor and its cell Monte Carlo is not "
                  "built yet. The generated deck of the latch cases alone carries their nominal Qcrit for it.", ""]
    return "\n".join(lines)
