import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from figures import log_figure  # noqa: E402
from power import supplies  # noqa: E402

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
