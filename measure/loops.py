# ------------------------------------------------------------------------------
# loops.py                 phase and gain margins of broken loops
# ------------------------------------------------------------------------------

import numpy as np

from table import MeasureError, main, read, run_folder

NO_CROSSING_DEG = 180.0


def wrap(degrees):
    return (degrees + 180) % 360 - 180


def margins(frequency, gain, name):
    """Phase margin at every falling unity crossing, and gain margin at every -180 degree crossing."""
    if not np.iscomplexobj(gain):
        raise MeasureError(f"{name}: the loop gain is not a complex vector")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{name}: the frequencies are not a rising sweep")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError(f"{name}: the loop gain is exactly zero, so the loop is not closed in the deck")
    if magnitude[-1] >= 1:
        raise MeasureError(f"{name}: the sweep ends at {frequency[-1]:.3g} Hz with a loop gain of "
                           f"{magnitude[-1]:.3g}, above one")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase += wrap(phase[0]) - phase[0]
    level = np.log10(magnitude)

    phase_margins = []
    for index in np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]:
        share = level[index] / (level[index] - level[index + 1])
        phase_margins.append(wrap(180 + phase[index] + share * (phase[index + 1] - phase[index])))

    gain_margins = []
    turns = np.floor((phase + 180) / 360)
    for index in np.nonzero(turns[1:] != turns[:-1])[0]:
        target = 360 * max(turns[index], turns[index + 1]) - 180
        share = (target - phase[index]) / (phase[index + 1] - phase[index])
        gain_margins.append(-20 * (level[index] + share * (level[index + 1] - level[index])))
    return phase_margins or [NO_CROSSING_DEG], gain_margins


def measure():
    folder = run_folder()
    files = sorted(folder.glob("loop_*.dat"))
    if not files:
        raise MeasureError(f"{folder}: the deck wrote no loop_*.dat file")

    figures, worst_phase, worst_gain = {}, [], []
    for path in files:
        name = path.stem[len("loop_"):]
        data = read(path, ["t"])
        phase_margins, gain_margins = margins(data["frequency"], data["t"], path.name)
        figures[f"pm_{name}_deg"] = min(phase_margins)
        worst_phase.append(min(phase_margins))
        if gain_margins:
            figures[f"gm_{name}_db"] = min(gain_margins)
            worst_gain.append(min(gain_margins))

    figures["phase_margin_deg"] = min(worst_phase)
    if worst_gain:
        figures["gain_margin_db"] = min(worst_gain)
    figures["loops"] = len(files)
    return figures


if __name__ == "__main__":
    main(measure)
