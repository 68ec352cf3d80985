import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "bench")]

import macro_measure as measure  # noqa: E402
import macro_read_post as post  # noqa: E402
import macro_sequence as sequence  # noqa: E402
from macro_waves import VDD, macro_read_tables  # noqa: E402


class Crossings(unittest.TestCase):
    def test_rising_and_falling_are_told_apart(self):
        time = np.linspace(0, 4e-9, 401)
        wave = np.interp(time, [0, 1e-9, 2e-9, 3e-9], [0, 1.2, 1.2, 0])
        self.assertAlmostEqual(measure.crossings(time, wave, 0.3, True)[0], 0.25e-9, delta=1e-13)
        self.assertAlmostEqual(measure.crossings(time, wave, 0.3, False)[0], 2.75e-9, delta=1e-13)

    def test_value_outside_the_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


class AccessTime(unittest.TestCase):
    time = np.arange(0, 10e-9, 1e-12)
    clock = np.interp(time, [0, 4.985e-9, 5.015e-9, 10e-9], [0, 0, 1.2, 1.2])

    def test_rising_output_is_timed_at_ninety_percent(self):
        dout = np.interp(self.time, [0, 6e-9, 6.2e-9, 10e-9], [0, 0, 1.2, 1.2])
        delay = measure.access_time(self.time, self.clock, dout, 5e-9, 5e-9, 1, 1.2)
        self.assertAlmostEqual(delay, 1.18e-9, delta=2e-12)

    def test_falling_output_is_timed_at_ten_percent(self):
        dout = np.interp(self.time, [0, 6e-9, 6.2e-9, 10e-9], [1.2, 1.2, 0, 0])
        delay = measure.access_time(self.time, self.clock, dout, 5e-9, 5e-9, 0, 1.2)
        self.assertAlmostEqual(delay, 1.18e-9, delta=2e-12)

    def test_output_that_never_arrives_counts_a_whole_period(self):
        dout = np.zeros_like(self.time)
        self.assertEqual(measure.access_time(self.time, self.clock, dout, 5e-9, 5e-9, 1, 1.2), 5e-9)

    def test_missing_clock_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.access_time(self.time, np.zeros_like(self.time), self.clock, 5e-9, 5e-9, 1, 1.2)


class Power(unittest.TestCase):
    def test_two_supplies_add_with_their_own_volts(self):
        time = np.linspace(0, 10e-9, 11)
        supplies = [(np.full(11, -100e-6), 1.2), (np.full(11, -40e-6), 1.0)]
        self.assertAlmostEqual(measure.mean_power(time, supplies, 1e-9, 9e-9), 160e-6, delta=1e-12)

    def test_window_outside_the_run_fails(self):
        time = np.linspace(0, 10e-9, 11)
        with self.assertRaises(measure.MeasureError):
            measure.mean_power(time, [(np.zeros(11), 1.2)], 5e-9, 20e-9)


class PowerAndStandby(unittest.TestCase):
    def table(self, cycles, read_ua, standby_ua, vref_ua):
        """Constant VDD current in the power cycles, another elsewhere, and a constant VREF current."""
        time = np.linspace(0.0, sequence.stop_time(cycles), 20001)
        power = sequence.tagged(cycles, "power")
        inside = (time >= sequence.edge_time(power[0])) & (time <= sequence.edge_time(power[-1] + 1))
        vdd = np.where(inside, -read_ua, -standby_ua) * 1e-6
        return {"time": time, "i_vdd": vdd, "i_vref": np.full_like(time, -vref_ua * 1e-6)}

    def test_known_power_and_current(self):
        cycles = sequence.macro_read()
        power, standby = sequence.power_and_standby(self.table(cycles, 300.0, 2.0, 40.0), cycles, 1.2, 1.0)
        self.assertAlmostEqual(power, 300.0 * 1.2 + 40.0 * 1.0, delta=1.0)
        self.assertAlmostEqual(standby, 2.0 + 40.0, delta=0.2)

    def test_sequence_without_standby_fails(self):
        cycles = [cycle for cycle in sequence.macro_read() if "standby" not in cycle.tags]
        with self.assertRaises(measure.MeasureError):
            sequence.power_and_standby(self.table(cycles, 300.0, 2.0, 40.0), cycles, 1.2, 1.0)


class PrintFigures(unittest.TestCase):
    def test_names_and_values(self):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            measure.print_figures({"access_ns": 1.23456, "bits": 512.0}, 3)
        self.assertEqual(out.getvalue(), "access_ns = 1.23\nbits = 512\n")

    def test_not_finite_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.print_figures({"access_ns": float("nan")})


class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def write(self, name, text):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(text)
        return os.path.join(self.folder, name)

    def test_missing_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.load_table(os.path.join(self.folder, "absent.txt"))

    def test_garbled_table_fails(self):
        for text in ("", "time v(a)\n", "time v(a)\n0 1\n1e-9 x\n", "time v(a)\n0 1 2\n", "time v(a)\n1 0\n0 1\n"):
            with self.subTest(text=text), self.assertRaises(measure.MeasureError):
                measure.load_table(self.write("t.txt", text))

    def test_garbled_storage_fails(self):
        for text in ("# none\n", "# x\nxr0c0\n", "# x\nxr0c0 high\n"):
            with self.subTest(text=text), self.assertRaises(measure.MeasureError):
                measure.load_storage(self.write("s.txt", text))


