"""Transistor parameters from the draw maps"""

from pathlib import Path

import numpy as np

from axmis import drawmap
from axmis.regression import PARAMETERS


class MissingMap(ValueError):
    pass


def model_path(build, result):
    """The written surrogate model of a corner, where the surrogate stage writes it."""
    return Path(build) / "surrogate" / f"model_{result}.json"


def draw_name(case, instance, draw):
    return f"{draw}_{case}_{instance}"


def unmapped(maps, transistors):
    """(instance, size) of every transistor whose size has no written map."""
    return [(instance, size) for instance, size in transistors if size not in maps]


def check_mapped(maps, transistors, label):
    """Fail where a transistor's size has no written map, naming every such transistor."""
    missing = unmapped(maps, transistors)
    if missing:
        listed = ", ".join(f"{instance} ({size})" for instance, size in missing)
        held = ", ".join(sorted(maps)) or "no size"
        raise MissingMap(f"{label}: no written draw map of {listed}; the written maps hold {held}")


def read_draws(printed, case, transistors, label):
    """The four draws of every transistor of a case from the printed figures, by instance."""
    found = {}
    for instance, _ in transistors:
        found[instance] = {}
        for draw in drawmap.DRAWS:
            name = draw_name(case, instance, draw)
            if name not in printed:
                raise ValueError(f"{label}: the log gives no {name}")
            found[instance][draw] = printed[name]
    return found


def features(maps, transistors, draws, label="case"):
    """Vth0, DIBL and r_c of every transistor in turn, one row a sample.

    draws maps each instance to its four draws by name, each a number or an array over the samples.
    """
    check_mapped(maps, transistors, label)
    columns = []
    for instance, size in transistors:
        if instance not in draws:
            raise ValueError(f"{label}: no draws of {instance}")
        values = {name: np.atleast_1d(np.asarray(draws[instance][name], float)) for name in drawmap.DRAWS}
        found = drawmap.evaluate(maps[size], values, f"{label} {instance}")
        columns += [np.asarray(found[name], float) for name in PARAMETERS]
    return np.column_stack(columns)


def nominal_draws(maps, transistors):
    """Every transistor's draws at the nominal values of its map."""
    return {instance: {name: float(maps[size]["nominal"][name]) for name in drawmap.DRAWS}
            for instance, size in transistors}


def shifted_draws(maps, transistors, shifts):
    """The nominal draws and, for each (instance, draw, value) of shifts, the draws with that one set."""
    nominal = nominal_draws(maps, transistors)
    rows = [nominal]
    for instance, draw, value in shifts:
        changed = {name: dict(values) for name, values in nominal.items()}
        changed[instance][draw] = value
        rows.append(changed)
    return {instance: {name: np.array([row[instance][name] for row in rows]) for name in drawmap.DRAWS}
            for instance, _ in transistors}
