import contextlib
import io
import math
import struct
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import plots  # noqa: E402  (matplotlib is imported only to draw, so these run without it)
import rawfile  # noqa: E402


def folder():
    return Path(tempfile.mkdtemp())


TRAN = [("time", "time"), ("v(vdd)", "voltage"), ("i(iout)", "current")]
TRAN_COLUMNS = [[0.0, 1e-6, 2e-6], [0.0, 0.9, 1.8], [0.0, 1e-6, 2e-6]]


class RawBinary(unittest.TestCase):
    def test_reads_what_it_wrote(self):
        path = folder() / "x.raw"
        rawfile.write_binary(path, "Transient Analysis", TRAN, TRAN_COLUMNS)
        (plot,) = rawfile.read(path)
        self.assertEqual(plot.name, "Transient Analysis")
        self.assertEqual(plot.names, ["time", "v(vdd)", "i(iout)"])
        self.assertEqual(plot.points, 3)
        self.assertEqual(plot.scale(), [0.0, 1e-6, 2e-6])
        self.assertEqual(plot.vector("V(VDD)"), [0.0, 0.9, 1.8])

    def test_two_plots_in_one_file(self):
        first, second = folder() / "a.raw", folder() / "b.raw"
        rawfile.write_binary(first, "Transient Analysis", TRAN, TRAN_COLUMNS)
        rawfile.write_binary(second, "DC transfer characteristic", [("v-sweep", "voltage"), ("v(out)", "voltage")],
                             [[0.0, 1.0], [0.5, 0.25]])
        both = folder() / "both.raw"
        both.write_bytes(first.read_bytes() + second.read_bytes())
        names = [plot.name for plot in rawfile.read(both)]
        self.assertEqual(names, ["Transient Analysis", "DC transfer characteristic"])
        self.assertEqual(rawfile.read(both)[1].vector("v(out)"), [0.5, 0.25])

    def test_complex_values(self):
        path = folder() / "ac.raw"
        header = ("Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\n"
                  "Variables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tv(out)\tvoltage\nBinary:\n")
        path.write_bytes(header.encode() + struct.pack("<8d", 1.0, 0.0, 0.5, -0.5, 10.0, 0.0, 0.1, -0.2))
        (plot,) = rawfile.read(path)
        self.assertEqual(plot.vector("v(out)"), [complex(0.5, -0.5), complex(0.1, -0.2)])

    def test_truncated_data_fails(self):
        path = folder() / "x.raw"
        rawfile.write_binary(path, "Transient Analysis", TRAN, TRAN_COLUMNS)
        path.write_bytes(path.read_bytes()[:-8])
        with self.assertRaisesRegex(rawfile.RawError, "binary data ends"):
            rawfile.read(path)

    def test_missing_vector_fails_naming_what_there_is(self):
        path = folder() / "x.raw"
        rawfile.write_binary(path, "Transient Analysis", TRAN, TRAN_COLUMNS)
        with self.assertRaisesRegex(rawfile.RawError, r"no vector 'v\(cmp\)'.*v\(vdd\)"):
            rawfile.read(path)[0].vector("v(cmp)")

    def test_header_without_data_fails(self):
        path = folder() / "x.raw"
        path.write_text("Title: t\nPlotname: Transient Analysis\n")
        with self.assertRaises(rawfile.RawError):
            rawfile.read(path)

    def test_empty_file_fails(self):
        path = folder() / "x.raw"
        path.write_bytes(b"")
        with self.assertRaisesRegex(rawfile.RawError, "no plot"):
            rawfile.read(path)


