# ------------------------------------------------------------------------------
# test_table.py            filter capacitor areas from schematic and layout
# ------------------------------------------------------------------------------

import tempfile
import unittest
from pathlib import Path

from table import MeasureError, branch_areas, parabola_peak

SCHEMATIC = """.subckt sampler rf vss
XCHp1 i1p vss cap_cmim w=7e-6 l=7e-6 m=1
XCHp2 i1p vss cap_cmim w=7e-6 l=7e-6 m=1
XCHn1 i1n vss cap_cmim w=7e-6 l=7e-6 m=1
XCHn2 i1n vss cap_cmim w=7e-6 l=7e-6 m=1
XCRa1 cra vss cap_cmim w=7e-6 l=7e-6 m=1
XCRb1 crb vss cap_cmim w=7e-6 l=7e-6 m=1
.ends
"""

EXTRACTED = """.subckt sampler rf vss
X1 vss vss cap_cmim l=7.05u w=7.05u
X3 i1p vss cap_cmim l=7.05u w=7.05u
X4 q1n vss cap_cmim l=7.05u w=7.05u
X5 cra vss cap_cmim l=7.05u w=7.05u
Cw0 cra crb 5.7e-15
.ends
.subckt csbpf i2p vss
X1 i2p vss cap_cmim l=5.8u w=5.8u
X2 crc vss cap_cmim l=5.8u w=5.8u
X3 crd vss cap_cmim l=5.8u w=5.8u
.ends
"""


class BranchAreaTest(unittest.TestCase):

    def write(self, text):
        path = Path(tempfile.mkdtemp()) / "cells.spice"
        path.write_text(text)
        return path

    def test_schematic_units(self):
        history, rotating = branch_areas(self.write(SCHEMATIC), "sampler")
        self.assertAlmostEqual(history, 4 * 49 / 4)
        self.assertAlmostEqual(rotating, 2 * 49 / 4)

    def test_extracted_units_and_dummies(self):
        path = self.write(EXTRACTED)
        history, rotating = branch_areas(path, "sampler")
        self.assertAlmostEqual(history, 2 * 7.05 ** 2 / 4)
        self.assertAlmostEqual(rotating, 7.05 ** 2 / 4)
        history, rotating = branch_areas(path, "csbpf")
        self.assertAlmostEqual(history, 5.8 ** 2 / 4)
        self.assertAlmostEqual(rotating, 2 * 5.8 ** 2 / 4)

    def test_missing_size_fails(self):
        path = self.write(SCHEMATIC.replace("XCRb1 crb vss cap_cmim w=7e-6 l=7e-6", "XCRb1 crb vss cap_cmim w=7e-6"))
        with self.assertRaisesRegex(MeasureError, "no w and l"):
            branch_areas(path, "sampler")

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(MeasureError, "no subcircuit csbpf"):
            branch_areas(self.write(SCHEMATIC), "csbpf")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(MeasureError, "no such netlist"):
            branch_areas("/nonexistent/cells.spice", "sampler")


class ParabolaPeakTest(unittest.TestCase):
    """The centre of three passband gains, refused where the parabola does not peak among the tones."""

    def test_peak_inside(self):
        self.assertAlmostEqual(parabola_peak([20.34, 27.12, 33.9], [22.0, 23.0, 22.0]), 27.12, places=6)

    def test_rising_gains_fail(self):
        with self.assertRaises(MeasureError) as caught:
            parabola_peak([20.34, 27.12, 33.9], [22.0, 23.0, 23.6])
        self.assertIn("outside the tones", str(caught.exception))

    def test_no_peak_fails(self):
        with self.assertRaises(MeasureError):
            parabola_peak([20.34, 27.12, 33.9], [23.0, 22.0, 23.0])


if __name__ == "__main__":
    unittest.main()
