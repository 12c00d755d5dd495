# ------------------------------------------------------------------------------
# test_loops.py            loop measure on synthetic loops
# ------------------------------------------------------------------------------

import tempfile
import unittest
from pathlib import Path

import numpy as np

from loops import margins
from testing import run_measure

FREQUENCY = np.logspace(3, 11, 8 * 40 + 1)


def poles(frequency, gain, *corners):
    value = np.full(frequency.shape, gain, dtype=complex)
    for corner in corners:
        value /= 1 + 1j * frequency / corner
    return value


def exact_margin(gain_function):
    """Phase margin by a dense search, independent of the measure's interpolation."""
    frequency = np.logspace(3, 11, 400001)
    value = gain_function(frequency)
    index = np.nonzero((np.abs(value[:-1]) >= 1) & (np.abs(value[1:]) < 1))[0]
    return [(np.degrees(np.angle(value[i])) + 360) % 360 - 180 for i in index]


def write(folder, name, frequency, value):
    with open(Path(folder) / f"loop_{name}.dat", "w") as file:
        file.write("frequency t t\n")
        for f, v in zip(frequency, value):
            file.write(f"{f:.9e} {v.real:.9e} {v.imag:.9e}\n")


def run(folder):
    return run_measure("loops.py", folder)


class LoopsTest(unittest.TestCase):

    def test_no_crossing_reads_180(self):
        value = poles(FREQUENCY, 0.9, 1e6, 1e8)
        phase, gain = margins(FREQUENCY, value, "flat")
        self.assertEqual(phase, [180.0])

    def test_one_crossing_two_poles(self):
        def loop(f):
            return poles(f, 1000, 1e5, 3e8)
        phase, gain = margins(FREQUENCY, loop(FREQUENCY), "two poles")
        self.assertEqual(len(phase), 1)
        self.assertAlmostEqual(phase[0], exact_margin(loop)[0], delta=0.3)
        self.assertGreater(phase[0], 65)
        self.assertLess(phase[0], 78)

    def test_three_poles_unstable_is_negative(self):
        def loop(f):
            return poles(f, 1000, 1e6, 1e7, 1e7)
        phase, gain = margins(FREQUENCY, loop(FREQUENCY), "three poles")
        self.assertLess(phase[0], 0)
        self.assertAlmostEqual(phase[0], exact_margin(loop)[0], delta=0.5)
        self.assertLess(min(gain), 0)

    def test_gain_margin_of_three_poles(self):
        # 8/(1+s)^3 crosses -180 degrees at sqrt(3) times the pole with |T| = 8/8 = 1
        def loop(f):
            return poles(f, 4, 1e6, 1e6, 1e6)
        phase, gain = margins(FREQUENCY, loop(FREQUENCY), "three equal poles")
        self.assertAlmostEqual(min(gain), 20 * np.log10(2), delta=0.05)

    def test_two_crossings_band_above_unity(self):
        # below one at low frequency, above one in a band (a shunt-feedback stage with its capacitor)
        def loop(f):
            return 0.9 * (1 + 1j * f / 1e8) / ((1 + 1j * f / 3e8) * (1 + 1j * f / 2e9) * (1 + 1j * f / 5e9))
        value = loop(FREQUENCY)
        self.assertLess(abs(value[0]), 1)
        phase, gain = margins(FREQUENCY, value, "band")
        self.assertEqual(len(phase), 1)
        self.assertAlmostEqual(phase[0], exact_margin(loop)[0], delta=0.5)

    def test_worst_of_two_falling_crossings_in_both_orders(self):
        def early_worse(f):
            return poles(f, 2, 1e6, 2e6) + poles(f, 30, 1e8, 1e12)
        def late_worse(f):
            return poles(f, 2, 1e6, 1e12) + poles(f, 30, 1e8, 1e8)
        for loop in (early_worse, late_worse):
            value = loop(FREQUENCY)
            phase, gain = margins(FREQUENCY, value, "two")
            expected = exact_margin(loop)
            self.assertEqual(len(phase), len(expected))
            self.assertAlmostEqual(min(phase), min(expected), delta=0.5)

    def test_worst_loop_in_both_orders(self):
        for names in (("alpha", "beta"), ("beta", "alpha")):
            folder = tempfile.mkdtemp()
            write(folder, names[0], FREQUENCY, poles(FREQUENCY, 1000, 1e5, 1e8))
            write(folder, names[1], FREQUENCY, poles(FREQUENCY, 1000, 1e5, 3e8))
            done, figures = run(folder)
            self.assertEqual(done.returncode, 0, done.stderr)
            worse = min(figures[f"pm_{name}_deg"] for name in names)
            self.assertAlmostEqual(figures["phase_margin_deg"], worse)
            self.assertAlmostEqual(figures[f"pm_{names[0]}_deg"], exact_margin(lambda f: poles(f, 1000, 1e5, 1e8))[0],
                                   delta=0.3)

    def test_sweep_ending_above_one_fails(self):
        with self.assertRaisesRegex(Exception, "above one"):
            margins(FREQUENCY[:100], poles(FREQUENCY[:100], 1000, 1e5, 1e9), "short")

    def test_real_loop_gain_fails(self):
        with self.assertRaisesRegex(Exception, "not a complex"):
            margins(FREQUENCY, np.abs(poles(FREQUENCY, 10, 1e6)), "real")

    def test_no_file_fails(self):
        done, _ = run(tempfile.mkdtemp())
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no loop_", done.stderr)

    def test_garbled_file_fails(self):
        folder = tempfile.mkdtemp()
        write(folder, "bad", FREQUENCY, poles(FREQUENCY, 10, 1e6))
        with open(Path(folder) / "loop_bad.dat", "a") as file:
            file.write("1e12 nan-ish 0\n")
        done, _ = run(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a row of numbers", done.stderr)


if __name__ == "__main__":
    unittest.main()