class Kickback(unittest.TestCase):
    time = np.arange(0, 3e-9, 1e-12)
    sense = np.interp(time, [0, 1e-9, 1.03e-9, 3e-9], [0, 0, 1.2, 1.2])

    def lines(self, dip):
        # 60 mV at sense enable, dipping to 60 - dip mV 100 ps later and back by 200 ps
        split = np.interp(self.time, [0, 0.5e-9, 1.015e-9, 1.115e-9, 1.215e-9, 3e-9],
                          [0, 0.06, 0.06, 0.06 - dip, 0.06, 0.06])
        return np.full_like(self.time, 1.2), 1.2 - split

    def test_dip_is_a_share_of_the_split(self):
        high, low = self.lines(0.015)
        self.assertAlmostEqual(measure.kickback_share(self.time, self.sense, high, low, 0, 2e-9, 1.2), 0.25, delta=0.005)

    def test_either_line_low_gives_the_same_share(self):
        high, low = self.lines(0.03)
        self.assertAlmostEqual(measure.kickback_share(self.time, self.sense, low, high, 0, 2e-9, 1.2), 0.5, delta=0.005)

    def test_growing_split_is_no_kickback(self):
        high, low = self.lines(-0.02)
        self.assertEqual(measure.kickback_share(self.time, self.sense, high, low, 0, 2e-9, 1.2), 0.0)

    def test_missing_sense_enable_fails(self):
        high, low = self.lines(0.015)
        with self.assertRaises(measure.MeasureError):
            measure.kickback_share(self.time, np.zeros_like(self.time), high, low, 0, 2e-9, 1.2)

    def test_no_split_fails(self):
        flat = np.full_like(self.time, 1.2)
        with self.assertRaises(measure.MeasureError):
            measure.kickback_share(self.time, self.sense, flat, flat, 0, 2e-9, 1.2)


class MacroRead(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_waveforms_give_known_figures(self):
        macro_read_tables(self.folder)
        values = post.figures(self.folder, VDD, 1.0)
        self.assertEqual(values["calibration_cycles"], 16)
        self.assertAlmostEqual(values["access_ns"], 1.0, delta=0.01)
        self.assertEqual(values["bits_right_pct"], 100.0)
        self.assertAlmostEqual(values["read_power_uw"], 160.0, delta=0.1)
        self.assertAlmostEqual(values["standby_ua"], 140.0, delta=0.1)
        self.assertAlmostEqual(values["sae_split_mv"], 60.0, delta=1.0)
        self.assertEqual(values["sae_kickback_pct"], 0.0)

    def test_slowest_read_is_reported_in_either_order(self):
        reads = [index for index, cycle in enumerate(sequence.macro_read()) if cycle.expect is not None]
        for slow, fast in ((reads[1], reads[2]), (reads[2], reads[1])):
            with self.subTest(slow=slow):
                macro_read_tables(self.folder, access={slow: 1.7e-9, fast: 0.6e-9})
                self.assertAlmostEqual(post.figures(self.folder, VDD, 1.0)["access_ns"], 1.7, delta=0.01)

    def test_late_ready_counts_more_cycles(self):
        macro_read_tables(self.folder, ready_edge=30)
        self.assertEqual(post.figures(self.folder, VDD, 1.0)["calibration_cycles"], 30)

    def test_wrong_bits_are_counted(self):
        cycles = macro_read_tables(self.folder)
        reads = [index for index, cycle in enumerate(cycles) if cycle.expect is not None]
        table = measure.load_table(os.path.join(self.folder, "macro.txt"))
        # the wake read of word 63 returns 0x9; force bit 1 high in its sample window
        time = table["time"]
        last = reads[-1]
        window = (time > sequence.edge_time(last) + 2e-9) & (time < sequence.edge_time(last + 1) + 1e-9)
        table["v(dout1)"][window] = VDD
        names = list(table)
        with open(os.path.join(self.folder, "macro.txt"), "w") as handle:
            handle.write(" ".join(names) + "\n")
            np.savetxt(handle, np.column_stack([table[name] for name in names]), fmt="%.9e")
        self.assertAlmostEqual(post.figures(self.folder, VDD, 1.0)["bits_right_pct"], 100.0 * (4 * len(reads) - 1) / (4 * len(reads)))

    def test_small_split_withholds_the_bit_count(self):
        macro_read_tables(self.folder, split=0.02)
        with self.assertRaises(measure.MeasureError):
            post.figures(self.folder, VDD, 1.0)

    def test_midrail_storage_node_fails(self):
        macro_read_tables(self.folder, storage_volts=0.6)
        with self.assertRaises(measure.MeasureError):
            post.figures(self.folder, VDD, 1.0)

    def test_missing_storage_file_fails(self):
        macro_read_tables(self.folder)
        os.remove(os.path.join(self.folder, "storage.txt"))
        with self.assertRaises(measure.MeasureError):
            post.figures(self.folder, VDD, 1.0)


if __name__ == "__main__":
    unittest.main()
