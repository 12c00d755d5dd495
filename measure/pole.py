# ------------------------------------------------------------------------------
# pole.py                  own pole of the first filter from its decay
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from table import MeasureError, crossings, main, parameters, read

F_LO = 1735.68e6 / 4

# cycles of each decay that the fit spans, and the least share of the first amplitude left at its end
FIT_CYCLES = 9
PEAK_SHARE = 1e-3

# a filter's pole lies in this band of angles per LO cycle (6 to 72 MHz)
BAND_DEG = (5, 60)



def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())


def samples(data, real, imaginary, start, stop):
    """Complex output at each smp rising edge between start and stop, one a LO cycle."""
    time, clock = data["time"], data["smp"]
    edges = crossings(time, clock, 0.5 * np.max(clock))
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < FIT_CYCLES + 3:
        raise MeasureError(f"only {len(edges)} smp rising edges from {start:.4g} to {stop:.4g} s, too few to fit a pole")
    spacing = np.diff(edges) * F_LO
    if np.max(np.abs(spacing - 1)) > 0.02:
        raise MeasureError(f"smp edges are not one LO cycle apart ({spacing.min():.3f} to {spacing.max():.3f} cycles)")
    return np.interp(edges, time, data[real]) + 1j * np.interp(edges, time, data[imaginary])


def recursion(z):
    """Least-squares a1 and a2 of z[n+2] = a1 z[n+1] + a2 z[n], and the residual of each step."""
    matrix = np.column_stack([z[1:-1], z[:-2]])
    (first, second), *_ = np.linalg.lstsq(matrix, z[2:], rcond=None)
    return first, second, np.abs(z[2:] - first * z[1:-1] - second * z[:-2])


def fit(z):
    """In-band pole of the response that follows the largest step of z.

    The blocks around the filter add faster poles (the RF node behind the
    transconductor's coupling capacitor), so two poles are fitted and the one
    whose angle lies in the band is the filter's own. The fit spans
    FIT_CYCLES cycles, over which the response stays well above the numerical
    noise of the two runs.
    """
    start = int(np.argmax(np.abs(np.diff(z)))) + 2
    if len(z) - start < FIT_CYCLES:
        raise MeasureError(f"only {max(len(z) - start, 0)} cycles after the start of the decay, need {FIT_CYCLES}")
    record = z[start:start + FIT_CYCLES]
    if np.abs(record[-1]) > 0.5 * np.abs(record[0]) or np.abs(record[-1]) < PEAK_SHARE * np.abs(record[0]):
        raise MeasureError(f"the response falls from {abs(record[0]):.3g} to {abs(record[-1]):.3g} over "
                           f"{FIT_CYCLES} cycles, not a filter's decay")
    first, second, _ = recursion(record)
    roots = np.roots([1, -first, -second])
    angles = np.abs(np.degrees(np.angle(roots)))
    inband = [root for root, angle in zip(roots, angles) if BAND_DEG[0] < angle < BAND_DEG[1] and abs(root) < 1]
    if not inband:
        raise MeasureError(f"no decaying pole between {BAND_DEG[0]} and {BAND_DEG[1]} degrees "
                           f"(poles {', '.join(f'{abs(r):.3f} at {np.degrees(np.angle(r)):.1f} deg' for r in roots)})")
    return max(inband, key=abs)


def measure():
    times = parameters(folder() / "run.sp", ["tkick", "tstop"])
    names = ["zi1", "zq1", "smp"]
    kicked, base = (read(folder() / f"{run}.dat", names) for run in ("pole", "base"))
    z, z0 = (samples(data, "zi1", "zq1", times["tkick"], times["tstop"]) for data in (kicked, base))
    if len(z) != len(z0):
        raise MeasureError(f"{len(z)} smp edges with the step and {len(z0)} without, from {times['tkick']:.4g} s")
    pole = fit(z - z0)
    angle = np.degrees(np.angle(pole))
    return {"pole_mag": abs(pole), "pole_angle_deg": angle, "centre_mhz": F_LO * angle / 360 / 1e6}


if __name__ == "__main__":
    main(measure)
