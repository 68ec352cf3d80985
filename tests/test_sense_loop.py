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


def sense_table(out_rise, out_b_rise, pulse=(1e-9, 2e-9)):
    """SAE over the pulse, late by DELAY; amplifier k's OUT (or OUT_B) ramps to VDD over 100 ps
    from its given time and falls with SAE."""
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


class StepsTest(unittest.TestCase):
    def test_levels_hold_until_change(self):
        points = loop.steps([(0.0, 1.2), (2e-9, 1.17), (5e-9, 1.14)])
        self.assertEqual(points[0], (0.0, 1.2))
        self.assertEqual(points[1], (2e-9, 1.2))
        self.assertEqual(points[2][1], 1.17)
        self.assertEqual(points[-1][1], 1.14)
        self.assertTrue(all(b[0] > a[0] for a, b in zip(points, points[1:])))


class DeckTest(unittest.TestCase):
    def pulses(self, differentials):
        return [loop.Pulse(0.0, 1e-9, 2e-9, 0.0, differentials),
                loop.Pulse(2.2e-9, 3e-9, 4e-9, loop.READ_DROP, differentials)]

    def test_trip_deck_lowers_the_right_input(self):
        deck = loop.trip_deck("h", "n", VDD, [(0.0, [16] * 4)], self.pulses([10, -10, 0, 0]), 4.1e-9)
        lines = deck.splitlines()
        positive = next(line for line in lines if line.startswith("vinp0 "))
        negative = next(line for line in lines if line.startswith("vinn0 "))
        self.assertIn("0.00000e+00 1.200000", positive)
        self.assertIn("0.00000e+00 1.190000", negative)
        self.assertIn("1.140000", positive)  # 60 mV lower common mode in the second pulse
        self.assertIn("1.130000", negative)
        positive = next(line for line in lines if line.startswith("vinp1 "))
        self.assertIn("0.00000e+00 1.190000", positive)

    def test_code_bits_follow_schedule(self):
        deck = loop.trip_deck("h", "n", VDD, [(0.0, [1, 0, 0, 0]), (2e-9, [16, 0, 0, 0])],
                              self.pulses([0] * 4), 4.1e-9)
        lines = deck.splitlines()
        low_bit = next(line for line in lines if line.startswith("vs_code0 "))
        high_bit = next(line for line in lines if line.startswith("vs_code4 "))
        self.assertTrue(low_bit.endswith("0.000000)") and "0.00000e+00 1.200000" in low_bit)
        self.assertTrue(high_bit.endswith("1.200000)") and "0.00000e+00 0.000000" in high_bit)

    def test_decks_share_the_device_prefix(self):
        calibration = loop.calibration_deck("h", "n", "/r", VDD).splitlines()
        forced = loop.trip_deck("h", "n", VDD, [(0.0, [16] * 4)], self.pulses([0] * 4), 4.1e-9).splitlines()
        prefix = loop.shared_prefix()
        self.assertEqual(calibration[4:4 + len(prefix)], prefix)
        self.assertEqual(forced[4:4 + len(prefix)], prefix)
        devices = [line for line in calibration[4 + len(prefix):] if line[:1].lower() in "xm"]
        self.assertFalse(any(re.match(r"x(sa\d|dac\d|bias) ", line) for line in devices))


class ForcedCheckTest(unittest.TestCase):
    def test_expected_codes_pass(self):
        self.assertEqual(calibration_force.check([8, 3, 23, 30]), [])

    def test_reversed_search_fails_both_ways(self):
        self.assertEqual(len(calibration_force.check([24, 30, 7, 2])), 4)

    def test_limits_are_inclusive_and_tight(self):
        self.assertEqual(len(calibration_force.check([9, 8, 22, 23])), 2)


if __name__ == "__main__":
    unittest.main()


class OperatingPointTest(unittest.TestCase):
    def test_nodeset_from_dump(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "op.txt"
            path.write_text("a_code0 = 0.0000000000e+00\nxsa0.drain_p = 1.1450000000e+00\n"
                            "vinp0#branch = -6.1e-12\n@n.xsa0.nmain[gm] = 1e-4\nv(sae) = 1.2e-03\n")
            lines = loop.nodeset_lines(path)
        self.assertEqual(lines, [".nodeset v(a_code0)=0.0000000000e+00", ".nodeset v(xsa0.drain_p)=1.1450000000e+00",
                                 ".nodeset v(sae)=1.2e-03"])

    def test_garbled_dump_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "op.txt"
            path.write_text("xsa0.drain_p = volts\n")
            with self.assertRaises(measure.MeasureError):
                loop.nodeset_lines(path)
            path.write_text("no voltages here\n")
            with self.assertRaises(measure.MeasureError):
                loop.nodeset_lines(path)
            with self.assertRaises(measure.MeasureError):
                loop.nodeset_lines(Path(folder) / "missing.txt")

    def test_operating_point_deck_replaces_control(self):
        deck = loop.trip_deck("h", "n", VDD, [(0.0, [16] * 4)], [loop.Pulse(0.0, 1e-9, 2e-9, 0.0, [0] * 4)], 3e-9)
        text = loop.operating_point_deck(deck)
        self.assertNotIn("tran ", text)
        self.assertIn(".control\nop\nprint all > op.txt\n.endc\n.end\n", text)
        self.assertEqual(text.count(".control"), 1)
