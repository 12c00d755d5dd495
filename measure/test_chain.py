# ------------------------------------------------------------------------------
# test_chain.py            chain measure on signals with known answers
# ------------------------------------------------------------------------------

import tempfile
import unittest
from pathlib import Path

import numpy as np

from testing import run_measure

VDD = 1.2
FCLK = 1735.68e6
F_LO = FCLK / 4
T_LO = 1 / F_LO
F_IF = F_LO / 16
STEP = 10e-12
T_TONES = 450e-9
STOP = 660e-9
T_EN = 20e-9
T_CLOCK = 25e-9  # first clk_seq rise
T_RUN_CLOCKS, T_READY_CLOCKS = 10, 22

DECK = f"""* chain parameters for the measure's tests
.param fclk={FCLK}
.param amp_wanted=2e-3
.param amp_tone=2e-3
.param amp_image=20e-3
.param t_tones=450e-9
"""


def square(time, start, period, duty=0.5):
    phase = (time - start) / period
    return np.where((time >= start) & (phase % 1 < duty), VDD, 0.0)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, data, fmt="%.9e")


class Chain:
    """Synthetic chain bench output: a sequencer, rotation phases and a complex IF."""

    def __init__(self, gain_db=31.0, t_settled=150e-9, reject_db=50.0, centre_mhz=28.0, clocks=(10, 22),
                 sign=1, vdds_dip=None, pole=None, drift_db=0.0, common=0.3, output_dip=None):
        self.time = np.arange(0, STOP + STEP / 2, STEP)
        t = self.time
        t_clk = 4 * T_LO
        clock_rises = T_CLOCK + t_clk * np.arange(40)
        self.t_run = clock_rises[clocks[0] - 1] + 0.2e-9
        t_ready = clock_rises[clocks[1] - 1] + 0.2e-9
        self.smp_start = self.t_run + 0.3e-9
        self.t_settled = t_settled
        gain = 10 ** (gain_db / 20)
        # a gain that still climbs by drift_db over the last four IF periods of the wanted tone
        climb = 10 ** (drift_db / 20 * np.clip((t - (T_TONES - 4 / F_IF)) / (4 / F_IF), 0, 1))
        on = np.where(t >= t_settled, gain * climb, 0.0)
        z = on * 2e-3 * np.exp(2j * np.pi * sign * F_IF * t + 0.3j)
        self.envelope = np.ones_like(t)
        if pole is not None:
            # a step to |p| at each rotation (r falling, 0.21 T_LO after smp) and a linear recovery
            self.step_start = self.smp_start - 0.75 * T_LO + 0.96 * T_LO
            self.envelope = self.shape(t, pole)
            z = z * self.envelope
        vdds = np.full_like(t, VDD - 0.01)
        if vdds_dip is not None:
            vdds[np.abs(t - vdds_dip) < 1e-9] = VDD - 0.05
        self.wanted = {
            "time": t, "en": np.where(t >= T_EN, VDD, 0.0), "clk_seq": square(t, T_CLOCK, t_clk),
            "run": np.where(t >= self.t_run, VDD, 0.0), "ready": np.where(t >= t_ready, VDD, 0.0),
            "vdds": vdds, "smp": square(t, self.smp_start, T_LO, 0.25), "zi": z.real, "zq": z.imag,
        }
        for index in range(4):
            self.wanted[f"r{index + 1}"] = square(t, self.smp_start - 0.75 * T_LO + index * T_LO, 4 * T_LO, 0.24)

        # passband tones on a parabola in dB and the image join at T_TONES
        def passband(f_mhz):
            return gain_db - 0.02 * (f_mhz - centre_mhz) ** 2

        later = t >= T_TONES
        tones = np.zeros_like(t, dtype=complex)
        for share in (0.75, 1.25):
            level = 10 ** (passband(share * F_IF / 1e6) / 20)
            tones += later * level * 2e-3 * np.exp(2j * np.pi * share * F_IF * t)
        self.gain_tones = passband(F_IF / 1e6)
        wanted_later = 10 ** (self.gain_tones / 20) * 2e-3 * np.exp(2j * np.pi * sign * F_IF * t + 0.3j)
        z = np.where(later, wanted_later, z)
        image = 10 ** ((self.gain_tones - reject_db) / 20) * 20e-3
        z = z + tones + later * image * np.exp(-2j * np.pi * F_IF * t + 1.1j)
        self.wanted["zi"], self.wanted["zq"] = z.real, z.imag
        self.wanted["zi1"], self.wanted["zq1"] = z.real / 10, z.imag / 10

        # single-ended outputs about their common mode, one dipping for a nanosecond
        level = np.full_like(t, common)
        if output_dip is not None:
            level[np.abs(t - output_dip[0]) < 1e-9] = output_dip[1]
        self.wanted["out_ip"], self.wanted["out_in"] = level + z.real / 2, common - z.real / 2
        self.wanted["out_qp"], self.wanted["out_qn"] = common + z.imag / 2, common - z.imag / 2
        after = t >= self.t_run
        self.out_min = min(np.min(self.wanted[name][after]) for name in ("out_ip", "out_in", "out_qp", "out_qn"))
        self.out_max = max(np.max(self.wanted[name][after]) for name in ("out_ip", "out_in", "out_qp", "out_qn"))

    def shape(self, t, pole):
        share = ((t - self.step_start) / T_LO) % 1
        return pole + (1 - pole) * share

    def run(self, drop=None, garble=False):
        folder = Path(tempfile.mkdtemp())
        deck = folder / "chain.sp"
        deck.write_text(DECK)
        write(folder / "chain.dat", {name: value for name, value in self.wanted.items() if name != drop})
        if garble:
            with open(folder / "chain.dat", "a") as file:
                file.write("1e-9 0.5 nonsense 0.1\n")
        done, figures = run_measure("chain.py", folder, deck)
        return done, figures


