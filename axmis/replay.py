"""Replay post script of the strike bench"""

import math
import os
import re
import sys
from pathlib import Path

from axmis import evaluation, store
from axmis.evaluation import map_path, model_path, table_path
from axmis.names import StudyError, result_name

# Kits whose post script reads the four draws through the draw maps, where the other kits read delvto
# through the delvto tables. The script loads the standard library alone, because signoff starts it once a
# sample and importing numpy takes longer than the 0.15 s that a sample may spend here.
MAP_KITS = ("ihp-sg13g2",)
DELVTO_LINE = re.compile(r"^\s*(delvto_\w+|qcrit_\w+_fc)\s*=\s*(\S+)\s*$")
DRAW_LINE = re.compile(r"^\s*((?:w|l|delvto|factuo)_\w+|qcrit_\w+_fc)\s*=\s*(\S+)\s*$")


def features(post, case, delvto):
    """The surrogate's features of a case from the delvto of each of its transistors."""
    try:
        return evaluation.feature_row(post["tables"], post["cases"][case]["transistors"], delvto)
    except ValueError as error:
        raise ValueError(f"{case}: {error}") from None


def read_log(text, pattern=DELVTO_LINE):
    """The printed values by name (delvto_CASE_INSTANCE) and the Qcrit of every case from a strike log."""
    values, qcrit = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = pattern.match(line)
        if not match:
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise ValueError(f"run.log line {number}: {name} is not a number ({text_value!r})") from None
        if not math.isfinite(value):
            raise ValueError(f"run.log line {number}: {name} is {text_value}")
        if name.startswith("qcrit_"):
            if value <= 0:
                raise ValueError(f"run.log line {number}: {name} is {value:g} fC, and a Qcrit must be above 0")
            qcrit[name[len("qcrit_"):-len("_fc")]] = value
        else:
            values[name] = value
    return values, qcrit


def ratios(post, log):
    """The replay ratio of every case of the written model in one strike log."""
    if not post["cases"]:
        raise ValueError("the surrogate model holds no case, so there is nothing to replay")
    delvto, qcrit = read_log(log)
    found = {}
    for case, entry in post["cases"].items():
        if case not in qcrit:
            raise ValueError(f"the strike log gives no Qcrit of {case}")
        values = {instance: delvto.get(f"delvto_{case}_{instance}") for instance, _ in entry["transistors"]}
        missing = [instance for instance, value in values.items() if value is None]
        if missing:
            raise ValueError(f"the strike log gives no delvto of {case} {missing[0]}")
        predicted = evaluation.evaluate(entry["coefficients"], features(post, case, values))
        found[case] = evaluation.replay_ratio(predicted, qcrit[case])
    return found


def read_draw_log(text):
    """Every printed draw by its name (w_CASE_INSTANCE and so on) and the Qcrit of every case from a strike log."""
    return read_log(text, DRAW_LINE)


def map_ratios(post, log):
    """The replay ratio of every case of the written model in one strike log, its features from the draw maps."""
    if not post["cases"]:
        raise ValueError("the surrogate model holds no case, so there is nothing to replay")
    printed, qcrit = read_draw_log(log)
    found = {}
    for case, entry in post["cases"].items():
        if case not in qcrit:
            raise ValueError(f"the strike log gives no Qcrit of {case}")
        transistors = [tuple(pair) for pair in entry["transistors"]]
        draws = evaluation.read_draws(printed, case, transistors, "run.log")
        row = evaluation.map_features(post["maps"], transistors, draws, case)
        predicted = evaluation.evaluate(entry["coefficients"], row)
        found[case] = evaluation.replay_ratio(predicted, qcrit[case])
    return found


def map_post(result, build="build"):
    """The written model and the draw maps that it was fitted through, which must be the written maps."""
    model = store.read(model_path(build, result))
    maps = store.read(map_path(build, result))
    if not isinstance(maps, dict) or not isinstance(maps.get("maps"), dict):
        raise ValueError(f"{map_path(build, result)}: holds no draw maps")
    if model.get("run", {}).get("maps_checksum") != store.checksum(maps["maps"]):
        raise ValueError(f"{model_path(build, result)}: was fitted through other draw maps than "
                         f"{map_path(build, result)}; run 'axmis surrogate' again")
    return {"cases": model["cases"], "maps": maps["maps"]}


def signoff_result(kit):
    """The result name of signoff's corner, from the kit and the corner's process, supply and temperature."""
    values = {}
    for key in ("PROCESS", "VDD", "TEMP"):
        value = os.environ.get(f"SIGNOFF_{key}")
        if not value:
            raise ValueError(f"SIGNOFF_{key} is not set, run the post script under signoff")
        values[key.lower()] = value
    corner = {"name": os.environ.get("SIGNOFF_CORNER", "signoff"), "process": values["process"],
              "vdd": float(values["vdd"]), "temp": float(values["temp"])}
    return result_name(kit, corner)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m axmis.replay KIT", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = signoff_result(argv[0])
        if argv[0] in MAP_KITS:
            found = map_ratios(map_post(result), (folder / "run.log").read_text())
        else:
            post = {"cases": store.read(model_path("build", result))["cases"],
                    "tables": store.read(table_path("build", result))}
            found = ratios(post, (folder / "run.log").read_text())
    except (OSError, ValueError, KeyError, TypeError, StudyError, store.StoreError,
            evaluation.MapError) as error:
        print(f"replay: {error}", file=sys.stderr)
        return 1
    for case, ratio in found.items():
        print(f"replay_{case} = {ratio:.6e}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
