import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))

import calibration_force  # noqa: E402
import macro_measure as measure  # noqa: E402
import sense_loop as loop  # noqa: E402

VDD = 1.2



def code_table(codes, ready=VDD):
    time = np.array([0.0, 50e-9, 100e-9])
    vectors = {"time": time, "v(ready)": np.array([0.0, 0.0, ready])}
    for amplifier, code in enumerate(codes):
        for bit in range(loop.BITS):
            level = VDD * ((code >> bit) & 1)
            vectors[f"v(code{loop.BITS * amplifier + bit})"] = np.array([0.0, level, level])
    return vectors


DELAY = 0.3e-9  # sae_delay between the bench's sense-enable source and SAE


FIRE = 0.2e-9  # SAE to fire


def sense_table(out_rise, out_b_rise, pulse=(1e-9, 2e-9)):
    """SAE over the pulse, late by DELAY; amplifier k's OUT (or OUT_B) ramps to VDD over 100 ps
    from its given time and falls with SAE. Each latch node is the complement of its output, and
    fire rises FIRE after SAE."""
    time = np.linspace(0.0, 3e-9, 3001)
    rise, fall = pulse
    high = (time >= rise + DELAY) & (time < fall + DELAY)
    vectors = {"time": time, "v(sae)": np.where(high, VDD, 0.0)}
    for amplifier in range(loop.AMPLIFIERS):
        for name, start in ((f"v(out{amplifier})", out_rise[amplifier]), (f"v(out_b{amplifier})", out_b_rise[amplifier])):
            if start is None:
                vectors[name] = np.zeros_like(time)
            else:
                vectors[name] = np.clip((time - start) / 100e-12, 0.0, 1.0) * VDD * (time < fall + DELAY)
        vectors[f"v(xsa{amplifier}.lat_p)"] = VDD - vectors[f"v(out{amplifier})"]
        vectors[f"v(xsa{amplifier}.lat_n)"] = VDD - vectors[f"v(out_b{amplifier})"]
        vectors[f"v(xsa{amplifier}.fire)"] = np.where((time >= rise + DELAY + FIRE) & (time < fall + DELAY), VDD, 0.0)
    return vectors


class FoundCodesTest(unittest.TestCase):
    def test_known_codes(self):
        self.assertEqual(loop.found_codes(code_table([7, 16, 25, 1]), VDD), [7, 16, 25, 1])

    def test_bit_order_is_lsb_first(self):
        self.assertEqual(loop.found_codes(code_table([1, 2, 4, 16]), VDD), [1, 2, 4, 16])

    def test_ready_low_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop.found_codes(code_table([7, 16, 25, 1], ready=0.0), VDD)

    def test_midrail_bit_fails(self):
        vectors = code_table([7, 16, 25, 1])
        vectors["v(code3)"][-1] = VDD / 2
        with self.assertRaises(measure.MeasureError):
            loop.found_codes(vectors, VDD)

    def test_missing_bit_fails(self):
        vectors = code_table([7, 16, 25, 1])
        del vectors["v(code19)"]
        with self.assertRaises(measure.MeasureError):
            loop.found_codes(vectors, VDD)


