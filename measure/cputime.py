# ------------------------------------------------------------------------------
# cputime.py               time and ngspice counts of each bench
# ------------------------------------------------------------------------------
# Each deck ends its control block with "rusage totalcputime", "rusage
# tranpoints" and "rusage traniter". ngspice 45 prints the first as "Total
# elapsed time (seconds) = ...", the wall time since ngspice started, which
# grows when runs share cores. The time points and Newton iterations of the
# transients do not depend on the load, so they are printed beside it. A deck
# that resets between transients prints the counts after each one. A command
# bench that runs no ngspice (flow) prints its own "... CPU time (seconds) = ...",
# which counts as time with no points or iterations.

import re
import sys
from collections import defaultdict
from pathlib import Path

from table import MeasureError

ELAPSED = re.compile(r"Total elapsed time \(seconds\) = +([\d.]+)")
POINTS = re.compile(r"Transient timepoints = +(\d+)")
ITERATIONS = re.compile(r"Transient iterations = +(\d+)")
COMMAND = re.compile(r"^\w+ CPU time \(seconds\) = +([\d.]+)", re.M)


def log_counts(path):
    """(seconds, points, iterations) summed over the ngspice runs that one log holds."""
    text = path.read_text(errors="replace")
    seconds = [float(value) for value in ELAPSED.findall(text)]
    points = [int(value) for value in POINTS.findall(text)]
    iterations = [int(value) for value in ITERATIONS.findall(text)]
    if len(points) != len(iterations) or len(points) < len(seconds):
        raise MeasureError(f"{path}: {len(seconds)} elapsed times, {len(points)} point counts and "
                           f"{len(iterations)} iteration counts")
    own = [float(value) for value in COMMAND.findall(text)]
    return sum(seconds) + sum(own), sum(points), sum(iterations), len(seconds) + len(own)


def bench_times(root):
    """{(configuration, bench): [(seconds, points, iterations) of each run]} from signoff's run folders."""
    root = Path(root)
    if not root.is_dir():
        raise MeasureError(f"{root}: no signoff output to read")
    times = defaultdict(list)
    for point in sorted(root.glob("*/spec/*/*")):
        if not point.is_dir():
            continue
        counts = [log_counts(log) for log in sorted(point.glob("*.log"))]
        if not any(runs for *_, runs in counts):
            raise MeasureError(f"{point}: no ngspice log with its elapsed time, and no CPU time of a command")
        times[(point.parts[-4], point.parts[-2])].append(tuple(sum(column) for column in list(zip(*counts))[:3]))
    if not times:
        raise MeasureError(f"{root}: no bench runs")
    return times


def main():
    try:
        times = bench_times(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    except MeasureError as error:
        print(f"error: cputime.py: {error}", file=sys.stderr)
        return 1
    width = max(len("configuration"), *(len(configuration) for configuration, _ in times)) + 2
    print(f"{'configuration':<{width}}{'bench':<16}{'runs':>6}{'total s':>10}{'longest s':>11}"
          f"{'points':>10}{'iterations':>12}")
    for (configuration, bench), runs in sorted(times.items()):
        seconds, points, iterations = zip(*runs)
        print(f"{configuration:<{width}}{bench:<16}{len(runs):>6}{sum(seconds):>10.0f}{max(seconds):>11.0f}"
              f"{sum(points):>10}{sum(iterations):>12}")
    runs = [run for bench_runs in times.values() for run in bench_runs]
    seconds, points, iterations = (sum(column) for column in zip(*runs))
    print(f"{'all':<{width + 16}}{len(runs):>6}{seconds:>10.0f}{'':>11}{points:>10}{iterations:>12}")
    print(f"time of all benches: {seconds / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
