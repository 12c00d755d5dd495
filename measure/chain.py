# ------------------------------------------------------------------------------
# chain.py                 gain, centre, rejection and settling of the chain
# ------------------------------------------------------------------------------

import sys

import numpy as np

from table import MeasureError, crossings, main, parabola_peak, parameters, read, run_folder, sample, tone

WINDOW_PERIODS = 4
SAMPLES_PER_IF = 16
RUN_EDGES = 10
READY_EDGES = 22
SETTLE_DB = 1.0
DRIFT_DB = 0.1
OUTPUTS = ("out_ip", "out_in", "out_qp", "out_qn")
STEP_BEFORE, STEP_AFTER = 60e-12, 400e-12


def db(value):
    return 20 * np.log10(value)


def read_instants(data, level, t_lo):
    """smp rising edges at the LO rate, each with three quarters of a cycle of run left after it."""
    edges = crossings(data["time"], data["smp"], level)
    edges = edges[edges + 0.75 * t_lo <= data["time"][-1]]
    if len(edges) < WINDOW_PERIODS * SAMPLES_PER_IF + 1:
        raise MeasureError(f"only {len(edges)} smp edges, fewer than {WINDOW_PERIODS} IF periods")
    spacing = np.diff(edges[-WINDOW_PERIODS * SAMPLES_PER_IF:])
    if np.max(np.abs(spacing / t_lo - 1)) > 0.02:
        raise MeasureError(f"smp edges are not one LO cycle apart (spacing {spacing.min():.4g} to {spacing.max():.4g} s)")
    return edges


def complex_output(data, instants):
    return sample(data["time"], data["zi"], instants) + 1j * sample(data["time"], data["zq"], instants)


def gain_at(data, instants, frequency, amplitude):
    return abs(tone(instants, complex_output(data, instants), frequency)) / amplitude


def edge_counts(data, level, t_en):
    clock = crossings(data["time"], data["clk_seq"], level)
    counts = []
    for name in ("run", "ready"):
        rises = crossings(data["time"], data[name], level)
        rises = rises[rises > t_en]
        if not len(rises):
            raise MeasureError(f"{name} never rises after en")
        counts.append(int(np.sum((clock > t_en) & (clock < rises[0]))))
    return counts


def settle_time(data, instants, f_if, amplitude, final_db, t_en):
    """End of the last one-IF-period window whose gain lies outside SETTLE_DB of the final gain."""
    late = instants[0]
    for end in range(SAMPLES_PER_IF, len(instants) + 1):
        window = instants[end - SAMPLES_PER_IF:end]
        gain = gain_at(data, window, f_if, amplitude)
        if end == SAMPLES_PER_IF or gain == 0 or abs(db(gain) - final_db) > SETTLE_DB:
            late = window[-1]
    return late - t_en


def rotation_edges(data, level):
    edges = np.concatenate([crossings(data["time"], data[name], level, rising) for name in ("r1", "r2", "r3", "r4")
                            for rising in (True, False)])
    if not len(edges):
        raise MeasureError("the rotation phases never switch")
    return np.sort(edges)


def rotation_step(data, level, instants, f_if, before, after):
    """Gain read just before the first rotation edge after each instant, over the gain read just after it."""
    edges = rotation_edges(data, level)
    index = np.searchsorted(edges, instants)
    following = edges[index[index < len(edges)]]
    following = following[following + after <= data["time"][-1]]
    if len(following) < SAMPLES_PER_IF:
        raise MeasureError("too few rotation edges to read the step")
    early = gain_at(data, following - before, f_if, 1)
    late = gain_at(data, following + after, f_if, 1)
    return db(early / late)


def read_margin(data, level, instants):
    edges = rotation_edges(data, level)
    return min(np.min(np.abs(edges - instant)) for instant in instants)


