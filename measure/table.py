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


def branch_areas(netlist, cell):
    """History and rotating cap_cmim area of one branch of a filter cell, in um2."""
    if not Path(netlist).is_file():
        raise MeasureError(f"{netlist}: no such netlist to count the filter capacitors in")
    text = Path(netlist).read_text(errors="replace")
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not body:
        raise MeasureError(f"{netlist}: no subcircuit {cell}")
    history = rotating = 0.0
    for node, width, length in re.findall(r"(?im)^x\S+\s+(\S+)\s+\S+\s+cap_cmim\s+w=([\d.e+-]+)\s+l=([\d.e+-]+)", body[0]):
        area = float(width) * float(length) * 1e12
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
