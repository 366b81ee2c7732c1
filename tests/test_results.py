import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from results import table  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "results_run"


class Results(unittest.TestCase):
    def test_table(self):
        lines = table(CASE).splitlines()
        self.assertEqual(lines[2], "| trip_fast (mV) | -0.2, 3.8 | 1.5 |  | extracted | pass |")
        # samples: mean -2, sigma 6, worst by magnitude -8 whichever order they come in
        self.assertIn("(3 samples: mean -2, σ 6, worst -8)", lines[3])
        self.assertTrue(lines[3].endswith("| fail |"))

    def test_missing_or_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                table(folder)
            shutil.copytree(CASE, folder, dirs_exist_ok=True)
            values = Path(folder) / "spec" / "values.csv"
            values.write_text(values.read_text().replace("ss_cold code=16.0", "nokit code=16.0"))
            with self.assertRaises(ValueError):
                table(folder)
            values.write_text(values.read_text().replace(",1.5,", ",abc,"))
            with self.assertRaises(ValueError):
                table(folder)


if __name__ == "__main__":
    unittest.main()
