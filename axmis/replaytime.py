"""Replay post script time"""

import os
import re
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from axmis import store
from axmis.evaluation import model_path
from axmis.ngspice import RunError

# Median wall time of one post script run that the cut of the strike samples allows
BUDGET_SECONDS = 0.15
PACKAGE_ROOT = Path(__file__).resolve().parent.parent
RATIO_LINE = re.compile(r"^replay_(\w+) = (\S+)$", re.M)


def sample_path(build, result, seed):
    """The stored strike run of one cell Monte Carlo sample, as the cell stage's Runner keeps it."""
    folder = Path(build) / "cellmc" / "results"
    found = sorted(folder.glob(f"{result}-sample-{seed}-*.json.gz"))
    if not found:
        raise store.StoreError(f"{folder}: no stored strike run of {result} seed {seed}, run 'axmis cells' first")
    if len(found) > 1:
        raise store.StoreError(f"{folder}: {len(found)} stored strike runs of {result} seed {seed} from different "
                               f"decks ({', '.join(path.name for path in found)}), so the sample is not one run")
    return found[0]


def signoff_environment(study, run_folder):
    """The variables that signoff sets for a post script at the study's corner."""
    corner = study.corner
    return dict(os.environ, SIGNOFF_DIR=str(run_folder), SIGNOFF_CORNER=corner["name"],
                SIGNOFF_PROCESS=corner["process"], SIGNOFF_VDD=f"{corner['vdd']:g}",
                SIGNOFF_TEMP=f"{corner['temp']:g}")


def within_budget(median, budget=BUDGET_SECONDS):
    return median <= budget


def checked_output(done, cases, label):
    """The printed ratios of one run, which must name every case of the written model."""
    if done.returncode != 0:
        raise RunError(f"{label}: the post script ended with {done.returncode}: {done.stderr.strip()}")
    printed = dict(RATIO_LINE.findall(done.stdout))
    if list(printed) != cases or len(done.stdout.splitlines()) != len(cases):
        raise RunError(f"{label}: the post script printed {done.stdout!r}, one replay line a case of "
                       f"{', '.join(cases)} is needed")
    return done.stdout


def measure(study, build="build", runs=20, seed=None):
    """Wall time of the replay post script on one stored sample, a fresh process each run."""
    if seed is None:
        seed = study.data["cells"]["seed_base"] + study.data["cells"]["training"]
    cases = list(store.read(model_path(build, study.result))["cases"])
    log = store.read(sample_path(build, study.result, seed))["log"]
    command = [sys.executable, "-m", "axmis.replay", study.kit]
    print(f"replay-time: {runs} runs of '{' '.join(command[1:])}' on {study.result} seed {seed}, "
          f"{len(cases)} cases", flush=True)

    # Lay out the project's build and signoff's run folder as signoff has them
    with tempfile.TemporaryDirectory(prefix="replaytime-") as folder:
        folder = Path(folder)
        (folder / "build").symlink_to(Path(build).resolve(), target_is_directory=True)
        run_folder = folder / "run"
        run_folder.mkdir()
        (run_folder / "run.log").write_text(log)
        environment = signoff_environment(study, run_folder)
        environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(PACKAGE_ROOT),
                                                                  os.environ.get("PYTHONPATH")]))

        # Time each run from its start to its exit
        load = [os.getloadavg()[0]]
        seconds, first = [], None
        for run in range(1, runs + 1):
            started = time.perf_counter()
            done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
            seconds.append(time.perf_counter() - started)
            output = checked_output(done, cases, f"run {run}")
            if first is not None and output != first:
                raise RunError(f"run {run}: the post script printed {output!r}, run 1 printed {first!r}")
            first = output
            print(f"replay-time: run {run} of {runs} {seconds[-1]:.3f} s", flush=True)
        load.append(os.getloadavg()[0])

    median = statistics.median(seconds)
    verdict = "within" if within_budget(median) else "past"
    print(f"replay-time: median {median:.3f} s of {runs} runs (least {min(seconds):.3f} s, most "
          f"{max(seconds):.3f} s), {verdict} the {BUDGET_SECONDS:g} s budget; load average {load[0]:.2f} at the "
          f"start and {load[1]:.2f} at the end", flush=True)
    print(first, end="", flush=True)
    return {"seed": seed, "seconds": seconds, "median": median, "load": load, "printed": first}
