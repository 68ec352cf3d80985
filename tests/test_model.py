import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "spice")]

import gen_array  # noqa: E402
import macro_measure as measure  # noqa: E402
import macro_sequence as sequence  # noqa: E402
import model  # noqa: E402
import sense_loop as loop  # noqa: E402

VDD = 1.2
STEP = 1e-12


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def read_table(start, row, word, previous, wordline=0.5e-9, sae=0.7e-9, split=0.07, sense=0.25e-9,
               rise=0.15e-9, fall=0.2e-9):
    """One read cycle from start: each ramp is 20 ps wide and centred on its time, so its 50 % point
    lands exactly there. The lines split linearly from the wordline on, and a DOUT ramp of 20 ps
    ends 2 ps after it reaches 10 % of its new rail, rise or fall after the decision."""
    time = np.arange(start - 0.5e-9, start + model.PERIOD + 0.1e-9, STEP)
    table = {"time": time, "sae": ramp(time, start + sae - 10e-12, 20e-12, 0, VDD)}
    for index in range(2):
        table[f"wl{index}"] = ramp(time, start + wordline - 10e-12, 20e-12, 0, VDD) * (index == row)
    decision = start + sae + sense
    for bit in range(model.WORD_BITS):
        value = word >> bit & 1
        falling = ramp(time, start + wordline, sae - wordline, 0, split)
        table[f"dl{bit}"] = VDD - (1 - value) * falling
        table[f"dlb{bit}"] = VDD - value * falling
        winner = ramp(time, decision - 10e-12, 20e-12, 0, VDD)
        table[f"out{bit}"] = winner if value else np.zeros_like(time)
        table[f"out_b{bit}"] = np.zeros_like(time) if value else winner
        old = previous >> bit & 1
        if value == old:
            table[f"dout{bit}"] = np.full_like(time, VDD * value)
        elif value:
            table[f"dout{bit}"] = ramp(time, decision + rise - 18e-12, 20e-12, 0, VDD)
        else:
            table[f"dout{bit}"] = ramp(time, decision + fall - 18e-12, 20e-12, VDD, 0)
    return table


class InitialStates(unittest.TestCase):
    def test_register_holds_its_output_and_follows_its_input(self):
        lines = model.register_states("xmacro.", {"CE": 1, "A2": 0}, {"CE": 0, "A2": 1})
        self.assertEqual(lines[0], ".ic v(xmacro.xreg_ce.master)=0 v(xmacro.xreg_ce.slave)=0")
        self.assertEqual(lines[1], ".ic v(xmacro.xreg_a2.master)={vdd} v(xmacro.xreg_a2.slave)={vdd}")

    def test_polarity_is_that_of_the_macro_reset_state(self):
        wrapper = (ROOT / "spice" / "ophel_macro.spice").read_text()
        for pin, bit in (("CAL", 1), ("CE", 0)):
            line = model.register_states("xcore.", {pin: bit}, {pin: bit})[0]
            for node in line.split()[1:]:
                self.assertIn(node, wrapper)
        for node in model.latch_states("xcore.", 0)[0].split()[1:]:
            self.assertIn(node, wrapper)

    def test_latch_state_drives_dout_through_its_complement(self):
        lines = model.latch_states("", 0b0101)
        self.assertEqual(lines[0], ".ic v(xout0.state)={vdd} v(xout0.state_b)=0")
        self.assertEqual(lines[1], ".ic v(xout1.state)=0 v(xout1.state_b)={vdd}")

    def test_codes_set_every_amplifier(self):
        lines = model.code_sources(16)
        self.assertEqual(len(lines), 20)
        high = [line.split()[0] for line in lines if line.endswith("{vdd}")]
        self.assertEqual(high, ["vs_code4", "vs_code9", "vs_code14", "vs_code19"])

    def test_start_is_the_read_of_word_zero(self):
        held = model.register_levels(sequence.MODEL_PREVIOUS)
        following = model.register_levels(sequence.model_read()[0])
        self.assertEqual((held["CE"], held["A1"], held["CAL"]), (1, 0, 0))
        self.assertEqual((following["CE"], following["A1"], following["A0"]), (1, 1, 0))


class ArrayWords(unittest.TestCase):
    def test_bit_b_sits_in_column_4b_plus_the_low_address(self):
        self.assertEqual(gen_array.word_cells(6, 0x5), {(1, 2): 1, (1, 6): 0, (1, 10): 1, (1, 14): 0})
        self.assertEqual(gen_array.word_cells(4, 0xA), {(1, 0): 0, (1, 4): 1, (1, 8): 0, (1, 12): 1})

    def test_words_raise_exactly_their_ones(self):
        text = gen_array.array_netlist({2: 0x5, 4: 0xA})
        high = sorted(line.split()[1] for line in text.splitlines() if line.endswith("{vdd}"))
        self.assertEqual(high, ["v(xr0c10.q)={vdd}", "v(xr0c2.q)={vdd}", "v(xr1c12.q)={vdd}", "v(xr1c4.q)={vdd}"])
        self.assertEqual(sum(line.startswith(".ic") for line in text.splitlines()), 256)

    def test_plain_array_is_the_committed_one(self):
        self.assertEqual(gen_array.array_netlist(), (ROOT / "spice" / "array.spice").read_text())