class ChainTest(unittest.TestCase):

    def test_known_answers(self):
        chain = Chain(gain_db=31.0, reject_db=50.0, centre_mhz=28.0)
        done, figures = chain.run()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["gain_db"], 31.0, delta=0.05)
        self.assertAlmostEqual(figures["reject_db"], 50.0, delta=0.1)
        self.assertAlmostEqual(figures["centre_mhz"], 28.0, delta=0.05)
        self.assertAlmostEqual(figures["gain_tones_db"], chain.gain_tones, delta=0.05)
        self.assertAlmostEqual(figures["gain_filter1_db"], 11.0, delta=0.05)
        self.assertEqual(figures["clk_seq_to_run"], 10)
        self.assertEqual(figures["clk_seq_to_ready"], 22)

    def test_settle_is_fourteenth_sample_after_step(self):
        # a window holding k of 16 samples of the final tone reads 20 log(k/16): k = 14 is -1.16 dB
        chain = Chain(t_settled=150e-9)
        done, figures = chain.run()
        self.assertEqual(done.returncode, 0, done.stderr)
        samples = chain.smp_start + T_LO * np.arange(400)
        fourteenth = samples[samples >= 150e-9][13]
        self.assertAlmostEqual(figures["settle_ns"], (fourteenth - T_EN) * 1e9, delta=0.05)

    def test_settle_before_run_counts_the_first_window(self):
        chain = Chain(t_settled=0)
        done, figures = chain.run()
        self.assertEqual(done.returncode, 0, done.stderr)
        first_window_end = chain.smp_start + 15 * T_LO
        self.assertAlmostEqual(figures["settle_ns"], (first_window_end - T_EN) * 1e9, delta=0.05)

    def test_rotation_step(self):
        chain = Chain(pole=0.73)
        done, figures = chain.run()
        self.assertEqual(done.returncode, 0, done.stderr)
        edge = chain.step_start + 100 * T_LO
        expected = 20 * np.log10(chain.shape(edge - 60e-12, 0.73) / chain.shape(edge + 400e-12, 0.73))
        self.assertAlmostEqual(figures["read_step_db"], expected, delta=0.05)
        self.assertGreater(expected, 1.5)
        done, figures = Chain().run()
        self.assertAlmostEqual(figures["read_step_db"], 0.0, delta=0.02)

    def test_centre_below_and_above(self):
        for centre in (26.0, 28.4):
            done, figures = Chain(centre_mhz=centre).run()
            self.assertAlmostEqual(figures["centre_mhz"], centre, delta=0.05)

    def test_swapped_sign_reads_no_gain(self):
        done, figures = Chain(sign=-1).run()
        self.assertLess(figures.get("gain_db", -200), -40)

    def test_wrong_edge_count_fails(self):
        done, _ = Chain(clocks=(9, 22)).run()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not 10 and 22", done.stderr)

    def test_vdds_minimum_early_and_late(self):
        for dip in (200e-9, 420e-9):
            done, figures = Chain(vdds_dip=dip).run()
            self.assertAlmostEqual(figures["vdds_min_v"], VDD - 0.05, delta=0.002)
        done, figures = Chain().run()
        self.assertAlmostEqual(figures["vdds_min_v"], VDD - 0.01, delta=0.002)

    def test_output_extremes(self):
        chain = Chain(common=0.3)
        done, figures = chain.run()
        self.assertAlmostEqual(figures["out_min_v"], chain.out_min, delta=1e-4)
        self.assertAlmostEqual(figures["out_max_v"], chain.out_max, delta=1e-4)
        self.assertLess(figures["out_min_v"], 0.3 - 0.02)
        self.assertGreater(figures["out_max_v"], 0.3 + 0.02)
        # a dip below vss early or late in the run, and one before run that does not count
        for when in (200e-9, 600e-9):
            done, figures = Chain(output_dip=(when, -0.12)).run()
            self.assertAlmostEqual(figures["out_min_v"], -0.12 + chain.wanted["zi"][int(when / STEP)] / 2, delta=0.02)
        done, figures = Chain(output_dip=(40e-9, -0.5)).run()
        self.assertGreater(figures["out_min_v"], 0.2)

    def test_small_drift_is_printed(self):
        done, figures = Chain(drift_db=0.06).run()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["gain_drift_db"], 0.03, delta=0.01)

    def test_unsettled_reference_fails(self):
        for drift in (0.3, -0.3):
            done, _ = Chain(drift_db=drift).run()
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("has not settled", done.stderr)

    def test_missing_column_fails(self):
        done, _ = Chain().run(drop="smp")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no column smp", done.stderr)

    def test_garbled_file_fails(self):
        done, _ = Chain().run(garble=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("not a row of numbers", done.stderr)

    def test_missing_file_fails(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "chain.sp").write_text(DECK)
        done, _ = run_measure("chain.py", folder, folder / "chain.sp")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no such file", done.stderr)


if __name__ == "__main__":
    unittest.main()
