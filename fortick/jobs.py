# ------------------------------------------------------------------------------
# jobs.py   ngspice jobs, their result cache and the local pool
# ------------------------------------------------------------------------------

import functools
import hashlib
import json
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fortick.spice import SPICEINIT, Deck, DeckError, read_log, spice_number

NGSPICE = "ngspice"

# The runner and the log reader decide what a result holds, so their text is part of every
# job key: a change to either runs every job again.
RUNNER_FILES = ("jobs.py", "spice.py")


class JobError(RuntimeError):
    pass


@functools.cache
def runner_digest():
    digest = hashlib.sha256()
    for name in RUNNER_FILES:
        text = (Path(__file__).parent / name).read_bytes()
        digest.update(name.encode() + b"\0" + len(text).to_bytes(8, "little") + text)
    return digest.hexdigest()


@functools.cache
def ngspice_version(ngspice=NGSPICE):
    """The banner line that names the ngspice release, for example "ngspice-45"."""
    try:
        finished = subprocess.run([ngspice, "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, errors="replace", stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise JobError(f"ngspice not found ({error})") from error
    match = re.search(r"\bngspice-\S+", finished.stdout)
    if finished.returncode != 0 or not match:
        raise JobError(f"{ngspice} -v gave no version: {finished.stdout.strip()[:200]!r}")
    return match[0]


@dataclass
class Job:
    name: str
    deck: Deck
    netlist: Path
    model_section: str
    folder: Path
    attempt: int = 0

    @property
    def key(self):
        digest = hashlib.sha256()
        parts = (self.deck.text.encode(), Path(self.netlist).read_bytes(), self.model_section.encode(),
                 ngspice_version().encode(), runner_digest().encode())
        for part in parts:
            digest.update(len(part).to_bytes(8, "little"))
            digest.update(part)
        return digest.hexdigest()

    @property
    def run_folder(self):
        return self.folder / f"{self.name}-{self.key[:12]}"


def run_folder_depth_path(folder, target):
    """Path of target as seen from any run folder under folder."""
    return os.path.relpath(Path(target).resolve(), (Path(folder) / "job").resolve())


# ------------------------------------------------------------------------------
# One job
# ------------------------------------------------------------------------------

# ngspice 45 can abort with "timestep too small" exactly at the stop time of a run whose
# measures all lie earlier. Such a run is repeated with the stop moved 1.37% later, at
# most twice; the measures and their times stay as written.
STOP_EXTENSIONS       = 2
STOP_EXTENSION_FACTOR = 1.0137
TRAN_LINE             = re.compile(r"^\.tran\s+(\S+)\s+(\S+)(.*)$", re.MULTILINE)
FINAL_STEP            = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


@dataclass
class Finished:
    returncode: int
    stdout: str
    cpu_seconds: float


def run_ngspice(ngspice, folder, deck_path):
    """One ngspice run, with the CPU time that its own process used."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    log_path = folder / "run.log"
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen([ngspice, "-b", deck_path.name], cwd=folder, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise JobError(f"{deck_path}: ngspice not found ({error})") from error

    # wait4 reaps this one child and returns its own resource usage, which RUSAGE_CHILDREN
    # cannot give while other threads run ngspice at the same time
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    return Finished(process.returncode, text, usage.ru_utime + usage.ru_stime)


def final_step_failure(text, log):
    """Stop time of the run when ngspice gave up exactly there, else None."""
    failure = FINAL_STEP.search(log)
    tran = TRAN_LINE.search(text)
    if not failure or not tran:
        return None
    stop = float(tran[2])
    if abs(float(failure[1]) - stop) > 1e-6 * stop:
        return None
    return stop


def extended_stop(text, stop):
    return TRAN_LINE.sub(lambda match: f".tran {match[1]} {spice_number(stop)}{match[3]}", text, count=1)


def cached(job):
    result = job.run_folder / "result.json"
    if not result.is_file():
        return None
    try:
        data = json.loads(result.read_text())
    except json.JSONDecodeError:
        return None
    if data.get("key") != job.key:
        return None
    return data


def run_job(job, ngspice=NGSPICE):
    hit = cached(job)
    if hit is not None:
        return hit

    folder = job.run_folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / "deck.sp"
    deck_path.write_text(job.deck.text)

    start = time.monotonic()
    cpu_seconds = 0.0
    text = job.deck.text
    for extension in range(STOP_EXTENSIONS + 1):
        finished = run_ngspice(ngspice, folder, deck_path)
        cpu_seconds += finished.cpu_seconds
        stop = final_step_failure(text, finished.stdout)
        if stop is None or extension == STOP_EXTENSIONS:
            break
        text = extended_stop(text, stop * STOP_EXTENSION_FACTOR)
        deck_path.write_text(text)
    wall_seconds = time.monotonic() - start

    if finished.returncode != 0:
        raise JobError(f"{deck_path}: ngspice exited with code {finished.returncode}")
    try:
        values = read_log(finished.stdout, job.deck, str(deck_path))
    except DeckError as error:
        raise JobError(str(error)) from error

    data = {"key": job.key, "name": job.name, "values": values, "cpu_s": round(cpu_seconds, 3),
            "wall_s": round(wall_seconds, 3), "stop_extensions": extension, "window_doublings": job.attempt}
    temporary = folder / "result.json.part"
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True))
    temporary.replace(folder / "result.json")
    return data


# ------------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------------

PROGRESS_EVERY = 10


def usable_cores():
    """Cores that this process may run on, which taskset and CI containers narrow below the
    machine's count."""
    return max(1, len(os.sched_getaffinity(0)))


class Pool:
    """Runs jobs on at most `workers` ngspice processes, shared by every caller thread."""

    def __init__(self, workers=None, progress=True, stream=sys.stderr):
        self.workers = workers or usable_cores()
        self.progress = progress
        self.stream = stream
        self.ran = 0
        self.reused = 0
        self.submitted = 0
        self.done = 0
        self.job_cpu_s = 0.0
        self.lock = threading.Lock()
        self.slots = threading.Semaphore(self.workers)

    def one(self, job):
        hit = cached(job)
        if hit is not None:
            return hit, True
        with self.slots:
            return run_job(job), False

    def run(self, jobs, tally=None, item=None):
        """Values of each job by name; tally counts jobs and CPU, in total and under item."""
        jobs = list(jobs)
        names = [job.name for job in jobs]
        if len(set(names)) != len(names):
            raise JobError("two jobs of one batch share a name")
        with self.lock:
            self.submitted += len(jobs)

        results, errors = {}, []
        with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as executor:
            futures = [(job, executor.submit(self.one, job)) for job in jobs]
            for job, future in futures:
                try:
                    data, reused = future.result()
                except JobError as error:
                    errors.append(str(error))
                    self.count(None, False)
                    continue
                results[job.name] = data["values"]
                self.count(data, reused)
                if tally is not None:
                    with self.lock:
                        add_to_tally(tally, data, reused, item)

        if errors:
            raise JobError(f"{len(errors)} of {len(jobs)} jobs failed:\n  " + "\n  ".join(errors))
        return results

    def count(self, data, reused):
        with self.lock:
            self.done += 1
            if data is not None and reused:
                self.reused += 1
            elif data is not None:
                self.ran += 1
                self.job_cpu_s += data["cpu_s"]
            if not self.progress:
                return
            line = f"  jobs done {self.done} of {self.submitted} submitted"
            if self.stream.isatty():
                self.stream.write("\r" + line)
            elif self.done % PROGRESS_EVERY == 0 or self.done == self.submitted:
                self.stream.write(line + "\n")
            self.stream.flush()


def new_tally():
    return {"ran": 0, "reused": 0, "cpu_s": 0.0, "items": {}}


def add_to_tally(tally, data, reused, item=None):
    counts = [tally]
    if item is not None:
        counts.append(tally["items"].setdefault(item, {"ran": 0, "reused": 0, "cpu_s": 0.0}))
    for count in counts:
        count["reused" if reused else "ran"] += 1
        count["cpu_s"] += 0.0 if reused else data["cpu_s"]


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
