# ------------------------------------------------------------------------------
# test_flow_report.py      route and timing figures of the flow
# ------------------------------------------------------------------------------

import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent

METRICS = "logs/ihp-sg13g2/sequencer/base/5_2_route.json"
DRC = "reports/ihp-sg13g2/sequencer/base/5_route_drc.rpt"
FINAL = "logs/ihp-sg13g2/sequencer/base/6_report.json"


def path(check, kind, slack):
    """One reported path of OpenSTA, trimmed to the lines that are read."""
    endpoints = {
        "gating": "isolation (rising clock gating-check end-point clocked by clk)",
        "recovery": "run$_DFFE_PN0P_\n          (recovery check against rising-edge clock clk)",
        "synchroniser recovery": "synchroniser[1]$_DFF_PN0_\n          (recovery check against rising-edge "
                                 "clock clk)",
        "removal": "synchroniser[0]$_DFF_PN0_\n          (removal check against rising-edge clock clk)",
        "flop": "run$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)",
    }
    state = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: en (input port clocked by clk)\nEndpoint: {endpoints[check]}\n"
            f"Path Group: asynchronous\nPath Type: {kind}\n\n   0.000    0.000   clock clk (rise edge)\n"
            f"-----------------------------------------------------------\n"
            f"           {slack:.3f}   slack ({state})\n\n\n")


def report(corner, setup, hold, gating_hold=-4.5, removal=(-0.04, 0.1), listed=True):
    text = (f"== {corner}: setup\n" + path("flop", "max", setup) + f"== {corner}: hold\n"
            + path("flop", "min", hold) + f"flow_slack setup {corner} {setup:.4f}\n"
            f"flow_slack hold {corner} {hold:.4f}\n")
    if listed:
        text += (f"== {corner}: under the en exception\n" + path("gating", "max", 9.1)
                 + path("gating", "min", gating_hold) + path("recovery", "max", 9.0)
                 + "".join(path("removal", "min", value) for value in removal)
                 + path("synchroniser recovery", "max", 9.2))
    return text