class Sequence(unittest.TestCase):
    def test_reads_0x5_then_0xa_with_power_on_the_second(self):
        cycles = sequence.model_read()
        self.assertEqual([(cycle.address, cycle.expect) for cycle in cycles[:2]], [(2, 0x5), (4, 0xA)])
        self.assertEqual(sequence.tagged(cycles, "power"), [1])
        self.assertEqual(sequence.tagged(cycles, "standby"), [3, 4, 5])
        self.assertTrue(all(not cycle.clock for cycle in cycles[3:]))
        self.assertEqual(model.expected_changes(cycles), 6)

    def test_stop_is_given_or_the_default(self):
        cycles = sequence.model_read()
        self.assertIn(".tran 10p 12.3400n 0 200p", sequence.stimulus(cycles, stop=12.34e-9))
        self.assertIn(f".tran 10p {sequence.stop_time(cycles) * 1e9:.4f}n 0 200p", sequence.stimulus(cycles))


class ReadSteps(unittest.TestCase):
    def test_known_read(self):
        table = read_table(5e-9, 1, 0xA, 0x5)
        steps = model.read_steps(table, 5e-9, 1, 0xA, 0x5, VDD)
        self.assertAlmostEqual(steps["wordline"], 5.5e-9, delta=2e-12)
        self.assertAlmostEqual(steps["sae"], 5.7e-9, delta=2e-12)
        for bit, item in enumerate(steps["bits"]):
            self.assertAlmostEqual(item["split"], 0.07 if bit % 2 else -0.07, delta=1e-3)
            self.assertAlmostEqual(item["sense"], 0.25e-9, delta=2e-12)
            self.assertAlmostEqual(item["dout"], 0.15e-9 if bit % 2 else 0.2e-9, delta=2e-12)

    def test_bits_that_hold_have_no_dout_time(self):
        table = read_table(5e-9, 0, 0x5, 0x4)
        steps = model.read_steps(table, 5e-9, 0, 0x5, 0x4, VDD)
        self.assertEqual([item["dout"] is None for item in steps["bits"]], [False, True, True, True])

    def test_split_of_the_wrong_sign_fails(self):
        table = read_table(5e-9, 0, 0x5, 0x0)
        with self.assertRaises(measure.MeasureError):
            model.read_steps(table, 5e-9, 0, 0xA, 0x0, VDD)

    def test_missing_wordline_fails(self):
        table = read_table(5e-9, 0, 0x5, 0x0)
        with self.assertRaises(measure.MeasureError):
            model.read_steps(table, 5e-9, 1, 0x5, 0x0, VDD)

    def test_missing_vector_fails(self):
        table = read_table(5e-9, 0, 0x5, 0x0)
        del table["out_b1"]
        with self.assertRaises(measure.MeasureError):
            model.read_steps(table, 5e-9, 0, 0x5, 0x0, VDD)


class ReadResults(unittest.TestCase):
    def test_worst_bit_is_picked_in_either_order(self):
        for late in (0, 1):
            with self.subTest(late=late):
                time = np.arange(0, 12e-9, STEP)
                clock = ramp(time, 5e-9 - 15e-12, 30e-12, 0, VDD)
                douts = [np.zeros_like(time) for _ in range(4)]
                for bit, arrival in ((0, 6.2e-9), (1, 6.0e-9)):
                    delay = 0.3e-9 if bit == late else 0.0
                    douts[bit] = ramp(time, arrival + delay - 18e-12, 20e-12, 0, VDD)
                right, total, accesses = measure.read_results(time, clock, douts, [(5e-9, 0x3)], 5e-9, VDD)
                self.assertEqual((right, total), (4, 4))
                worst = max(delay for *_, delay in accesses)
                self.assertAlmostEqual(worst, (1.5e-9 if late == 0 else 1.3e-9), delta=3e-12)


class Plain(unittest.TestCase):
    def test_voltage_names_lose_their_brackets(self):
        self.assertEqual(sorted(model.plain({"time": 1, "v(dl0)": 2, "i_vdd": 3})), ["dl0", "i_vdd", "time"])


