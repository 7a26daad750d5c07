"""Cells stage"""

import re
from dataclasses import dataclass
from pathlib import Path

from axmis import devices, kit, store, tables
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

@dataclass(frozen=True)
class Case:
    name: str
    holds: int
    qnom: float
    piece: str

    @property
    def cell(self):
        return re.search(r"^Xc\d+ .* (\w+)$", self.piece, re.M).group(1)

    @property
    def node(self):
        return re.search(r"^\* \w+: \w+, (\w+) holds", self.piece, re.M).group(1)


def cases(project=devices.ROOT):
    """Every case of the strike deck, in deck order."""
    text = (Path(project) / STRIKE_DECK).read_text()
    names = re.search(r"^set names = \( (.*) \)$", text, re.M)
    holds = re.search(r"^compose hold values (.*)$", text, re.M)
    nominal = re.search(r"^compose qnom values (.*)$", text, re.M)
    block = re.search(r"^\* cases\n.*?^\.csparam ncase=\d+\n(.*?)^\* end cases\n", text, re.M | re.S)
    if not (names and holds and nominal and block):
        raise RunError(f"{STRIKE_DECK}: no case table or no case block")
    names = names.group(1).split()
    holds = [int(value) for value in holds.group(1).split()[:-1]]
    nominal = [float(value) for value in nominal.group(1).split()[:-1]]
    pieces = re.split(r"^(?=\* \w+: )", block.group(1), flags=re.M)[1:]
    if not len(names) == len(holds) == len(nominal) == len(pieces):
        raise RunError(f"{STRIKE_DECK}: {len(names)} names, {len(holds)} held levels, {len(nominal)} nominal "
                       f"values and {len(pieces)} cases")
    for name, piece in zip(names, pieces):
        if not piece.startswith(f"* {name}: "):
            raise RunError(f"{STRIKE_DECK}: the case block gives {piece.split(':')[0][2:]} where the table gives {name}")
    return [Case(*values) for values in zip(names, holds, nominal, pieces)]


def transistors(cell, project=devices.ROOT):
    """(instance, kind, W, L) of every transistor of a storage cell, in netlist order."""
    text = (Path(project) / "cells" / f"{cell}.sp").read_text()
    found = re.findall(r"^(X\w+) \S+ \S+ \S+ \S+ sky130_fd_pr__(nfet|pfet)_01v8 w=(\S+) l=(\S+)$", text, re.M)
    if not found:
        raise RunError(f"cells/{cell}.sp: no transistor")
    return [(instance.lower(), kind, float(width), float(length)) for instance, kind, width, length in found]


def delvto_name(case, instance):
    return f"delvto_{case.name}_{instance}"


def device_path(index, instance, kind):
    """The BSIM4 device of a transistor of case index, as ngspice names it."""
    return f"@m.xc{index}.{instance}.msky130_fd_pr__{kind}_01v8[delvto]"


def renumber(piece, old, new):
    """A case's lines moved from position old to position new of a deck."""
    return re.sub(rf"(?<![\w.])([a-zA-Z]+){old}(?![\w])", lambda match: f"{match.group(1)}{new}", piece)


def blocks(chosen, project=devices.ROOT):
    """The case block, case table and delvto block of a deck that holds the chosen cases."""
    lines = [f".csparam ncase={len(chosen)}\n"]
    readback = []
    for index, case in enumerate(chosen, start=1):
        number = int(re.search(r"^Xc(\d+) ", case.piece, re.M).group(1))
        lines.append(renumber(case.piece, number, index))
        if case.cell in CELLS:
            for instance, kind, _, _ in transistors(case.cell, project):
                readback.append(f"let {delvto_name(case, instance)} = {device_path(index, instance, kind)}\n"
                                f"print {delvto_name(case, instance)}\n")
    table = (f"compose hold values {' '.join(str(case.holds) for case in chosen)} 0\n"
             f"compose qnom values {' '.join(f'{case.qnom:.2f}' for case in chosen)} 0\n"
             f"set names = ( {' '.join(case.name for case in chosen)} )\n")
    return {"cases": "".join(lines), "case table": table, "delvto": "".join(readback)}


def instance_names(chosen):
    return {f"xc{index}": f"case {case.name}" for index, case in enumerate(chosen, start=1)}


