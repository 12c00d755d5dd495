# ------------------------------------------------------------------------------
# test_startup.py           tests of the start-up measure
# ------------------------------------------------------------------------------
import tempfile
import unittest
from pathlib import Path

import startup

REFERENCE = {"ibias": 100e-6, "ilnta": 4e-3, "igm": 1e-3}


def write(folder, name, columns):
    names = list(columns)
    rows = zip(*columns.values())
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
    Path(folder, name).write_text(text + "\n")


def ramp_file(folder, name, ramp_end, scale=None):
    """Currents that sit at the reference; scale multiplies one current after the ramp."""
    time = [index * 10e-9 for index in range(int((ramp_end + 1.2e-6) / 10e-9) + 1)]
    columns = {"time": time}
    for current, value in REFERENCE.items():
        factor = scale.get(current, 1.0) if scale else 1.0
        columns[current] = [value * (factor if moment > ramp_end + 300e-9 else 1.0) for moment in time]
    write(folder, name, columns)


def operating_point(folder, values=REFERENCE):
    write(folder, "startup_op.dat", {"vbias#branch": [values["ibias"]], **{k: [v] for k, v in values.items()}})


class StartupTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_error(self):
        operating_point(self.folder)
        ramp_file(self.folder, "startup_20ns.dat", 20e-9, {"igm": 1.03})
        ramp_file(self.folder, "startup_10us.dat", 10e-6)
        error, file, name, _ = startup.measure(self.folder)
        self.assertAlmostEqual(error, 3.0, places=6)
        self.assertEqual((file, name), ("startup_20ns.dat", "igm"))

    def test_worst_in_either_order(self):
        operating_point(self.folder)
        ramp_file(self.folder, "startup_20ns.dat", 20e-9, {"ibias": 0.99})
        ramp_file(self.folder, "startup_10us.dat", 10e-6, {"ilnta": 1.05})
        self.assertAlmostEqual(startup.measure(self.folder)[0], 5.0, places=6)
        ramp_file(self.folder, "startup_20ns.dat", 20e-9, {"ilnta": 1.05})
        ramp_file(self.folder, "startup_10us.dat", 10e-6, {"ibias": 0.99})
        self.assertAlmostEqual(startup.measure(self.folder)[0], 5.0, places=6)

    def test_half_current_is_fifty_percent(self):
        operating_point(self.folder)
        ramp_file(self.folder, "startup_20ns.dat", 20e-9, {"ibias": 0.5})
        ramp_file(self.folder, "startup_10us.dat", 10e-6)
        self.assertAlmostEqual(startup.measure(self.folder)[0], 50.0, places=6)

    def test_negative_branch_current_is_read_as_magnitude(self):
        operating_point(self.folder, {k: -v for k, v in REFERENCE.items()})
        ramp_file(self.folder, "startup_20ns.dat", 20e-9)
        ramp_file(self.folder, "startup_10us.dat", 10e-6)
        self.assertAlmostEqual(startup.measure(self.folder)[0], 0.0, places=9)

    def test_zero_current_state_fails(self):
        operating_point(self.folder, {"ibias": 1e-12, "ilnta": 1e-12, "igm": 1e-12})
        ramp_file(self.folder, "startup_20ns.dat", 20e-9)
        ramp_file(self.folder, "startup_10us.dat", 10e-6)
        with self.assertRaises(startup.MeasureError):
            startup.measure(self.folder)

    def test_missing_file_fails(self):
        operating_point(self.folder)
        ramp_file(self.folder, "startup_20ns.dat", 20e-9)
        with self.assertRaises(startup.MeasureError):
            startup.measure(self.folder)

    def test_garbled_file_fails(self):
        operating_point(self.folder)
        ramp_file(self.folder, "startup_20ns.dat", 20e-9)
        Path(self.folder, "startup_10us.dat").write_text("time ibias ilnta igm\n0 1e-4 nonsense 1e-3\n")
        with self.assertRaises(startup.MeasureError):
            startup.measure(self.folder)

    def test_short_run_fails(self):
        operating_point(self.folder)
        ramp_file(self.folder, "startup_20ns.dat", 20e-9)
        write(self.folder, "startup_10us.dat", {"time": [0, 5e-6], "ibias": [0, 1e-4], "ilnta": [0, 4e-3], "igm": [0, 1e-3]})
        with self.assertRaises(startup.MeasureError):
            startup.measure(self.folder)


if __name__ == "__main__":
    unittest.main()