def measure():
    deck = sys.argv[1] if len(sys.argv) > 1 else "bench/chain.sp"
    given = parameters(deck, ["fclk", "amp_wanted", "amp_tone", "amp_image", "t_tones"])
    f_lo = given["fclk"] / 4
    t_lo, f_if = 1 / f_lo, f_lo / 16
    data = read(run_folder() / "chain.dat", ["en", "clk_seq", "run", "ready", "vdds", "smp", "zi", "zq",
                                             "r1", "r2", "r3", "r4", "zi1", "zq1", *OUTPUTS])
    level = np.max(data["en"]) / 2

    rises = crossings(data["time"], data["en"], level)
    if not len(rises):
        raise MeasureError("en never rises")
    t_en = rises[0]
    to_run, to_ready = edge_counts(data, level, t_en)
    if (to_run, to_ready) != (RUN_EDGES, READY_EDGES):
        raise MeasureError(f"clk_seq rose {to_run} times before run and {to_ready} before ready, "
                           f"not {RUN_EDGES} and {READY_EDGES}")
    instants = read_instants(data, level, t_lo)
    window = WINDOW_PERIODS * SAMPLES_PER_IF

    # wanted tone alone, before the other tones start
    alone = instants[instants + 0.75 * t_lo <= given["t_tones"]]
    if len(alone) < window:
        raise MeasureError(f"only {len(alone)} samples of the wanted tone alone")
    last = alone[-window:]
    gain = gain_at(data, last, f_if, given["amp_wanted"])
    if gain == 0:
        raise MeasureError("the output holds no wanted tone")
    first = {"time": data["time"], "zi": data["zi1"], "zq": data["zq1"]}
    quarters = [db(gain_at(data, last + step * t_lo / 4, f_if, given["amp_wanted"])) for step in range(4)]
    half = window // 2
    drift = db(gain_at(data, last[half:], f_if, 1)) - db(gain_at(data, last[:half], f_if, 1))
    if abs(drift) > DRIFT_DB:
        raise MeasureError(f"the gain still moves by {drift:.3f} dB over the last {WINDOW_PERIODS} IF periods of the "
                           f"wanted tone, so it has not settled to a reference for settle_ns")
    run_rise = crossings(data["time"], data["run"], level)[0]
    receiving = (data["time"] >= run_rise) & (data["time"] <= given["t_tones"])
    outputs = np.array([data[name][data["time"] >= run_rise] for name in OUTPUTS])

    # passband tones and image, at the end of the run
    tones = instants[-window:]
    if tones[0] < given["t_tones"]:
        raise MeasureError("the run ends before four IF periods of the passband tones and image")
    passband = [gain_at(data, tones, f_if * share, given[name])
                for share, name in ((0.75, "amp_tone"), (1.0, "amp_wanted"), (1.25, "amp_tone"))]
    image = gain_at(data, tones, -f_if, given["amp_image"])

    return {
        "gain_db": db(gain),
        "centre_mhz": parabola_peak(np.array([0.75, 1.0, 1.25]) * f_if / 1e6, db(np.array(passband))),
        "reject_db": db(passband[1] / image) if image > 0 else float("inf"),
        "settle_ns": settle_time(data, alone, f_if, given["amp_wanted"], db(gain), t_en) * 1e9,
        "gain_tones_db": db(passband[1]),
        "gain_filter1_db": db(gain_at(first, last, f_if, given["amp_wanted"])),
        "gain_drift_db": drift,
        "read_spread_db": max(quarters) - min(quarters),
        "read_step_db": rotation_step(data, level, last, f_if, STEP_BEFORE, STEP_AFTER),
        "read_margin_ps": read_margin(data, level, last) * 1e12,
        "vdds_min_v": np.min(data["vdds"][receiving]),
        "out_min_v": np.min(outputs),
        "out_max_v": np.max(outputs),
        "clk_seq_to_run": to_run,
        "clk_seq_to_ready": to_ready,
    }


if __name__ == "__main__":
    main(measure)
