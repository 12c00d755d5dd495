# ------------------------------------------------------------------------------
# test_stage.py            stage centres on tones with known answers
# ------------------------------------------------------------------------------

import tempfile
import unittest
from pathlib import Path

import numpy as np

from testing import run_measure

VDD = 1.2
FCLK = 1735.68e6
F_LO = FCLK / 4
F_IF = F_LO / 16
STEP = 20e-12
T_TONES = 12e-9
STOP = 210e-9
DECK = f"* stage bench\n.param fclk = {FCLK}\n.param ttones = {T_TONES}\n.end\n"


def record(centre1, centre2, gain2_db=20.0, stop=STOP, sign=1):
    """Tones on a dB parabola about each stage's centre, read three quarters of a LO cycle after smp rises."""
    time = np.arange(0, stop, STEP)
    on = time >= T_TONES
    first = np.zeros(len(time), dtype=complex)
    second = np.zeros(len(time), dtype=complex)
    for share, phase in ((0.75, 0.3), (1.0, 1.1), (1.25, -0.7)):
        f_mhz = share * F_IF / 1e6
        level1 = 10 ** ((-0.01 * (f_mhz - centre1) ** 2) / 20) * 5e-3
        level2 = 10 ** ((gain2_db - 0.015 * (f_mhz - centre2) ** 2) / 20)
        wave = np.exp(2j * np.pi * sign * share * F_IF * time + 1j * phase)
        first += on * level1 * wave
        second += on * level1 * level2 * wave * np.exp(0.4j)
    smp = np.where((time * F_LO) % 1 >= 0.75, VDD, 0.0)
    return {"time": time, "zi1": first.real, "zq1": first.imag, "zi2": second.real, "zq2": second.imag, "smp": smp}


def write(folder, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "stage.dat", rows, header=" ".join(names), comments="", fmt="%.9e")


class StageTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / "run.sp").write_text(DECK)

    def run_on(self, columns):
        write(self.folder, columns)
        return run_measure("stage.py", self.folder)

    def test_known_centres(self):
        result, values = self.run_on(record(27.5, 29.0))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(values["filter1_tone_centre_mhz"], 27.5, delta=0.05)
        self.assertAlmostEqual(values["filter2_centre_mhz"], 29.0, delta=0.05)
        self.assertAlmostEqual(values["stage_gain_db"], 20 - 0.015 * (F_IF / 1e6 - 29.0) ** 2, delta=0.02)

    def test_stages_not_swapped(self):
        result, values = self.run_on(record(29.0, 26.0))
        self.assertAlmostEqual(values["filter1_tone_centre_mhz"], 29.0, delta=0.05)
        self.assertAlmostEqual(values["filter2_centre_mhz"], 26.0, delta=0.05)

    def test_image_side_has_no_peak(self):
        result, _ = self.run_on(record(27.5, 29.0, sign=-1))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("wanted side", result.stderr)

    def test_too_short_fails(self):
        result, _ = self.run_on(record(27.5, 29.0, stop=100e-9))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("IF periods", result.stderr)

    def test_missing_file_fails(self):
        result, _ = run_measure("stage.py", self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("stage.dat", result.stderr)

    def test_garbled_file_fails(self):
        (self.folder / "stage.dat").write_text("time zi1 zq1 zi2 zq2 smp\n0 1 2 3 4 5\n1e-9 1 x 3 4 5\n")
        result, _ = run_measure("stage.py", self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a row of numbers", result.stderr)


if __name__ == "__main__":
    unittest.main()
