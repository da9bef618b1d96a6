import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import sar_cells  # noqa: E402

# pins deliberately out of alphabetical order, as in the kit
KIT = """\
* fake kit
.subckt fake__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt fake__dff_1 D CLK VPWR VGND
+ VNB VPB Q RESET_B
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""

PORT_BITS = {"clk": 2, "rst_n": 3, "cal_req": 4, "cmp": 5, "act": 16,
             "cal_sat": 6, "cal_done": 7, "eq": 8, "cal": 9, "act_eff": 17}
INPUTS = {"clk", "rst_n", "cal_req", "cmp", "act"}


def netlist(cells=None):
    ports = {name: {"direction": "input" if name in INPUTS else "output", "bits": [bit]}
             for name, bit in PORT_BITS.items()}
    ports["trim"] = {"direction": "output", "bits": [10, 11, 12, 13, 14, 15]}
    if cells is None:
        cells = {
            "inv": {"type": "fake__inv_1", "port_directions": {"A": "input", "Y": "output"},
                    "connections": {"A": [5], "Y": [20]}},
            "flop": {"type": "fake__dff_1",
                     "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
                     "connections": {"CLK": [2], "D": [20], "RESET_B": [3], "Q": [6]}},
        }
        # the other outputs from inverters of cal_req
        for index, bit in enumerate([7, 8, 9, 10, 11, 12, 13, 14, 15]):
            cells[f"buf{index}"] = {"type": "fake__inv_1", "port_directions": {"A": "input", "Y": "output"},
                                    "connections": {"A": [4], "Y": [bit]}}
        cells["range"] = {"type": "fake__inv_1", "port_directions": {"A": "input", "Y": "output"},
                          "connections": {"A": [16], "Y": [17]}}
    return {"modules": {"jacur_sar": {"ports": ports, "cells": cells,
                                      "netnames": {"state": {"hide_name": 0, "bits": [20]}}}}}


class KitCells(unittest.TestCase):
    def test_pin_order_and_transistors(self):
        kit = sar_cells.kit_cells(KIT)
        self.assertEqual(kit["fake__dff_1"]["pins"], ["D", "CLK", "VPWR", "VGND", "VNB", "VPB", "Q", "RESET_B"])
        self.assertEqual(kit["fake__inv_1"]["transistors"], 2)


class Translate(unittest.TestCase):
    def test_known_answer(self):
        lines, count, transistors = sar_cells.translate(netlist(), sar_cells.kit_cells(KIT))
        self.assertEqual(lines[0], ".subckt jacur_sar_cells vdd vss clk rst_n cal_req cmp act cal_sat cal_done eq cal "
                                   "trim5 trim4 trim3 trim2 trim1 trim0 act_eff")
        self.assertIn("x0 cmp vss vss vdd vdd n_state fake__inv_1", lines)
        self.assertIn("x1 n_state clk vdd vss vss vdd cal_sat rst_n fake__dff_1", lines)
        self.assertIn("x4 cal_req vss vss vdd vdd cal fake__inv_1", lines)
        self.assertIn("x10 cal_req vss vss vdd vdd trim5 fake__inv_1", lines)
        self.assertIn("x11 act vss vss vdd vdd act_eff fake__inv_1", lines)
        self.assertEqual(lines[-1], ".ends jacur_sar_cells")
        self.assertEqual((count, transistors), (12, 23))

    def test_cell_missing_from_kit(self):
        design = netlist()
        design["modules"]["jacur_sar"]["cells"]["inv"]["type"] = "fake__nand2_1"
        with self.assertRaisesRegex(sar_cells.NetlistError, "fake__nand2_1 is not in the kit"):
            sar_cells.translate(design, sar_cells.kit_cells(KIT))

    def test_unconnected_pin(self):
        design = netlist()
        del design["modules"]["jacur_sar"]["cells"]["flop"]["connections"]["RESET_B"]
        with self.assertRaisesRegex(sar_cells.NetlistError, "pin RESET_B is unconnected"):
            sar_cells.translate(design, sar_cells.kit_cells(KIT))

    def test_undriven_input(self):
        design = netlist()
        design["modules"]["jacur_sar"]["cells"]["flop"]["connections"]["D"] = [99]
        with self.assertRaisesRegex(sar_cells.NetlistError, "nothing drives its net"):
            sar_cells.translate(design, sar_cells.kit_cells(KIT))

    def test_undriven_output(self):
        design = netlist()
        del design["modules"]["jacur_sar"]["cells"]["buf8"]
        with self.assertRaisesRegex(sar_cells.NetlistError, "output trim5 is unconnected"):
            sar_cells.translate(design, sar_cells.kit_cells(KIT))

    def test_constant_fails(self):
        design = netlist()
        design["modules"]["jacur_sar"]["cells"]["flop"]["connections"]["D"] = ["1"]
        with self.assertRaisesRegex(sar_cells.NetlistError, "constant"):
            sar_cells.translate(design, sar_cells.kit_cells(KIT))

    def test_missing_port(self):
        design = netlist()
        del design["modules"]["jacur_sar"]["ports"]["eq"]
        with self.assertRaisesRegex(sar_cells.NetlistError, "lacks the ports eq"):
            sar_cells.translate(design, sar_cells.kit_cells(KIT))

    def test_missing_range_ports(self):
        design = netlist()
        del design["modules"]["jacur_sar"]["ports"]["act"]
        del design["modules"]["jacur_sar"]["ports"]["act_eff"]
        del design["modules"]["jacur_sar"]["cells"]["range"]
        with self.assertRaisesRegex(sar_cells.NetlistError, "lacks the ports act, act_eff"):
            sar_cells.translate(design, sar_cells.kit_cells(KIT))


class Command(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "net.json").write_text(text)
            (folder / "kit.spice").write_text(KIT)
            output = folder / "out.spice"
            status = sar_cells.main([str(folder / "net.json"), str(folder / "kit.spice"), str(output)])
            return status, output.read_text() if output.exists() else None

    def test_writes_generated_subckt(self):
        status, text = self.run_script(json.dumps(netlist()))
        self.assertEqual(status, 0)
        self.assertTrue(text.startswith("* jacur_sar_cells: generated by scripts/sar_cells.py"))

    def test_garbled_input_fails(self):
        for text in ("{\"modules\": {\"jacur_sar\": ", "[]", "{\"modules\": {}}"):
            with self.subTest(text=text):
                status, output = self.run_script(text)
                self.assertEqual(status, 1)
                self.assertIsNone(output)

    def test_missing_kit_cell_writes_nothing(self):
        design = netlist()
        design["modules"]["jacur_sar"]["cells"]["flop"]["type"] = "fake__dfxtp_1"
        status, output = self.run_script(json.dumps(design))
        self.assertEqual(status, 1)
        self.assertIsNone(output)


if __name__ == "__main__":
    unittest.main()
