import json
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import logparse  # noqa: E402
from logparse import ParseError  # noqa: E402

BENCH_OK = """FAIL [x] t=1: something
cases = 223
failures = 2
checks = 11051
"""

FINISH_RPT = """
==========================================================================
finish report_tns
--------------------------------------------------------------------------
tns max 0.00

==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 2996.57

==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Startpoint: a
Path Type: min
Corner: slow
                               1998.19   slack (MET)

Startpoint: b
Path Type: min
Corner: fast
                                  0.12   slack (MET)

==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
Path Type: max
Corner: fast
                               2999.10   slack (MET)
Path Type: max
Corner: slow
                               2996.57   slack (MET)

==========================================================================
finish report_checks -unconstrained
--------------------------------------------------------------------------
                                 -5.00   slack (VIOLATED)
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 81.
    Completing 100% with 5 violations.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

METRICS = {"finish__timing__setup__ws": 2996.57, "finish__timing__hold__ws": 0.0955,
           "other": 1}


class Bench(unittest.TestCase):
    def test_good(self):
        self.assertEqual(logparse.parse_bench(BENCH_OK), {"failures": 2, "checks": 11051})

    def test_verilator_trailer(self):
        text = BENCH_OK + "- tests/logic/jacur_sar_tb.sv:525: Verilog $finish\n\n"
        self.assertEqual(logparse.parse_bench(text), {"failures": 2, "checks": 11051})

    def test_missing_checks(self):
        with self.assertRaises(ParseError):
            logparse.parse_bench("cases = 3\nfailures = 0\n")

    def test_missing_failures(self):
        with self.assertRaises(ParseError):
            logparse.parse_bench("cases = 3\nchecks = 10\n")

    def test_empty(self):
        with self.assertRaises(ParseError):
            logparse.parse_bench("")

    def test_garbled_number(self):
        with self.assertRaises(ParseError):
            logparse.parse_bench("failures = x\nchecks = 10\n")
        with self.assertRaises(ParseError):
            logparse.parse_bench("failures = 0\nchecks = -1\n")
        with self.assertRaises(ParseError):
            logparse.parse_bench("failures = 0\nchecks = 10.5\n")

    def test_swapped(self):
        with self.assertRaises(ParseError):
            logparse.parse_bench("checks = 10\nfailures = 0\n")

    def test_not_last(self):
        with self.assertRaises(ParseError):
            logparse.parse_bench("failures = 0\nchecks = 10\nsomething else\n")

    def test_printed_twice(self):
        with self.assertRaises(ParseError):
            logparse.parse_bench("failures = 1\nchecks = 5\nfailures = 0\nchecks = 10\n")


class Reset(unittest.TestCase):
    def test_good(self):
        self.assertEqual(logparse.parse_reset("unknown: a\nunknown_bits = 0\n"),
                         {"unknown_bits": 0})
        self.assertEqual(logparse.parse_reset("unknown_bits = 7"), {"unknown_bits": 7})

    def test_missing(self):
        with self.assertRaises(ParseError):
            logparse.parse_reset("unknown: a\n")

    def test_garbled(self):
        for bad in ("unknown_bits = \n", "unknown_bits = x\n", "unknown_bits = -1\n",
                    "unknown_bits=3\n", "unknown_bits = 3 4\n"):
            with self.assertRaises(ParseError, msg=bad):
                logparse.parse_reset(bad)

    def test_twice(self):
        with self.assertRaises(ParseError):
            logparse.parse_reset("unknown_bits = 0\nunknown_bits = 1\n")


class Flow(unittest.TestCase):
    def test_route(self):
        self.assertEqual(logparse.parse_route(ROUTE_LOG), 0)
        self.assertEqual(logparse.parse_route("[INFO DRT-0199]   Number of violations = 12.\n"), 12)

    def test_route_missing(self):
        with self.assertRaises(ParseError):
            logparse.parse_route("Completing 100% with 5 violations.\n")

    def test_finish_report(self):
        res = logparse.parse_finish_report(FINISH_RPT)
        self.assertAlmostEqual(res["setup_slack_ns"], 2996.57)
        self.assertAlmostEqual(res["hold_slack_ns"], 0.12)

    def test_finish_report_negative(self):
        text = FINISH_RPT.replace("0.12   slack (MET)", "-0.30   slack (VIOLATED)")
        self.assertAlmostEqual(logparse.parse_finish_report(text)["hold_slack_ns"], -0.30)
        text = FINISH_RPT.replace("worst slack max 2996.57", "worst slack max -1.5e-01")
        self.assertAlmostEqual(logparse.parse_finish_report(text)["setup_slack_ns"], -0.15)

    def test_finish_report_missing(self):
        for cut in ("finish report_worst_slack", "finish report_checks -path_delay min",
                    "finish report_checks -path_delay max"):
            with self.assertRaises(ParseError, msg=cut):
                logparse.parse_finish_report(FINISH_RPT.replace(cut, "finish something"))
        with self.assertRaises(ParseError):
            logparse.parse_finish_report("")

    def test_finish_report_garbled(self):
        with self.assertRaises(ParseError):
            logparse.parse_finish_report(FINISH_RPT.replace("worst slack max 2996.57",
                                                            "worst slack max INF"))
        for good, bad in (("1998.19   slack (MET)", "abc   slack (MET)"),
                          ("0.12   slack (MET)", "nan   slack (MET)"),
                          ("2999.10   slack (MET)", "2999.10   slack (BROKEN)")):
            with self.assertRaises(ParseError, msg=bad):
                logparse.parse_finish_report(FINISH_RPT.replace(good, bad))

    def test_metrics(self):
        self.assertEqual(logparse.parse_metrics(METRICS),
                         {"setup_slack_ns": 2996.57, "hold_slack_ns": 0.0955})
        with self.assertRaises(ParseError):
            logparse.parse_metrics({"finish__timing__setup__ws": 1.0})
        with self.assertRaises(ParseError):
            logparse.parse_metrics({"finish__timing__setup__ws": 1.0,
                                    "finish__timing__hold__ws": "ERR"})
        with self.assertRaises(ParseError):
            logparse.parse_metrics([1, 2])

    def _tree(self, root, route=ROUTE_LOG, rpt=FINISH_RPT, metrics=json.dumps(METRICS)):
        logs = os.path.join(root, "logs", "sky130hd", "jacur_sar", "base")
        reps = os.path.join(root, "reports", "sky130hd", "jacur_sar", "base")
        os.makedirs(logs)
        os.makedirs(reps)
        for folder, name, text in ((logs, "5_2_route.log", route), (reps, "6_finish.rpt", rpt),
                                   (logs, "6_report.json", metrics)):
            if text is not None:
                with open(os.path.join(folder, name), "w") as fh:
                    fh.write(text)

    def test_flow_tree(self):
        with tempfile.TemporaryDirectory() as d:
            self._tree(d)
            res = logparse.parse_flow(d)
            self.assertEqual(res["route_violations"], 0)
            self.assertAlmostEqual(res["setup_slack_ns"], 2996.57)
            self.assertAlmostEqual(res["hold_slack_ns"], 0.0955)  # the lower of 0.12, 0.0955

    def test_flow_tree_missing(self):
        for kw in ("route", "rpt", "metrics"):
            with tempfile.TemporaryDirectory() as d:
                self._tree(d, **{kw: None})
                with self.assertRaises(ParseError, msg=kw):
                    logparse.parse_flow(d)

    def test_flow_tree_garbled_json(self):
        with tempfile.TemporaryDirectory() as d:
            self._tree(d, metrics="{not json")
            with self.assertRaises(ParseError):
                logparse.parse_flow(d)


class Cli(unittest.TestCase):
    def run_cli(self, *args):
        return subprocess.run([sys.executable, os.path.join(HERE, "logparse.py"), *args],
                              capture_output=True, text=True)

    def test_cli(self):
        with tempfile.TemporaryDirectory() as d:
            good = os.path.join(d, "good.log")
            with open(good, "w") as fh:
                fh.write("failures = 0\nchecks = 150\n")
            r = self.run_cli("bench", good)
            self.assertEqual(r.returncode, 0)
            self.assertEqual(r.stdout, "failures = 0\nchecks = 150\n")
            self.assertEqual(self.run_cli("bench", good, "--strict").returncode, 0)
            few = os.path.join(d, "few.log")
            with open(few, "w") as fh:
                fh.write("failures = 0\nchecks = 99\n")
            self.assertEqual(self.run_cli("bench", few).returncode, 0)
            self.assertNotEqual(self.run_cli("bench", few, "--strict").returncode, 0)
            self.assertNotEqual(self.run_cli("bench", os.path.join(d, "none.log")).returncode, 0)
            self.assertNotEqual(self.run_cli("reset", good).returncode, 0)
            self.assertNotEqual(self.run_cli("flow", d).returncode, 0)
            self.assertNotEqual(self.run_cli("nothing", good).returncode, 0)


if __name__ == "__main__":
    unittest.main()
