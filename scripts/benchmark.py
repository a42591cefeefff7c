"""Characterisation benchmark"""

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")

# The clock slew whose read deck CI samples
SAMPLE_SLEW = "0.04"

# The constraint grid of each corner's committed search, as CI reuses it
SAMPLE_GRIDS = {"tt_025C_1v80": "kit", "ss_100C_1v60": "kit", "ff_n40C_1v95": "full"}


def drat(*arguments, build):
    return [sys.executable, "-m", "drat.cli", *arguments, "--macro", MACRO, "--build", str(build)]


def run(command, log):
    """Run one command with its output in log; a failure ends the benchmark."""
    print(f"benchmark: {' '.join(command[2:])}", flush=True)
    with open(log, "a") as out:
        if subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode:
            raise SystemExit(f"benchmark: {' '.join(command[2:])} failed, see {log}")


def peak(runs):
    return max((entry["peak_mb"] for entry in runs), default=0)


def stage_rows(build, corner):
    """[(stage, seconds, peak MB of one run)] from the reports that a characterisation wrote."""
    folder = Path(build) / corner
    report = json.loads((folder / "characterize.json").read_text())
    capacitance = json.loads((folder / "capacitance" / "capacitance.json").read_text())
    search = json.loads((folder / "constraints.json").read_text())
    seconds = report["stage_seconds"]
    peaks = {"cut": 0, "read arcs": peak(report["runs"]), "capacitance": peak(capacitance["runs"]),
             "setup and hold": 0 if report["constraints"]["reused"] else peak(search["runs"]), "library": 0}
    return [(stage, seconds[stage], peaks[stage]) for stage in seconds]


def print_rows(rows, title):
    print(f"benchmark: {title}")
    print(f"{'stage':<32} {'s':>8} {'peak MB':>8}")
    for stage, seconds, megabytes in rows:
        print(f"{stage:<32} {seconds:>8.0f} {megabytes:>8.0f}")


def corner_run(corner, build, log):
    """make characterize of one corner on the full constraint grid."""
    start = time.monotonic()
    run(drat("characterize", "--corner", corner, "--constraint-grid", "full", build=build), log)
    rows = stage_rows(build, corner)
    rows.append(("whole command", time.monotonic() - start, resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
                 / 1024))
    print_rows(rows, f"make characterize at {corner} on {len(os.sched_getaffinity(0))} cores")
    return rows


def sample_run(build, log):
    """CI's characterisation: committed references placed, the sample of the read tables and the rest
    characterised, and the cut's replay deck of each corner run beside the next corner."""
    start, rows, replays = time.monotonic(), [], []
    for corner in CORNERS:
        run(drat("reference", "--place", "--corner", corner, build=build), log)
    for corner in CORNERS:
        run(drat("characterize", "--corner", corner, "--constraint-grid", SAMPLE_GRIDS[corner], "--reuse-constraints",
                 "--reuse-read", "--sample-slews", SAMPLE_SLEW, build=build), log)
        rows += [(f"{corner} {stage}", seconds, megabytes) for stage, seconds, megabytes in stage_rows(build, corner)]
        out = open(Path(log).with_suffix(f".{corner}.log"), "w")
        replays.append((corner, time.monotonic(), subprocess.Popen(
            drat("replay", "--netlist", "cut", "--corner", corner, build=build), stdout=out, stderr=subprocess.STDOUT)))
    for corner, began, process in replays:
        if process.wait():
            raise SystemExit(f"benchmark: the cut's replay deck at {corner} failed")
        replay = json.loads((Path(build) / corner / "replay" / "cut.json").read_text())
        rows.append((f"{corner} cut replay deck", replay["runs"][0]["seconds"], peak(replay["runs"])))
    rows.append(("whole sample", time.monotonic() - start, resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
                 / 1024))
    print_rows(rows, f"CI sample on {len(os.sched_getaffinity(0))} cores")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time a characterisation stage by stage.")
    parser.add_argument("kind", choices=("corner", "sample"))
    parser.add_argument("--corner", default=CORNERS[0], choices=CORNERS)
    parser.add_argument("--cores", type=int, required=True, help="cores to run on, the first ones this process may use")
    parser.add_argument("--build", required=True, help="a build folder of its own")
    arguments = parser.parse_args(argv)

    # Hold this process and every run it starts to the first cores it may use
    allowed = sorted(os.sched_getaffinity(0))
    if arguments.cores > len(allowed):
        raise SystemExit(f"benchmark: {arguments.cores} cores asked for, {len(allowed)} available")
    os.sched_setaffinity(0, allowed[:arguments.cores])
    build = Path(arguments.build)
    build.mkdir(parents=True, exist_ok=True)
    log = build / f"benchmark-{arguments.kind}.log"
    rows = corner_run(arguments.corner, build, log) if arguments.kind == "corner" else sample_run(build, log)
    (build / f"benchmark-{arguments.kind}.json").write_text(json.dumps(
        {"kind": arguments.kind, "corner": arguments.corner, "cores": arguments.cores,
         "rows": [{"stage": stage, "seconds": seconds, "peak_mb": megabytes} for stage, seconds, megabytes in rows]},
        indent=1))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