class RawAscii(unittest.TestCase):
    def test_real_and_complex(self):
        path = folder() / "a.raw"
        path.write_text("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                        "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t1.5\n\n 1\t1e-6\n\t2.5\n"
                        "Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\n"
                        "Variables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tv(a)\tvoltage\nValues:\n"
                        " 0\t1.0e3,0.0\n\t0.5,-0.25\n")
        tran, ac = rawfile.read(path)
        self.assertEqual(tran.vector("v(a)"), [1.5, 2.5])
        self.assertEqual(ac.vector("v(a)"), [complex(0.5, -0.25)])

    def test_short_values_fail(self):
        path = folder() / "a.raw"
        path.write_text("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                        "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t1.5\n")
        with self.assertRaisesRegex(rawfile.RawError, "ASCII values end"):
            rawfile.read(path)


class Waveforms(unittest.TestCase):
    def raw(self, drop=None):
        names = ["time", "v(vdd)", "v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
                 "v(cal_done)", "v(xdut.cmp)", "i(iout)"]
        # supply rising to 1.8 V; code 0 at 0.2 V of supply (not drawn), then 32, then 30
        rows = [[0.0, 0.2, 0.2, 0, 0, 0, 0, 0, 0, 0, 0],
                [1e-6, 1.8, 1.8, 0, 0, 0, 0, 0, 0, 1.8, 1e-6],
                [2e-6, 1.8, 0, 1.8, 1.8, 1.8, 1.8, 0, 1.8, 0, 2e-6]]
        keep = [index for index, name in enumerate(names) if name != drop]
        path = folder() / "jacur_cal.raw"
        rawfile.write_binary(path, "Transient Analysis", [(names[i], "voltage") for i in keep],
                             [[row[i] for row in rows] for i in keep])
        return path

    def test_code_and_units(self):
        waves = plots.read_waveforms(self.raw())
        self.assertTrue(math.isnan(waves["code"][0]))
        self.assertEqual(waves["code"][1:], [32, 30])
        self.assertEqual(waves["time_us"], [0.0, 1.0, 2.0])
        self.assertAlmostEqual(waves["iout_ua"][2], 2.0)

    def test_missing_vector_fails(self):
        with self.assertRaisesRegex(plots.PlotError, r"no vector 'v\(xdut.cmp\)'"):
            plots.read_waveforms(self.raw(drop="v(xdut.cmp)"))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "missing"):
            plots.read_waveforms(folder() / "jacur_cal.raw")


class Tables(unittest.TestCase):
    def test_wrdata_by_name(self):
        path = folder() / "loops.txt"
        path.write_text(" frequency  gain1  phase1 \n 1.0e+00  5.0e+01 -3.1e-01 \n 1.1e+00  4.9e+01 -3.4e-01 \n")
        self.assertEqual(plots.read_wrdata(path, ("frequency", "gain1")), {"frequency": [1.0, 1.1], "gain1": [50.0, 49.0]})

    def test_wrdata_without_a_vector_fails(self):
        path = folder() / "loops.txt"
        path.write_text(" frequency  gain1\n 1.0  50\n 2.0  40\n")
        with self.assertRaisesRegex(plots.PlotError, "no vector phase1"):
            plots.read_wrdata(path, ("frequency", "phase1"))

    def test_wrdata_nan_fails(self):
        path = folder() / "noise.txt"
        path.write_text(" frequency  in_density\n 1.0  nan\n 2.0  1e-12\n")
        with self.assertRaisesRegex(plots.PlotError, "not finite"):
            plots.read_wrdata(path, ("frequency", "in_density"))

    def test_curve(self):
        path = folder() / "tc_curve.csv"
        path.write_text("# output current at the locked code 30, 1.8 V, corner tt\ntemp_c,iout_a\n-40,2.0e-06\n125,1.9e-06\n")
        about, curve = plots.read_curve(path, ("temp_c", "iout_a"))
        self.assertIn("code 30", about)
        self.assertEqual(curve["temp_c"], [-40.0, 125.0])

    def test_psrr_curve(self):
        path = folder() / "psrr_curve.csv"
        path.write_text("# output current change per volt\nfrequency_hz,psrr_db\n10,-52.1\n1e6,-8.9\n")
        _, curve = plots.read_curve(path, ("frequency_hz", "psrr_db"))
        self.assertEqual(curve, {"frequency_hz": [10.0, 1e6], "psrr_db": [-52.1, -8.9]})

    def test_psrr_curve_garbled_fails(self):
        path = folder() / "psrr_curve.csv"
        path.write_text("# output current change per volt\nfrequency_hz,psrr_db\n10,-52.1\n1e6,nan\n")
        with self.assertRaisesRegex(plots.PlotError, "not finite"):
            plots.read_curve(path, ("frequency_hz", "psrr_db"))
        path.write_text("# output current change per volt\nfrequency_hz,psrr_db\n10,-52.1\n1e6,x\n")
        with self.assertRaisesRegex(plots.PlotError, "not a number"):
            plots.read_curve(path, ("frequency_hz", "psrr_db"))
        path.write_text("frequency_hz,psrr_db\n10,-52.1\n")
        with self.assertRaisesRegex(plots.PlotError, "no comment line"):
            plots.read_curve(path, ("frequency_hz", "psrr_db"))

    def test_psrr_without_its_bench_fails(self):
        doc, run = folder(), folder()
        (run / "plots_run.txt").write_text("command = signoff sim x\ncommit = abc1234\n")
        (run / "spec" / "psrr" / "tt").mkdir(parents=True)
        with self.assertRaisesRegex(plots.PlotError, "psrr_curve.csv: missing"):
            plots.plot_psrr(run, ["tt"], doc / "plot_psrr.png", lambda drawn: "")

    def test_figure_takes_the_last_printed(self):
        path = folder() / "run.log"
        path.write_text("lock_s              =  1.025260e-04\ncode = 3.0000000000e+01\ncode = 3.1e+01\n")
        self.assertEqual(plots.figure(path, "code"), 31.0)
        with self.assertRaisesRegex(plots.PlotError, "no figure lock_us"):
            plots.figure(path, "lock_us")


