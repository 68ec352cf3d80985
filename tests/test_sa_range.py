import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import sa_range  # noqa: E402
import sense_deck as deck  # noqa: E402

VDD = 1.2
TAP = 2.5e-3


def ladder_trims(step=2 * TAP):
    return [(code - 15.5) * step for code in range(32)]


def operating_points(trims, preamps, plus=(1.0, 1.002), minus=(1.002, 1.0), margin=None):
    lines = ["Circuit: * sa_range operating points", "Doing analysis at TEMP = 27.000000"]
    for code, (trim, preamp) in enumerate(zip(trims, preamps)):
        lines.append(f"CODE {code} {0.9 + trim / 2} {0.9 - trim / 2} {1.05 + preamp / 2} {1.05 - preamp / 2}")
    lines.append(f"PLUS {plus[0]} {plus[1]}")
    lines.append(f"MINUS {minus[0]} {minus[1]}")
    margin = margin or [1.05, 1.04, 1.2, 1.2, 0.33, 0.35, 0.49, 0.0]
    lines.append("MARGIN " + " ".join(str(value) for value in margin))
    return "\n".join(lines) + "\n"


class Decision(unittest.TestCase):
    def test_out_high_is_one_and_out_b_high_is_zero(self):
        self.assertEqual(sa_range.decision(1.19, 0.01, VDD), 1)
        self.assertEqual(sa_range.decision(0.01, 1.19, VDD), 0)

    def test_latch_still_regenerating_counts_by_its_sign(self):
        self.assertEqual(sa_range.decision(0.51, 0.38, VDD), 1)
        self.assertEqual(sa_range.decision(0.38, 0.51, VDD), 0)

    def test_both_outputs_high_fails(self):
        with self.assertRaises(sa_range.MeasureError):
            sa_range.decision(1.19, 0.9, VDD)

    def test_latch_still_in_reset_fails(self):
        with self.assertRaises(sa_range.MeasureError):
            sa_range.decision(0.004, 0.001, VDD)

    def test_both_high_fails(self):
        with self.assertRaises(sa_range.MeasureError):
            sa_range.decision(1.19, 1.188, VDD)

    def test_missing_sample_fails(self):
        with self.assertRaises(sa_range.MeasureError):
            sa_range.decision(math.nan, 1.19, VDD)


class Attenuation(unittest.TestCase):
    def test_known_ratio(self):
        gain = sa_range.input_gain(-2e-3, 2e-3, 1e-3)
        self.assertAlmostEqual(gain, -2.0)
        atten = sa_range.attenuation(1.15e-3, -1.15e-3, -2.5e-3, 2.5e-3, gain)
        self.assertAlmostEqual(atten, 0.23)

    def test_reversed_trim_gives_negative_attenuation(self):
        atten = sa_range.attenuation(-1.15e-3, 1.15e-3, -2.5e-3, 2.5e-3, -2.0)
        self.assertAlmostEqual(atten, -0.23)

    def test_dead_trim_or_step_fails(self):
        with self.assertRaises(sa_range.MeasureError):
            sa_range.attenuation(0.0, 1e-3, 2.5e-3, 2.5e-3, -2.0)
        with self.assertRaises(sa_range.MeasureError):
            sa_range.input_gain(1e-3, -1e-3, 0.0)


class Steps(unittest.TestCase):
    def test_uniform_ladder(self):
        found = sa_range.steps(ladder_trims(), 0.47)
        self.assertEqual(len(found), 31)
        for step in found:
            self.assertAlmostEqual(step, 0.47 * 2 * TAP)

    def test_largest_step_found_early_or_late(self):
        for wide in (3, 27):
            trims = ladder_trims()
            trims = trims[:wide + 1] + [trim + 2e-3 for trim in trims[wide + 1:]]
            self.assertAlmostEqual(max(sa_range.steps(trims, 0.5)), 0.5 * (2 * TAP + 2e-3))

    def test_reversed_ladder_steps_are_negative(self):
        self.assertLess(max(sa_range.steps(list(reversed(ladder_trims())), 0.47)), 0)

    def test_short_sweep_fails(self):
        with self.assertRaises(sa_range.MeasureError):
            sa_range.steps(ladder_trims()[:31], 0.47)


