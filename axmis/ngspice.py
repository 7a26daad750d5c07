"""ngspice runner"""

import hashlib
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from axmis import kit, store

VERSION = "ngspice-45"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
ERROR = re.compile(r"^\s*(error\b|fatal\b)|\berror:|simulation\(s\) aborted|\btimestep too small\b"
                   r"|no such (command|vector|function|parameter|variable)|not available or has zero length"
                   r"|cannot convert .*seed", re.I)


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


INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\"\s]+)\"?", re.I | re.M)
_by_stamp = {}
_stamp_lock = threading.Lock()


def per_file(kind, path, compute):
    """compute(path), kept for each kind while the file's size and time are unchanged."""
    status = path.stat()
    stamp = (kind, str(path), status.st_mtime_ns, status.st_size)
    with _stamp_lock:
        if stamp in _by_stamp:
            return _by_stamp[stamp]
    value = compute(path)
    with _stamp_lock:
        _by_stamp[stamp] = value
    return value


def file_hash(path):
    """Hash of a file's contents."""
    return per_file("hash", path, lambda path: hashlib.sha256(path.read_bytes()).hexdigest())


def file_includes(path):
    """The include names of a file."""
    return per_file("includes", path, lambda path: INCLUDE.findall(path.read_text(errors="replace")))


def included_files(deck, folder="."):
    """Every file that a deck includes, followed through the included files in turn."""
    found = []
    pending = [(INCLUDE.findall(deck), Path(folder))]
    seen = set()
    while pending:
        names, base = pending.pop(0)
        for name in names:
            path = Path(name) if Path(name).is_absolute() else base / name
            path = Path(os.path.normpath(path))
            if path in seen:
                continue
            if not path.is_file():
                raise RunError(f"the deck includes {path}, which does not exist")
            seen.add(path)
            found.append(path)
            pending.append((file_includes(path), path.parent))
    return found


def deck_hash(deck, folder="."):
    """Key of a deck: its text and the contents of every file that it includes.

    Include lines enter by file name alone, so that a checkout or kit in another folder keeps its keys.
    """
    text = INCLUDE.sub(lambda match: match.group(0).replace(match.group(1), Path(match.group(1)).name), deck)
    digest = hashlib.sha256(text.encode())
    for path in included_files(deck, folder):
        digest.update(f"\n{path.name} {file_hash(path)}".encode())
    return digest.hexdigest()[:16]


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def scan_log(text):
    """Lines that ngspice reports as errors."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def first_error(log, names=None):
    """The first error of a log with the lines that explain it, instances named by device."""
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if not ERROR.search(line):
            continue
        quoted = [line.strip()]
        if line.rstrip().endswith(":"):
            quoted += [text.strip() for text in lines[number + 1:number + 3] if text.strip()]
        message = " ".join(text if len(text) <= 120 else text[:117] + "..." for text in quoted)
        for instance in re.findall(r"(?<![\w])(x[a-z]*\d+)(?![\w])", message, re.I):
            if names and instance.lower() in names:
                return f"{message} ({names[instance.lower()]})"
        return message
    return None


def run_in(folder, deck, outputs, name="deck", names=None):
    """Run a deck in its folder and return its log and output files as text.

    names maps instance names (x1) to what the error message names them by (device nfet_w0.42_l0.15).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + kit.spiceinit_lines(deck))
    (folder / f"{name}.sp").write_text(deck)

    # clear outputs of an earlier run, which would otherwise pass for this run's
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    # One line-buffered stream, so the first error in the log is the first that ngspice met. Without
    # stdbuf the deck's own echo lines trail the unbuffered error lines of later commands.
    result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout
    (folder / ("run.log" if name == "deck" else f"{name}.log")).write_text(log)

    error = first_error(log, names)
    if error:
        raise RunError(error)
    if result.returncode != 0:
        last = [line.strip() for line in log.splitlines() if line.strip()][-1:] or ["an empty log"]
        raise RunError(f"ngspice exited with {result.returncode}, the log ends with: {last[0][:120]}")
    texts = {}
    for output in outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise RunError(f"missing output {output}")
        texts[output] = path.read_text()
    return log, texts


class Runner:
    """One run folder a worker under build/runs/STAGE, failed runs kept in build/failed."""

    def __init__(self, build, stage, jobs=None, compress=False):
        self.build = Path(build)
        self.stage = stage
        self.suffix = ".gz" if compress else ""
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

    def _failed(self, label):
        return self.build / "failed" / f"{self.stage}-{label}"

    def _fail(self, folder, label, seed, reason):
        kept = self._failed(label)
        if kept.exists():
            shutil.rmtree(kept)
        shutil.copytree(folder, kept)
        (kept / "seed").write_text(f"{seed if seed is not None else 'nominal'}\n")
        (kept / "reason").write_text(reason + "\n")
        seed_text = f"seed {seed}" if seed is not None else "nominal"
        raise RunError(f"{self.stage} run {label} failed ({seed_text}, deck and log in {kept}): {reason}")

    def run(self, deck, outputs, label, seed=None, names=None):
        """Run one deck and return its log and output files as text."""
        worker = self._take()
        try:
            folder = self.build / "runs" / self.stage / str(worker)
            if folder.exists():
                shutil.rmtree(folder)
            try:
                result = run_in(folder, deck, outputs, names=names)
            except RunError as error:
                self._fail(folder, label, seed, str(error))
        finally:
            self._give(worker)

        # a good run clears what an earlier failure of the same deck left
        kept = self._failed(label)
        if kept.exists():
            shutil.rmtree(kept)
        return result

    def stored(self, path, key):
        """A stored record of the deck with this key, or None where there is none or it is damaged."""
        if not path.exists():
            return None
        try:
            record = store.read(path)
            if not isinstance(record, dict) or record.get("key") != key or not isinstance(record.get("outputs"), dict):
                raise store.StoreError(f"{path}: not the record of this deck")
        except store.StoreError as error:
            print(f"{self.stage}: stored result damaged ({error}), running the deck again", flush=True)
            store.remove(path)
            return None
        print(f"{self.stage}: reused {path}", flush=True)
        return record

    def result_path(self, deck, label):
        """Where the record of a deck is stored, compressed where the stage keeps many."""
        return self.build / self.stage / "results" / f"{label}-{deck_hash(deck)}.json{self.suffix}"

    def run_cached(self, deck, outputs, label, seed=None, names=None):
        """Run a deck unless a good result of the same deck and included files is on disk."""
        key = deck_hash(deck)
        path = self.result_path(deck, label)
        record = self.stored(path, key)
        if record is not None:
            return record
        started = time.perf_counter()
        log, texts = self.run(deck, outputs, label, seed, names)
        record = {"label": label, "seed": seed, "key": key, "deck": deck, "log": log, "outputs": texts,
                  "seconds": time.perf_counter() - started}
        store.write(path, record)
        return record

    def map(self, jobs, progress=None):
        """Run (deck, outputs, label, seed, names) jobs on every worker and keep their order.

        progress(done, total, label) is called as each job ends. The first failure cancels the jobs
        that have not started, and the finished ones stay stored.
        """
        pool = ThreadPoolExecutor(self.jobs)
        futures = {pool.submit(self.run_cached, *job): job[2] for job in jobs}
        try:
            for done, future in enumerate(as_completed(futures), start=1):
                future.result()
                if progress:
                    progress(done, len(futures), futures[future])
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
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
