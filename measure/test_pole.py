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
CYCLES = 26
KICK = 4


def decay(pole, offset=0.0, start=1e-3):
    """Rotating decay held for a LO cycle after each rotation, read by smp 3/4 later."""
    time = np.arange(0, CYCLES * T_LO, STEP)
    cycle = np.floor(time / T_LO).astype(int)
    z = np.full(len(time), offset, dtype=complex)
    after = cycle >= KICK
    z[after] += start * pole ** (cycle[after] - KICK)
    smp = np.where((time / T_LO) % 1 >= 0.75, VDD, 0.0)
    return time, z, smp


def write(folder, columns, names=None):
    names = names or list(columns)
    rows = np.column_stack([columns[name] for name in names])
    header = " ".join(names)
    np.savetxt(folder / "pole.dat", rows, header=header, comments="", fmt="%.9e")


def cells(history, rotating, width):
    """A filter subcircuit with its branch units, as xschem writes them."""
    lines = []
    for branch, node in enumerate(("i1p", "q1p", "i1n", "q1n")):
        lines += [f"XCH{branch}u{unit} {node} vss cap_cmim w={width}e-6 l={width}e-6 m=1" for unit in range(history)]
        lines += [f"XCR{branch}u{unit} cr{branch} vss cap_cmim w={width}e-6 l={width}e-6 m=1" for unit in range(rotating)]
    return "\n".join(lines)


def write_cells(folder, loads=4):
    text = (f".subckt sampler rf vss\n{cells(30, 13, 7)}\n.ends\n"
            f".subckt csbpf i2p vss\n{cells(9, 9, 5.8)}\n.ends\n")
    (folder / "cells.spice").write_text(text)
    adc = "".join(f"Xadc{n} node{n} 0 cap_cmim w=18.26u l=18.26u\n" for n in range(loads))
    (folder / "run.sp").write_text(f"* pole bench\n{adc}.end\n")


def run(folder, block="sampler"):
    return run_measure("pole.py", folder, block)[0]


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


class PoleTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        write_cells(self.folder)

    def measure(self, pole, block="sampler", **options):
        time, z, smp = decay(pole, **options)
        write(self.folder, {"time": time, "zi": z.real, "zq": z.imag, "smp": smp})
        result = run(self.folder, block)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def assert_fails(self, pole, text, block="sampler", until=None):
        time, z, smp = decay(pole)
        keep = time < until if until else slice(None)
        write(self.folder, {"time": time[keep], "zi": z.real[keep], "zq": z.imag[keep], "smp": smp[keep]})
        result = run(self.folder, block)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(text, result.stderr)

    def test_drawn_pole(self):
        pole = 0.74 * np.exp(1j * np.radians(23.4))
        values = self.measure(pole)
        self.assertAlmostEqual(values["pole_mag"], 0.74, delta=1e-3)
        self.assertAlmostEqual(values["pole_angle_deg"], 23.4, delta=0.05)
        self.assertAlmostEqual(values["centre_mhz"], F_LO * 23.4 / 360 / 1e6, delta=0.05)
        drawn = abs(30 + 13j) / 43
        self.assertAlmostEqual(values["lambda"], 1 - 0.74 / drawn, delta=2e-3)

    def test_csbpf_drawn_pole_counts_the_load(self):
        values = self.measure(0.70 * np.exp(1j * np.radians(25)), block="csbpf")
        history, rotating = 9 * 5.8 ** 2 + 18.26 ** 2, 9 * 5.8 ** 2
        drawn = abs(history + 1j * rotating) / (history + rotating)
        self.assertAlmostEqual(values["lambda"], 1 - 0.70 / drawn, delta=2e-3)

    def test_unit_counts_are_read(self):
        # 26 history units against 30 moves the drawn pole, and lambda with it
        (self.folder / "cells.spice").write_text(f".subckt sampler rf vss\n{cells(26, 13, 7)}\n.ends\n")
        values = self.measure(0.74 * np.exp(1j * np.radians(23.4)))
        drawn = abs(26 + 13j) / 39
        self.assertAlmostEqual(values["lambda"], 1 - 0.74 / drawn, delta=2e-3)

    def test_missing_cells_fail(self):
        (self.folder / "cells.spice").unlink()
        self.assert_fails(0.74, "cells.spice")

    def test_csbpf_without_load_fails(self):
        write_cells(self.folder, loads=0)
        self.assert_fails(0.74, "ADC load", block="csbpf")

    def test_rotation_sign(self):
        values = self.measure(0.74 * np.exp(-1j * np.radians(23.4)))
        self.assertAlmostEqual(values["pole_angle_deg"], -23.4, delta=0.05)
        self.assertLess(values["centre_mhz"], 0)

    def test_slower_decay_and_larger_angle(self):
        values = self.measure(0.9 * np.exp(1j * np.radians(45)))
        self.assertAlmostEqual(values["pole_mag"], 0.9, delta=1e-3)
        self.assertAlmostEqual(values["pole_angle_deg"], 45, delta=0.05)

    def test_fixed_offset_is_removed(self):
        pole = 0.74 * np.exp(1j * np.radians(23.4))
        values = self.measure(pole, offset=2e-4 + 1e-4j)
        self.assertAlmostEqual(values["pole_mag"], 0.74, delta=1e-3)
        self.assertAlmostEqual(values["pole_angle_deg"], 23.4, delta=0.05)

    def test_missing_file(self):
        result = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("pole.dat", result.stderr)

    def test_garbled_file(self):
        (self.folder / "pole.dat").write_text("time zi zq smp\n0 1 2 3\n1e-9 nonsense 2 3\n")
        result = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a row of numbers", result.stderr)

    def test_missing_column(self):
        time, z, smp = decay(0.74)
        write(self.folder, {"time": time, "zi": z.real, "smp": smp})
        result = run(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("zq", result.stderr)

    def test_too_few_edges(self):
        self.assert_fails(0.74, "smp rising edges", until=3 * T_LO)

    def test_too_few_usable_cycles(self):
        self.assert_fails(0.05, "usable decay cycles")

    def test_unknown_block(self):
        result = run(self.folder, block="lnta")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main()
