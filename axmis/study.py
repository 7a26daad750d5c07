"""Study file"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130",)
TYPES = ("nfet", "pfet")


class StudyError(Exception):
    pass


# Expected sections: key -> type. A dict value is a nested table.
SCHEMA = {
    "kit": {"name": str},
    "corner": {"name": str, "process": str, "vdd": float, "temp": float},
    "devices": {"sizes": list, "unseen": list},
    "sweep": {"vg_step": float, "sub_step": float, "sub_window": float,
              "vd_lin": float, "weak_decades": int},
    "ceff": {"width": float, "lengths": list},
    "fit": {"vg_ref": float, "half_window": float, "overdrive_floor": float,
            "vinj_factors": list},
    "inject": {kind: {"v_inj_cm_per_s": float, "basis": str} for kind in TYPES},
    "mismatch": {"seed_base": int, "samples": int},
    "cells": {"seed_base": int, "samples": int, "training": int},
}


@dataclass(frozen=True)
class Device:
    kind: str
    width: float
    length: float

    @property
    def name(self):
        return f"{self.kind}_w{self.width:g}_l{self.length:g}"


@dataclass(frozen=True)
class Study:
    path: Path
    data: dict

    @property
    def kit(self):
        return self.data["kit"]["name"]

    @property
    def corner(self):
        return self.data["corner"]

    @property
    def devices(self):
        return [Device(kind, float(w), float(l)) for kind, w, l in self.data["devices"]["sizes"]]

    @property
    def sweep(self):
        return self.data["sweep"]

    @property
    def fit(self):
        return self.data["fit"]

    @property
    def ceff(self):
        return self.data["ceff"]

    def v_inj(self, kind):
        """Injection velocity in m/s."""
        return self.data["inject"][kind]["v_inj_cm_per_s"] * 1e-2

    @property
    def thermal_voltage(self):
        return 8.617333262e-5 * (self.corner["temp"] + 273.15)


def _check_table(table, schema, where):
    for key in table:
        if key not in schema:
            raise StudyError(f"{where}: unknown key '{key}'")
    for key, kind in schema.items():
        if key not in table:
            what = "section" if isinstance(kind, dict) else "key"
            raise StudyError(f"{where}: missing {what} '{key}'")
        value = table[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise StudyError(f"{where}.{key}: must be a table")
            _check_table(value, kind, f"{where}.{key}")
            continue
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = table[key] = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise StudyError(f"{where}.{key}: must be {kind.__name__}, not {type(value).__name__}")


def _positive(value, where):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise StudyError(f"{where}: must be a positive number, not {value!r}")


def _check_values(data):
    if data["kit"]["name"] not in KITS:
        raise StudyError(f"kit.name: unknown kit '{data['kit']['name']}', this machine has {', '.join(KITS)}")
    corner = data["corner"]
    _positive(corner["vdd"], "corner.vdd")

    names = set()
    for entry in data["devices"]["sizes"]:
        if not (isinstance(entry, list) and len(entry) == 3 and entry[0] in TYPES):
            raise StudyError(f"devices.sizes: each entry is [type, W, L] with type nfet or pfet, not {entry!r}")
        _positive(entry[1], "devices.sizes W")
        _positive(entry[2], "devices.sizes L")
        name = Device(entry[0], float(entry[1]), float(entry[2])).name
        if name in names:
            raise StudyError(f"devices.sizes: {name} is listed twice")
        names.add(name)
    for entry in data["devices"]["unseen"]:
        if not (isinstance(entry, list) and len(entry) == 2):
            raise StudyError(f"devices.unseen: each entry is [W, L], not {entry!r}")

    sweep = data["sweep"]
    for key in ("vg_step", "sub_step", "sub_window", "vd_lin"):
        _positive(sweep[key], f"sweep.{key}")
    if sweep["sub_step"] >= sweep["vg_step"]:
        raise StudyError("sweep.sub_step: must be finer than sweep.vg_step")
    if sweep["weak_decades"] < 1:
        raise StudyError("sweep.weak_decades: must be at least 1")

    ceff = data["ceff"]
    _positive(ceff["width"], "ceff.width")
    lengths = ceff["lengths"]
    if len(lengths) != 2 or not all(isinstance(x, (int, float)) for x in lengths) or lengths[1] <= lengths[0]:
        raise StudyError("ceff.lengths: two lengths in rising order")

    fit = data["fit"]
    for key in ("vg_ref", "half_window", "overdrive_floor"):
        _positive(fit[key], f"fit.{key}")
    if fit["vg_ref"] + fit["half_window"] > corner["vdd"] + 1e-9:
        raise StudyError("fit: vg_ref + half_window lies above corner.vdd")
    if not fit["vinj_factors"] or 1.0 not in fit["vinj_factors"]:
        raise StudyError("fit.vinj_factors: must hold 1.0")
    for kind in TYPES:
        _positive(data["inject"][kind]["v_inj_cm_per_s"], f"inject.{kind}.v_inj_cm_per_s")
    for section in ("mismatch", "cells"):
        _positive(data[section]["samples"], f"{section}.samples")
    if data["cells"]["training"] >= data["cells"]["samples"]:
        raise StudyError("cells.training: must leave unseen samples")


def load(path="axmis.toml"):
    """Read and check a study file. Nothing is written."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: not valid TOML ({error})") from None
    _check_table(data, SCHEMA, path.name)
    _check_values(data)
    return Study(path, data)
