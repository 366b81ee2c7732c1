import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from model import (BenchError, agreement, at_vmon, endpoint_inl, parse_levels, parse_strobes,  # noqa: E402
                   settle_distance, trip_error, worst)

CASES = Path(__file__).resolve().parent / "cases"
LSB = 14.0625


def bowed(amplitude_lsb, offset_mv=0.0, gain=1.0):
    """Codes 128..234 on the ideal line, plus a half-sine bow of the given height."""
    return {code: offset_mv + gain * LSB * code + amplitude_lsb * LSB * math.sin(math.pi * (code - 128) / 106)
            for code in range(128, 235)}


class EndpointInl(unittest.TestCase):
    def test_bow_known_answer(self):
        record = endpoint_inl(bowed(0.5))
        self.assertAlmostEqual(worst([inl for _, _, inl in record]), 0.5, places=3)
        self.assertAlmostEqual(record[0][2], 0.0, places=12)
        self.assertAlmostEqual(record[-1][2], 0.0, places=12)

    def test_bow_sign(self):
        record = endpoint_inl(bowed(-0.3))
        self.assertAlmostEqual(worst([inl for _, _, inl in record]), -0.3, places=3)

    def test_offset_and_gain_excluded(self):
        shifted = endpoint_inl(bowed(0.5, offset_mv=40.0, gain=1.0))
        self.assertAlmostEqual(worst([inl for _, _, inl in shifted]), 0.5, places=3)
        # a gain error leaves the bow, counted in ideal LSBs, as it is
        stretched = endpoint_inl(bowed(0.5, gain=1.02))
        self.assertAlmostEqual(worst([inl for _, _, inl in stretched]), 0.5, places=3)

    def test_missing_code_fails(self):
        levels = bowed(0.1)
        del levels[180]
        with self.assertRaises(BenchError):
            endpoint_inl(levels)

    def test_falling_levels_fail(self):
        with self.assertRaises(BenchError):
            endpoint_inl({code: -float(code) for code in range(128, 235)})

    def test_not_a_number_fails(self):
        levels = bowed(0.1)
        levels[150] = float("nan")
        with self.assertRaises(BenchError):
            endpoint_inl(levels)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(worst([0.3, -0.7]), -0.7)
        self.assertEqual(worst([-0.7, 0.3]), -0.7)
        self.assertEqual(worst([0.2, 0.9, -0.4]), 0.9)
        self.assertEqual(worst([-0.4, 0.9, 0.2]), 0.9)

    def test_empty_fails(self):
        with self.assertRaises(BenchError):
            worst([])


class Settle(unittest.TestCase):
    def strobes(self, tau_periods, step=0.5, final=1.1, count=48):
        return {k: final - step * math.exp(-k / tau_periods) for k in range(1, count + 1)}

    def test_exponential_known_answer(self):
        # tau of 4 periods: at strobe 24 the distance from the last (48) is 0.5 (e^-6 - e^-12) V
        distance = settle_distance(self.strobes(4.0))
        self.assertAlmostEqual(distance, 1000 * 0.5 * (math.exp(-6) - math.exp(-12)), places=9)

    def test_earlier_strobes_ignored(self):
        strobes = self.strobes(4.0)
        strobes[23] = 0.0
        self.assertAlmostEqual(settle_distance(strobes), 1000 * 0.5 * (math.exp(-6) - math.exp(-12)), places=9)

    def test_worst_in_either_direction(self):
        strobes = {k: 1.0 for k in range(1, 49)}
        strobes[30] = 1.002
        strobes[40] = 0.997
        self.assertAlmostEqual(settle_distance(strobes), 3.0, places=9)
        strobes[30], strobes[40] = 0.997, 1.002
        self.assertAlmostEqual(settle_distance(strobes), 3.0, places=9)

    def test_short_or_gapped_record_fails(self):
        with self.assertRaises(BenchError):
            settle_distance(self.strobes(4.0, count=30))
        strobes = self.strobes(4.0)
        del strobes[10]
        with self.assertRaises(BenchError):
            settle_distance(strobes)
        with self.assertRaises(BenchError):
            settle_distance({})


class Agreement(unittest.TestCase):
    def test_worst_code_both_orders(self):
        self.assertEqual(agreement({16: 1.0, 29: -3.0}, {16: 0.0, 29: 2.0}), (5.0, 29))
        self.assertEqual(agreement({29: -3.0, 16: 1.0}, {29: 2.0, 16: 0.0}), (5.0, 29))
        self.assertEqual(agreement({16: 5.0, 29: 0.0}, {16: 0.0, 29: 1.0}), (5.0, 16))
        self.assertEqual(agreement({16: 0.0, 29: 1.0}, {16: 5.0, 29: 0.0}), (5.0, 16))

    def test_sign_does_not_cancel(self):
        self.assertEqual(agreement({16: -4.0}, {16: 4.0}), (8.0, 16))

    def test_missing_code_fails(self):
        with self.assertRaises(BenchError):
            agreement({16: 1.0, 29: 2.0}, {16: 1.0})
        with self.assertRaises(BenchError):
            agreement({}, {})


class Vmon(unittest.TestCase):
    def test_third(self):
        self.assertAlmostEqual(at_vmon(0.8, 1 / 3, 1 / 3), 2.4, places=12)

    def test_ratio_line(self):
        # ratio 0.33 at 1.8 V, 0.34 at 3.3 V: at 2.55 V it is 0.335
        self.assertAlmostEqual(at_vmon(2.55 * 0.335, 0.33, 0.34), 2.55, places=9)


class Records(unittest.TestCase):
    def test_levels_of_a_model_run(self):
        levels = parse_levels((CASES / "model_inl_tt.log").read_text())
        self.assertEqual(sorted(levels), list(range(128, 235)))
        self.assertTrue(0.59 < levels[128] < 0.61)
        self.assertTrue(1.09 < levels[234] < 1.11)

    def test_garbled_levels_fail(self):
        with self.assertRaises(BenchError):
            parse_levels((CASES / "model_inl_garbled.log").read_text())

    def test_missing_levels_fail(self):
        with self.assertRaises(BenchError):
            parse_levels("level 128 0.600000\nlevel 129 0.604688\n")
        with self.assertRaises(BenchError):
            parse_levels("")

    def test_strobes(self):
        self.assertEqual(parse_strobes("strobe 1 15.900 0.601234\nstrobe 2 31.900 0.620000\n"),
                         {1: 0.601234, 2: 0.62})
        with self.assertRaises(BenchError):
            parse_strobes("strobe 1 15.900 nan\n")



class TripLogs(unittest.TestCase):
    def test_trip_point(self):
        self.assertEqual(trip_error((CASES / "trip_log_tt_16.log").read_text()), 3.412)

    def test_no_trip_point(self):
        self.assertIsNone(trip_error((CASES / "trip_log_no_trip.log").read_text()))

    def test_unfinished_or_failed_run_fails(self):
        text = (CASES / "trip_log_tt_16.log").read_text()
        with self.assertRaises(BenchError):
            trip_error(text.replace("err_mv = 3.412", "first pass only"))
        with self.assertRaises(BenchError):
            trip_error(text + "Error: unknown subckt: huastep\n")
        with self.assertRaises(BenchError):
            trip_error((CASES / "trip_log_no_trip.log").read_text() + "Error: measure  tlow  when(WHEN) : out of interval\n")
        with self.assertRaises(ValueError):
            trip_error(text.replace("err_mv = 3.412", "err_mv = "))


if __name__ == "__main__":
    unittest.main()
