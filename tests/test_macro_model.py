import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import icarus  # noqa: E402
import make_tables  # noqa: E402
import model_run  # noqa: E402
import model_table  # noqa: E402
import model_trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def changes(delays):
    """A model log with the six DOUT changes of the two reads, each with its delay in ps."""
    return "".join(f"access bit {bit} to {level} after {delay} ps\n"
                   for (bit, level), delay in zip(model_run.EXPECTED_CHANGES, delays))


class FigureTest(unittest.TestCase):
    def test_known_value(self):
        self.assertEqual(icarus.figure("checks = 54\nfailures = 3\n", "failures", int), 3)

    def test_name_is_whole(self):
        self.assertEqual(icarus.figure("model_failures = 7\nfailures = 2\n", "failures", int), 2)

    def test_missing_twice_or_garbled_fails(self):
        for text in ("checks = 4\n", "failures = 1\nfailures = 1\n", "failures = many\n"):
            with self.assertRaises(icarus.SimulationError):
                icarus.figure(text, "failures", int)

    def test_error_lines_counted(self):
        self.assertEqual(icarus.error_lines("ERROR: x\n  Time: 0\nFAIL y\nERROR: z\n"), 2)


class ModelAccessTest(unittest.TestCase):
    def test_worst_change(self):
        self.assertAlmostEqual(model_run.access_from_log(changes([900, 1000, 1250.5, 1100, 1000, 1000])), 1.2505)

    def test_worst_in_either_order(self):
        first = model_run.access_from_log(changes([1300, 900, 900, 900, 900, 900]))
        last = model_run.access_from_log(changes([900, 900, 900, 900, 900, 1300]))
        self.assertAlmostEqual(first, 1.3)
        self.assertAlmostEqual(last, 1.3)

    def test_swapped_edge_fails(self):
        text = changes([900] * 6).replace("access bit 3 to 1", "access bit 3 to 0")
        with self.assertRaises(icarus.SimulationError):
            model_run.access_from_log(text)

    def test_missing_change_fails(self):
        text = "".join(changes([900] * 6).splitlines(keepends=True)[:5])
        with self.assertRaises(icarus.SimulationError):
            model_run.access_from_log(text)

    def test_access_beyond_the_cycle_fails(self):
        with self.assertRaises(icarus.SimulationError):
            model_run.access_from_log(changes([900, 900, 900, 900, 900, 5200]))

    def test_error_pct(self):
        self.assertAlmostEqual(model_run.error_pct(1.1, 1.0), 10.0)
        self.assertAlmostEqual(model_run.error_pct(0.9, 1.0), 10.0)
        self.assertAlmostEqual(model_run.error_pct(1.0, 2.0), 50.0)
        with self.assertRaises(ValueError):
            model_run.error_pct(1.0, 0.0)


class TableTest(unittest.TestCase):
    def test_case_table_reads(self):
        values = model_table.read(CASES / "model_table_tt.txt")
        self.assertEqual(values["corner"], "tt")
        self.assertEqual(values["trip_code16_mv"], -3.5)
        self.assertEqual(set(values), set(model_table.NAMES))

    def check_refused(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            path.write_text(text)
            with self.assertRaises(model_table.TableError):
                model_table.complete(model_table.read(path))

    def test_garbled_tables_fail(self):
        good = (CASES / "model_table_tt.txt").read_text()
        self.check_refused(good.replace("t_wl_sae_ps 150", "t_wl_sae_ps fast"))
        self.check_refused(good.replace("t_wl_sae_ps 150", "t_wl_sae_ps 150 ps"))
        self.check_refused(good + "t_wl_sae_ps 150\n")
        self.check_refused(good + "t_unknown_ps 1\n")
        self.check_refused(good.replace("noise_uv 500\n", ""))

    def test_non_finite_value_not_written(self):
        values = dict(model_table.read(CASES / "model_table_tt.txt"), t_sense_tau_ps=float("nan"))
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_table.TableError):
                model_table.write(Path(folder) / "table.txt", values, "broken")

    def test_missing_file_fails(self):
        with self.assertRaises(model_table.TableError):
            model_table.read(CASES / "no_such_table.txt")

    def test_merge_takes_the_named_part(self):
        fresh = {"corner": "tt", "vdd_v": 1.2, "temp_c": 27.0, "vref_v": 1.0, "trip_code0_mv": 30.0,
                 "trip_code16_mv": -2.0, "trip_code31_mv": -33.0, "noise_uv": 400.0}
        values = model_table.merged(fresh, model_table.TRIM, CASES / "model_table_tt.txt")
        self.assertEqual(values["trip_code0_mv"], 30.0)
        self.assertEqual(values["t_wl_sae_ps"], 150.0)

    def test_merge_of_another_corner_fails(self):
        fresh = {"corner": "ss_cold", "vdd_v": 1.08, "temp_c": -20.0, "vref_v": 0.98, "trip_code0_mv": 30.0,
                 "trip_code16_mv": -2.0, "trip_code31_mv": -33.0, "noise_uv": 400.0}
        with self.assertRaises(model_table.TableError):
            model_table.merged(fresh, model_table.TRIM, CASES / "model_table_tt.txt")

    def test_parts_make_one_table(self):
        whole = model_table.read(CASES / "model_table_tt.txt")
        with tempfile.TemporaryDirectory() as folder:
            for bench, (name, names) in make_tables.PARTS.items():
                target = Path(folder) / "spec" / bench / "tt"
                target.mkdir(parents=True)
                model_table.write(target / name, whole, "part", model_table.CORNER + names)
            self.assertEqual(make_tables.table([folder], "tt"), whole)
            with self.assertRaises(model_table.TableError):
                make_tables.table([folder], "ff_hot")


