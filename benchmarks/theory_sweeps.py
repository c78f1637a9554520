# Theory sweep timing

import argparse
import resource
import statistics
import time
import tracemalloc

from gorharmonic import theory


def tables(points):
    result = theory.sweep_tables(points)
    theory.cross_check(result.k2_axis, result.k3_axis)
    return result


def main():
    parser = argparse.ArgumentParser(description="Time the full theory sweep tables.")
    parser.add_argument("--points", type=int, default=21)
    parser.add_argument("--runs", type=int, default=7)
    options = parser.parse_args()

    # Warm the integral cache and the imports once, as the command does
    theory.window_coefficients.cache_clear()
    tables(options.points)

    seconds = []
    for run in range(options.runs):
        theory.window_coefficients.cache_clear()
        start = time.perf_counter()
        tables(options.points)
        seconds.append(time.perf_counter() - start)
        print(f"run {run + 1}: {seconds[-1]:.3f} s")

    theory.window_coefficients.cache_clear()
    tracemalloc.start()
    tables(options.points)
    peak = tracemalloc.get_traced_memory()[1]
    tracemalloc.stop()

    print(f"sweep tables at {options.points} points: min {min(seconds):.3f} s, "
          f"median {statistics.median(seconds):.3f} s, max {max(seconds):.3f} s over {options.runs} runs "
          f"(goal under 1 s)")
    print(f"peak traced memory of one run {peak / 2**20:.1f} MiB, "
          f"process maximum resident {resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f} MiB")


if __name__ == "__main__":
    main()
