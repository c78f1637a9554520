# Sizing command timing

import argparse
import re
import resource
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CANDIDATE = re.compile(r"^size: (\S+) V, (\S+) ohm: ")


def one_run(jobs, folder):
    """Run the default sizing once; return the wall time, the time of each candidate and the peak memory."""
    command = [sys.executable, "-m", "gorharmonic.cli", "size", "--out", str(folder / "record.json"),
               "--jobs", str(jobs)]
    start = time.perf_counter()
    marks = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True) as run:
        for line in run.stderr:
            if CANDIDATE.match(line):
                marks.append(time.perf_counter())
        status = run.wait()
    wall = time.perf_counter() - start
    if status != 0:
        raise SystemExit(f"gorharmonic size exited with {status} at --jobs {jobs}")
    if not marks:
        raise SystemExit("gorharmonic size printed no candidate lines")

    # Time each candidate from the line before it, the first from the start of the run
    each = [later - earlier for earlier, later in zip([start] + marks, marks)]
    return wall, each


def main():
    parser = argparse.ArgumentParser(description="Time the default gorharmonic size end to end and per candidate.")
    parser.add_argument("--jobs", type=int, nargs="+", default=[1, 4])
    parser.add_argument("--runs", type=int, default=3)
    options = parser.parse_args()

    for jobs in options.jobs:
        walls, means, slowest, count = [], [], [], 0
        for run in range(options.runs):
            with tempfile.TemporaryDirectory() as folder:
                wall, each = one_run(jobs, Path(folder))
            walls.append(wall)
            means.append(wall / len(each))
            slowest.append(max(each))
            count = len(each)
            print(f"--jobs {jobs} run {run + 1}: {wall:.1f} s for {count} candidates, "
                  f"{wall / count:.2f} s each, slowest {max(each):.2f} s")
        print(f"--jobs {jobs}: median {statistics.median(walls):.1f} s end to end over {options.runs} runs, "
              f"{statistics.median(means):.2f} s per candidate (goal under 2 s on one core), "
              f"slowest candidate {max(slowest):.2f} s")

    # The children's peak is the largest single gorharmonic size process or ngspice run
    peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    print(f"largest resident set of any run {peak:.0f} MiB")


if __name__ == "__main__":
    main()
