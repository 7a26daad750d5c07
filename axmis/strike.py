"""Strike deck and its cases"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from axmis import devices, kit
from axmis.ngspice import RunError, figures

TEMPLATE = Path("decks") / "strike.sp"
GENERATED = Path("decks") / "generated"
CELLS = ("keeper", "keeper_asym", "sram6t", "latch_node")
PAIRS_A_LINE = 8

# Per kit: the strike template, the prefix of its cells' subcircuit names, the block of the template
# that reads back every transistor's mismatch draws, the factor from a bare W or L of a cell netlist to um,
# and the cases of the deck that the cell Monte Carlo runs where it holds fewer cases than the template.
KIT_DECKS = {
    "sky130": {"template": TEMPLATE, "prefix": "", "readback": "delvto", "bare": 1.0, "montecarlo": ()},
    "ihp-sg13g2": {"template": Path("decks") / "strike_sg13g2.sp", "prefix": "sg13_", "readback": "draws",
                   "bare": 1e6, "montecarlo": ("latch_n1", "latch_n0")},
}
SUFFIXES = {"u": 1e-6, "n": 1e-9}


def kit_deck(kit_name):
    if kit_name not in KIT_DECKS:
        raise RunError(f"no strike deck of kit '{kit_name}', the project has {', '.join(KIT_DECKS)}")
    return KIT_DECKS[kit_name]


def template_path(kit_name="sky130"):
    return kit_deck(kit_name)["template"]


def kit_cells(kit_name="sky130"):
    """Subcircuit names of the storage cells of a kit."""
    return tuple(kit_deck(kit_name)["prefix"] + name for name in CELLS)


def transistor_pattern(kit_name="sky130"):
    models = kit.kit_info(kit_name)["models"]
    names = "|".join(re.escape(models[kind]) for kind in ("nfet", "pfet"))
    return re.compile(rf"^(X\w+) (\S+) (\S+) (\S+) (\S+) ({names}) w=(\S+) l=(\S+)$", re.M)


def micrometres(text, kit_name="sky130"):
    """A W or L of a cell netlist in um, bare numbers in the kit's own unit."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([un]?)", text)
    if not match:
        raise RunError(f"cannot read the size '{text}' of a {kit_name} cell transistor")
    value, suffix = float(match.group(1)), match.group(2)
    scale = SUFFIXES[suffix] * 1e6 if suffix else kit_deck(kit_name)["bare"]
    return round(value * scale, 9)


def generated_path(study, project=devices.ROOT, latch=False):
    """The strike deck of the study's corner, with that corner's nominal Qcrit, or its deck of the latch
    cases alone."""
    name = f"strike_latch_{study.result}.sp" if latch else f"strike_{study.result}.sp"
    return Path(project) / GENERATED / name


def cell_netlist(project=devices.ROOT, kit_name="sky130"):
    """.include lines of every storage cell."""
    folder = Path(project) / kit.cell_folder(kit_name)
    return "".join(f".include {(folder / f'{name}.sp').resolve()}\n" for name in kit_cells(kit_name))


# Cases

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


def read_cases(path):
    """Every case of a strike deck, in deck order, with the deck's nominal Qcrit."""
    text = Path(path).read_text()
    names = re.search(r"^set names = \( (.*) \)$", text, re.M)
    holds = re.search(r"^compose hold values (.*)$", text, re.M)
    nominal = re.search(r"^compose qnom values (.*)$", text, re.M)
    block = re.search(r"^\* cases\n.*?^\.csparam ncase=\d+\n(.*?)^\* end cases\n", text, re.M | re.S)
    if not (names and holds and nominal and block):
        raise RunError(f"{path}: no case table or no case block")
    names = names.group(1).split()
    holds = [int(value) for value in holds.group(1).split()[:-1]]
    nominal = [float(value) for value in nominal.group(1).split()[:-1]]
    pieces = re.split(r"^(?=\* \w+: )", block.group(1), flags=re.M)[1:]
    if not len(names) == len(holds) == len(nominal) == len(pieces):
        raise RunError(f"{path}: {len(names)} names, {len(holds)} held levels, {len(nominal)} nominal "
                       f"values and {len(pieces)} cases")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RunError(f"{path}: case {twice[0]} is named twice")
    for name, piece in zip(names, pieces):
        if not piece.startswith(f"* {name}: "):
            raise RunError(f"{path}: the case block gives {piece.split(':')[0][2:]} where the table gives {name}")
    return [Case(*values) for values in zip(names, holds, nominal, pieces)]