class ModelTrimTest(unittest.TestCase):
    def test_line_error(self):
        # codes 0, 16, 31, 8: the straight line from 40 to -4 mV passes 18 mV at code 8
        self.assertAlmostEqual(model_trim.line_error_mv([0.040, -0.004, -0.045, 0.0195]), 1.5)
        self.assertAlmostEqual(model_trim.line_error_mv([0.040, -0.004, -0.045, 0.0165]), -1.5)


class ModelEquationsTest(unittest.TestCase):
    """The model run on the made-up table, against answers worked by hand."""

    def trim_run(self, vref, offsets=(0.0, 0.0, 0.0, 0.0)):
        parameters = {"TABLE": str(CASES / "model_table_tt.txt"), "VREF_V": vref}
        parameters.update({f"OFFSET{index}_MV": value for index, value in enumerate(offsets)})
        with tempfile.TemporaryDirectory() as folder:
            return icarus.simulate(folder, "trim", "model_trim_tb",
                                   [icarus.ROOT / "bench" / "model_trim_tb.sv", *icarus.MODEL], parameters)

    def test_access(self):
        # 620 + 150 + 200 + 50 ln(100 / 56.25) + 200 ps for a falling bit is 1198.8 ps with no offset
        # left; the residual is within half of a 2.5 mV step, which moves it by under 1.2 ps
        with tempfile.TemporaryDirectory() as folder:
            access = model_run.model_access_ns(folder, "read", CASES / "model_table_tt.txt", 1.0)
        self.assertAlmostEqual(access, 1.1988, delta=0.0015)

    def test_trim_range_scales_with_vref(self):
        # the smaller end is code 0, 36 mV above zero; the trim part scales with VREF
        self.assertAlmostEqual(icarus.figure(self.trim_run(1.0), "trim_range_mv"), 36.0, places=3)
        self.assertAlmostEqual(icarus.figure(self.trim_run(1.02), "trim_range_mv"), 36.0 + 0.02 * 39.5, places=3)

    def test_offset_beyond_the_range_saturates(self):
        # -3.5 + 45 mV untrimmed needs more than the 37.5 mV between codes 16 and 31
        text = self.trim_run(1.0, (45.0, 0.0, 0.0, 0.0))
        self.assertIn("amplifier 0 untrimmed 41.500 mV code 31 residual 4.000 mV", text)
        self.assertAlmostEqual(icarus.figure(text, "residual_mv"), 4.0, places=3)

    def wake_read(self, edge):
        with tempfile.TemporaryDirectory() as folder:
            return icarus.simulate(folder, "wake", "model_wake_tb", [CASES / "model_wake_tb.sv", *icarus.MODEL],
                                   {"TABLE": str(CASES / "model_table_tt.txt"), "READ_EDGE": edge})

    def test_read_after_four_whole_cycles_of_bias(self):
        # SLEEP falls after an edge, so the fifth edge after it ends four whole cycles of bias
        self.assertIn("dout = 1001", self.wake_read(5))

    def test_read_one_cycle_early_is_refused(self):
        with self.assertRaises(icarus.SimulationError):
            self.wake_read(4)

    def test_vref_out_of_range_stops(self):
        with self.assertRaises(icarus.SimulationError):
            self.trim_run(0.95)


if __name__ == "__main__":
    unittest.main()
