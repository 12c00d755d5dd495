# ------------------------------------------------------------------------------
# twotone.py               in-band IIP3 from one two-tone level
# ------------------------------------------------------------------------------

import numpy as np

from chain import SAMPLES_PER_IF, WINDOW_PERIODS, complex_output, db, read_instants
from table import MeasureError, main, parameters, read, run_folder, tone

SOURCE_OHMS = 50.0


def available_dbm(amplitude):
    """Power that a source of this open-circuit amplitude gives a matched load."""
    return 10 * np.log10((amplitude / 2) ** 2 / (2 * SOURCE_OHMS) * 1e3)


def measure():
    # the run's own deck, which holds a level that a sweep sets
    given = parameters(run_folder() / "run.sp", ["fclk", "amp_pilot", "amp_tone", "t_tones"])
    f_lo = given["fclk"] / 4
    t_lo, f_if = 1 / f_lo, f_lo / 16
    data = read(run_folder() / "twotone.dat", ["smp", "zi", "zq"])
    instants = read_instants(data, np.max(data["smp"]) / 2, t_lo)
    window = WINDOW_PERIODS * SAMPLES_PER_IF

    pilot = instants[instants + 0.75 * t_lo <= given["t_tones"]][-window:]
    tones = instants[-window:]
    if len(pilot) < window or tones[0] < given["t_tones"]:
        raise MeasureError("the run holds fewer than four IF periods of the pilot or of the tones")
    gain = abs(tone(pilot, complex_output(data, pilot), f_if)) / given["amp_pilot"]
    z = complex_output(data, tones)
    outputs = [abs(tone(tones, z, f_if * share)) for share in (1.25, 1.5)]
    im3 = abs(tone(tones, z, f_if))
    if gain == 0 or min(outputs) == 0:
        raise MeasureError("a tone is missing from the output")
    if im3 == 0:
        raise MeasureError("the IM3 product is exactly zero, so the deck ran a linear circuit")

    im3_input = im3 / gain
    return {
        "iip3_dbm": available_dbm(given["amp_tone"]) + (db(given["amp_tone"]) - db(im3_input)) / 2,
        "tone_dbm": available_dbm(given["amp_tone"]),
        "im3_dbc": db(im3 / min(outputs)),
        "gain_pilot_db": db(gain),
    }


if __name__ == "__main__":
    main(measure)