def cases(project=devices.ROOT, kit_name="sky130"):
    """Every case of the template, in deck order, with no nominal Qcrit."""
    return read_cases(Path(project) / template_path(kit_name))


def corner_cases(study, project=devices.ROOT, latch=False):
    """Every case with the nominal Qcrit of the study's corner, from its generated deck."""
    path = generated_path(study, project, latch)
    if not path.is_file():
        raise RunError(f"no {path.relative_to(project)}, run 'axmis cells' for {study.result} first")
    found = read_cases(path)
    expected = [case.name for case in cases(project, study.kit)]
    if latch:
        expected = [name for name in expected if name in kit_deck(study.kit)["montecarlo"]]
    if [case.name for case in found] != expected:
        raise RunError(f"{path.relative_to(project)} holds other cases than {template_path(study.kit)}, "
                       "run 'axmis cells' again")
    return found


# Cell transistors

@dataclass(frozen=True)
class Transistor:
    instance: str
    kind: str
    width: float
    length: float
    drain: str
    gate: str
    source: str
    group: str

    @property
    def role(self):
        """What the transistor does, from its connections and the netlist's comment above it."""
        if self.kind == "pfet" and self.source == "vdd":
            action = f"the pull-up of {self.drain}"
        elif self.kind == "nfet" and self.source == "vss":
            action = f"the pull-down of {self.drain}"
        else:
            action = f"the {self.kind} from {self.drain} to {self.source}"
        action += f" gated by {self.gate}"
        return f"{action}, in the {self.group}" if self.group else action


def cell_transistors(cell, project=devices.ROOT, kit_name="sky130"):
    """Every transistor of a storage cell, in netlist order, W and L in um."""
    relative = kit.cell_folder(kit_name) / f"{cell}.sp"
    kinds = {model: kind for kind, model in kit.kit_info(kit_name)["models"].items()}
    pattern = transistor_pattern(kit_name)
    found, group = [], ""
    for line in (Path(project) / relative).read_text().splitlines():
        if line.startswith("* ") and not line.startswith("* ."):
            group = line[2:].strip()
            continue
        match = pattern.match(line)
        if match:
            instance, drain, gate, source, _, model, width, length = match.groups()
            found.append(Transistor(instance.lower(), kinds[model], micrometres(width, kit_name),
                                    micrometres(length, kit_name), drain, gate, source, group))
    if not found:
        raise RunError(f"{relative}: no transistor")
    return found


def transistors(cell, project=devices.ROOT, kit_name="sky130"):
    """(instance, kind, W, L) of every transistor of a storage cell, in netlist order."""
    return [(item.instance, item.kind, item.width, item.length)
            for item in cell_transistors(cell, project, kit_name)]


def draw_name(case, instance, draw="delvto"):
    return f"{draw}_{case.name}_{instance}"


def delvto_name(case, instance):
    return draw_name(case, instance, "delvto")


def device_path(index, instance, kind, kit_name="sky130", draw="delvto"):
    """A draw of the kit's device inside a transistor of case index, as ngspice names it."""
    return kit.device_parameter(kit_name, kind, f"xc{index}.{instance}", draw)


# Breakpoint grid


def largest_step(tau_rise, tau_fall):
    return max(5 * tau_rise, tau_fall / 2)


def run_end(tau_fall, start, least_stop, window):
    return max(least_stop, start + 10 * tau_fall + window)


