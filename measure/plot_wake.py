# ------------------------------------------------------------------------------
# plot_wake.py             wake-up transient of a chain run, as a PNG
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from chain import SAMPLES_PER_IF, SETTLE_DB, WINDOW_PERIODS, db, gain_at, read_instants, settle_time
from table import crossings, parameters, read


def main(folder, png):
    folder = Path(folder)
    given = parameters(folder / "run.sp", ["fclk", "amp_wanted", "t_tones"])
    t_lo = 4 / given["fclk"]
    f_if = 1 / (16 * t_lo)
    data = read(folder / "chain.dat", ["en", "run", "ready", "vdds", "smp", "zi", "zq"])
    level = np.max(data["en"]) / 2
    t_en = crossings(data["time"], data["en"], level)[0]
    instants = read_instants(data, level, t_lo)
    alone = instants[instants + 0.75 * t_lo <= given["t_tones"]]
    final = db(gain_at(data, alone[-WINDOW_PERIODS * SAMPLES_PER_IF:], f_if, given["amp_wanted"]))
    settle = settle_time(data, alone, f_if, given["amp_wanted"], final, t_en)

    # one-IF-period gain, at the end of each window
    ends = alone[SAMPLES_PER_IF - 1:]
    gains = [db(gain_at(data, alone[end - SAMPLES_PER_IF + 1:end + 1], f_if, given["amp_wanted"]))
             for end in range(SAMPLES_PER_IF - 1, len(alone))]

    shown = data["time"] <= given["t_tones"]
    time_ns = (data["time"][shown] - t_en) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, height_ratios=[1, 1.4])
    for name in ("en", "vdds", "run", "ready"):
        top.plot(time_ns, data[name][shown], label=name, linewidth=1)
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8, ncol=2)
    bottom.plot((ends - t_en) * 1e9, gains, ".-", markersize=3, linewidth=1, label="gain over one IF period")
    bottom.axhspan(final - SETTLE_DB, final + SETTLE_DB, color="0.85", label=f"final gain +-{SETTLE_DB:g} dB")
    bottom.axvline(settle * 1e9, color="C3", linewidth=1, label=f"settled {settle * 1e9:.1f} ns")
    bottom.set_ylim(final - 10, final + 3)
    bottom.set_xlabel("time from en rising (ns)")
    bottom.set_ylabel("dB")
    bottom.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
