# ------------------------------------------------------------------------------
# test_logic.py            tests of the sequencer bench script
# ------------------------------------------------------------------------------

import shutil
import stat
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import cputime
from logic import parse_counts
from table import MeasureError
from testing import printed_figures

HERE = Path(__file__).resolve().parent

# Stand-ins for the simulators, alone on PATH: each run prints the text that a
# variable names for its top module, and a variable ending in _EXIT sets its
# status.
FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
    case $1 in -s) top=$2; shift;; -o) out=$2; shift;; esac; shift
done
echo "$top" > "$out"
"""
FAKE_VVP = """#!/bin/sh
top=$(cat "$2")
eval "printf '%b' \\"\\$ICARUS_$top\\""
eval "exit \\${ICARUS_EXIT:-0}"
"""
FAKE_VERILATOR = """#!/bin/sh
while [ $# -gt 0 ]; do
    case $1 in --top-module) top=$2; shift;; -Mdir) dir=$2; shift;; esac; shift
done
mkdir -p "$dir"
printf '#!/bin/sh\\nprintf "%%b" "$VERILATOR_%s"\\nexit ${VERILATOR_EXIT:-0}\\n' "$top" > "$dir/$top"
chmod +x "$dir/$top"
"""


def bench_text(failures, unknown=0, top="sequencer_tb", wake=0.25):
    verdict = "PASS" if failures == 0 else "FAIL"
    return (f"cases = 824\\nwake_error_db = {wake}\\nfailures = {failures}\\n"
            f"unknown_outputs = {unknown}\\n{top} {verdict}\\n")


class LogicTest(unittest.TestCase):

    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        tools = self.root / "tools"
        tools.mkdir()
        for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP), ("verilator", FAKE_VERILATOR)):
            (tools / name).write_text(text)
            (tools / name).chmod(stat.S_IRWXU)
        for name in ("sh", "cat", "mkdir", "chmod"):
            (tools / name).symlink_to(shutil.which(name))
        kit = self.root / "pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
        kit.mkdir(parents=True)
        (kit / "sg13g2_udp.v").write_text("")
        (kit / "sg13g2_stdcell.v").write_text("")
        for name in ("rtl/sequencer.sv", "model/strip_model.sv", "tb/sequencer_tb.sv", "tb/sequencer_reset_tb.sv"):
            (self.root / name).parent.mkdir(parents=True, exist_ok=True)
            (self.root / name).write_text("")
        (self.root / "tb/sequencer_tb.f").write_text("// sources\nrtl/sequencer.sv\nmodel/strip_model.sv\n"
                                                     "tb/sequencer_tb.sv\n")
        (self.root / "tb/sequencer_reset_tb.f").write_text("rtl/sequencer.sv\ntb/sequencer_reset_tb.sv\n")
        (self.root / "run").mkdir()
        self.path = str(tools)

    def run_bench(self, icarus, verilator, reset, **extra):
        environment = {
            "PATH": self.path,
            "PDK_ROOT": str(self.root / "pdk"),
            "SIGNOFF_DIR": str(self.root / "run"),
            "ICARUS_sequencer_tb": icarus,
            "VERILATOR_sequencer_tb": verilator,
            "ICARUS_sequencer_reset_tb": reset,
            **extra,
        }
        done = subprocess.run([sys.executable, str(HERE / "logic.py"), "tb/sequencer_tb.f", "tb/sequencer_reset_tb.f"],
                              capture_output=True, text=True, cwd=self.root, env=environment)
        return done, printed_figures(done)

    def test_counts_add_over_simulators(self):
        done, figures = self.run_bench(bench_text(3, 1), bench_text(4), bench_text(2, 5, "sequencer_reset_tb"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures["failures_icarus"], 3)
        self.assertEqual(figures["failures_verilator"], 4)
        self.assertEqual(figures["failures_reset"], 2)
        self.assertEqual(figures["failures"], 9)
        self.assertEqual(figures["unknown_outputs"], 6)

    def test_simulators_in_either_order(self):
        _, first = self.run_bench(bench_text(1, wake=0.4), bench_text(6, wake=1.5),
                                  bench_text(0, top="sequencer_reset_tb"))
        _, second = self.run_bench(bench_text(6, wake=1.5), bench_text(1, wake=0.4),
                                   bench_text(0, top="sequencer_reset_tb"))
        self.assertEqual((first["failures_icarus"], first["failures_verilator"]), (1, 6))
        self.assertEqual((second["failures_icarus"], second["failures_verilator"]), (6, 1))
        self.assertEqual(first["failures"], 7)
        self.assertEqual(second["failures"], 7)
        self.assertEqual(first["wake_error_db"], 1.5)
        self.assertEqual(second["wake_error_db"], 1.5)

    def test_clean_run_is_zero(self):
        done, figures = self.run_bench(bench_text(0), bench_text(0), bench_text(0, top="sequencer_reset_tb"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual((figures["failures"], figures["unknown_outputs"]), (0, 0))

    def test_prints_its_time_for_the_report(self):
        done, _ = self.run_bench(bench_text(0), bench_text(0), bench_text(0, top="sequencer_reset_tb"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(len(cputime.COMMAND.findall(done.stdout)), 1)

    def test_missing_simulator_fails(self):
        (self.root / "tools/verilator").unlink()
        done, _ = self.run_bench(bench_text(0), bench_text(0), bench_text(0, top="sequencer_reset_tb"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("verilator", done.stderr)

    def test_crash_fails(self):
        done, _ = self.run_bench(bench_text(0), bench_text(0), bench_text(0, top="sequencer_reset_tb"),
                                 VERILATOR_EXIT="134")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("exited with 134", done.stderr)

    def test_silent_run_fails(self):
        done, _ = self.run_bench("", bench_text(0), bench_text(0, top="sequencer_reset_tb"))
        self.assertNotEqual(done.returncode, 0)

    def test_missing_source_fails(self):
        (self.root / "model/strip_model.sv").unlink()
        done, _ = self.run_bench(bench_text(0), bench_text(0), bench_text(0, top="sequencer_reset_tb"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("model/strip_model.sv", done.stderr)

    def test_missing_kit_fails(self):
        done, _ = self.run_bench(bench_text(0), bench_text(0), bench_text(0, top="sequencer_reset_tb"),
                                 PDK_ROOT=str(self.root / "nokit"))
        self.assertNotEqual(done.returncode, 0)


class ParseTest(unittest.TestCase):

    def test_known_counts(self):
        text = "FAIL at 1.000 ns: x\nfailures = 12\nunknown_outputs = 3\nsequencer_tb FAIL\n"
        self.assertEqual(parse_counts(text, "sequencer_tb"), {"failures": 12, "unknown_outputs": 3})

    def test_garbled_count_fails(self):
        with self.assertRaisesRegex(MeasureError, "not a count"):
            parse_counts("failures = many\nunknown_outputs = 0\nsequencer_tb FAIL\n", "sequencer_tb")

    def test_repeated_count_fails(self):
        text = "failures = 0\nunknown_outputs = 0\nfailures = 2\nsequencer_tb FAIL\n"
        with self.assertRaisesRegex(MeasureError, "2 times"):
            parse_counts(text, "sequencer_tb")

    def test_missing_verdict_fails(self):
        with self.assertRaisesRegex(MeasureError, "PASS or FAIL"):
            parse_counts("failures = 0\nunknown_outputs = 0\n", "sequencer_tb")

    def test_verdict_against_count_fails(self):
        with self.assertRaisesRegex(MeasureError, "PASS with failures = 2"):
            parse_counts("failures = 2\nunknown_outputs = 0\nsequencer_tb PASS\n", "sequencer_tb")
        with self.assertRaisesRegex(MeasureError, "FAIL with failures = 0"):
            parse_counts("failures = 0\nunknown_outputs = 0\nsequencer_tb FAIL\n", "sequencer_tb")


if __name__ == "__main__":
    unittest.main()
