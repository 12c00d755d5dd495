# ------------------------------------------------------------------------------
# cputime.py               ngspice time of each bench from signoff's logs
# ------------------------------------------------------------------------------
# Each deck ends its control block with "rusage totalcputime", which ngspice 45
# prints as "Total elapsed time (seconds) = ...": the time since ngspice started.
# Each run is one thread, so it stands for the run's CPU time while the cores
# are not oversubscribed.

import re
import sys
from collections import defaultdict
from pathlib import Path

from table import MeasureError

ELAPSED = re.compile(r"Total elapsed time \(seconds\) = +([\d.]+)")


def bench_times(root):
    """{(configuration, bench): [seconds of each run]} from build/signoff/CONFIG/spec/BENCH/POINT/*.log."""
    root = Path(root)
    if not root.is_dir():
        raise MeasureError(f"{root}: no signoff output to read")
    times = defaultdict(list)
    for point in sorted(root.glob("*/spec/*/*")):
        if not point.is_dir():
            continue
        seconds = [float(match) for log in sorted(point.glob("*.log")) for match in ELAPSED.findall(log.read_text(errors="replace"))]
        if not seconds:
            raise MeasureError(f"{point}: no ngspice log with its elapsed time")
        times[(point.parts[-4], point.parts[-2])].append(sum(seconds))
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
    print(f"{'configuration':<{width}}{'bench':<16}{'runs':>6}{'total s':>10}{'longest s':>11}")
    for (configuration, bench), seconds in sorted(times.items()):
        print(f"{configuration:<{width}}{bench:<16}{len(seconds):>6}{sum(seconds):>10.0f}{max(seconds):>11.0f}")
    total = sum(sum(seconds) for seconds in times.values())
    print(f"{'all':<{width + 16}}{sum(map(len, times.values())):>6}{total:>10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
