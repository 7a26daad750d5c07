"""Study file"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from axmis.kit import KITS as KIT_TABLE, SEED_LIMIT
from axmis.names import PLAIN_NAME, StudyError, result_name
from axmis.propagate import MIN_SAMPLES as STATISTIC_SAMPLES
from axmis.regression import MIN_SAMPLES as FIT_SAMPLES

KITS = tuple(KIT_TABLE)

# Limits of the strike searches. A run ends within LONGEST_RUN_NS. The nominal search resolves 0.1% of a
# 1 fC Qcrit, the step study's tolerance. The Monte Carlo bracket, widened where a case lies past its narrow
# ends, holds 6 sigma either side of the largest sigma_Qcrit/Qcrit of a review run (8.3%, at 398 K), and
# its quantisation SD stays within a tenth of the smallest spread it must resolve (2%, below keeper_q1's 2.6%).
LONGEST_RUN_NS = 20.0
NOMINAL_QUANTUM_FC = 0.001
MOST_HALVINGS = 40
BRACKET_SIGMAS = 6
LARGEST_SPREAD = 0.083
WIDEST_HIGH_FACTOR = 4.0
SMALLEST_SPREAD = 0.02
QUANTISATION_SHARE = 0.1
TYPES = ("nfet", "pfet")

# Expected sections: key -> type. A dict value is a nested table.
SCHEMA = {
    "kit": {"name": str},
    "corner": [{"name": str, "process": str, "vdd": float, "temp": float}],
    "devices": {"sizes": list, "unseen": list},
    "sweep": {"vg_start": float, "vg_step": float, "sub_step": float, "sub_window": float,
              "vd_lin": float, "weak_decades": int},
    "ceff": {"width": float, "lengths": list},
    "fit": {"vg_ref": float, "half_window": float, "overdrive_floor": float,
            "vinj_factors": list},
    "inject": {kind: {"v_inj_cm_per_s": float, "basis": str} for kind in TYPES},
    "mismatch": {"seed_base": int, "samples": int},
    "strike": {"tau_rise_ps": float, "tau_fall_ps": float, "start_ps": float, "stop_ns": float,
               "window_ns": float, "margin_v": float, "q_high_fc": float, "halvings": int,
               "mc_low_factor": float, "mc_high_factor": float, "mc_halvings": int,
               "mc_wide_low_factor": float, "mc_wide_high_factor": float, "step_study_taus_ps": list},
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
    chosen: int = None

    @property
    def kit(self):
        return self.data["kit"]["name"]

    @property
    def corners(self):
        return self.data["corner"]

    @property
    def corner(self):
        """The corner that a stage runs, chosen with at() where the study has more than one."""
        if self.chosen is None:
            if len(self.corners) != 1:
                raise StudyError(f"{self.path.name}: {len(self.corners)} corners, a stage runs one at a time")
            return self.corners[0]
        return self.corners[self.chosen]

    @property
    def result(self):
        return result_name(self.kit, self.corner)

    def with_data(self, **sections):
        """The same study and corner with some sections replaced."""
        return Study(self.path, dict(self.data, **sections), self.chosen)

    def at(self, corner):
        """The study bound to one of its corners, given by name or as its table."""
        for index, entry in enumerate(self.corners):
            if entry is corner or entry["name"] == corner:
                return Study(self.path, self.data, index)
        names = ", ".join(entry["name"] for entry in self.corners)
        raise StudyError(f"{self.path.name}: no corner {corner!r}, the study has {names}")

    def each(self):
        """The study bound to each of its corners in turn."""
        return [Study(self.path, self.data, index) for index in range(len(self.corners))]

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
    def strike(self):
        return self.data["strike"]

    @property
    def thermal_voltage(self):
        return 8.617333262e-5 * (self.corner["temp"] + 273.15)


def _check_table(table, schema, where, section=""):
    for key in table:
        if key not in schema:
            raise StudyError(f"{where}: unknown key '{key}'")
    for key, kind in schema.items():
        if key not in table:
            what = "section" if isinstance(kind, (dict, list)) else "key"
            raise StudyError(f"{where}: missing {what} '{key}'")
        value = table[key]
        name = f"{section}{key}"
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise StudyError(f"{name}: must be a table")
            _check_table(value, kind, name, f"{name}.")
            continue
        if isinstance(kind, list):
            if not (isinstance(value, list) and value and all(isinstance(entry, dict) for entry in value)):
                raise StudyError(f"{name}: must be one or more [[{name}]] tables")
            for index, entry in enumerate(value):
                _check_table(entry, kind[0], f"{name}[{index}]", f"{name}[{index}].")
            continue
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = table[key] = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise StudyError(f"{name}: must be {kind.__name__}, not {type(value).__name__} {value!r}")


def _positive(value, where):
    if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise StudyError(f"{where}: must be a positive number, not {value!r}")


def _count(value, where):
    if isinstance(value, bool) or not (isinstance(value, int) and value > 0):
        raise StudyError(f"{where}: must be a positive integer, not {value!r}")


def _below_vdd(value, vdd, where):
    if value >= vdd:
        raise StudyError(f"{where}: must be below corner.vdd ({vdd:g} V), not {value!r}")


def _check_corners(kit, corners):
    names, results = set(), set()
    for index, corner in enumerate(corners):
        where = f"corner[{index}]"
        for key in ("name", "process"):
            if not PLAIN_NAME.fullmatch(corner[key]):
                raise StudyError(f"{where}.{key}: must be a plain name of letters, digits and underscore, "
                                 f"not {corner[key]!r}")
        _positive(corner["vdd"], f"{where}.vdd")
        if not (math.isfinite(corner["temp"]) and corner["temp"] > -273.15):
            raise StudyError(f"{where}.temp: must be a finite temperature above -273.15 C, not {corner['temp']!r}")
        result = result_name(kit, corner)
        if corner["name"] in names:
            raise StudyError(f"{where}.name: corner {corner['name']} is listed twice")
        if result in results:
            raise StudyError(f"{where}: a second corner of results {result}")
        names.add(corner["name"])
        results.add(result)


def _check_devices(devices):
    names = set()
    for entry in devices["sizes"]:
        if not (isinstance(entry, list) and len(entry) == 3 and entry[0] in TYPES):
            raise StudyError(f"devices.sizes: each entry is [type, W, L] with type nfet or pfet, not {entry!r}")
        _positive(entry[1], "devices.sizes W")
        _positive(entry[2], "devices.sizes L")
        name = Device(entry[0], float(entry[1]), float(entry[2])).name
        if name in names:
            raise StudyError(f"devices.sizes: {name} is listed twice")
        names.add(name)

    # Check unseen sizes against both types
    for entry in devices["unseen"]:
        if not (isinstance(entry, list) and len(entry) == 2):
            raise StudyError(f"devices.unseen: each entry is [W, L], not {entry!r}")
        _positive(entry[0], "devices.unseen W")
        _positive(entry[1], "devices.unseen L")
        if not all(Device(kind, float(entry[0]), float(entry[1])).name in names for kind in TYPES):
            raise StudyError(f"devices.unseen: must be a size that devices.sizes lists for both nfet and pfet, "
                             f"not {entry!r}")


def _check_sweep(sweep, vdd):
    for key in ("vg_step", "sub_step", "sub_window", "vd_lin"):
        _positive(sweep[key], f"sweep.{key}")
    for key in ("vg_step", "sub_window", "vd_lin"):
        _below_vdd(sweep[key], vdd, f"sweep.{key}")
    if not (math.isfinite(sweep["vg_start"]) and -vdd <= sweep["vg_start"] <= 0):
        raise StudyError(f"sweep.vg_start: must lie from -corner.vdd to 0 V, not {sweep['vg_start']!r}")
    if sweep["sub_step"] >= sweep["vg_step"]:
        raise StudyError(f"sweep.sub_step: must be finer than sweep.vg_step ({sweep['vg_step']:g} V), "
                         f"not {sweep['sub_step']!r}")
    if sweep["weak_decades"] < 1:
        raise StudyError(f"sweep.weak_decades: must be an integer of 1 or more, not {sweep['weak_decades']!r}")


def _check_ceff(ceff):
    _positive(ceff["width"], "ceff.width")
    lengths = ceff["lengths"]
    if len(lengths) != 2:
        raise StudyError(f"ceff.lengths: must be two lengths in rising order, not {lengths!r}")
    for index, length in enumerate(lengths):
        _positive(length, f"ceff.lengths[{index}]")
    if lengths[1] <= lengths[0]:
        raise StudyError(f"ceff.lengths: must be two lengths in rising order, not {lengths!r}")


def _check_fit(fit, vdd):
    for key in ("vg_ref", "half_window", "overdrive_floor"):
        _positive(fit[key], f"fit.{key}")
    if fit["half_window"] > fit["vg_ref"]:
        raise StudyError(f"fit.half_window: must be at most fit.vg_ref ({fit['vg_ref']:g} V), "
                         f"not {fit['half_window']!r}")
    if fit["vg_ref"] + fit["half_window"] > vdd + 1e-9:
        raise StudyError(f"fit.half_window: must keep fit.vg_ref + half_window within corner.vdd ({vdd:g} V), "
                         f"not {fit['half_window']!r}")
    for index, factor in enumerate(fit["vinj_factors"]):
        _positive(factor, f"fit.vinj_factors[{index}]")
    if 1.0 not in fit["vinj_factors"]:
        raise StudyError(f"fit.vinj_factors: must hold 1.0, not {fit['vinj_factors']!r}")


def _check_values(data):
    if data["kit"]["name"] not in KITS:
        raise StudyError(f"kit.name: unknown kit '{data['kit']['name']}', this machine has {', '.join(KITS)}")
    _check_corners(data["kit"]["name"], data["corner"])

    # Check biases against the lowest supply of the study
    vdd = min(corner["vdd"] for corner in data["corner"])
    _check_devices(data["devices"])
    _check_sweep(data["sweep"], vdd)
    _check_ceff(data["ceff"])
    _check_fit(data["fit"], vdd)
    _check_strike(data["strike"], vdd)
    for kind in TYPES:
        _positive(data["inject"][kind]["v_inj_cm_per_s"], f"inject.{kind}.v_inj_cm_per_s")

    # Check seeds and sample counts
    for section in ("mismatch", "cells"):
        _count(data[section]["seed_base"], f"{section}.seed_base")
        _count(data[section]["samples"], f"{section}.samples")
        last = data[section]["seed_base"] + data[section]["samples"] - 1
        if last > SEED_LIMIT:
            raise StudyError(f"{section}.seed_base: seeds {data[section]['seed_base']} to {last} pass "
                             f"{SEED_LIMIT}, the largest seed that ngspice takes")
    if data["mismatch"]["samples"] < STATISTIC_SAMPLES:
        raise StudyError(f"mismatch.samples: the spreads and correlations need at least {STATISTIC_SAMPLES} "
                         f"samples, not {data['mismatch']['samples']!r}")
    cells = data["cells"]
    _count(cells["training"], "cells.training")
    if cells["training"] < FIT_SAMPLES:
        raise StudyError(f"cells.training: the surrogate's cross-validation needs at least {FIT_SAMPLES} "
                         f"training samples, not {cells['training']!r}")
    if cells["training"] >= cells["samples"]:
        raise StudyError(f"cells.training: must be below cells.samples ({cells['samples']}) to leave unseen "
                         f"samples, not {cells['training']!r}")


def _check_taus(strike, rise, fall, where):
    """Refuse time constants that the breakpoint grid cannot serve or whose run passes the longest."""
    for name, value in (("tau_rise_ps", rise), ("tau_fall_ps", fall)):
        _positive(value, f"{where}{name}")
        if value < 1:
            raise StudyError(f"{where}{name}: must be 1 ps or more, not {value!r}")
    if fall <= rise:
        raise StudyError(f"{where}tau_fall_ps: must be longer than tau_rise_ps ({rise:g} ps), not {fall!r}")
    run = max(strike["stop_ns"], strike["start_ps"] * 1e-3 + 10 * fall * 1e-3 + strike["window_ns"])
    if run > LONGEST_RUN_NS * (1 + 1e-12):
        raise StudyError(f"{where.rstrip('.')}: a run of {run:g} ns (stop_ns, or start_ps + 10 tau_fall_ps + window_ns) is "
                         f"longer than {LONGEST_RUN_NS:g} ns")


def _check_strike(strike, vdd):
    for key in ("start_ps", "stop_ns", "window_ns", "margin_v", "q_high_fc"):
        _positive(strike[key], f"strike.{key}")
    if strike["margin_v"] >= vdd / 2:
        raise StudyError(f"strike.margin_v: must be below VDD/2 ({vdd / 2:g} V), not {strike['margin_v']!r}")
    _count(strike["halvings"], "strike.halvings")
    _count(strike["mc_halvings"], "strike.mc_halvings")

    # Check the study's time constants and each pair of the step study
    _check_taus(strike, strike["tau_rise_ps"], strike["tau_fall_ps"], "strike.")
    for index, pair in enumerate(strike["step_study_taus_ps"]):
        where = f"strike.step_study_taus_ps[{index}]"
        if not (isinstance(pair, list) and len(pair) == 2):
            raise StudyError(f"{where}: must be a pair [tau_rise_ps, tau_fall_ps], not {pair!r}")
        _check_taus(strike, pair[0], pair[1], f"{where}.")

    # Check the nominal search's resolution
    quantum = strike["q_high_fc"] / 2 ** strike["halvings"]
    if quantum > NOMINAL_QUANTUM_FC * (1 + 1e-12):
        raise StudyError(f"strike.halvings: {strike['halvings']} halvings of 0 to {strike['q_high_fc']:g} fC leave "
                         f"{quantum:.3g} fC, more than {NOMINAL_QUANTUM_FC:g} fC")
    if strike["halvings"] > MOST_HALVINGS:
        raise StudyError(f"strike.halvings: at most {MOST_HALVINGS}, not {strike['halvings']!r}")

    # Check that the widened Monte Carlo bracket holds every sample
    wide_low, wide_high = strike["mc_wide_low_factor"], strike["mc_wide_high_factor"]
    if not 0 < wide_low <= 1 - BRACKET_SIGMAS * LARGEST_SPREAD + 1e-12:
        raise StudyError(f"strike.mc_wide_low_factor: must lie above 0 and at most "
                         f"{1 - BRACKET_SIGMAS * LARGEST_SPREAD:g}, not {wide_low!r}")
    if not (math.isfinite(wide_high)
            and 1 + BRACKET_SIGMAS * LARGEST_SPREAD - 1e-12 <= wide_high <= WIDEST_HIGH_FACTOR):
        raise StudyError(f"strike.mc_wide_high_factor: must lie from {1 + BRACKET_SIGMAS * LARGEST_SPREAD:g} to "
                         f"{WIDEST_HIGH_FACTOR:g}, not {wide_high!r}")

    # Check that the narrow bracket lies inside the wide one and resolves the smallest spread
    low, high = strike["mc_low_factor"], strike["mc_high_factor"]
    if not wide_low < low < 1:
        raise StudyError(f"strike.mc_low_factor: must lie above strike.mc_wide_low_factor ({wide_low:g}) and "
                         f"below 1, not {low!r}")
    if not 1 < high < wide_high:
        raise StudyError(f"strike.mc_high_factor: must lie above 1 and below strike.mc_wide_high_factor "
                         f"({wide_high:g}), not {high!r}")
    share = (high - low) / 2 ** strike["mc_halvings"] / math.sqrt(12) / SMALLEST_SPREAD
    if share > QUANTISATION_SHARE * (1 + 1e-12):
        raise StudyError(f"strike.mc_halvings: {strike['mc_halvings']} halvings of {low:g} to {high:g} times the "
                         f"nominal Qcrit leave a quantisation SD of {share:.1%} of a {SMALLEST_SPREAD:.0%} spread, "
                         f"more than {QUANTISATION_SHARE:.0%}")
    if strike["mc_halvings"] > MOST_HALVINGS:
        raise StudyError(f"strike.mc_halvings: at most {MOST_HALVINGS}, not {strike['mc_halvings']!r}")


def load(path="axmis.toml"):
    """Read and check a study file. Nothing is written."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise StudyError(f"{path}: cannot read ({error.strerror})") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise StudyError(f"{path}: not UTF-8 text (byte {raw[error.start]:#04x} at offset {error.start})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: not valid TOML ({error})") from None
    _check_table(data, SCHEMA, path.name)
    _check_values(data)
    return Study(path, data)
