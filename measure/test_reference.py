# ------------------------------------------------------------------------------
# test_reference.py        reference-run measure on signals with known answers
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
DECK = f"* reference bench\n.param fclk = {FCLK}\n.param amp_wanted = 2e-3\n.param t_chain = 410e-9\n.end\n"


def record(early_db, late_db, stop=2100e-9):
    """Gain early_db up to 420 ns, moving linearly to late_db by 1 us, then flat."""
    time = np.arange(0, stop, STEP)
    gain_db = np.interp(time, [0, 420e-9, 1e-6, stop], [early_db, early_db, late_db, late_db])
    z = 10 ** (gain_db / 20) * 2e-3 * np.exp(2j * np.pi * F_IF * time + 0.4j)
    smp = np.where((time * F_LO) % 1 >= 0.75, VDD, 0.0)
    return {"time": time, "smp": smp, "zi": z.real, "zq": z.imag}


def write(folder, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "reference.dat", rows, header=" ".join(names), comments="", fmt="%.9e")


class ReferenceTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / "run.sp").write_text(DECK)

    def test_rising_and_falling_gain(self):
        for early, late in ((31.0, 31.15), (31.15, 31.0)):
            write(self.folder, record(early, late))
            result, values = run_measure("reference.py", self.folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(values["chain_window_gain_db"], early, delta=0.01)
            self.assertAlmostEqual(values["reference_gain_db"], late, delta=0.01)
            self.assertAlmostEqual(values["reference_offset_db"], late - early, delta=0.01)

    def test_too_short_fails(self):
        write(self.folder, record(31.0, 31.0, stop=1.2e-6))
        result, _ = run_measure("reference.py", self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("a microsecond later", result.stderr)

    def test_missing_file_fails(self):
        result, _ = run_measure("reference.py", self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("reference.dat", result.stderr)

    def test_garbled_file_fails(self):
        (self.folder / "reference.dat").write_text("time smp zi zq\n0 1 2 3\n1e-9 1 x 3\n")
        result, _ = run_measure("reference.py", self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a row of numbers", result.stderr)


if __name__ == "__main__":
    unittest.main()
