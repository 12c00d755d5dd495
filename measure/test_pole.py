# ------------------------------------------------------------------------------
# test_pole.py             pole measure on decays with known answers
# ------------------------------------------------------------------------------

import tempfile
import unittest
from pathlib import Path

import numpy as np

from testing import run_measure

VDD = 1.2
F_LO = 1735.68e6 / 4
T_LO = 1 / F_LO
STEP = 20e-12
KICK, CYCLES = 6, 22
POLE = 0.72 * np.exp(1j * np.radians(23.2))


def decay(pole, offset=0.0, cycles=CYCLES, kicked=True, fast=0.0):
    """First filter kicked once, beside a faster pole of the blocks around it.

    Both records carry the same slow settling of the blocks around the filter.
    """
    time = np.arange(0, cycles * T_LO, STEP)
    cycle = np.floor(time / T_LO).astype(int)
    z = (offset + 3e-3 * np.exp(-time / 40e-9) * (1 + 0.5j)).astype(complex)
    if kicked:
        late = cycle >= KICK
        z[late] += 1e-3 * (pole ** (cycle[late] - KICK) + 0.3 * fast ** (cycle[late] - KICK))
    smp = np.where((time / T_LO) % 1 >= 0.75, VDD, 0.0)
    return {"time": time, "zi1": z.real, "zq1": z.imag, "smp": smp}


def write(folder, columns, run="pole"):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / f"{run}.dat", rows, header=" ".join(names), comments="", fmt="%.9e")


def write_deck(folder, kick=KICK, stop=CYCLES):
    (folder / "run.sp").write_text(f"* pole bench\n.param tkick = {(kick - 0.5) * T_LO:.6e}\n"
                                   f".param tstop = {stop * T_LO:.6e}\n.end\n")


class PoleTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        write_deck(self.folder)

    def write_both(self, pole, **options):
        write(self.folder, decay(pole, **options))
        write(self.folder, decay(pole, kicked=False, **options), "base")

    def measure(self, pole, **options):
        self.write_both(pole, **options)
        result, figures = run_measure("pole.py", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures

    def fails(self, text):
        result, _ = run_measure("pole.py", self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(text, result.stderr)

    def test_known_pole(self):
        values = self.measure(POLE)
        self.assertAlmostEqual(values["pole_mag"], 0.72, delta=1e-3)
        self.assertAlmostEqual(values["pole_angle_deg"], 23.2, delta=0.05)
        self.assertAlmostEqual(values["centre_mhz"], F_LO * 23.2 / 360 / 1e6, delta=0.05)

    def test_faster_pole_beside_the_filter(self):
        values = self.measure(POLE, fast=0.5 * np.exp(1j * np.radians(-60)))
        self.assertAlmostEqual(values["pole_angle_deg"], 23.2, delta=0.05)
        self.assertAlmostEqual(values["pole_mag"], 0.72, delta=1e-3)

    def test_settling_is_subtracted(self):
        # the same kicked record against a base without the settling reads another pole
        values = self.measure(POLE, offset=2e-4 + 1e-4j)
        self.assertAlmostEqual(values["pole_angle_deg"], 23.2, delta=0.05)
        write(self.folder, {**decay(POLE, kicked=False), "zi1": np.zeros(len(decay(POLE)["time"]))}, "base")
        result, figures = run_measure("pole.py", self.folder)
        self.assertTrue(result.returncode != 0 or abs(figures["pole_angle_deg"] - 23.2) > 0.05)

    def test_rotation_sign(self):
        values = self.measure(np.conj(POLE))
        self.assertAlmostEqual(values["pole_angle_deg"], -23.2, delta=0.05)
        self.assertLess(values["centre_mhz"], 0)

    def test_slower_decay_and_larger_angle(self):
        values = self.measure(0.85 * np.exp(1j * np.radians(45)))
        self.assertAlmostEqual(values["pole_mag"], 0.85, delta=1e-3)
        self.assertAlmostEqual(values["pole_angle_deg"], 45, delta=0.05)

    def test_no_pole_in_band_fails(self):
        self.write_both(0.72)
        self.fails("no decaying pole")

    def test_too_fast_a_decay_fails(self):
        self.write_both(0.05 * np.exp(1j * np.radians(23.2)))
        self.fails("not a filter's decay")

    def test_no_decay_fails(self):
        self.write_both(0.99 * np.exp(1j * np.radians(23.2)))
        self.fails("not a filter's decay")

    def test_missing_base_fails(self):
        write(self.folder, decay(POLE))
        self.fails("base.dat")

    def test_base_with_other_edges_fails(self):
        write(self.folder, decay(POLE))
        write(self.folder, decay(POLE, kicked=False, cycles=CYCLES - 3), "base")
        self.fails("without")

    def test_missing_kick_time_fails(self):
        (self.folder / "run.sp").write_text("* pole bench\n.param tstop = 1e-7\n.end\n")
        self.write_both(POLE)
        self.fails("tkick")

    def test_missing_file(self):
        self.fails("pole.dat")

    def test_garbled_file(self):
        (self.folder / "pole.dat").write_text("time zi1 zq1 smp\n0 1 2 3\n1e-9 nonsense 2 3\n")
        write(self.folder, decay(POLE, kicked=False), "base")
        self.fails("not a row of numbers")

    def test_missing_column(self):
        columns = decay(POLE)
        del columns["zq1"]
        write(self.folder, columns)
        write(self.folder, decay(POLE, kicked=False), "base")
        self.fails("zq1")

    def test_too_few_edges(self):
        write_deck(self.folder, stop=KICK + 4)
        self.write_both(POLE, cycles=KICK + 4)
        self.fails("smp rising edges")


if __name__ == "__main__":
    unittest.main()