class DecisionTest(unittest.TestCase):
    def test_known_decisions(self):
        vectors = sense_table([1.4e-9, None, 1.5e-9, None], [None, 1.4e-9, None, 1.6e-9])
        self.assertEqual(loop.decisions(vectors, (1e-9, 2e-9), VDD), [1, 0, 1, 0])

    def test_decision_read_while_sae_is_high(self):
        # OUT rises only after the bench pulse ends but before the delayed SAE falls
        vectors = sense_table([2.1e-9, None, None, None], [None, 1.4e-9, 1.4e-9, 1.4e-9])
        self.assertEqual(loop.decisions(vectors, (1e-9, 2e-9), VDD), [1, 0, 0, 0])

    def test_no_sense_enable_fails(self):
        vectors = sense_table([1.4e-9] * 4, [None] * 4)
        with self.assertRaises(measure.MeasureError):
            loop.decisions(vectors, (2.5e-9, 2.9e-9), VDD)

    def test_decision_follows_the_latch_not_the_output(self):
        # amplifier 2's outputs are still low, but its latch has begun to tip
        vectors = sense_table([1.4e-9, None, None, None], [None, 1.4e-9, None, 1.4e-9])
        vectors["v(xsa2.lat_p)"] = np.full_like(vectors["time"], VDD - 0.002)
        self.assertEqual(loop.decisions(vectors, (1e-9, 2e-9), VDD), [1, 0, 1, 0])
        vectors["v(xsa2.lat_p)"] = np.full_like(vectors["time"], VDD + 0.002)
        self.assertEqual(loop.decisions(vectors, (1e-9, 2e-9), VDD), [1, 0, 0, 0])

    def test_balanced_latch_fails(self):
        vectors = sense_table([1.4e-9, None, 1.4e-9, None], [None, 1.4e-9, None, None])
        with self.assertRaises(measure.MeasureError):
            loop.decisions(vectors, (1e-9, 2e-9), VDD)

    def test_missing_latch_node_fails(self):
        vectors = sense_table([1.4e-9] * 4, [None] * 4)
        del vectors["v(xsa3.lat_n)"]
        with self.assertRaises(measure.MeasureError):
            loop.decisions(vectors, (1e-9, 2e-9), VDD)

    def test_no_fire_fails(self):
        vectors = sense_table([1.4e-9] * 4, [None] * 4)
        vectors["v(xsa1.fire)"][:] = 0.0
        with self.assertRaises(measure.MeasureError):
            loop.latch_traces(vectors, (1e-9, 2e-9), VDD)

    def test_trace_starts_at_fire(self):
        # fire at 1.5 ns, SAE falls at 2.3 ns: OUT of amplifier 0 ramps from 1.55 ns
        vectors = sense_table([1.55e-9, None, None, None], [None, 1.5e-9, None, None])
        traces = loop.latch_traces(vectors, (1e-9, 2e-9), VDD)
        self.assertAlmostEqual(len(traces[0]), (2.28e-9 - 1.5e-9) / loop.TRACE_STEP, delta=1.01)
        self.assertAlmostEqual(traces[0][0], 0.0, delta=1e-9)
        self.assertAlmostEqual(traces[0][20], 0.5 * VDD, delta=0.02)
        self.assertAlmostEqual(traces[1][20], -VDD, delta=0.02)


class ResolveTest(unittest.TestCase):
    def test_known_times_both_signs(self):
        # SAE crosses 50 % half a sample before 1.3 ns; 90 % of a 100 ps ramp is 90 ps in
        vectors = sense_table([1.5e-9, None, 1.35e-9, None], [None, 1.6e-9, None, 1.4e-9])
        times = loop.resolve_times(vectors, (1e-9, 2e-9), [1, -1, 1, -1], VDD)
        for value, expected in zip(times, (290e-12, 390e-12, 140e-12, 190e-12)):
            self.assertAlmostEqual(value, expected, delta=3e-12)

    def test_wrong_way_gets_whole_window(self):
        vectors = sense_table([None, 1.5e-9, 1.5e-9, 1.5e-9], [1.5e-9, None, None, None])
        times = loop.resolve_times(vectors, (1e-9, 2e-9), [1, -1, 1, 1], VDD)
        self.assertAlmostEqual(times[0], 1e-9, delta=2e-12)
        self.assertAlmostEqual(times[1], 1e-9, delta=2e-12)
        self.assertAlmostEqual(times[2], 290e-12, delta=3e-12)

    def test_unresolved_gets_whole_window(self):
        vectors = sense_table([None] * 4, [None] * 4)
        for value in loop.resolve_times(vectors, (1e-9, 2e-9), [1, 1, -1, -1], VDD):
            self.assertAlmostEqual(value, 1e-9, delta=2e-12)


class CalibrationClockTest(unittest.TestCase):
    def test_sixteen_edges_after_release(self):
        edges = loop.calibration_edges()
        after = [edge for edge in edges if edge > loop.RELEASE]
        self.assertEqual(len(after), 16)
        self.assertLess(edges[0], loop.RELEASE)
        self.assertGreater(loop.calibration_stop(), edges[-1])

    def test_trial_cycles_at_the_macro_period(self):
        edges = [edge for edge in loop.calibration_edges() if edge > loop.RELEASE]
        periods = [b - a for a, b in zip(edges, edges[1:])]
        for period in periods[:loop.WAKE_EDGES - 1]:
            self.assertAlmostEqual(period, loop.WAKE_PERIOD)
        for period in periods[loop.WAKE_EDGES - 1:]:
            self.assertAlmostEqual(period, loop.PERIOD)

    def test_clock_source_rises_at_each_edge(self):
        text = loop.calibration_stimuli(VDD, Path("/project"))
        clock = next(line for line in text.splitlines() if line.startswith("vs_clk "))
        values = [float(field) for field in clock[clock.index("(") + 1:clock.index(")")].split()]
        time, level = np.array(values[0::2]), np.array(values[1::2])
        rises = measure.crossings(time, level, VDD / 2, True)
        self.assertEqual(len(rises), len(loop.calibration_edges()))
        for found, edge in zip(rises, loop.calibration_edges()):
            self.assertAlmostEqual(found, edge, delta=1e-15)