def breakpoints(tau_rise, tau_fall, start, stop):
    """Sorted grid times in s from 0 to the end of the strike's tail or to stop, finest on the rise of the strike.

    The grid ends 10 tau_f after the start, because past it the largest step alone held every Qcrit to
    6e-7 of itself with a quarter fewer time points. The fall is spaced by tau_f/20 at most, because at
    2/200 ps a spacing of tau_f/10 put the Qcrit of asym_q1 0.15% below a plain 0.5 ps step.
    """
    widest = largest_step(tau_rise, tau_fall)
    pieces = [(start, widest),
              (start + 5 * tau_rise, tau_rise / 2),
              (start + 4 * tau_fall, max(tau_rise, tau_fall / 20)),
              (start + 10 * tau_fall, max(3 * tau_rise, tau_fall / 3))]
    times = [0.0]
    for end, spacing in pieces:
        begin = times[-1]
        end = min(max(end, begin), stop)
        if end <= begin:
            continue

        # split the piece evenly, where the shrink keeps an exact ratio such as 35.000000000000004 at 35
        count = math.ceil((end - begin) / spacing * (1 - 1e-9))
        times += [begin + (end - begin) * index / count for index in range(1, count + 1)]
    return times


def pwl_source(times):
    """A PWL source on node grid that toggles at every grid time, or nothing for an empty grid."""
    if len(times) == 0:
        return ""
    pairs = [f"{time * 1e12:.7g}p {index % 2}" for index, time in enumerate(times)]
    lines = [" ".join(pairs[index:index + PAIRS_A_LINE]) for index in range(0, len(pairs), PAIRS_A_LINE)]
    return "Vgrid grid 0 PWL(" + "\n+ ".join(lines) + ")\n"


# Deck

def renumber(piece, old, new):
    """A case's lines moved from position old to position new of a deck."""
    return re.sub(rf"(?<![\w.])([a-zA-Z]+){old}(?![\w])", lambda match: f"{match.group(1)}{new}", piece)


def blocks(chosen, nominal=None, project=devices.ROOT, kit_name="sky130"):
    """The case block, case table and readback block of a deck that holds the chosen cases.

    nominal maps case names to the nominal Qcrit that the table carries, each case's own by default.
    The readback block prints every mismatch draw of the kit of every cell transistor.
    """
    nominal = nominal or {}
    draws = kit.kit_info(kit_name)["draws"]
    lines = [f".csparam ncase={len(chosen)}\n"]
    readback = []
    for index, case in enumerate(chosen, start=1):
        number = int(re.search(r"^Xc(\d+) ", case.piece, re.M).group(1))
        lines.append(renumber(case.piece, number, index))
        if case.cell in kit_cells(kit_name):
            for instance, kind, _, _ in transistors(case.cell, project, kit_name):
                for draw in draws:
                    name = draw_name(case, instance, draw)
                    readback.append(f"let {name} = {device_path(index, instance, kind, kit_name, draw)}\n"
                                    f"print {name}\n")
    values = [nominal.get(case.name, case.qnom) for case in chosen]
    table = (f"compose hold values {' '.join(str(case.holds) for case in chosen)} 0\n"
             f"compose qnom values {' '.join(f'{value:.2f}' for value in values)} 0\n"
             f"set names = ( {' '.join(case.name for case in chosen)} )\n")
    return {"cases": "".join(lines), "case table": table, kit_deck(kit_name)["readback"]: "".join(readback)}


def instance_names(chosen):
    return {f"xc{index}": f"case {case.name}" for index, case in enumerate(chosen, start=1)}


