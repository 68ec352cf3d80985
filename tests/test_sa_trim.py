import sys
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import macro_measure as measure  # noqa: E402
import sa_trim  # noqa: E402
import sense_loop as loop  # noqa: E402

VDD = 1.08
DELAY = 0.3e-9  # sae_delay between the bench's sense-enable source and SAE


def resolve_table(pulses, resolve, reached_mv):
    """SAE over each pulse's window, late by DELAY; the winning output of amplifier k reaches VDD over
    100 ps from SAE + resolve[n][k] - 90 ps, and INP - INN is reached_mv[n][k] throughout."""
    end = max(pulse.window[1] for pulse in pulses) + 1e-9
    time = np.arange(0.0, end, 1e-12)
    table = {"time": time, "v(sae)": np.zeros_like(time)}
    for amplifier in range(loop.AMPLIFIERS):
        for name in ("inp", "inn", "out", "out_b"):
            table[f"v({name}{amplifier})"] = np.zeros_like(time) + (VDD if name.startswith("in") else 0.0)
    for number, pulse in enumerate(pulses):
        start, stop = pulse.window[0] + DELAY, pulse.window[0] + loop.SENSE + DELAY
        inside = (time >= start) & (time < stop)
        table["v(sae)"][inside] = VDD
        for amplifier in range(loop.AMPLIFIERS):
            table[f"v(inn{amplifier})"][(time > pulse.window[0]) & (time < stop)] = VDD - 1e-3 * reached_mv[number][amplifier]
            winner = f"v(out{amplifier})" if reached_mv[number][amplifier] > 0 else f"v(out_b{amplifier})"
            ramp = np.clip((time - (start + resolve[number][amplifier] - 90e-12)) / 100e-12, 0.0, 1.0) * VDD
            table[winner] = np.where(inside, np.maximum(table[winner], ramp), table[winner])
    return table


def bench(folder):
    setting = {"header": "h", "netlist": "n", "folder": Path(folder), "vdd": VDD}
    trimmed = sa_trim.Bench(setting, [16] * loop.AMPLIFIERS)
    trimmed.points["vdd"] = [[(-1.0, -9e-3), (1.0, 9e-3)] for _ in range(loop.AMPLIFIERS)]
    return trimmed


class CurrentTest(unittest.TestCase):
    def test_prior_slope_without_points(self):
        self.assertAlmostEqual(sa_trim.current_for([], 9e-3), 9e-3 * 1e3 / sa_trim.PRIOR_MV_PER_UA)
        self.assertAlmostEqual(sa_trim.current_for([], -4.5e-3), -4.5e-3 * 1e3 / sa_trim.PRIOR_MV_PER_UA)

    def test_one_point_moves_by_the_prior_slope(self):
        found = sa_trim.current_for([(1.0, 10e-3)], 1e-3)
        self.assertAlmostEqual(found, 1.0 - 9e-3 * 1e3 / sa_trim.PRIOR_MV_PER_UA)

    def test_fitted_line_with_offset(self):
        # 13 mV per uA through -0.5 mV at zero current
        points = [(-2.0, -26.5e-3), (0.5, 6.0e-3), (3.0, 38.5e-3)]
        self.assertAlmostEqual(sa_trim.current_for(points, 8e-3), 8.5 / 13, delta=1e-9)
        self.assertAlmostEqual(sa_trim.current_for(list(reversed(points)), -8e-3), -7.5 / 13, delta=1e-9)

    def test_falling_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            sa_trim.current_for([(-1.0, 9e-3), (1.0, -9e-3)], 0.0)


class ResidualTest(unittest.TestCase):
    def test_largest_found_code_trip_point_in_both_orders(self):
        trips = {"vdd": [1.2e-3, -3.1e-3, 0.4e-3, 0.0], "read": [2.5e-3, 0.1e-3, -0.7e-3, 1.0e-3],
                 "reset": [40e-3, -60e-3, 5e-3, 1e-3]}
        self.assertAlmostEqual(sa_trim.residual(trips), 3.1e-3)
        trips["read"][3] = -3.3e-3
        self.assertAlmostEqual(sa_trim.residual(trips), 3.3e-3)
        trips["vdd"][1], trips["read"][3] = 3.1e-3, 3.3e-3
        self.assertAlmostEqual(sa_trim.residual(trips), 3.3e-3)

    def test_missing_search_fails(self):
        with self.assertRaises(KeyError):
            sa_trim.residual({"vdd": [1e-3] * 4})


