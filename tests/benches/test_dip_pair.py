import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import dip_pair  # noqa: E402

PRINTED = """lock_us = 1.3250000000e+02
code = 3.0000000000e+01
code_changes = 0.0000000000e+00
recovery_1v0_pct = 2.9469000000e-03
recovery_0v6_pct = 4.6302000000e-02
overshoot_1v0_pct = 2.7522000000e-02
overshoot_0v6_pct = 1.7137000000e-01
"""


class Decks(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "benches").mkdir()
        (self.root / "build/spice").mkdir(parents=True)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, relative, text):
        (self.root / relative).write_text(text)

    def test_includes_written_in_depth_first_and_netlist_dropped(self):
        self.write("benches/outer.spice", "outer one\n.include $ROOT/benches/inner.spice\nouter two\n")
        self.write("benches/inner.spice", "inner\n")
        self.write("benches/deck.sp", "* title\n.include $ROOT/build/spice/jacur_core.spice\n"
                   ".include $ROOT/benches/outer.spice\nlast $ROOT/x\n.end\n")
        text = dip_pair.body(self.root, "benches/deck.sp")
        self.assertEqual(text.splitlines(), ["outer one", "inner", "outer two", f"last {self.root}/x"])

    def test_missing_include_fails(self):
        self.write("benches/deck.sp", "* title\n.include $ROOT/benches/gone.spice\n.end\n")
        with self.assertRaises(ValueError):
            dip_pair.body(self.root, "benches/deck.sp")

    def test_include_loop_fails(self):
        self.write("benches/a.spice", ".include $ROOT/benches/b.spice\n")
        self.write("benches/b.spice", ".include $ROOT/benches/a.spice\n")
        self.write("benches/deck.sp", "* title\n.include $ROOT/benches/a.spice\n.end\n")
        with self.assertRaises(ValueError):
            dip_pair.body(self.root, "benches/deck.sp")

    def test_deck_without_end_fails(self):
        self.write("benches/deck.sp", "* title\nr1 a 0 1k\n")
        with self.assertRaises(ValueError):
            dip_pair.body(self.root, "benches/deck.sp")


class Figures(unittest.TestCase):
    def test_last_value_of_each_name(self):
        found = dip_pair.figures("code = 12\n" + PRINTED, "log")
        self.assertEqual(found["code"], 30)
        self.assertEqual(found["recovery_0v6_pct"], 4.6302e-02)

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            dip_pair.figures(PRINTED.replace("code_changes", "code_moved"), "log")

    def test_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            dip_pair.figures(PRINTED.replace("2.9469000000e-03", "2.94x9"), "log")


if __name__ == "__main__":
    unittest.main()