def strike_params(study, **changes):
    """The deck's .param values from the study, with changes."""
    strike = study.strike
    params = {"vdd": study.corner["vdd"], "taur": strike["tau_rise_ps"] * 1e-12,
              "tauf": strike["tau_fall_ps"] * 1e-12, "tstrike": strike["start_ps"] * 1e-12,
              "tstop": strike["stop_ns"] * 1e-9, "tsettle": strike["settle_ns"] * 1e-9,
              "tmax": strike["tau_rise_ps"] * 1e-12 / 2, "margin": strike["margin_v"], "qlow": 0.0,
              "qhigh": strike["q_high_fc"], "halvings": strike["halvings"], "montecarlo": 0,
              "lowfactor": strike["mc_low_factor"], "highfactor": strike["mc_high_factor"],
              "mchalvings": strike["mc_halvings"]}
    params.update(changes)
    return params


def strike_deck(study, header, netlist, params, chosen=None, shifts="", project=devices.ROOT):
    """The strike deck with the chosen cases, or with every case of the deck file.

    shifts holds control lines that run before the delvto readback, such as alter lines.
    """
    chosen = cases(project) if chosen is None else chosen
    deck = devices.assemble(Path(project) / STRIKE_DECK, header, netlist, params, blocks(chosen, project))
    return deck.replace("\n.control\nset noaskquit\n", "\n.control\nset noaskquit\n" + shifts, 1)


def qcrit(log, chosen):
    """Qcrit in fC of every chosen case from a strike log; a missing figure fails."""
    printed = figures(log)
    found = {}
    for case in chosen:
        key = f"qcrit_{case.name}_fc"
        if key not in printed:
            raise RunError(f"the strike log gives no {key}")
        found[case.name] = printed[key]
    return found


def latch_deck(study, header, netlist, project=devices.ROOT):
    return devices.assemble(Path(project) / LATCH_DECK, header, netlist, {"vdd": study.corner["vdd"]})


# Stage

def update_nominal(project, nominal):
    """Write each case's nominal Qcrit into the deck's case table, which the Monte Carlo brackets from."""
    path = Path(project) / STRIKE_DECK
    text = path.read_text()
    every = cases(project)
    line = f"compose qnom values {' '.join(f'{nominal[case.name]:.2f}' for case in every)} 0"
    updated = re.sub(r"^compose qnom values .*$", line, text, count=1, flags=re.M)
    if updated != text:
        path.write_text(updated)
        print(f"cells: wrote the nominal Qcrit of this run into {STRIKE_DECK}", flush=True)


def run(study, build="build", project=devices.ROOT):
    """Nominal Qcrit of every case, the step and run-length studies, the latch write, the delvto
    tables, the cell Monte Carlo and the attribution decks."""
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
    def job(label, params, chosen=None, shifts=""):
        chosen = every if chosen is None else chosen
        return (strike_deck(study, header, netlist, params, chosen, shifts, project), [], label, None,
                instance_names(chosen))

    long_run = strike_params(study, tstop=2 * strike["stop_ns"] * 1e-9,
                             tsettle=(2 * strike["stop_ns"] - (strike["stop_ns"] - strike["settle_ns"])) * 1e-9)
    jobs = [job("strike", strike_params(study)), job("strike-long", long_run)]
    jobs += [job(f"alone-{case.name}", strike_params(study), [case]) for case in every]
    jobs.append((latch_deck(study, header, netlist, project), [], "latch_write", None, {"xl": "cell latch_node"}))
    jobs += attribution_jobs(study, every, job, project)
    records = runner.map(jobs)
    by_label = dict(zip((job[2] for job in jobs), records))

    nominal = qcrit(by_label["strike"]["log"], every)
    long = qcrit(by_label["strike-long"]["log"], every)
    alone = {case.name: qcrit(by_label[f"alone-{case.name}"]["log"], [case])[case.name] for case in every}
    latch = figures(by_label["latch_write"]["log"])
    missing = [name for name in LATCH_FIGURES if name not in latch]
    if missing:
        raise RunError(f"the latch_write log gives no {', '.join(missing)}")
    shifted = attribution_results(every, by_label, nominal, project)

    # step study of one case, where a failed charge check is a finding, not a value
    step_case = [case for case in every if case.name == STEP_CASE]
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
             "alone_s": {case.name: by_label[f"alone-{case.name}"]["seconds"] for case in every}}

    rows = []
    for case in every:
        rows.append({"name": case.name, "cell": case.cell, "node": case.node, "holds": case.holds,
                     "polarity": "n" if case.holds else "p", "qcrit_fc": nominal[case.name],
                     "alone_fc": alone[case.name], "long_fc": long[case.name]})
        print(f"cells: {case.name:10s} Qcrit {nominal[case.name]:.4f} fC (alone {alone[case.name]:.4f}, "
              f"to {2 * strike['stop_ns']:g} ns {long[case.name]:.4f})", flush=True)
    update_nominal(project, nominal)

    # delvto tables and the cell Monte Carlo, which brackets from the nominal Qcrit just written
    tables.build(study, build, project)
    samples = monte_carlo(study, build, project)

    result = {"corner": corner, "kit": study.kit, "study": str(study.path), "strike": strike,
              "run": {"command": "axmis cells", "commit": devices.commit()}, "cases": rows,
              "step_case": STEP_CASE, "steps": steps,
              "latch_write": {name: latch[name] for name in LATCH_FIGURES}, "times": times,
              "attribution": shifted, "montecarlo": samples}
    store.write(path, result)
    print(f"cells: wrote {path}", flush=True)
    return result