class WorstPausedTest(unittest.TestCase):
    def paused(self):
        return {1: [[580e-12, 590e-12, 585e-12, 570e-12], [575e-12, 588e-12, 581e-12, 566e-12]],
                4: [[583e-12, 597e-12, 586e-12, 571e-12], [579e-12, 592e-12, 603e-12, 569e-12]]}

    def test_largest_with_its_place_in_both_orders(self):
        paused = self.paused()
        self.assertEqual(sa_trim.worst_paused(paused), (603e-12, 4, -1, 2))
        paused[1], paused[4] = paused[4], paused[1]
        self.assertEqual(sa_trim.worst_paused(paused), (603e-12, 1, -1, 2))
        paused[1].reverse()
        self.assertEqual(sa_trim.worst_paused(paused), (603e-12, 1, 1, 2))
        paused[1][0][0] = 604e-12
        self.assertEqual(sa_trim.worst_paused(paused), (604e-12, 1, 1, 0))

    def test_missing_or_empty_times_fail(self):
        for change in (lambda paused: paused.pop(4), lambda paused: paused.update({1: None}),
                       lambda paused: paused[1].pop(), lambda paused: paused[4][1].pop(),
                       lambda paused: paused[4][0].__setitem__(3, 0.0),
                       lambda paused: paused[1][1].__setitem__(0, float("nan"))):
            paused = self.paused()
            change(paused)
            with self.assertRaises(measure.MeasureError):
                sa_trim.worst_paused(paused)