def params(study, taus=None, **changes):
    """The deck's .param values from the study, at other time constants (tau_rise_ps, tau_fall_ps) where
    given, with changes."""
    strike = study.strike
    rise, fall = taus or (strike["tau_rise_ps"], strike["tau_fall_ps"])
    tau_rise, tau_fall = rise * 1e-12, fall * 1e-12
    start, window = strike["start_ps"] * 1e-12, strike["window_ns"] * 1e-9
    values = {"vdd": study.corner["vdd"], "taur": tau_rise, "tauf": tau_fall, "tstrike": start,
              "tstop": run_end(tau_fall, start, strike["stop_ns"] * 1e-9, window), "twindow": window,
              "tmax": largest_step(tau_rise, tau_fall), "margin": strike["margin_v"], "qlow": 0.0,
              "qhigh": strike["q_high_fc"], "halvings": strike["halvings"], "montecarlo": 0,
              "lowfactor": strike["mc_low_factor"], "highfactor": strike["mc_high_factor"],
              "mchalvings": strike["mc_halvings"], "widelow": strike["mc_wide_low_factor"],
              "widehigh": strike["mc_wide_high_factor"]}
    values.update(changes)
    return values


def deck(header, netlist, values, chosen=None, shifts="", nominal=None, template=None, grid=None,
         project=devices.ROOT, kit_name="sky130"):
    """A runnable strike deck with the chosen cases, or with every case of the kit's template.

    shifts holds control lines that run before the readback of the draws, such as alter lines. grid holds
    the breakpoint times, by default the grid of values, and an empty grid leaves the step to tmax alone.
    """
    chosen = cases(project, kit_name) if chosen is None else chosen
    source = Path(project) / template_path(kit_name) if template is None else template
    if grid is None:
        grid = breakpoints(values["taur"], values["tauf"], values["tstrike"], values["tstop"])
    parts = dict(blocks(chosen, nominal, project, kit_name), grid=pwl_source(grid))
    text = devices.assemble(source, header, netlist, values, parts)
    return text.replace("\n.control\nset noaskquit\n", "\n.control\nset noaskquit\n" + shifts, 1)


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


# Generated deck of a corner

def defaults(text, values, template=TEMPLATE):
    """The template's .param default lines rewritten with values, in the template's own order."""
    lines = []
    for line in text.splitlines():
        if line.startswith(".param "):
            names = re.findall(r"(\w+)=\S+", line)
            missing = [name for name in names if name not in values]
            if missing:
                raise ValueError(f"{template}: no value for .param {missing[0]}")
            line = ".param " + " ".join(f"{name}={values[name]:.12g}" for name in names)
        lines.append(line)
    return "\n".join(lines) + "\n"


def generated_text(study, nominal, project=devices.ROOT, latch=False):
    """The strike deck of a corner: the template with the corner's parameters and nominal Qcrit, with
    every case or with the latch cases of the kit's cell Monte Carlo alone."""
    relative = template_path(study.kit)
    template = (Path(project) / relative).read_text()
    title, body = template.split("\n", 1)
    every = cases(project, study.kit)
    if latch:
        every = [case for case in every if case.name in kit_deck(study.kit)["montecarlo"]]
    missing = [case.name for case in every if case.name not in nominal]
    if missing:
        raise ValueError(f"no nominal Qcrit of {missing[0]}")
    values = params(study)
    parts = dict(blocks(every, nominal, project, study.kit),
                 grid=pwl_source(breakpoints(values["taur"], values["tauf"], values["tstrike"], values["tstop"])))
    for name, lines in parts.items():
        body, count = re.subn(rf"^\* {name}\n.*?^\* end {name}\n", lambda match: f"* {name}\n{lines}* end {name}\n",
                              body, flags=re.M | re.S)
        if count != 1:
            raise ValueError(f"{relative}: no block '{name}'")
    if latch:
        held = " and ".join(case.name for case in every)
        note = f"* Generated by axmis cells from {relative} for {study.result}, {held} alone, with their nominal Qcrit.\n"
    else:
        note = f"* Generated by axmis cells from {relative} for {study.result}, with its nominal Qcrit.\n"
    note += "* Edit the template or the study, not this file.\n"
    return title + "\n" + note + defaults(body, values, relative)


def write_generated(study, nominal, project=devices.ROOT, latch=False):
    """Write the corner's strike deck where it changed, and say so."""
    path = generated_path(study, project, latch)
    text = generated_text(study, nominal, project, latch)
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"cells: wrote {path.relative_to(project)} with the nominal Qcrit of this run", flush=True)
    return path
