"""Replay post script of the strike bench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from axmis import regression, store
from axmis.cellmc import feature_row, table_path
from axmis.study import StudyError, result_name
from axmis.surrogate import model_path


def features(post, case, delvto):
    """The surrogate's features of a case from the delvto of each of its transistors."""
    try:
        return np.array([feature_row(post["tables"], post["cases"][case]["transistors"], delvto)])
    except ValueError as error:
        raise ValueError(f"{case}: {error}") from None


def read_log(text):
    """The delvto of every transistor by case and the Qcrit of every case from a strike log."""
    delvto, qcrit = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.match(r"^\s*(delvto_\w+|qcrit_\w+_fc)\s*=\s*(\S+)\s*$", line)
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
            delvto[name] = value
    return delvto, qcrit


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
        predicted = regression.evaluate(entry["coefficients"], features(post, case, values))[0]
        found[case] = float(regression.replay_ratio(predicted, qcrit[case]))
    return found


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
        post = {"cases": store.read(model_path("build", result))["cases"],
                "tables": store.read(table_path("build", result))}
        found = ratios(post, (folder / "run.log").read_text())
    except (OSError, ValueError, KeyError, StudyError, store.StoreError) as error:
        print(f"replay: {error}", file=sys.stderr)
        return 1
    for case, ratio in found.items():
        print(f"replay_{case} = {ratio:.6e}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
