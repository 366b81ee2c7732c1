import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from crossings import ROW, figures  # noqa: E402

OUTPUT = """preamp ss_1v62_85c vcm=0.6: tail_margin_mv=93.954, gain=7.0277, t10=2.0587e-08..2.1e-08
row tail_saturation, met: 93.9539 mV (at least 0) at ss_1v62_85c vcm=0.6
"""


class Crossings(unittest.TestCase):
    def test_figures(self):
        self.assertEqual(figures(OUTPUT, "preamp", "ss_1v62_85c", ["gain", "tail_margin_mv"]),
                         "gain 7.028, tail_margin_mv 93.95")
        self.assertEqual(figures(OUTPUT, "preamp", "ss_1v62_85c", ["tau_ns"]), "tau_ns missing")
        self.assertEqual(figures(OUTPUT, "preamp", "fs_1v98_85c", ["gain"]), "no result line")

    def test_row(self):
        name, status, figure, where, rest = ROW.match(OUTPUT.splitlines()[1]).groups()
        self.assertEqual((name, status, where, rest), ("tail_saturation", "met", "ss_1v62_85c", " vcm=0.6"))
        self.assertIsNone(ROW.match("row tail_saturation met 93.9 mV"))


if __name__ == "__main__":
    unittest.main()
