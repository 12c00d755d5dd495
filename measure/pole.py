# ------------------------------------------------------------------------------
# pole.py                  pole of a charge-sharing filter from its free decay
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from table import MeasureError, branch_areas, crossings, main, read

F_LO = 1735.68e6 / 4
BLOCKS = ("sampler", "csbpf")

# usable cycles: well above the fit's residual and above this share of the first amplitude
FLOOR_FACTOR = 30
PEAK_SHARE = 1e-3
MIN_RATIOS = 4


def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())


def load_area(deck):
    """cap_cmim area of the ADC load on one CH2 node of the bench, in um2."""
    if not Path(deck).is_file():
        raise MeasureError(f"{deck}: no bench deck to read the ADC load from")
    found = re.findall(r"(?im)^xadc\S*\s+\S+\s+0\s+cap_cmim\s+w=([\d.e+-]+)u\s+l=([\d.e+-]+)u", Path(deck).read_text(errors="replace"))
    if len(found) != 4:
        raise MeasureError(f"{deck}: {len(found)} ADC load capacitors (xadc) found, not 4")
    return float(found[0][0]) * float(found[0][1])


def drawn_pole(block):
    """Pole magnitude of the drawn capacitor ratio, with the bench's ADC load on csbpf."""
    history, rotating = branch_areas(folder() / "cells.spice", block)
    if block == "csbpf":
        history += load_area(folder() / "run.sp")
    return abs(history + 1j * rotating) / (history + rotating)


def samples(data):
    """Complex output at each smp rising edge, one a LO cycle."""
    time, clock = data["time"], data["smp"]
    level = 0.5 * np.max(clock)
    edges = crossings(time, clock, level)
    if len(edges) < MIN_RATIOS + 3:
        raise MeasureError(f"only {len(edges)} smp rising edges, too few to fit a pole")
    spacing = np.diff(edges) * F_LO
    if np.max(np.abs(spacing - 1)) > 0.02:
        raise MeasureError(f"smp edges are not one LO cycle apart ({spacing.min():.3f} to {spacing.max():.3f} cycles)")
    return np.interp(edges, time, data["zi"]) + 1j * np.interp(edges, time, data["zq"])


def affine(now, later):
    """Least-squares p and c of later = p now + c."""
    matrix = np.column_stack([now, np.ones_like(now)])
    (pole, offset), *_ = np.linalg.lstsq(matrix, later, rcond=None)
    return pole, offset


def fit(z):
    """Pole of the decay that follows the largest step of z, above the noise floor.

    The switches leave a small fixed differential charge each cycle, so z decays to a
    constant rather than to zero; the offset is fitted with the pole and removed.
    """
    start = int(np.argmax(np.abs(np.diff(z)))) + 2
    if len(z) - start < MIN_RATIOS + 1:
        raise MeasureError(f"only {max(len(z) - start - 1, 0)} cycles after the start of the decay, need {MIN_RATIOS}")
    pole, offset = affine(z[start:-1], z[start + 1:])
    if not np.isfinite(pole) or abs(pole) >= 1 or abs(pole) == 0:
        raise MeasureError(f"the record does not decay (fitted pole {pole:.4g})")
    size = np.abs(z - offset / (1 - pole))
    residual = np.abs(z[start + 1:] - pole * z[start:-1] - offset)
    threshold = max(FLOOR_FACTOR * np.median(residual), PEAK_SHARE * size[start])
    stop = start
    while stop + 1 < len(z) and size[stop + 1] > threshold:
        stop += 1
    if stop - start < MIN_RATIOS:
        raise MeasureError(f"only {stop - start} usable decay cycles above the noise floor, need {MIN_RATIOS}")
    pole, _ = affine(z[start:stop], z[start + 1:stop + 1])
    return pole


def measure():
    if len(sys.argv) != 2 or sys.argv[1] not in BLOCKS:
        raise MeasureError(f"usage: pole.py {'|'.join(BLOCKS)}")
    pole = fit(samples(read(folder() / "pole.dat", ["zi", "zq", "smp"])))
    angle = np.degrees(np.angle(pole))
    return {
        "pole_mag": abs(pole),
        "pole_angle_deg": angle,
        "centre_mhz": F_LO * angle / 360 / 1e6,
        "lambda": 1 - abs(pole) / drawn_pole(sys.argv[1]),
    }


if __name__ == "__main__":
    main(measure)
