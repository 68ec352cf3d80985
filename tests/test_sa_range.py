import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import macro_measure as measure  # noqa: E402
import sa_range  # noqa: E402

VDD = 1.2
SAE = 1.0e-9


def ramp(time, start, stop, low, high):
    return low + (high - low) * np.clip((time - start) / (stop - start), 0.0, 1.0)


def range_table(latch=1.3e-9, falling=True):
    """Amplifier k's sharp2 falls over 100 ps from latch + 10 ps * k (rises where falling is False);
    drain_p falls 0.4 V and drain_n 0.3 V over 1 ns from SAE."""
    time = np.linspace(0.0, 3e-9, 3001)
    table = {"time": time, "v(vbn)": np.full_like(time, 0.4)}
    for amplifier in range(4):
        low, high = (VDD, 0.0) if falling else (0.0, VDD)
        table[f"v(xsa{amplifier}.sharp2)"] = ramp(time, latch + 10e-12 * amplifier, latch + 10e-12 * amplifier + 100e-12, low, high)
        table[f"v(xsa{amplifier}.drain_p)"] = ramp(time, SAE, SAE + 1e-9, VDD, VDD - 0.4)
        table[f"v(xsa{amplifier}.drain_n)"] = ramp(time, SAE, SAE + 1e-9, VDD, VDD - 0.3)
        table[f"v(inp{amplifier})"] = np.full_like(time, 1.21)
        table[f"v(inn{amplifier})"] = np.full_like(time, 1.20)
        table[f"v(trimp{amplifier})"] = np.full_like(time, 0.95)
        table[f"v(trimn{amplifier})"] = np.full_like(time, 0.85)
        for device, vth in (("main_p", 0.40), ("main_n", 0.42), ("aux_p", 0.45), ("aux_n", 0.47)):
            table[f"@n.xprobe_{device}{amplifier}.nsg13_lv_nmos[vth]"] = np.full_like(time, vth)
    table["@n.xprobe_tail.nsg13_lv_nmos[ids]"] = ramp(time, SAE, SAE + 200e-12, 0.0, 30e-6)
    table["@n.xprobe_tail_ref.nsg13_lv_nmos[ids]"] = np.where(time > SAE, 20e-6, 0.0)
    return table


class TrimRangeTest(unittest.TestCase):
    def test_smaller_end_in_both_orders(self):
        self.assertAlmostEqual(sa_range.trim_range(0.036, -0.041), 0.036)
        self.assertAlmostEqual(sa_range.trim_range(0.041, -0.036), 0.036)

    def test_reversed_trim_is_negative(self):
        self.assertAlmostEqual(sa_range.trim_range(-0.036, 0.041), -0.041)


class BracketTripsTest(unittest.TestCase):
    def test_estimate_carried_to_the_differentials(self):
        measured = [{1.0: 0.010, 1.5: 0.014, 2.0: 0.019}, {-3.0: -0.030, -2.5: -0.024}]
        trips = sa_range.bracket_trips(measured, [(1.0, 1.5), (-3.0, -2.5)], [1.25, -2.625])
        self.assertAlmostEqual(trips[0], 0.012)
        self.assertAlmostEqual(trips[1], -0.0255)

    def test_unmeasured_end_fails(self):
        with self.assertRaises(measure.MeasureError):
            sa_range.bracket_trips([{1.0: 0.01}], [(1.0, 1.5)], [1.2])

    def test_estimate_outside_the_bracket_fails(self):
        with self.assertRaises(measure.MeasureError):
            sa_range.bracket_trips([{1.0: 0.01, 1.5: 0.014}], [(1.0, 1.5)], [1.6])


class PreampTest(unittest.TestCase):
    def test_latch_start_is_the_falling_half_supply_crossing(self):
        table = range_table()
        self.assertAlmostEqual(sa_range.latch_start(table, 2, SAE, 2.5e-9, VDD), 1.37e-9, delta=2e-12)

    def test_rising_sharp2_is_no_start(self):
        with self.assertRaises(measure.MeasureError):
            sa_range.latch_start(range_table(falling=False), 0, SAE, 2.5e-9, VDD)

    def test_no_start_fails(self):
        with self.assertRaises(measure.MeasureError):
            sa_range.latch_start(range_table(latch=2.8e-9), 0, SAE, 2.5e-9, VDD)

    def test_drain_differential_at_latch_start(self):
        # 350 ps into the 1 ns fall: drain_p down 140 mV, drain_n down 105 mV
        value = sa_range.drain_differential(range_table(), 0, SAE + 350e-12)
        self.assertAlmostEqual(value, -0.035, delta=1e-4)

    def test_gain_is_a_slope_either_way(self):
        self.assertAlmostEqual(sa_range.preamp_gain(-0.030, 0.030, 0.010, -0.010), -3.0)
        self.assertAlmostEqual(sa_range.preamp_gain(0.030, -0.030, -0.010, 0.010), -3.0)

    def test_equal_inputs_fail(self):
        with self.assertRaises(measure.MeasureError):
            sa_range.preamp_gain(0.01, 0.02, 0.005, 0.005)


class MarginTest(unittest.TestCase):
    def test_known_margins(self):
        # at 1.5 ns both drains are half-way down: drain_p 1.0 V, drain_n 1.05 V
        main, aux = sa_range.saturation_margins(range_table(), 1, 1.5e-9)
        self.assertAlmostEqual(main[0], 1.0 - (1.21 - 0.40), delta=1e-6)
        self.assertAlmostEqual(main[1], 1.05 - (1.20 - 0.42), delta=1e-6)
        self.assertAlmostEqual(aux[0], 1.0 - (0.95 - 0.45), delta=1e-6)
        self.assertAlmostEqual(aux[1], 1.05 - (0.85 - 0.47), delta=1e-6)

    def test_garbled_threshold_fails(self):
        table = range_table()
        table["@n.xprobe_aux_n1.nsg13_lv_nmos[vth]"][:] = 0.0
        with self.assertRaises(measure.MeasureError):
            sa_range.saturation_margins(table, 1, 1.5e-9)

    def test_missing_vector_fails(self):
        table = range_table()
        del table["v(trimp3)"]
        with self.assertRaises(measure.MeasureError):
            sa_range.saturation_margins(table, 3, 1.5e-9)


class TailTest(unittest.TestCase):
    def test_half_way_up_the_ramp(self):
        # 100 ps into a 200 ps ramp to 30 uA gives 15 uA against 20 uA settled
        self.assertAlmostEqual(sa_range.tail_percent(range_table(), SAE), 75.0, delta=0.2)

    def test_dead_reference_fails(self):
        table = range_table()
        table["@n.xprobe_tail_ref.nsg13_lv_nmos[ids]"][:] = 0.0
        with self.assertRaises(measure.MeasureError):
            sa_range.tail_percent(table, SAE)


if __name__ == "__main__":
    unittest.main()