class Run(unittest.TestCase):
    def main(self, *words):
        message = io.StringIO()
        with contextlib.redirect_stderr(message):
            status = plots.main(list(words))
        return status, message.getvalue()

    def test_missing_run_folder_fails(self):
        status, message = self.main(str(folder() / "absent"), "--command", "signoff sim x")
        self.assertEqual(status, 1)
        self.assertIn("no such run folder", message)

    def test_run_without_record_or_command_fails(self):
        status, message = self.main(str(folder()))
        self.assertEqual(status, 1)
        self.assertIn("plots_run.txt: missing", message)

    def test_run_without_the_bench_fails(self):
        doc, run = folder(), folder()
        (run / "plots_run.txt").write_text("command = signoff sim x\ncommit = abc1234\n")
        status, message = self.main(str(run), "--only", "loops", "--doc", str(doc))
        self.assertEqual(status, 1)
        self.assertIn("the run has no stb bench", message)
        self.assertEqual(list(doc.iterdir()), [])

    def test_missing_corner_fails(self):
        run = folder()
        (run / "spec" / "tc" / "tt").mkdir(parents=True)
        with self.assertRaisesRegex(plots.PlotError, "no run at ff_hot"):
            plots.pick_corners(run, "tc", ["tt", "ff_hot"])
        self.assertEqual([corner for corner, _ in plots.pick_corners(run, "tc", [])], ["tt"])

    def test_missing_bench_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "no stb bench"):
            plots.pick_corners(folder(), "stb", ["tt"])

    def test_record(self):
        path = folder() / "plots_run.txt"
        path.write_text("command = signoff sim scripts/datasheet.toml tc --corner tt\ncommit = 6d2f8e2+changes\n")
        self.assertEqual(plots.read_record(path)["commit"], "6d2f8e2+changes")
        path.write_text("command = signoff sim x\n")
        with self.assertRaisesRegex(plots.PlotError, "no commit"):
            plots.read_record(path)

    def test_footnote_names_command_corners_and_commit(self):
        text = plots.footnote_text("signoff sim c tc --corner tt,ff_hot", ["tt", "ff_hot"], "abc1234+changes")
        self.assertIn("Run: signoff sim c tc --corner tt,ff_hot", text)
        self.assertIn("Corners: tt, ff_hot", text)
        self.assertIn("Commit abc1234+changes", text)


if __name__ == "__main__":
    unittest.main()
