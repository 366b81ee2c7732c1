import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from figures import log_figure  # noqa: E402
from power import kit_cells_used, supplies  # noqa: E402

ANALOG_LOG = """tready = 1.141600e-04
analog_uw = 23.5
analog_vdd_uw = 12.9
vref_uw = 1.5
vmon_uw = 9.1
"""


class Supplies(unittest.TestCase):
    def test_split(self):
        parts = [log_figure(ANALOG_LOG, name) for name in ("analog_uw", "analog_vdd_uw", "vmon_uw", "vref_uw")]
        split = supplies(*parts, 20.0)
        self.assertAlmostEqual(split["vdd_uw"], 32.9)
        self.assertAlmostEqual(split["vmon_uw"], 9.1)
        self.assertAlmostEqual(split["vref_uw"], 1.5)
        self.assertAlmostEqual(split["logic_uw"], 20.0)
        self.assertAlmostEqual(split["total_uw"], 43.5)
        self.assertAlmostEqual(split["vdd_uw"] + split["vmon_uw"] + split["vref_uw"], split["total_uw"])
        self.assertAlmostEqual(split["analog_uw"] + split["logic_uw"], split["total_uw"])
        swapped = supplies(23.5, 12.9, 1.5, 9.1, 20.0)
        self.assertEqual((swapped["vmon_uw"], swapped["vref_uw"]), (1.5, 9.1))

    def test_parts_must_add_up(self):
        with self.assertRaises(ValueError):
            supplies(23.5, 12.9, 9.1, 2.5, 20.0)
        with self.assertRaises(ValueError):
            supplies(23.5, 12.9, -9.1, 1.5, 20.0)

    def test_missing_part(self):
        with self.assertRaises(ValueError):
            log_figure(ANALOG_LOG.replace("vmon_uw = 9.1\n", ""), "vmon_uw")


if __name__ == "__main__":
    unittest.main()


KIT = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


class KitCells(unittest.TestCase):
    def test_only_used_cells(self):
        used = kit_cells_used(KIT, "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\n", "x2 c d r 0 0 v v q sky130_fd_sc_hd__dfrtp_1")
        self.assertIn(".subckt sky130_fd_sc_hd__inv_1 ", used)
        self.assertIn(".subckt sky130_fd_sc_hd__dfrtp_1 ", used)
        self.assertNotIn("buf_1", used)
        self.assertEqual(used.count(".ends"), 2)

    def test_missing_cell_fails(self):
        with self.assertRaises(ValueError):
            kit_cells_used(KIT, "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1\n")
        with self.assertRaises(ValueError):
            kit_cells_used(KIT, "r1 a b 1k\n")
