"""Test input of the replay post script"""

import argparse
import io
import json
import os
import subprocess
import sys
import tarfile
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from axmis import cellmc, replaytime, store, study as studies
from axmis.evaluation import map_path, model_path, table_path
from axmis.replay import DELVTO_LINE, DRAW_LINE, MAP_KITS

# Three samples of each kit's cell Monte Carlo that the surrogate never trained on
KITS = {"sky130": {"study": "axmis.toml", "seeds": (200151, 200175, 200200)},
        "ihp-sg13g2": {"study": "axmis_sg13g2.toml", "seeds": (400101, 400125, 400150)}}
CASES = ROOT / "tests" / "cases"


def case_path(kit):
    return CASES / f"replay_{kit}.json"


def expected_path():
    return CASES / "replay_expected.json"


def sample_log(build, result, seed):
    """The strike log of one cell Monte Carlo sample as the Runner stored it."""
    return store.read(replaytime.sample_path(build, result, seed))["log"]


def trimmed(log, kit):
    """The lines of a strike log that the replay reads, in their order."""
    pattern = DRAW_LINE if kit in MAP_KITS else DELVTO_LINE
    return "".join(line + "\n" for line in log.splitlines() if pattern.match(line))


def write_build(folder, entry):
    """A build folder of one kit's case file, holding what the replay reads."""
    result = entry["result"]
    store.write(model_path(folder, result), entry["model"])
    if "maps" in entry:
        store.write(map_path(folder, result), entry["maps"])
    else:
        store.write(table_path(folder, result), entry["tables"])


def signoff_environment(entry, run_folder, source):
    corner = entry["corner"]
    return dict(os.environ, SIGNOFF_DIR=str(run_folder), SIGNOFF_PROCESS=corner["process"],
                SIGNOFF_VDD=f"{corner['vdd']:g}", SIGNOFF_TEMP=f"{corner['temp']:g}", PYTHONPATH=str(source))


def printed_ratios(entry, source, folder):
    """What python -m axmis.replay of the package in source prints on each sample of a case file."""
    write_build(folder / "build", entry)
    printed = {}
    for seed, log in entry["logs"].items():
        run_folder = folder / f"run-{seed}"
        run_folder.mkdir()
        (run_folder / "run.log").write_text(log)
        done = subprocess.run([sys.executable, "-m", "axmis.replay", entry["kit"]], cwd=folder, capture_output=True,
                              text=True, env=signoff_environment(entry, run_folder, source))
        if done.returncode != 0 or not done.stdout:
            raise SystemExit(f"replay of {entry['kit']} seed {seed} ended with {done.returncode}: {done.stderr}")
        printed[seed] = done.stdout
        print(f"{entry['kit']} seed {seed}: {done.stdout.strip().replace(chr(10), ', ')}", flush=True)
    return printed


def baseline_source(commit, folder):
    """The package as it stands at a commit, unpacked from git into folder."""
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", commit, "axmis"], capture_output=True, check=True)
    with tarfile.open(fileobj=io.BytesIO(archive.stdout)) as packed:
        packed.extractall(folder, filter="data")
    return subprocess.run(["git", "-C", str(ROOT), "rev-parse", commit], capture_output=True, text=True,
                          check=True).stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the replay test input from a build of both studies")
    parser.add_argument("--build", default="build", help="build folder of both studies (default build)")
    parser.add_argument("--baseline", default="24fd2f6",
                        help="commit whose replay post script prints the expected ratios (default 24fd2f6)")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)

    # Take each kit's written model, its tables or maps and the trimmed logs of its samples
    entries = {}
    for kit, chosen in KITS.items():
        study = studies.load(ROOT / chosen["study"]).at("tt")
        result = study.result
        model = store.read(model_path(build, result))
        made = model["run"]
        cell_run = model["run"]["cell_run"]
        inputs = (f"the draw maps ({map_path('build', result)})" if kit in MAP_KITS
                  else f"the delvto tables ({table_path('build', result)})")
        entry = {"source": f"written by tests/cases/make_replay_cases.py from the surrogate model of "
                           f"'{made['command']}' at commit {made['commit']} ({model_path('build', result)}), "
                           f"{inputs} and the strike logs of cell Monte Carlo seeds "
                           f"{', '.join(map(str, chosen['seeds']))} of '{cell_run['command']}' at commit "
                           f"{cell_run['commit']}, each log cut to the lines that the replay reads; test input only",
                 "kit": kit, "result": result,
                 "corner": {key: study.corner[key] for key in ("process", "vdd", "temp")},
                 "model": model}
        if kit in MAP_KITS:
            maps = store.read(map_path(build, result))
            entry["maps"] = {"result": maps["result"], "run": maps["run"], "maps": maps["maps"]}
        else:
            entry["tables"] = store.read(table_path(build, result))

        # Check each trimmed log against the Qcrit that the cell stage read from the same run
        samples = {sample["seed"]: sample for sample in cellmc.load(build, result)["montecarlo"]}
        entry["logs"] = {}
        for seed in chosen["seeds"]:
            text = trimmed(sample_log(build, result, seed), kit)
            for case in samples[seed]["qcrit_fc"]:
                if f"qcrit_{case}_fc = " not in text:
                    raise SystemExit(f"{result} seed {seed}: the log gives no qcrit_{case}_fc")
            entry["logs"][str(seed)] = text
        entries[kit] = entry

    # Record the ratios that the baseline's post script prints on them
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder) / "source"
        commit = baseline_source(arguments.baseline, source)
        expected = {"source": f"printed by 'python -m axmis.replay KIT' at commit {commit} on the case files "
                              f"{', '.join(case_path(kit).name for kit in KITS)}, written by "
                              "tests/cases/make_replay_cases.py; test input only",
                    "commit": commit, "printed": {}}
        for kit, entry in entries.items():
            work = Path(folder) / kit
            work.mkdir()
            expected["printed"][kit] = printed_ratios(entry, source, work)

    for kit, entry in entries.items():
        case_path(kit).write_text(json.dumps(entry, indent=1) + "\n")
        print(f"wrote {case_path(kit)}", flush=True)
    expected_path().write_text(json.dumps(expected, indent=1) + "\n")
    print(f"wrote {expected_path()}", flush=True)


if __name__ == "__main__":
    main()
