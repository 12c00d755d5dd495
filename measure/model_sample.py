# ------------------------------------------------------------------------------
# model_sample.py          model figures of one mismatch sample
# ------------------------------------------------------------------------------
# The block parameters of the sample and the model's figures with them, with
# no transistor strip, for the model's mismatch record.

from model import environment, model_figures
from table import main, run_folder


def measure():
    _, figures = model_figures(run_folder(), *environment())
    return figures


if __name__ == "__main__":
    main(measure)
