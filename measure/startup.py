# ------------------------------------------------------------------------------
# startup.py                worst bias-current error after supply ramps
# ------------------------------------------------------------------------------
"""Reads the startup deck's wrdata files in $SIGNOFF_DIR and prints bias_error_pct."""

import os
import sys
from pathlib import Path

RAMPS = {"startup_20ns.dat": 20e-9, "startup_10us.dat": 10e-6}
OPERATING_POINT = "startup_op.dat"
CURRENTS = ("ibias", "ilnta", "igm")

# Judged from 230 ns after the ramp ends, about 250 ns after enable in the chain.
SETTLE = 230e-9
SPAN = 800e-9

# A reference below this is the zero-current state, which must not pass.
SMALLEST_REFERENCE = 10e-6


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file with vector names, by name."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no data")
    names, table = rows[0], {}
    try:
        values = [[float(word) for word in row] for row in rows[1:]]
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if any(len(row) != len(names) for row in values):
        raise MeasureError(f"{path} has rows of unequal length")
    for index, name in enumerate(names):
        table.setdefault(name, [row[index] for row in values])
    return table


def reference_currents(table):
    """The converged current of each supply, from the operating point."""
    found = {}
    for name in CURRENTS:
        if name not in table:
            raise MeasureError(f"the operating point has no {name}")
        value = abs(table[name][-1])
        if value < SMALLEST_REFERENCE:
            raise MeasureError(f"{name} converged to {value:.3g} A, the zero-current state")
        found[name] = value
    return found


def worst_error(table, reference, ramp_end):
    """Largest error in percent of any current in the judged window, and where."""
    time = table.get("time")
    if not time:
        raise MeasureError("a ramp has no time column")
    start, stop = ramp_end + SETTLE, ramp_end + SETTLE + SPAN
    if time[-1] < stop:
        raise MeasureError(f"the run ends at {time[-1]:.3g} s, before {stop:.3g} s")
    window = [index for index, moment in enumerate(time) if start <= moment <= stop]
    if not window:
        raise MeasureError("no sample in the judged window")
    worst = (-1.0, None, None)
    for name in CURRENTS:
        if name not in table:
            raise MeasureError(f"a ramp has no {name}")
        for index in window:
            error = abs(abs(table[name][index]) - reference[name]) / reference[name] * 100
            if error > worst[0]:
                worst = (error, name, time[index])
    return worst


def measure(folder):
    reference = reference_currents(read_table(Path(folder) / OPERATING_POINT))
    results = []
    for file, ramp_end in RAMPS.items():
        error, name, moment = worst_error(read_table(Path(folder) / file), reference, ramp_end)
        results.append((error, file, name, moment))
    return max(results)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        error, file, name, moment = measure(folder)
    except MeasureError as problem:
        print(f"startup: {problem}", file=sys.stderr)
        return 1
    print(f"# worst in {file}: {name} at {moment * 1e9:.1f} ns")
    print(f"bias_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
