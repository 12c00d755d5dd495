# ------------------------------------------------------------------------------
# stage.py                 passband centres of both filter stages
# ------------------------------------------------------------------------------

import sys

import numpy as np

from table import MeasureError, crossings, main, parabola_peak, parameters, read, run_folder, sample, tone

WINDOW_PERIODS = 4
SAMPLES_PER_IF = 16
SHARES = (0.75, 1.0, 1.25)


def db(value):
    return 20 * np.log10(value)


def measure():
    deck = sys.argv[1] if len(sys.argv) > 1 else run_folder() / "run.sp"
    given = parameters(deck, ["fclk", "ttones"])
    f_lo = given["fclk"] / 4
    f_if = f_lo / 16
    data = read(run_folder() / "stage.dat", ["zi1", "zq1", "zi2", "zq2", "smp"])
    time = data["time"]
    edges = crossings(time, data["smp"], 0.5 * np.max(data["smp"]))
    edges = edges[edges + 0.75 / f_lo <= time[-1]]
    window = WINDOW_PERIODS * SAMPLES_PER_IF
    if len(edges) < window or edges[-window] < given["ttones"] + 1 / f_if:
        raise MeasureError(f"fewer than {WINDOW_PERIODS} IF periods of the tones, one IF period after they start")
    edges = edges[-window:]
    spacing = np.diff(edges) * f_lo
    if np.max(np.abs(spacing - 1)) > 0.02:
        raise MeasureError(f"smp edges are not one LO cycle apart ({spacing.min():.3f} to {spacing.max():.3f} cycles)")

    first = sample(time, data["zi1"], edges) + 1j * sample(time, data["zq1"], edges)
    second = sample(time, data["zi2"], edges) + 1j * sample(time, data["zq2"], edges)
    frequencies = np.array(SHARES) * f_if
    into = np.array([tone(edges, first, frequency) for frequency in frequencies])
    out = np.array([tone(edges, second, frequency) for frequency in frequencies])
    if np.min(np.abs(into)) < 0.01 * np.sqrt(np.mean(np.abs(first) ** 2)):
        raise MeasureError("the first filter holds no tone on the wanted side")
    stage_db = db(np.abs(out / into))
    return {
        "filter2_centre_mhz": parabola_peak(frequencies / 1e6, stage_db),
        "filter1_tone_centre_mhz": parabola_peak(frequencies / 1e6, db(np.abs(into))),
        "stage_gain_db": stage_db[1],
    }


if __name__ == "__main__":
    main(measure)