class FlowReportTest(unittest.TestCase):

    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.route(0)

    def route(self, count, listed=None):
        (self.work / METRICS).parent.mkdir(parents=True, exist_ok=True)
        (self.work / DRC).parent.mkdir(parents=True, exist_ok=True)
        (self.work / METRICS).write_text(json.dumps({"detailedroute__route__drc_errors": count}))
        self.limits(0, 0, 0)
        entries = count if listed is None else listed
        (self.work / DRC).write_text("".join(f"violation type: Short\n\tsrcs: net{i} net{i + 1}\n"
                                             for i in range(entries)))

    def limits(self, slew, cap, fanout):
        (self.work / FINAL).write_text(json.dumps({"finish__timing__drv__max_slew": slew,
                                                   "finish__timing__drv__max_cap": cap,
                                                   "finish__timing__drv__max_fanout": fanout,
                                                   "finish__timing__drv__max_fanout_limit": 8}))

    def write(self, slow, fast):
        (self.work / "timing_slow.rpt").write_text(slow)
        (self.work / "timing_fast.rpt").write_text(fast)

    def measure(self):
        # the report also prints lines that are not figures
        result = subprocess.run([sys.executable, str(HERE / "flow_report.py"), str(self.work)],
                                capture_output=True, text=True)
        figures = {}
        for line in result.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name] = float(value)
        return result, figures

    def test_worst_over_corners(self):
        self.write(report("slow", 6.29, 0.29), report("fast", 6.92, 0.12))
        result, figures = self.measure()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures, {"violations": 0, "setup_slack_ns": 6.29, "hold_slack_ns": 0.12})

    def test_worst_in_the_other_order(self):
        self.write(report("slow", 0.5, 0.05), report("fast", 1.5, 0.3))
        result, figures = self.measure()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual((figures["setup_slack_ns"], figures["hold_slack_ns"]), (0.5, 0.05))

    def test_negative_slack_keeps_its_sign(self):
        self.write(report("slow", -0.2, 0.1), report("fast", 1.0, -0.05))
        result, figures = self.measure()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual((figures["setup_slack_ns"], figures["hold_slack_ns"]), (-0.2, -0.05))

    def test_violations_counted(self):
        self.route(3)
        self.write(report("slow", 6.29, 0.29), report("fast", 6.92, 0.12))
        result, figures = self.measure()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["violations"], 3)

    def test_listed_checks_printed_with_their_worst(self):
        self.write(report("slow", 6.29, 0.29, removal=(0.1, -0.08)), report("fast", 6.92, 0.12))
        result, _ = self.measure()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("slow: removal -0.080 ns", result.stdout)
        self.assertIn("fast: clock gating hold -4.500 ns", result.stdout)
        self.assertIn("fast: clock gating setup 9.100 ns", result.stdout)

    def test_synchroniser_listed_apart(self):
        self.write(report("slow", 6.29, 0.29), report("fast", 6.92, 0.12))
        result, _ = self.measure()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("slow: recovery 9.000 ns", result.stdout)
        self.assertIn("slow: synchroniser recovery 9.200 ns", result.stdout)
        self.assertIn("slow: synchroniser removal -0.040 ns", result.stdout)

    def test_missing_synchroniser_fails(self):
        text = report("fast", 6.92, 0.12).replace("synchroniser[", "count[")
        self.write(report("slow", 6.29, 0.29), text)
        result, _ = self.measure()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("synchroniser recovery, synchroniser removal", result.stderr)

    def test_limit_violations_summed(self):
        self.limits(2, 0, 1)
        self.write(report("slow", 6.29, 0.29), report("fast", 6.92, 0.12))
        result, figures = self.measure()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("limits: 3 violations", result.stdout)
        self.assertEqual(figures["violations"], 0)

    def test_missing_limit_counts_fail(self):
        (self.work / FINAL).write_text(json.dumps({"finish__timing__drv__max_slew": 0}))
        self.write(report("slow", 6.29, 0.29), report("fast", 6.92, 0.12))
        result, _ = self.measure()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("fanout violation counts", result.stderr)

    def test_report_and_metrics_disagree(self):
        self.route(2, listed=1)
        self.write(report("slow", 6.29, 0.29), report("fast", 6.92, 0.12))
        result, _ = self.measure()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("lists 1 violations", result.stderr)

    def test_missing_listing_fails(self):
        self.write(report("slow", 6.29, 0.29), report("fast", 6.92, 0.12, listed=False))
        result, _ = self.measure()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("under the en exception", result.stderr)

    def test_missing_gating_check_fails(self):
        text = report("fast", 6.92, 0.12).replace("clock gating-check", "clock check")
        self.write(report("slow", 6.29, 0.29), text)
        result, _ = self.measure()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("clock gating setup, clock gating hold", result.stderr)

    def test_untimed_design_fails(self):
        self.write(report("slow", 6.29, 0.29), report("fast", 1e30, 0.12))
        result, _ = self.measure()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no path was timed", result.stderr)

    def test_garbled_slack_fails(self):
        self.write(report("slow", 6.29, 0.29).replace("flow_slack hold slow 0.2900", "flow_slack hold slow nan?"),
                   report("fast", 6.92, 0.12))
        result, _ = self.measure()
        self.assertNotEqual(result.returncode, 0)

    def test_missing_corner_fails(self):
        (self.work / "timing_slow.rpt").write_text(report("slow", 6.29, 0.29))
        result, _ = self.measure()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("timing_fast.rpt", result.stderr)

    def test_missing_metrics_fail(self):
        (self.work / METRICS).unlink()
        self.write(report("slow", 6.29, 0.29), report("fast", 6.92, 0.12))
        result, _ = self.measure()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("5_2_route.json", result.stderr)


if __name__ == "__main__":
    unittest.main()
