import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from figures import bench_line, log_figure, mean_sigma, netlist_kind  # noqa: E402

SIM = """trip tt code=22.0: tready=3.4157e-05, bohigh=1.7999, vtrip=2.4708, err_mv=-4.212
row trip_fast, met on the schematic: -4.212 mV (at least -56, at most 56) at tt code=22.0
Not a sign-off. Schematic of divider, core; runs in build/x/spec
"""


class Figures(unittest.TestCase):
    def test_bench_line(self):
        values = bench_line(SIM, "trip")
        self.assertEqual(values["vtrip"], 2.4708)
        self.assertEqual(values["err_mv"], -4.212)

    def test_bench_line_ranges(self):
        values = bench_line("step tt: fall=4.6098e-05..0.0002341, delay_us=2.654, worst_lead_us=0.6507", "step")
        self.assertEqual(values, {"delay_us": 2.654, "worst_lead_us": 0.6507})

    def test_bench_missing_or_garbled(self):
        with self.assertRaises(ValueError):
            bench_line(SIM, "step")
        with self.assertRaises(ValueError):
            bench_line("trip tt: vtrip=, err_mv=1", "trip")

    def test_netlist_kind(self):
        self.assertEqual(netlist_kind(SIM), "schematic")
        self.assertEqual(netlist_kind("Not a sign-off. Schematic of divider; runs in build/x/spec"), "extracted")
        self.assertEqual(netlist_kind("Not a sign-off. Configured netlists; runs in build/x/spec"), "extracted")
        self.assertEqual(netlist_kind("Not a sign-off. Schematic of core; runs in x", cell="divider"), "extracted")
        with self.assertRaises(ValueError):
            netlist_kind("trip tt: vtrip=1")

    def test_log_figure(self):
        self.assertEqual(log_figure("x\nvos_mv = -0.75\nchatter_mv = 0\n", "vos_mv"), -0.75)
        for log in ("chatter_mv = 0\n", "vos_mv = 1\nvos_mv = 2\n", "vos_mv = nan\n", "vos_mv = \n"):
            with self.assertRaises(ValueError):
                log_figure(log, "vos_mv")

    def test_mean_sigma(self):
        mean, sigma = mean_sigma([1.0, 3.0, 5.0, 7.0])
        self.assertAlmostEqual(mean, 4.0)
        self.assertAlmostEqual(sigma, math.sqrt(20 / 3))
        # a factor of two in the data doubles sigma, and the order does not matter
        self.assertAlmostEqual(mean_sigma([14.0, 10.0, 6.0, 2.0])[1], 2 * sigma)
        with self.assertRaises(ValueError):
            mean_sigma([1.0])


if __name__ == "__main__":
    unittest.main()
