import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import trip  # noqa: E402

import numpy as np  # noqa: E402

GRID = np.arange(0.0, 600e-12, 5e-12)


def latch(differential, trip_point, gain=2.0, offset=0.005, tau=50e-12, rail=1.2):
    """Imbalance of a linear latch with its own offset: zero at the end exactly at trip_point."""
    return np.clip(gain * (differential - trip_point) * np.exp(GRID / tau) - offset, -rail, rail)


def point(differential, trip_point, **model):
    trace = latch(differential, trip_point, **model)
    return trip.Point(differential, trace, int(trace[-1] > 0))


def search_for(trip_point, first=4e-3, window=16e-3, clipped=True, runs=6, delta=0.5e-3, tolerance=1e-3, count=2,
               **model):
    search = trip.Search(first, window, delta, tolerance, 0.15, clipped, count)
    for run in range(runs):
        if search.done():
            return search, run
        for target in search.targets():
            search.add(point(target, trip_point, **model))
    return search, runs


class CrossingTest(unittest.TestCase):
    def test_exact_without_latch_offset(self):
        found = trip.crossing(point(-4e-3, 1.3e-3, offset=0.0), point(4e-3, 1.3e-3, offset=0.0), 0.15)
        self.assertAlmostEqual(found, 1.3e-3, delta=1e-6)

    def test_latch_offset_weighs_little_on_a_near_pair(self):
        found = trip.crossing(point(0.5e-3, 1.3e-3), point(2.0e-3, 1.3e-3), 0.15)
        self.assertAlmostEqual(found, 1.3e-3, delta=0.05e-3)

    def test_saturated_traces_stay_inside(self):
        found = trip.crossing(point(-100e-3, 90e-3), point(100e-3, 90e-3), 0.15)
        self.assertGreaterEqual(found, -100e-3)
        self.assertLessEqual(found, 100e-3)


