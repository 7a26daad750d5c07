"""Transistor parameters from the draw maps"""

import numpy as np

from axmis import drawmap, evaluation


def features(maps, transistors, draws, label="case"):
    """Vth0, DIBL and r_c of every transistor in turn, one row a sample.

    draws maps each instance to its four draws by name, each a number or an array over the samples.
    """
    evaluation.check_mapped(maps, transistors, label)

    def mapped(size, values, instance):
        arrays = {name: np.atleast_1d(np.asarray(values[name], float)) for name in drawmap.DRAWS}
        return drawmap.evaluate(maps[size], arrays, f"{label} {instance}")

    columns = evaluation.parameter_row(transistors, draws, mapped, f"{label}: no draws of {{}}")
    return np.column_stack([np.asarray(column, float) for column in columns])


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
