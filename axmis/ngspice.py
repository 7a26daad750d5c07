"""ngspice runner"""

import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

VERSION = "ngspice-45"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
ERROR = re.compile(r"^\s*(error\b|fatal\b)|\berror:|simulation\(s\) aborted|\btimestep too small\b"
                   r"|no such (command|vector|function|parameter|variable)|not available or has zero length", re.I)


class RunError(Exception):
    pass


def check_version(program="ngspice"):
    path = shutil.which(program)
    if not path:
        raise RunError(f"{program} not found on PATH, {VERSION} is needed")
    result = subprocess.run([path, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    match = re.search(r"ngspice-\d+", result.stdout + result.stderr)
    found = match.group(0) if match else "an unknown version"
    if found != VERSION:
        raise RunError(f"{path} is {found}, {VERSION} is needed")
    return path


def deck_hash(deck):
    return hashlib.sha256(deck.encode()).hexdigest()[:16]


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def scan_log(text):
    """Lines that ngspice reports as errors."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def run_in(folder, deck, outputs, name="deck"):
    """Run a deck in its folder and return its log and output files as text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / ("run.log" if name == "deck" else f"{name}.log")).write_text(log)

    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}")
    errors = scan_log(log)
    if errors:
        raise RunError(errors[0])
    texts = {}
    for output in outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise RunError(f"missing output {output}")
        texts[output] = path.read_text()
    return log, texts


class Runner:
    """One run folder a worker under build/runs/STAGE, failed runs kept in build/failed."""

    def __init__(self, build, stage, jobs=None):
        self.build = Path(build)
        self.stage = stage
        self.jobs = jobs or workers()
        self.free = list(range(self.jobs))
        self.lock = threading.Lock()
        check_version()

    def _take(self):
        with self.lock:
            return self.free.pop()

    def _give(self, worker):
        with self.lock:
            self.free.append(worker)

    def _fail(self, folder, label, seed, reason):
        kept = self.build / "failed" / f"{self.stage}-{label}"
        if kept.exists():
            shutil.rmtree(kept)
        shutil.copytree(folder, kept)
        seed_text = f"seed {seed}, " if seed is not None else ""
        raise RunError(f"{self.stage} run {label} failed ({seed_text}deck and log in {kept}): {reason}")

    def run(self, deck, outputs, label, seed=None):
        """Run one deck and return its log and output files as text."""
        worker = self._take()
        try:
            folder = self.build / "runs" / self.stage / str(worker)
            if folder.exists():
                shutil.rmtree(folder)
            try:
                return run_in(folder, deck, outputs)
            except RunError as error:
                self._fail(folder, label, seed, str(error))
        finally:
            self._give(worker)

    def run_cached(self, deck, outputs, label, seed=None):
        """Run a deck unless a result of the same deck is on disk."""
        store = self.build / self.stage / "results"
        store.mkdir(parents=True, exist_ok=True)
        path = store / f"{label}-{deck_hash(deck)}.json"
        if path.is_file():
            return json.loads(path.read_text())
        log, texts = self.run(deck, outputs, label, seed)
        record = {"label": label, "seed": seed, "hash": deck_hash(deck), "log": log, "outputs": texts}
        temporary = path.with_suffix(".tmp")
        temporary.write_text(json.dumps(record))
        temporary.replace(path)
        return record

    def map(self, jobs):
        """Run (deck, outputs, label, seed) jobs on every worker and keep their order."""
        with ThreadPoolExecutor(self.jobs) as pool:
            futures = [pool.submit(self.run_cached, *job) for job in jobs]
            return [future.result() for future in futures]


def figures(log):
    """The "name = number" lines of a log, measures with their "at=" too."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s+at=\s*[-+0-9.eE]+)?\s*$", log, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found
