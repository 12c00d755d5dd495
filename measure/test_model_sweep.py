# ------------------------------------------------------------------------------
# test_model_sweep.py      shaping poles and parameter files of the sweeps
# ------------------------------------------------------------------------------

import math
import tempfile
import unittest
from pathlib import Path

import model
import model_sweep
from table import MeasureError

SET = {name: 1e-3 for name, *_ in model.PARAMETERS}


def ratio_of(pole):
    return model_sweep.shaping_db(model.F_WANTED, pole) - model_sweep.shaping_db(model.F_IMAGE, pole)


class ShapingTest(unittest.TestCase):

    def test_pole_of_a_known_ratio(self):
        ratio = ratio_of(620e6)
        pole = model_sweep.shaping_pole(1.0, 10 ** (-ratio / 20))
        self.assertAlmostEqual(pole / 620e6, 1.0, places=6)

    def test_image_above_wanted_fails(self):
        with self.assertRaisesRegex(MeasureError, "not below"):
            model_sweep.shaping_pole(1e-3, 2e-3)

    def test_lower_poles_cut_the_image_more(self):
        pole = 620e6
        parameters = dict(SET, LNTA_GM_WANTED=4e-3, LNTA_GM_IMAGE=4e-3 * 10 ** (-ratio_of(pole) / 20),
                          LNTA_TILT_WANTED=-0.03, LNTA_TILT_IMAGE=-0.02)
        same = model_sweep.scaled_poles(parameters, 1.0)
        for name in ("LNTA_GM_WANTED", "LNTA_GM_IMAGE", "LNTA_TILT_WANTED", "LNTA_TILT_IMAGE"):
            self.assertAlmostEqual(same[name] / parameters[name], 1.0, places=6)
        lower = model_sweep.scaled_poles(parameters, 0.8)
        wanted_loss = model_sweep.shaping_db(model.F_WANTED, 0.8 * pole) - model_sweep.shaping_db(model.F_WANTED, pole)
        self.assertAlmostEqual(20 * math.log10(lower["LNTA_GM_WANTED"] / 4e-3), wanted_loss, places=6)
        self.assertLess(lower["LNTA_GM_IMAGE"] / parameters["LNTA_GM_IMAGE"],
                        lower["LNTA_GM_WANTED"] / parameters["LNTA_GM_WANTED"])
        self.assertLess(lower["LNTA_TILT_WANTED"], parameters["LNTA_TILT_WANTED"])

    def test_tilt_is_the_slope_of_the_shaping(self):
        pole, step = 620e6, 1e3
        slope = (model_sweep.shaping_db(model.F_WANTED + step, pole)
                 - model_sweep.shaping_db(model.F_WANTED - step, pole)) / (2 * step / 1e6)
        self.assertAlmostEqual(model_sweep.shaping_tilt(model.F_WANTED, pole), slope, places=6)


class IncludeTest(unittest.TestCase):

    def test_generated_file_reads_back(self):
        path = Path(tempfile.mkdtemp()) / "set.svh"
        path.write_text(model.include_text(SET, "tt", "test"))
        self.assertEqual(model_sweep.include_parameters(path), SET)

    def test_missing_parameter_fails(self):
        path = Path(tempfile.mkdtemp()) / "set.svh"
        path.write_text(model.include_text(SET, "tt", "test").replace("localparam real GM_IF_GM", "// GM_IF_GM"))
        with self.assertRaisesRegex(MeasureError, "GM_IF_GM"):
            model_sweep.include_parameters(path)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "no such parameter file"):
            model_sweep.include_parameters("/nonexistent/set.svh")


if __name__ == "__main__":
    unittest.main()