class StepsTest(unittest.TestCase):
    def test_levels_hold_until_change(self):
        points = loop.steps([(0.0, 1.2), (2e-9, 1.17), (5e-9, 1.14)])
        self.assertEqual(points[0], (0.0, 1.2))
        self.assertEqual(points[1], (2e-9, 1.2))
        self.assertEqual(points[2][1], 1.17)
        self.assertEqual(points[-1][1], 1.14)
        self.assertTrue(all(b[0] > a[0] for a, b in zip(points, points[1:])))


class StimuliTest(unittest.TestCase):
    def test_positive_differential_lowers_inn(self):
        self.assertEqual(loop.line_currents(2e-6, 0.0), (0.0, 2e-6))
        self.assertEqual(loop.line_currents(-2e-6, 0.0), (2e-6, 0.0))
        for value, expected in zip(loop.line_currents(2e-6, 5e-6), (5e-6, 7e-6)):
            self.assertAlmostEqual(value, expected, delta=1e-12)

    def test_codes_and_windows_follow_segments(self):
        first, second = loop.Pulse([1.0, -1.0, 0.0, 0.0]), loop.Pulse([0.0] * 4, 6.5)
        third = loop.Pulse([0.0] * 4)
        text = loop.trip_stimuli(VDD, [([1, 0, 0, 0], [first, second]), ([16, 0, 0, 0], [third])])
        lines = text.splitlines()
        low_bit = next(line for line in lines if line.startswith("vs_code0 "))
        high_bit = next(line for line in lines if line.startswith("vs_code4 "))
        self.assertIn("0.00000e+00 1.2 ", low_bit)
        self.assertTrue(low_bit.endswith(" 0)"))
        self.assertIn("0.00000e+00 0 ", high_bit)
        self.assertTrue(high_bit.endswith(" 1.2)"))
        self.assertAlmostEqual(first.window[0], loop.PRECHARGE)
        self.assertAlmostEqual(second.window[0] - first.window[0], loop.PRECHARGE + loop.SENSE)
        self.assertAlmostEqual(third.window[0] - second.window[0], loop.SETTLE + loop.SENSE + loop.CODE_HOLD)
        # the code changes once the second pulse's window has closed, not when SAE_GO falls
        change = float(low_bit.split("(")[1].split()[2])
        self.assertAlmostEqual(change, second.window[1], delta=1e-15)
        self.assertGreater(change, second.window[0] + loop.SENSE)
        negative = next(line for line in lines if line.startswith("icell_inn0 "))
        positive = next(line for line in lines if line.startswith("icell_inp1 "))
        self.assertIn("0.00000e+00 1e-06 ", negative)
        self.assertIn("0.00000e+00 1e-06 ", positive)
        self.assertIn("6.5e-06", negative)

    def test_idle_time_goes_ahead_of_its_pulse(self):
        first, paused, after = loop.Pulse([1.0] * 4), loop.Pulse([-2.0] * 4, idle=5e-9), loop.Pulse([3.0] * 4)
        text = loop.trip_stimuli(VDD, [([16] * 4, [first, paused, after])])
        self.assertAlmostEqual(first.window[0], 2.4e-9, delta=1e-15)
        self.assertAlmostEqual(paused.window[0], 10.7e-9, delta=1e-15)
        self.assertAlmostEqual(after.window[0], 14.0e-9, delta=1e-15)
        self.assertAlmostEqual(paused.window[0] - first.window[0], loop.SENSE + 5e-9 + loop.PRECHARGE, delta=1e-15)
        self.assertAlmostEqual(after.window[0] - paused.window[0], loop.SENSE + loop.PRECHARGE, delta=1e-15)

        # sense enable stays low through the pause
        lines = text.splitlines()
        source = next(line for line in lines if line.startswith("vs_sae_go "))
        values = [float(field) for field in source[source.index("(") + 1:source.index(")")].split()]
        time, level = np.array(values[0::2]), np.array(values[1::2])
        rises = measure.crossings(time, level, VDD / 2, True)
        falls = measure.crossings(time, level, VDD / 2, False)
        self.assertEqual(len(rises), 3)
        for found, pulse in zip(rises, (first, paused, after)):
            self.assertAlmostEqual(found, pulse.window[0] + loop.EDGE / 2, delta=1e-15)
        self.assertAlmostEqual(rises[1] - falls[0], 5e-9 + loop.PRECHARGE, delta=1e-15)

        # the paused pulse's cell currents start with its own precharge, not with the pause
        inn = next(line for line in lines if line.startswith("icell_inn0 "))
        values = [float(field) for field in inn[inn.index("(") + 1:inn.index(")")].split()]
        points = list(zip(values[0::2], values[1::2]))
        self.assertIn((8.3e-9, 1e-6), [(round(time, 15), level) for time, level in points])
        self.assertIn((round(8.3e-9 + loop.EDGE, 15), 0.0), [(round(time, 15), level) for time, level in points])
        self.assertIn(f".tran 5p {after.window[1]:.4e} ", text)

    def test_negative_idle_fails(self):
        with self.assertRaises(ValueError):
            loop.Pulse([0.0] * 4, idle=-1e-9)

    def test_unplaced_pulse_fails(self):
        vectors = sense_table([1.4e-9] * 4, [None] * 4)
        with self.assertRaises(measure.MeasureError):
            loop.resolve_times(vectors, loop.Pulse([0.0] * 4).window, [1] * 4, VDD)

    def test_differentials_at_sae(self):
        vectors = sense_table([1.4e-9] * 4, [None] * 4)
        time = vectors["time"]
        for amplifier in range(loop.AMPLIFIERS):
            vectors[f"v(inp{amplifier})"] = np.full_like(time, VDD)
            vectors[f"v(inn{amplifier})"] = VDD - 1e-3 * (amplifier + 1) * time / 1e-9
        found = loop.differentials(vectors, (1e-9, 2e-9), VDD)
        for amplifier, value in enumerate(found):
            self.assertAlmostEqual(value, 1.3e-3 * (amplifier + 1), delta=2e-6)

    def test_missing_line_fails(self):
        vectors = sense_table([1.4e-9] * 4, [None] * 4)
        with self.assertRaises(measure.MeasureError):
            loop.differentials(vectors, (1e-9, 2e-9), VDD)