class SearchTest(unittest.TestCase):
    def test_known_trip_points_either_sign(self):
        for trip_point in (2.7e-3, -2.7e-3, 0.2e-3, -9.5e-3):
            search, runs = search_for(trip_point)
            self.assertTrue(search.done())
            self.assertAlmostEqual(search.value(), trip_point, delta=0.05e-3)
            self.assertLessEqual(runs, 4)

    def test_calibrated_trip_point_takes_two_runs(self):
        search, runs = search_for(1.1e-3)
        self.assertEqual(runs, 2)

    def test_wide_window_trip_point(self):
        search, _ = search_for(-47.0e-3, first=120e-3, window=200e-3, clipped=False)
        self.assertAlmostEqual(search.value(), -47.0e-3, delta=0.2e-3)

    def test_beyond_the_edge_prints_the_edge(self):
        search, _ = search_for(30e-3)
        self.assertEqual(search.value(), 16e-3)
        search, _ = search_for(-30e-3)
        self.assertEqual(search.value(), -16e-3)

    def test_beyond_an_unclipped_window_fails(self):
        with self.assertRaises(ValueError):
            search_for(250e-3, first=120e-3, window=200e-3, clipped=False)

    def test_unfinished_search_has_no_value(self):
        search = trip.Search(4e-3, 16e-3, 0.5e-3, 1e-3, 0.15, False)
        search.add(point(-4e-3, 1e-3))
        with self.assertRaises(ValueError):
            search.value()
        search.add(point(4e-3, 1e-3))
        with self.assertRaises(ValueError):
            search.value()

    def test_decisions_out_of_order_fail(self):
        search = trip.Search(4e-3, 16e-3, 0.5e-3, 1e-3, 0.15, True)
        search.add(point(1e-3, 0.0))
        with self.assertRaises(ValueError):
            search.add(point(3e-3, 5e-3))

    def overlapping(self, spread, ones_first):
        """A search whose highest 0 lies spread above its lowest 1, centred on -1.372 mV."""
        search = trip.Search(4e-3, 16e-3, 0.5e-3, 1e-3, 0.15, True)
        zeros = [point(-4e-3, 0.0), point(-1.372e-3 + spread / 2, 0.0)]
        ones = [point(4e-3, -8e-3), point(-1.372e-3 - spread / 2, -8e-3)]
        for found in (ones + zeros if ones_first else zeros + ones):
            search.add(found)
        return search

    def test_decisions_out_of_order_within_tolerance_give_the_middle(self):
        for ones_first in (True, False):
            search = self.overlapping(0.33e-3, ones_first)
            self.assertTrue(search.done())
            self.assertAlmostEqual(search.value(), -1.372e-3, delta=1e-9)
            self.assertAlmostEqual(search.estimate(), -1.372e-3, delta=1e-9)
            search = self.overlapping(0.9e-3, ones_first)
            self.assertAlmostEqual(search.value(), -1.372e-3, delta=1e-9)

    def test_decisions_out_of_order_beyond_tolerance_fail(self):
        for ones_first in (True, False):
            with self.assertRaises(ValueError):
                self.overlapping(1.2e-3, ones_first)

    def test_first_run_tries_every_magnitude_either_side(self):
        search = trip.Search((48e-3, 16e-3), 200e-3, 3.2e-3, 4e-3, 0.15, False)
        self.assertEqual(search.targets(), [-48e-3, -16e-3, 16e-3, 48e-3])

    def test_bad_settings_fail(self):
        with self.assertRaises(ValueError):
            trip.Search((4e-3, 20e-3), 16e-3, 0.8e-3, 1e-3, 0.15, True)
        with self.assertRaises(ValueError):
            trip.Search(-4e-3, 16e-3, 0.8e-3, 1e-3, 0.15, True)
        with self.assertRaises(ValueError):
            trip.Search(4e-3, 16e-3, 0.8e-3, 1e-3, 0.15, True, count=1)

    def misjudged(self, estimate, count=3, reached=(-4e-3, 4e-3)):
        """A search whose first run interpolates to estimate, from the two differentials reached."""
        search = trip.Search(4e-3, 16e-3, 0.8e-3, 1e-3, 0.15, True, count)
        for differential in reached:
            search.add(point(differential, estimate, offset=0.0))
        return search

    def test_second_run_is_three_pulses_a_pitch_apart(self):
        targets = self.misjudged(0.6e-3).targets()
        self.assertEqual(len(targets), 3)
        self.assertAlmostEqual(targets[1], 0.6e-3, delta=1e-6)
        self.assertAlmostEqual(targets[1] - targets[0], 0.8e-3, delta=1e-9)
        self.assertAlmostEqual(targets[2] - targets[1], 0.8e-3, delta=1e-9)

    def test_group_near_either_end_stays_whole_inside(self):
        for estimate, inner in ((3.9e-3, 3.6e-3), (-3.9e-3, -3.6e-3)):
            targets = self.misjudged(estimate).targets()
            self.assertAlmostEqual(max(targets, key=abs), inner, delta=1e-9)
            self.assertAlmostEqual(targets[2] - targets[0], 1.6e-3, delta=1e-9)

    def test_misjudged_trip_point_still_takes_two_runs(self):
        # the first run's interpolation 0.75 mV off, to either side
        for truth, estimate in ((1.1e-3, 0.35e-3), (1.1e-3, 1.85e-3), (-2.3e-3, -1.55e-3)):
            search = self.misjudged(estimate)
            for target in search.targets():
                search.add(point(target, truth))
            self.assertTrue(search.done())
            self.assertAlmostEqual(search.value(), truth, delta=0.05e-3)

    def test_first_pulses_landing_wide_keep_the_pitch(self):
        # at ss_cold the first pulses reach about +-6 mV for +-4 mV aimed at
        search = self.misjudged(-0.4e-3, reached=(-6.2e-3, 5.9e-3))
        targets = search.targets()
        self.assertAlmostEqual(targets[1] - targets[0], 0.8e-3, delta=1e-9)
        for target in targets:
            search.add(point(target, 0.3e-3))
        self.assertTrue(search.done())
        self.assertAlmostEqual(search.value(), 0.3e-3, delta=0.05e-3)

    def test_two_pulses_half_a_pitch_either_side_miss_a_misjudged_point(self):
        search = self.misjudged(0.35e-3, count=2)
        for target in search.targets():
            search.add(point(target, 1.1e-3))
        self.assertFalse(search.done())

    def test_untrimmed_point_takes_two_runs_from_sixteen_and_fortyeight(self):
        for truth in (-12.9e-3, 6.9e-3, 31.0e-3, -44.0e-3):
            search, runs = search_for(truth, first=(16e-3, 48e-3), window=200e-3, clipped=False, delta=3.2e-3,
                                      tolerance=4e-3, count=2)
            self.assertEqual(runs, 2)
            self.assertAlmostEqual(search.value(), truth, delta=0.2e-3)

    def test_unbracketed_targets_spread_toward_the_edge(self):
        search = trip.Search(4e-3, 16e-3, 0.8e-3, 1e-3, 0.15, True, 3)
        search.add(point(-4e-3, 9e-3))
        search.add(point(4e-3, 9e-3))
        targets = search.targets()
        self.assertEqual(len(targets), 3)
        self.assertTrue(4e-3 < targets[0] < targets[1] < targets[2])
        self.assertAlmostEqual(targets[2], 1.1 * 16e-3, delta=1e-9)

    def test_garbled_point_fails(self):
        with self.assertRaises(ValueError):
            trip.Point(1e-3, np.zeros(10), 0.5)
        with self.assertRaises(ValueError):
            trip.Point(1e-3, np.zeros(1), 1)