class SenseFit(unittest.TestCase):
    def test_known_curve_is_recovered(self):
        points = [(split, 230 + 12 * math.log(100 / abs(split))) for split in (30, -30, 75, 120, -120)]
        offset, tau, residual = model.fit_sense(points)
        self.assertAlmostEqual(offset, 230, places=6)
        self.assertAlmostEqual(tau, 12, places=6)
        self.assertLess(residual, 1e-6)

    def test_slower_at_small_splits_gives_a_positive_tau(self):
        offset, tau, _ = model.fit_sense([(20, 260), (140, 230)])
        self.assertAlmostEqual(tau, 30 / math.log(7), places=6)
        self.assertAlmostEqual(offset, 230 - tau * math.log(100 / 140), places=6)

    def test_one_split_fails(self):
        for points in ([(70, 240)], [(70, 240), (-70, 241)], [(0, 240), (70, 230)], []):
            with self.subTest(points=points), self.assertRaises(measure.MeasureError):
                model.fit_sense(points)


def sense_step(window, split, current, rise=160e-12, fall=215e-12, sense=240e-12):
    bits = []
    for bit in range(4):
        value = bit % 2
        bits.append({"value": value, "split": split if value else -split, "sense": sense, "current": current,
                     "dout": rise if value else fall})
    return {"wordline": 1e-9, "sae": 1e-9 + window, "bits": bits}


class SenseFigures(unittest.TestCase):
    steps = [sense_step(120e-12, 0.03, 12e-6, sense=250e-12), sense_step(320e-12, 0.13, 16e-6, sense=230e-12)]

    def test_cell_figures_come_from_between_the_pulses(self):
        figures, _ = model.sense_figures(self.steps, 220e-12)
        self.assertAlmostEqual(figures["i_cell_ua"], 14.0, places=6)
        self.assertAlmostEqual(figures["c_line_ff"], 14.0 * 220 / 80.0, places=6)
        self.assertAlmostEqual(figures["t_dout_rise_ps"], 160, places=6)
        self.assertAlmostEqual(figures["t_dout_fall_ps"], 215, places=6)

    def test_unequal_dout_times_give_the_worst_in_either_order(self):
        for first, second in ((150e-12, 170e-12), (170e-12, 150e-12)):
            with self.subTest(first=first):
                steps = [sense_step(120e-12, 0.03, 12e-6, rise=first), sense_step(320e-12, 0.13, 16e-6, rise=second)]
                figures, _ = model.sense_figures(steps, 220e-12)
                self.assertAlmostEqual(figures["t_dout_rise_ps"], 170, places=6)

    def test_delay_outside_the_pulses_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.sense_figures(self.steps, 400e-12)

    def test_dout_moving_one_way_fails(self):
        steps = [sense_step(120e-12, 0.03, 12e-6), sense_step(320e-12, 0.13, 16e-6)]
        for step in steps:
            for item in step["bits"]:
                if not item["value"]:
                    item["dout"] = None
        with self.assertRaises(measure.MeasureError):
            model.sense_figures(steps, 220e-12)


class FrontFigures(unittest.TestCase):
    def test_known_delays(self):
        edge = sequence.edge_time(0)
        time = np.arange(0, edge + model.FRONT_STOP + 0.1e-9, STEP)
        table = {"time": time, "clk": ramp(time, edge - 15e-12, 30e-12, 0, VDD),
                 "sae_go": ramp(time, edge + 0.4e-9 - 10e-12, 20e-12, 0, VDD),
                 "wl1": ramp(time, edge + 0.57e-9 - 10e-12, 20e-12, 0, VDD),
                 "sae": ramp(time, edge + 0.78e-9 - 10e-12, 20e-12, 0, VDD)}
        figures = model.front_figures(table, VDD)
        self.assertAlmostEqual(figures["t_clk_wl_ps"], 570, delta=2)
        self.assertAlmostEqual(figures["t_wl_sae_ps"], 210, delta=2)
        self.assertAlmostEqual(figures["t_clk_go_ps"], 400, delta=2)

    def test_sae_that_never_rises_fails(self):
        edge = sequence.edge_time(0)
        time = np.arange(0, edge + model.FRONT_STOP + 0.1e-9, STEP)
        table = {"time": time, "clk": ramp(time, edge - 15e-12, 30e-12, 0, VDD),
                 "sae_go": ramp(time, edge + 0.4e-9, 20e-12, 0, VDD),
                 "wl1": ramp(time, edge + 0.57e-9, 20e-12, 0, VDD), "sae": np.zeros_like(time)}
        with self.assertRaises(measure.MeasureError):
            model.front_figures(table, VDD)


class Environment(unittest.TestCase):
    def test_missing_or_bad_setting_fails(self):
        good = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "/tmp", "SIGNOFF_CORNER": "tt",
                "SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "1.0", "SIGNOFF_TEMP": "27"}
        self.assertEqual(loop.Environment(good).vref, 1.0)
        for broken in ({k: v for k, v in good.items() if k != "SIGNOFF_VREF"}, dict(good, SIGNOFF_TEMP="warm")):
            with self.subTest(broken=sorted(broken)), self.assertRaises(measure.MeasureError):
                loop.Environment(broken)


if __name__ == "__main__":
    unittest.main()