class Margins(unittest.TestCase):
    def test_smaller_end_of_the_range_in_either_order(self):
        self.assertAlmostEqual(sa_range.trim_range(33e-3, -31e-3), 31e-3)
        self.assertAlmostEqual(sa_range.trim_range(31e-3, -33e-3), 31e-3)

    def test_reversed_trim_prints_a_negative_range(self):
        self.assertAlmostEqual(sa_range.trim_range(-33e-3, 33e-3), -33e-3)

    def test_drain_margin_takes_the_worse_drain_in_either_order(self):
        self.assertAlmostEqual(sa_range.drain_margin((1.10, 1.05), (1.2, 1.2), (0.3, 0.3)), 0.15)
        self.assertAlmostEqual(sa_range.drain_margin((1.05, 1.10), (1.2, 1.2), (0.3, 0.3)), 0.15)
        self.assertAlmostEqual(sa_range.drain_margin((1.10, 1.10), (1.2, 1.2), (0.35, 0.25)), 0.15)


class OperatingPoints(unittest.TestCase):
    def test_figures_from_a_known_sweep(self):
        trims = ladder_trims()
        # the input gain is -2 (PLUS and MINUS), so the trim moves the preamplifier by -0.94 per volt
        preamps = [-0.94 * trim for trim in trims]
        figures = sa_range.dc_figures(operating_points(trims, preamps))
        self.assertAlmostEqual(figures["attenuation"], 0.47, places=6)
        self.assertAlmostEqual(figures["trim_step_mv"], 0.47 * 2 * TAP * 1e3, places=6)
        self.assertAlmostEqual(figures["drain_margin_mv"], 180.0, places=6)
        self.assertAlmostEqual(figures["aux_tail_vds_mv"], 490.0, places=6)

    def test_missing_code_fails(self):
        trims = ladder_trims()
        text = operating_points(trims, [-0.94 * trim for trim in trims])
        text = "\n".join(line for line in text.splitlines() if not line.startswith("CODE 7 "))
        with self.assertRaises(sa_range.MeasureError):
            sa_range.dc_figures(text)

    def test_garbled_line_fails(self):
        trims = ladder_trims()
        text = operating_points(trims, [-0.94 * trim for trim in trims])
        text = text.replace("PLUS 1.0 1.002", "PLUS 1.0 Note: Starting dynamic gmin stepping")
        with self.assertRaises(deck.DeckError):
            sa_range.dc_figures(text)

    def test_missing_margin_fails(self):
        trims = ladder_trims()
        text = operating_points(trims, [-0.94 * trim for trim in trims])
        text = "\n".join(line for line in text.splitlines() if not line.startswith("MARGIN"))
        with self.assertRaises(sa_range.MeasureError):
            sa_range.dc_figures(text)


class TripRuns(unittest.TestCase):
    def test_decisions_in_comparator_order(self):
        text = "LATCH 0 1.19 0.0\nLATCH 1 0.0 1.19\nLATCH 2 1.18 0.01\n"
        self.assertEqual(sa_range.trip_decisions(text, 3, VDD), [1, 0, 1])

    def test_missing_comparator_fails(self):
        with self.assertRaises(sa_range.MeasureError):
            sa_range.trip_decisions("LATCH 0 1.19 0.0\nLATCH 2 1.18 0.01\n", 3, VDD)

    def test_failed_measure_fails(self):
        with self.assertRaises(deck.DeckError):
            sa_range.trip_decisions("LATCH 0 $&sample_out0 0.0\n", 1, VDD)

    def test_empty_output_fails(self):
        with self.assertRaises(sa_range.MeasureError):
            sa_range.trip_decisions("", 3, VDD)


if __name__ == "__main__":
    unittest.main()
