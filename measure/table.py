# ------------------------------------------------------------------------------
# table.py                 wrdata tables, deck parameters, edges
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the deck did not write it")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header or header[0] not in ("time", "frequency"):
        raise MeasureError(f"{path}: the first line is not a wrdata header of vector names")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != len(header):
            raise MeasureError(f"{path}:{number}: {len(values)} values under {len(header)} names")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a finite number")

    # a complex vector is written as two columns under one name
    columns = {}
    for index, name in enumerate(header):
        if name in columns:
            columns[name] = columns[name] + 1j * data[:, index]
        else:
            columns[name] = data[:, index]
    return {name: columns[name] for name in [header[0], *names]}


def parameters(deck, names):
    """Values of `.param name=number` lines in a deck; the last one of a name wins."""
    path = Path(deck)
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        for name, value in re.findall(r"(?i)^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line):
            found[name.lower()] = value
    values = {}
    for name in names:
        if name.lower() not in found:
            raise MeasureError(f"{path}: no .param {name}")
        try:
            values[name] = float(found[name.lower()])
        except ValueError:
            raise MeasureError(f"{path}: .param {name}={found[name.lower()]} is not a plain number") from None
    return values


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, by linear interpolation."""
    above = signal > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def sample(time, signal, instants):
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("a sample instant lies outside the simulated time")
    return np.interp(instants, time, signal)


def tone(instants, values, frequency):
    """Complex amplitude of one complex tone, by a DFT at the sample instants."""
    return np.mean(values * np.exp(-2j * np.pi * frequency * instants))


def parabola_peak(frequencies, gains_db):
    """Peak of the parabola through three gains in dB."""
    a, b, _ = np.polyfit(frequencies, gains_db, 2)
    if a >= 0:
        raise MeasureError(f"the passband gains {np.round(gains_db, 2).tolist()} dB have no peak")
    peak = -b / (2 * a)
    if not min(frequencies) <= peak <= max(frequencies):
        raise MeasureError(f"the passband gains {np.round(gains_db, 2).tolist()} dB peak at {peak:.4g}, outside the "
                           f"tones from {min(frequencies):.4g} to {max(frequencies):.4g}, so the peak is not measured")
    return peak


SUFFIX = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "": 1.0}


def length(text):
    """A SPICE length such as 7.05u or 7.05e-6, in metres."""
    match = re.fullmatch(r"([\d.]+(?:e[+-]?\d+)?)([unm]?)", text.lower())
    if not match:
        raise MeasureError(f"{text}: not a length")
    return float(match[1]) * SUFFIX[match[2]]


def branch_areas(netlist, cell):
    """History and rotating cap_cmim area of one branch of a filter cell, in um2.

    Units with both plates on vss are dummies of a drawn array and do not count.
    """
    if not Path(netlist).is_file():
        raise MeasureError(f"{netlist}: no such netlist to count the filter capacitors in")
    text = Path(netlist).read_text(errors="replace")
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not body:
        raise MeasureError(f"{netlist}: no subcircuit {cell}")
    history = rotating = 0.0
    for node, other, values in re.findall(r"(?im)^x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", body[0]):
        if node.lower() in ("vss", "0") and other.lower() in ("vss", "0"):
            continue
        sizes = dict(re.findall(r"(?i)\b([wl])=(\S+)", values))
        if set(map(str.lower, sizes)) != {"w", "l"}:
            raise MeasureError(f"{netlist}: a cap_cmim of {cell} has no w and l")
        area = length(sizes.get("w", sizes.get("W"))) * length(sizes.get("l", sizes.get("L"))) * 1e12
        if node.lower().startswith("cr"):
            rotating += area
        else:
            history += area
    if not history or not rotating:
        raise MeasureError(f"{netlist}: {cell} has no history or no rotating cap_cmim units")
    return history / 4, rotating / 4


def main(measure):
    """Run a measure, print its figures, and turn a MeasureError into a clear exit."""
    try:
        figures = measure()
    except MeasureError as error:
        print(f"error: {Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
