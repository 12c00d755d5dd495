# ------------------------------------------------------------------------------
# model_sweep.py           RF, RF-node and shaping sweeps of the model
# ------------------------------------------------------------------------------
# Records too long for CI. The model runs with one committed parameter set and
# prints each sweep as a table, and plots the passband and image response.

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

import model
from chain import db
from table import MeasureError, parabola_peak

PASSBAND_SHARES = np.arange(0.25, 1.76, 0.0625)
RF_NODE_SHARES = (0.0, 0.005, 0.01, 0.015, 0.02, 0.025, 0.03)
POLE_SCALES = (0.8, 0.9, 1.0, 1.1, 1.2)
SHAPING_POLES = 4


def include_parameters(path):
    """Parameter set of a generated include file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    found = dict(re.findall(r"(?m)^localparam real (\w+)\s*=\s*(\S+);", path.read_text()))
    missing = [name for name, *_ in model.PARAMETERS if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name, *_ in model.PARAMETERS}
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Shaping poles
# ------------------------------------------------------------------------------
# The LNTA's RF shaping is taken as SHAPING_POLES equal real poles, placed so
# that they give the measured ratio between the wanted and image frequencies.

def shaping_db(frequency, pole):
    return -10 * SHAPING_POLES * math.log10(1 + (frequency / pole) ** 2)


def shaping_pole(wanted_gm, image_gm):
    """Pole frequency of the equal poles that give the measured wanted-to-image ratio."""
    ratio = db(wanted_gm / image_gm)
    if ratio <= 0:
        raise MeasureError(f"the image transconductance is not below the wanted one ({ratio:.2f} dB)")
    low, high = 1e6, 1e12
    for _ in range(200):
        pole = math.sqrt(low * high)
        if shaping_db(model.F_WANTED, pole) - shaping_db(model.F_IMAGE, pole) > ratio:
            low = pole
        else:
            high = pole
    return math.sqrt(low * high)


def shaping_tilt(frequency, pole):
    """Slope of the shaping in dB per MHz."""
    return -20 * SHAPING_POLES * frequency / (pole ** 2 + frequency ** 2) / math.log(10) * 1e6


def scaled_poles(parameters, scale):
    """The parameter set with every shaping pole moved by a factor."""
    pole = shaping_pole(parameters["LNTA_GM_WANTED"], parameters["LNTA_GM_IMAGE"])
    moved = dict(parameters)
    for name, frequency in (("WANTED", model.F_WANTED), ("IMAGE", model.F_IMAGE)):
        change = shaping_db(frequency, scale * pole) - shaping_db(frequency, pole)
        moved[f"LNTA_GM_{name}"] = parameters[f"LNTA_GM_{name}"] * 10 ** (change / 20)
        moved[f"LNTA_TILT_{name}"] = (parameters[f"LNTA_TILT_{name}"] + shaping_tilt(frequency, scale * pole)
                                      - shaping_tilt(frequency, pole))
    return moved


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

class Model:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.binary = model.compile_model(self.folder)
        self.runs = 0

    def gain(self, parameters, frequency, read):
        self.runs += 1
        data = model.run_model(self.binary, self.folder, f"sweep_{self.runs}", parameters, frequency, model.AMPLITUDE)
        return model.model_gain(data, read, model.AMPLITUDE)

    def figures(self, parameters):
        """gain_db, centre_mhz and reject_db of one parameter set, as the model bench reads them."""
        shares = (0.75, 1.0, 1.25)
        passband = [self.gain(parameters, model.F_LO + share * model.F_IF, share * model.F_IF) for share in shares]
        image = self.gain(parameters, model.F_IMAGE, -model.F_IF)
        centre = parabola_peak(np.array(shares) * model.F_IF / 1e6, db(np.array(passband)))
        return db(passband[1]), centre, db(passband[1] / image)


def table(title, header, rows):
    lines = [title, "", "| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def sweeps(runner, parameters):
    """Every sweep as printed tables, and the passband and image responses for the plot."""
    wanted = runner.gain(parameters, model.F_WANTED, model.F_IF)
    response = []
    for share in PASSBAND_SHARES:
        passband = runner.gain(parameters, model.F_LO + share * model.F_IF, share * model.F_IF)
        image = runner.gain(parameters, 3 * model.F_LO + share * model.F_IF, -share * model.F_IF)
        response.append((share * model.F_IF / 1e6, db(passband),
                         db(image), db(wanted / image)))
    text = [table("RF sweep: model gain of a tone at fLO + f and at 3fLO + f, read at +f and -f",
                  ["f (MHz)", "passband gain (dB)", "image gain (dB)", "rejection against fIF (dB)"],
                  [(f"{f:.3f}", f"{g:.2f}", f"{i:.2f}", f"{r:.2f}") for f, g, i, r in response])]

    history = parameters["HISTORY1_CAP"]
    rows = []
    for share in RF_NODE_SHARES:
        gain, centre, reject = runner.figures(dict(parameters, RF_CAP=max(share * history, 1e-18)))
        rows.append((f"{100 * share:.1f}", f"{gain:.2f}", f"{centre:.2f}", f"{reject:.2f}"))
    text.append(table(f"RF-node capacitance (share of CH1, {history * 1e15:.0f} fF; the set has "
                      f"{100 * parameters['RF_CAP'] / history:.2f} %)",
                      ["RF node (%)", "gain (dB)", "centre (MHz)", "rejection (dB)"], rows))

    pole = shaping_pole(parameters["LNTA_GM_WANTED"], parameters["LNTA_GM_IMAGE"])
    rows = []
    for scale in POLE_SCALES:
        gain, centre, reject = runner.figures(scaled_poles(parameters, scale))
        rows.append((f"{scale:.1f}", f"{scale * pole / 1e6:.0f}", f"{gain:.2f}", f"{centre:.2f}", f"{reject:.2f}"))
    text.append(table(f"Shaping poles ({SHAPING_POLES} equal real poles fitted to the wanted-to-image ratio)",
                      ["scale", "pole (MHz)", "gain (dB)", "centre (MHz)", "rejection (dB)"], rows))
    return "\n".join(text), response


def plot(response, strip, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot_module

    frequency, passband, image, _ = (np.array(column) for column in zip(*response))
    figure, axes = plot_module.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(frequency, passband, label="model, tone at fLO + f read at +f")
    axes.plot(frequency, image, label="model, tone at 3fLO + f read at -f")
    if strip:
        gain, reject = strip
        axes.plot([model.F_IF / 1e6], [gain], "o", color="C0", label="transistors, wanted tone")
        axes.plot([model.F_IF / 1e6], [gain - reject], "s", color="C1", label="transistors, 3fLO + fIF")
    axes.set_xlabel("f (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=str(model.ROOT / "model/strip_typical.svh"))
    parser.add_argument("--plot", help="PNG of the passband and image response")
    parser.add_argument("--strip", nargs=2, type=float, metavar=("GAIN_DB", "REJECT_DB"),
                        help="transistor gain and rejection at tt, plotted beside the model")
    options = parser.parse_args()
    try:
        parameters = include_parameters(options.parameters)
        runner = Model(tempfile.mkdtemp(prefix="model_sweep_"))
        text, response = sweeps(runner, parameters)
    except MeasureError as error:
        print(f"error: model_sweep.py: {error}", file=sys.stderr)
        return 1
    print(text)
    if options.plot:
        plot(response, options.strip, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