class ForcedCheckTest(unittest.TestCase):
    def test_expected_codes_pass(self):
        self.assertEqual(calibration_force.check([8, 3, 23, 30]), [])

    def test_reversed_search_fails_both_ways(self):
        self.assertEqual(len(calibration_force.check([24, 30, 7, 2])), 4)

    def test_limits_are_inclusive_and_tight(self):
        self.assertEqual(len(calibration_force.check([9, 8, 22, 23])), 2)

    def test_weak_or_reversed_forcing_fails(self):
        self.assertEqual(len(calibration_force.check([8, 3, 23, 30], [19.0, 25.0, -20.0, -31.0])), 1)
        self.assertEqual(len(calibration_force.check([8, 3, 23, 30], [-25.0, 25.0, 25.0, -25.0])), 2)

    def test_forced_differential_from_the_waveform(self):
        time = np.linspace(0.0, 60e-9, 60001)
        phase = np.mod(time, loop.PERIOD)
        vectors = {"time": time, "v(sae)": np.where((phase > 1e-9) & (phase < 2e-9), VDD, 0.0)}
        for amplifier, wanted in enumerate((0.025, 0.021, -0.022, -0.030)):
            vectors[f"v(inp{amplifier})"] = np.full_like(time, VDD) + min(wanted, 0.0)
            vectors[f"v(inn{amplifier})"] = np.full_like(time, VDD) - max(wanted, 0.0)
        found = calibration_force.forced_differentials(vectors, VDD)
        for value, wanted in zip(found, (25.0, 21.0, -22.0, -30.0)):
            self.assertAlmostEqual(value, wanted, delta=1e-6)
        vectors["v(sae)"][:] = 0.0
        with self.assertRaises(measure.MeasureError):
            calibration_force.forced_differentials(vectors, VDD)


if __name__ == "__main__":
    unittest.main()
