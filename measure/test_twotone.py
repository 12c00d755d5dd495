# ------------------------------------------------------------------------------
# test_twotone.py          IIP3 measure on a signal with a known intercept
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from test_chain import F_IF, FCLK, STEP, T_LO, square, write
from twotone import available_dbm

HERE = Path(__file__).resolve().parent
AMP_PILOT, AMP_TONE = 2e-3, 3.5e-3
DECK = f"""* two-tone parameters for the measure's tests
.param fclk={FCLK}
.param amp_pilot={AMP_PILOT}
.param amp_tone={AMP_TONE}
.param t_tones=450e-9
"""


def run(iip3_dbm, gain_db=33.0, sign=1, amp_tone=AMP_TONE):
    time = np.arange(0, 660e-9, STEP)
    smp = square(time, 100e-9, T_LO, 0.25)
    gain = 10 ** (gain_db / 20)
    later = time >= 450e-9
    z = ~later * gain * AMP_PILOT * np.exp(2j * np.pi * F_IF * time)
    im3_input_db = 20 * np.log10(amp_tone) - 2 * (iip3_dbm - available_dbm(amp_tone))
    z = z + later * gain * amp_tone * (0.8 * np.exp(2j * np.pi * 1.25 * F_IF * time)
                                       + 0.5 * np.exp(2j * np.pi * 1.5 * F_IF * time))
    z = z + later * gain * 10 ** (im3_input_db / 20) * np.exp(2j * np.pi * sign * F_IF * time + 0.7j)
    folder = Path(tempfile.mkdtemp())
    (folder / "run.sp").write_text(DECK + f".param amp_tone={amp_tone}\n")
    write(folder / "twotone.dat", {"time": time, "smp": smp, "zi": z.real, "zq": z.imag})
    done = subprocess.run([sys.executable, str(HERE / "twotone.py")], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, {name: float(value) for name, value in figures.items()}


class TwotoneTest(unittest.TestCase):

    def test_available_power_of_a_matched_source(self):
        # 0.6325 V open circuit gives 0.3162 V peak across 50 ohm, 1 mW
        self.assertAlmostEqual(available_dbm(0.6325), 0.0, delta=0.01)

    def test_known_intercepts(self):
        for iip3 in (-20.0, -12.0):
            done, figures = run(iip3)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertAlmostEqual(figures["iip3_dbm"], iip3, delta=0.1)
            self.assertAlmostEqual(figures["gain_pilot_db"], 33.0, delta=0.05)

    def test_swept_level_is_read_from_the_run(self):
        # a sweep sets the level after the deck's own line
        done, figures = run(-16.0, amp_tone=6e-3)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["iip3_dbm"], -16.0, delta=0.1)
        self.assertAlmostEqual(figures["tone_dbm"], available_dbm(6e-3), delta=0.01)

    def test_product_on_the_wrong_side_reads_high(self):
        done, figures = run(-12.0, sign=-1)
        self.assertGreater(figures["iip3_dbm"], 0)

    def test_missing_file_fails(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "run.sp").write_text(DECK)
        done = subprocess.run([sys.executable, str(HERE / "twotone.py")],
                              capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no such file", done.stderr)


if __name__ == "__main__":
    unittest.main()