def traced(trips, gain=0.05, samples=40):
    """decide() of comparators whose latch imbalance grows as gain * (value - trip) * e^(t / 10 samples)."""
    runs = []

    def decide(values):
        runs.append(list(values))
        result = []
        for value, trip_point in zip(values, trips):
            trace = [math.tanh(gain * (value - trip_point) * math.exp(index / 10)) for index in range(samples)]
            result.append((int(trace[-1] > 0), trace))
        return result
    return decide, runs


class InterpolatedTest(unittest.TestCase):
    def test_known_trips_in_few_runs(self):
        trips = [-3.21, 0.37, 5.9, -7.05]
        decide, runs = traced(trips)
        brackets, estimates = trip.interpolated(decide, 4, -8.0, 8.0, 0.05, 0.15, 12)
        for (low, high), estimate, trip_point in zip(brackets, estimates, trips):
            self.assertLessEqual(high - low, 0.05)
            self.assertTrue(low <= trip_point <= high)
            self.assertAlmostEqual(estimate, trip_point, delta=0.005)
        self.assertLessEqual(len(runs), 7)

    def test_done_comparator_held_below_its_bracket(self):
        # a gentle second comparator needs more runs, and the first waits clear of its trip point
        decide, runs = traced([1.0, 6.5])
        slow, _ = traced([1.0, 6.5], gain=0.0005)

        def mixed(values):
            return [decide(values)[0], slow(values)[1]]
        brackets, _ = trip.interpolated(mixed, 2, -8.0, 8.0, 0.05, 0.15, 12)
        held = [values[0] for values in runs if abs(values[0] - (brackets[0][0] - 0.2)) < 1e-12]
        self.assertGreater(len(held), 0)
        self.assertTrue(all(abs(values[0] - brackets[0][0] - 0.025) > 0.2 - 1e-9 for values in runs[-len(held):]))

    def test_trip_outside_the_window_fails(self):
        decide, _ = traced([9.0])
        with self.assertRaises(ValueError):
            trip.interpolated(decide, 1, -8.0, 8.0, 0.05, 0.15, 12)

    def test_too_few_runs_fail(self):
        decide, _ = traced([0.3])
        with self.assertRaises(ValueError):
            trip.interpolated(decide, 1, -8.0, 8.0, 0.05, 0.15, 2)

    def test_garbled_decision_fails(self):
        with self.assertRaises(ValueError):
            trip.interpolated(lambda values: [(2, [0.0, 0.1])], 1, -8.0, 8.0, 0.05, 0.15, 12)
        with self.assertRaises(ValueError):
            trip.interpolated(lambda values: [], 1, -8.0, 8.0, 0.05, 0.15, 12)


if __name__ == "__main__":
    unittest.main()