class PausedPairTest(unittest.TestCase):
    def placed(self, trimmed, start):
        """Segments that start(trimmed) hands to the stimuli; the simulation itself is not run."""
        placed = []
        original = loop.trip_stimuli

        def stimuli(vdd, segments):
            placed.extend(segments)
            return original(vdd, segments)

        with mock.patch.object(loop, "trip_stimuli", stimuli), \
                mock.patch.object(loop, "run", side_effect=loop.SimulationError("not run")):
            with self.assertRaises(loop.SimulationError):
                start(trimmed)
        return placed

    def test_paused_pairs_follow_a_back_to_back_pair(self):
        with tempfile.TemporaryDirectory() as folder:
            trimmed = bench(folder)
            placed = self.placed(trimmed, lambda trimmed: trimmed.pause_run(0))
        self.assertEqual(len(placed), 1)
        pulses = placed[0][1]
        self.assertEqual([pulse.idle for pulse in pulses], [0.0, 0.0, 5e-9, 5e-9, 20e-9, 20e-9])
        for pulse, sign in zip(pulses, (1, -1) * 3):
            for current in pulse.differentials_ua:
                self.assertAlmostEqual(current, sign * 8.0 / 9.0)
        self.assertAlmostEqual(pulses[4].window[0] - pulses[3].window[0], loop.SENSE + 20e-9 + loop.PRECHARGE)

    def test_only_pairs_still_missing_are_repeated(self):
        with tempfile.TemporaryDirectory() as folder:
            trimmed = bench(folder)
            trimmed.paused[1] = [[580e-12] * 4, [580e-12] * 4]
            placed = self.placed(trimmed, lambda trimmed: trimmed.pause_run(1))
        self.assertEqual([pulse.idle for pulse in placed[0][1]], [0.0, 0.0, 20e-9, 20e-9])

    def test_trip_runs_hold_no_pause(self):
        with tempfile.TemporaryDirectory() as folder:
            trimmed = bench(folder)
            for group in trimmed.searches.values():
                for search in group:
                    search.done = lambda: True
            placed = self.placed(trimmed, lambda trimmed: trimmed.run(1))
        self.assertEqual([pulse.idle for pulse in placed[0][1]], [0.0, 0.0])

    def test_measured_pair_and_its_times(self):
        with tempfile.TemporaryDirectory() as folder:
            trimmed = bench(folder)
        pulses = trimmed.resolve_pulses(4)
        loop.trip_stimuli(VDD, [([16] * 4, pulses)])
        times = [[581e-12, 592e-12, 575e-12, 601e-12], [577e-12, 599e-12, 583e-12, 570e-12]]
        table = resolve_table(pulses, times, [[8.3, 7.6, 8.9, 8.0], [-7.2, -8.0, -8.5, -7.9]])
        trimmed.measure_paused(table, 4, pulses)
        for found, expected in zip(trimmed.paused[4], times):
            for value, wanted in zip(found, expected):
                self.assertAlmostEqual(value, wanted, delta=2e-12)
        self.assertAlmostEqual(trimmed.paused_reached[4][1][0], -7.2e-3, delta=1e-6)
        self.assertEqual(len(trimmed.paused_points[4][0]), 2)
        self.assertIsNone(trimmed.paused[1])

    def test_pair_off_target_is_repeated_with_its_own_points(self):
        with tempfile.TemporaryDirectory() as folder:
            trimmed = bench(folder)
        pulses = trimmed.resolve_pulses(1)
        loop.trip_stimuli(VDD, [([16] * 4, pulses)])
        times = [[580e-12] * 4, [580e-12] * 4]
        table = resolve_table(pulses, times, [[8.0, 8.0, 6.8, 8.0], [-8.0] * 4])
        trimmed.measure_paused(table, 1, pulses)
        self.assertIsNone(trimmed.paused[1])
        again = trimmed.resolve_pulses(1)
        self.assertGreater(again[0].differentials_ua[2], pulses[0].differentials_ua[2])
        self.assertAlmostEqual(again[0].differentials_ua[0], pulses[0].differentials_ua[0], delta=1e-9)
        self.assertEqual(trimmed.resolve_pulses(4)[0].differentials_ua, pulses[0].differentials_ua)

    def test_missing_pulse_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            trimmed = bench(folder)
        pulses = trimmed.resolve_pulses(1)
        loop.trip_stimuli(VDD, [([16] * 4, pulses)])
        table = resolve_table(pulses[:1], [[580e-12] * 4], [[8.0] * 4])
        with self.assertRaises(measure.MeasureError):
            trimmed.measure_paused(table, 1, pulses)
        with self.assertRaises(measure.MeasureError):
            trimmed.measure_paused(table, 1, trimmed.resolve_pulses(4))

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            trimmed = bench(folder)
            pulses = trimmed.resolve_pulses(4)
            loop.trip_stimuli(VDD, [([16] * 4, pulses)])
            table = resolve_table(pulses, [[580e-12] * 4] * 2, [[8.0] * 4, [-8.0] * 4])
            del table["v(out_b3)"]
            with self.assertRaises(measure.MeasureError):
                trimmed.measure_paused(table, 4, pulses)
            path = Path(folder) / "trip1.txt"
            path.write_text("time v(sae)\n0 0\n1e-9 nan\n")
            with self.assertRaises(measure.MeasureError):
                measure.load_table(path)
            path.write_text("time v(sae)\n0 0\n1e-9\n")
            with self.assertRaises(measure.MeasureError):
                measure.load_table(path)


class CornerTest(unittest.TestCase):
    SETTING = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": "run", "SIGNOFF_VDD": "1.08"}

    def test_corner_is_read(self):
        with mock.patch.dict("os.environ", dict(self.SETTING, SIGNOFF_CORNER="ss_cold"), clear=True):
            self.assertEqual(sa_trim.environment()["corner"], "ss_cold")

    def test_missing_corner_fails(self):
        with mock.patch.dict("os.environ", self.SETTING, clear=True):
            with self.assertRaises(SystemExit):
                sa_trim.environment()

    def test_pauses_run_at_the_corners_of_their_row(self):
        config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "ophel_macro.toml").read_text())
        row = next(spec for spec in config["spec"] if spec["name"] == "resolve_after_idle")
        self.assertEqual(set(row["corners"]), set(sa_trim.PAUSE_CORNERS))


if __name__ == "__main__":
    unittest.main()
