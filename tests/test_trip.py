import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import trip  # noqa: E402


def comparators(*trips, falling=False):
    def decide(values):
        return [int((value > point) != falling) for value, point in zip(values, trips)]
    return decide


class BisectTest(unittest.TestCase):
    def test_known_trip_points(self):
        found = trip.bisect(comparators(-12.3, 4.0, 27.9), 3, -40.0, 40.0, 12)
        for value, expected in zip(found, (-12.3, 4.0, 27.9)):
            self.assertAlmostEqual(value, expected, delta=80 / 2**12)

    def test_falling_decision_gives_same_point(self):
        found = trip.bisect(comparators(9.0, -3.0, falling=True), 2, -40.0, 40.0, 12)
        self.assertAlmostEqual(found[0], 9.0, delta=0.02)
        self.assertAlmostEqual(found[1], -3.0, delta=0.02)

    def test_no_flip_in_window_fails(self):
        with self.assertRaises(ValueError):
            trip.bisect(comparators(0.0, 55.0), 2, -40.0, 40.0, 8)

    def test_garbled_decisions_fail(self):
        with self.assertRaises(ValueError):
            trip.bisect(lambda values: [0.5] * len(values), 2, -40.0, 40.0, 8)
        with self.assertRaises(ValueError):
            trip.bisect(lambda values: [1], 2, -40.0, 40.0, 8)

    def test_known_direction_skips_end_runs(self):
        calls = []

        def counted(values):
            calls.append(values)
            return comparators(-12.3, 4.0)(values)

        found = trip.bisect(counted, 2, -40.0, 40.0, 10, rising=True)
        self.assertEqual(len(calls), 10)
        self.assertAlmostEqual(found[0], -12.3, delta=80 / 2**10)
        self.assertAlmostEqual(found[1], 4.0, delta=80 / 2**10)

    def test_known_direction_falling(self):
        found = trip.bisect(comparators(7.5, falling=True), 1, -40.0, 40.0, 10, rising=False)
        self.assertAlmostEqual(found[0], 7.5, delta=80 / 2**10)

    def test_known_direction_outside_window_fails(self):
        with self.assertRaises(ValueError):
            trip.bisect(comparators(0.0, 55.0), 2, -40.0, 40.0, 8, rising=True)
        with self.assertRaises(ValueError):
            trip.bisect(comparators(-55.0), 1, -40.0, 40.0, 8, rising=True)

    def test_wrong_direction_fails(self):
        with self.assertRaises(ValueError):
            trip.bisect(comparators(5.0), 1, -40.0, 40.0, 8, rising=False)

    def test_bracket_gives_both_ends(self):
        lows, highs = trip.bracket(comparators(-12.3, 4.0), 2, -40.0, 40.0, 10, rising=True)
        for low, high, point in zip(lows, highs, (-12.3, 4.0)):
            self.assertLess(low, point)
            self.assertGreater(high, point)
            self.assertAlmostEqual(high - low, 80 / 2**10)

    def test_bad_window_fails(self):
        with self.assertRaises(ValueError):
            trip.bisect(comparators(0.0), 1, 40.0, -40.0, 8)
        with self.assertRaises(ValueError):
            trip.bisect(comparators(0.0), 1, -40.0, 40.0, 0)


if __name__ == "__main__":
    unittest.main()
