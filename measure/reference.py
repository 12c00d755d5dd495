# ------------------------------------------------------------------------------
# reference.py             settled gain of a long wake against the chain's
# ------------------------------------------------------------------------------

import numpy as np

from table import MeasureError, crossings, main, parameters, read, run_folder, sample, tone

WINDOW_PERIODS = 4
SAMPLES_PER_IF = 16


def db(value):
    return 20 * np.log10(value)


def measure():
    given = parameters(run_folder() / "run.sp", ["fclk", "amp_wanted", "t_chain"])
    f_lo = given["fclk"] / 4
    f_if = f_lo / 16
    data = read(run_folder() / "reference.dat", ["smp", "zi", "zq"])
    time = data["time"]
    edges = crossings(time, data["smp"], 0.5 * np.max(data["smp"]))
    edges = edges[edges + 0.75 / f_lo <= time[-1]]
    window = WINDOW_PERIODS * SAMPLES_PER_IF
    chain = edges[edges + 0.75 / f_lo <= given["t_chain"]][-window:]
    last = edges[-window:]
    if len(chain) < window or last[0] <= chain[-1] + 1e-6:
        raise MeasureError("the run does not hold the chain's reference window and a window a microsecond later")

    def gain(instants):
        z = sample(time, data["zi"], instants) + 1j * sample(time, data["zq"], instants)
        return db(abs(tone(instants, z, f_if)) / given["amp_wanted"])

    settled, early = gain(last), gain(chain)
    return {"reference_gain_db": settled, "chain_window_gain_db": early, "reference_offset_db": settled - early,
            "reference_end_us": last[-1] * 1e6}


if __name__ == "__main__":
    main(measure)
