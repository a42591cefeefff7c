"""ngspice batch runner"""

import concurrent.futures
import dataclasses
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

MEASURE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s|$)", re.I)
FAILED = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*\bfailed", re.I)
ERRORS = re.compile(r"^(?:\s*error\b(?!: measure)|.*\berror on line\b|.*timestep too small|.*simulation\(s\) aborted|.*simulation interrupted"
                    r"|.*singular matrix|.*could not find a valid modelname|.*unknown subckt|.*unknown model).*", re.I | re.M)


class RunError(Exception):
    pass


@dataclasses.dataclass
class Result:
    folder: Path
    values: dict
    seconds: float
    peak_mb: float
    cpu_seconds: float = None

    def summary(self):
        summary = {"folder": str(self.folder), "seconds": round(self.seconds, 1), "peak_mb": round(self.peak_mb)}
        if self.cpu_seconds is not None:
            summary["cpu_seconds"] = round(self.cpu_seconds, 1)
        return summary


def write_run(folder, deck):
    """A fresh run folder holding only the deck."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    return folder


def parse(text, expected, folder, tolerated=()):
    """{name: value} of the expected measures; anything missing, failed or reported as an error fails the run.

    A failed measure named in tolerated is left out of the values instead, for a study that reports it.
    """
    failed = [match[1].lower() for match in map(FAILED.match, text.splitlines()) if match]
    tolerated = {name.lower() for name in tolerated}
    if stray := [name for name in failed if name not in tolerated]:
        raise RunError(f"{folder}: {len(stray)} measures failed, first {stray[0]}")
    if error := ERRORS.search(text):
        raise RunError(f"{folder}: ngspice reported '{error[0].strip()}'")
    values = {}
    for line in text.splitlines():
        if found := MEASURE.match(line):
            values[found[1].lower()] = float(found[2])
    failed = set(failed)
    if missing := [name for name in expected if name not in values and name not in failed]:
        raise RunError(f"{folder}: {len(missing)} measures missing, first {missing[0]}")
    return {name: values[name] for name in expected if name in values}


def run(folder, expected, tolerated=()):
    """Run deck.sp in its folder with one thread; return the measured values."""
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        # Run the deck's own control block, which ends in quit; batch mode would run the analysis twice
        process = subprocess.Popen(["ngspice", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = time.monotonic() - start
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {process.returncode}")
    values = parse(text, [name.lower() for name in expected], folder, tolerated)
    return Result(folder, values, seconds, usage.ru_maxrss / 1024, usage.ru_utime + usage.ru_stime)


def workers(peak_mb, cores=None):
    """The smaller of the core count and the free memory over one run's peak."""
    if not cores:
        # The cores this process may run on, which taskset and CI containers can hold below the machine's count
        cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1
    available = 0
    try:
        for line in Path("/proc/meminfo").read_text().splitlines():
            if line.startswith("MemAvailable:"):
                available = int(line.split()[1]) / 1024
    except (OSError, ValueError, IndexError) as error:
        raise RunError(f"free memory could not be read from /proc/meminfo: {error}") from None
    if available <= 0:
        raise RunError("free memory could not be read from /proc/meminfo")
    return max(1, min(cores, int(available // max(peak_mb, 1))))


def interleave(items, count):
    """items dealt in turn over count decks, so that every deck carries a share of each kind; empty decks dropped."""
    return [items[start::count] for start in range(count) if items[start::count]]


def run_all(jobs, peak_mb, cores=None, tolerated=()):
    """jobs: [(folder, expected measures)]. Results in the same order; the first failure stops the step."""
    count = workers(peak_mb, cores)
    print(f"ngspice: {len(jobs)} runs on {count} workers", flush=True)
    with concurrent.futures.ThreadPoolExecutor(count) as pool:
        futures = [pool.submit(run, folder, expected, tolerated) for folder, expected in jobs]
        results = []
        for future in futures:
            result = future.result()
            print(f"ngspice: {result.folder.name} took {result.seconds:.1f} s, {result.peak_mb:.0f} MB", flush=True)
            results.append(result)
    return results
