"""Cells stage"""

import re
from pathlib import Path

from axmis import devices, kit, store
from axmis.ngspice import Runner, RunError, figures

STRIKE_DECK = Path("decks") / "strike.sp"
LATCH_DECK = Path("decks") / "latch_write.sp"
CELLS = ("keeper", "keeper_asym", "sram6t", "latch_node")
STEP_CASE = "keeper_q1"
STEP_SHARES = (0.25, 0.5, 1.0)
LATCH_FIGURES = ("written0_v", "held0_v", "written1_v", "held1_v")


def result_path(build, corner):
    return Path(build) / "cells" / f"{corner}.json"


def load(build, corner):
    return store.load(result_path(build, corner), "cell results", "axmis cells")


def cell_netlist(project=devices.ROOT):
    """.include lines of every storage cell."""
    return "".join(f".include {(Path(project) / 'cells' / f'{name}.sp').resolve()}\n" for name in CELLS)


# Cases of the strike deck

def cases(project=devices.ROOT):
    """(name, holds, lines) of every case of the strike deck, in deck order."""
    text = (Path(project) / STRIKE_DECK).read_text()
    names = re.search(r"^set names = \( (.*) \)$", text, re.M)
    holds = re.search(r"^compose hold values (.*)$", text, re.M)
    block = re.search(r"^\* cases\n.*?^\.csparam ncase=\d+\n(.*?)^\* end cases\n", text, re.M | re.S)
    if not (names and holds and block):
        raise RunError(f"{STRIKE_DECK}: no case table or no case block")
    names, holds = names.group(1).split(), [int(value) for value in holds.group(1).split()[:-1]]
    pieces = re.split(r"^(?=\* \w+: )", block.group(1), flags=re.M)[1:]
    if not len(names) == len(holds) == len(pieces):
        raise RunError(f"{STRIKE_DECK}: {len(names)} names, {len(holds)} held levels and {len(pieces)} cases")
    for name, piece in zip(names, pieces):
        if not piece.startswith(f"* {name}: "):
            raise RunError(f"{STRIKE_DECK}: the case block gives {piece.split(':')[0][2:]} where the table gives {name}")
    return list(zip(names, holds, pieces))


def renumber(piece, old, new):
    """A case's lines moved from position old to position new of a deck."""
    return re.sub(rf"(?<![\w.])([a-zA-Z]+){old}(?![\w])", lambda match: f"{match.group(1)}{new}", piece)


def blocks(chosen):
    """The case block and case table of a deck that holds the chosen (name, holds, lines) cases."""
    lines = [f".csparam ncase={len(chosen)}\n"]
    for index, (_, _, piece) in enumerate(chosen, start=1):
        number = int(re.search(r"^Xc(\d+) ", piece, re.M).group(1))
        lines.append(renumber(piece, number, index))
    table = (f"compose hold values {' '.join(str(hold) for _, hold, _ in chosen)} 0\n"
             f"set names = ( {' '.join(name for name, _, _ in chosen)} )\n")
    return {"cases": "".join(lines), "case table": table}


def instance_names(chosen):
    return {f"xc{index}": f"case {name}" for index, (name, _, _) in enumerate(chosen, start=1)}


def strike_params(study, **changes):
    """The deck's .param values from the study, with changes."""
    strike = study.strike
    params = {"vdd": study.corner["vdd"], "taur": strike["tau_rise_ps"] * 1e-12,
              "tauf": strike["tau_fall_ps"] * 1e-12, "tstrike": strike["start_ps"] * 1e-12,
              "tstop": strike["stop_ns"] * 1e-9, "tsettle": strike["settle_ns"] * 1e-9,
              "tmax": strike["tau_rise_ps"] * 1e-12 / 2, "margin": strike["margin_v"], "qlow": 0.0,
              "qhigh": strike["q_high_fc"], "halvings": strike["halvings"]}
    params.update(changes)
    return params


def strike_deck(study, header, netlist, params, chosen=None, project=devices.ROOT):
    """The strike deck with the chosen cases, or with every case of the template."""
    return devices.assemble(Path(project) / STRIKE_DECK, header, netlist, params,
                            blocks(chosen) if chosen is not None else None)


def qcrit(log, chosen):
    """Qcrit in fC of every chosen case from a strike log; a missing figure fails."""
    printed = figures(log)
    found = {}
    for name, _, _ in chosen:
        key = f"qcrit_{name}_fc"
        if key not in printed:
            raise RunError(f"the strike log gives no {key}")
        found[name] = printed[key]
    return found