# Attribution decks

def attribution_jobs(study, every, job, project):
    """One nominal search a transistor position: the position's transistor of every case at +2 kit sigma."""
    counts = [len(transistors(case.cell, project)) for case in every]
    jobs = []
    for position in range(max(counts)):
        shifts = []
        for index, case in enumerate(every, start=1):
            found = transistors(case.cell, project)
            if position < len(found):
                instance, kind, width, length = found[position]
                shift = 2 * tables.kit_sigma(kind, width, length)
                shifts.append(f"alter {device_path(index, instance, kind)} = {shift:.9g}\n")
        jobs.append(job(f"attribution-{position + 1}", strike_params(study), None, "".join(shifts)))
    return jobs


def attribution_results(every, by_label, nominal, project):
    """Each transistor's +2 sigma delvto and the Qcrit change it caused, checked against the readback."""
    found = {case.name: {} for case in every}
    for position in range(max(len(transistors(case.cell, project)) for case in every)):
        log = by_label[f"attribution-{position + 1}"]["log"]
        printed = figures(log)
        shifted = qcrit(log, every)
        for case in every:
            listed = transistors(case.cell, project)
            if position >= len(listed):
                continue
            instance, kind, width, length = listed[position]
            expected = 2 * tables.kit_sigma(kind, width, length)
            read = printed.get(delvto_name(case, instance))
            # the log prints seven significant digits
            if read is None or abs(read - expected) > 1e-6 * abs(expected):
                raise RunError(f"attribution-{position + 1}: {case.name} {instance} reads delvto {read}, "
                               f"it was set to {expected:.6g}")
            found[case.name][instance] = {"delvto": expected, "qcrit_fc": shifted[case.name],
                                          "change_fc": shifted[case.name] - nominal[case.name]}
    return found


# Cell Monte Carlo

def monte_carlo(study, build, project=devices.ROOT):
    """Every sample's delvto of each transistor and Qcrit of each case, from the strike deck with tt_mm."""
    corner = study.corner
    every = cases(project)
    netlist = cell_netlist(project)
    seeds = range(study.data["cells"]["seed_base"], study.data["cells"]["seed_base"] + study.data["cells"]["samples"])
    runner = Runner(build, "cellmc", compress=True)
    params = strike_params(study, montecarlo=1)
    jobs = [(strike_deck(study, kit.header(study.kit, corner, seed=seed, mismatch=True), netlist, params, every,
                         "", project), [], f"sample-{seed}", seed, instance_names(every)) for seed in seeds]

    def progress(done, total, label):
        if done == total or done % max(1, total // 10) == 0:
            print(f"cells: {done} of {total} Monte Carlo samples done ({label})", flush=True)

    print(f"cells: {len(seeds)} Monte Carlo samples of {len(every)} cases from seed {seeds[0]} on {runner.jobs} "
          f"workers", flush=True)
    samples = []
    for seed, record in zip(seeds, runner.map(jobs, progress)):
        printed = figures(record["log"])
        entry = {"seed": seed, "qcrit_fc": qcrit(record["log"], every), "delvto": {}}
        for case in every:
            names = [delvto_name(case, instance) for instance, _, _, _ in transistors(case.cell, project)]
            missing = [name for name in names if name not in printed]
            if missing:
                raise RunError(f"sample {seed}: the strike log gives no {missing[0]}")
            entry["delvto"][case.name] = {name.removeprefix(f"delvto_{case.name}_"): printed[name] for name in names}
        samples.append(entry)
    return samples