def latch_deck(study, header, netlist, project=devices.ROOT):
    return devices.assemble(Path(project) / LATCH_DECK, header, netlist, {"vdd": study.corner["vdd"]})


# Stage

def run(study, build="build", project=devices.ROOT):
    """Nominal Qcrit of every case, the step and run-length studies and the latch write."""
    corner = study.corner
    path = result_path(build, corner["name"])
    store.remove(path)
    every = cases(project)
    runner = Runner(build, "cells")
    header = kit.header(study.kit, corner)
    netlist = cell_netlist(project)
    strike = study.strike
    print(f"cells: {len(every)} strike cases at {corner['name']}, tau_rise {strike['tau_rise_ps']:g} ps, "
          f"tau_fall {strike['tau_fall_ps']:g} ps", flush=True)

    # nominal deck, each case alone, the long run and the latch write
    def job(label, params, chosen=None):
        return (strike_deck(study, header, netlist, params, chosen, project), [], label, None,
                instance_names(chosen if chosen is not None else every))

    long_run = strike_params(study, tstop=2 * strike["stop_ns"] * 1e-9,
                             tsettle=(2 * strike["stop_ns"] - (strike["stop_ns"] - strike["settle_ns"])) * 1e-9)
    jobs = [job("strike", strike_params(study)),
            job("strike-long", long_run)]
    jobs += [job(f"alone-{name}", strike_params(study), [case]) for name, case in
             ((case[0], case) for case in every)]
    jobs.append((latch_deck(study, header, netlist, project), [], "latch_write", None, {"xl": "cell latch_node"}))
    records = runner.map(jobs)
    by_label = dict(zip((job[2] for job in jobs), records))

    nominal = qcrit(by_label["strike"]["log"], every)
    long = qcrit(by_label["strike-long"]["log"], every)
    alone = {name: qcrit(by_label[f"alone-{name}"]["log"], [case])[name] for name, _, case in
             ((case[0], case[1], case) for case in every)}
    latch = figures(by_label["latch_write"]["log"])
    missing = [name for name in LATCH_FIGURES if name not in latch]
    if missing:
        raise RunError(f"the latch_write log gives no {', '.join(missing)}")

    # step study of one case, where a failed charge check is a finding, not a value
    step_case = [case for case in every if case[0] == STEP_CASE]
    steps = []
    for share in STEP_SHARES:
        step = share * strike["tau_rise_ps"] * 1e-12
        params = strike_params(study, tmax=step)
        try:
            record = runner.run_cached(*job(f"step-{share:g}", params, step_case))
            steps.append({"share": share, "step_ps": step * 1e12,
                          "qcrit": qcrit(record["log"], step_case)[STEP_CASE]})
        except RunError as error:
            steps.append({"share": share, "step_ps": step * 1e12, "failed": str(error)})
        print(f"cells: {STEP_CASE} at a step of {share:g} tau_rise: "
              + (f"{steps[-1]['qcrit']:.4f} fC" if "qcrit" in steps[-1] else "failed"), flush=True)

    # deck times, each run on one of the runner's workers
    times = {"workers": runner.jobs, "shared_s": by_label["strike"]["seconds"],
             "alone_s": {name: by_label[f"alone-{name}"]["seconds"] for name, _, _ in every}}

    rows = []
    for name, holds, piece in every:
        cell = re.search(r"^Xc\d+ .* (\w+)$", piece, re.M).group(1)
        node = re.search(r"^\* \w+: \w+, (\w+) holds", piece, re.M).group(1)
        rows.append({"name": name, "cell": cell, "node": node, "holds": holds, "polarity": "n" if holds else "p",
                     "qcrit_fc": nominal[name], "alone_fc": alone[name], "long_fc": long[name]})
        print(f"cells: {name:10s} Qcrit {nominal[name]:.4f} fC (alone {alone[name]:.4f}, "
              f"to {2 * strike['stop_ns']:g} ns {long[name]:.4f})", flush=True)
    result = {"corner": corner, "kit": study.kit, "study": str(study.path), "strike": strike,
              "run": {"command": "axmis cells", "commit": devices.commit()}, "cases": rows,
              "step_case": STEP_CASE, "steps": steps,
              "latch_write": {name: latch[name] for name in LATCH_FIGURES}, "times": times}
    store.write(path, result)
    print(f"cells: wrote {path}", flush=True)
    return result
