import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def vcd(period_ps, cycles=10, scope=("power_tb", "calibrator"), timescale="1ps", other_period_ps=None):
    """A dump of clk in the given scope, and of a testbench clk one scope up when other_period_ps is set."""
    lines = ["$timescale", f"\t{timescale}", "$end"]
    for name in scope:
        lines.append(f"$scope module {name} $end")
        if name == scope[0] and other_period_ps:
            lines.append("$var reg 1 # clk $end")
    lines.append("$var wire 1 ! clk $end")
    lines.append('$var wire 4 " decision [3:0] $end')
    lines += ["$upscope $end"] * len(scope)
    lines += ["$enddefinitions $end", "#0", "$dumpvars", "0!", "0#", 'b0101 "', "$end"]
    events = {}
    for edge in range(2 * cycles):
        events.setdefault(edge * period_ps // 2, []).append(f"{(edge + 1) % 2}!")
    if other_period_ps:
        for edge in range(2 * cycles * period_ps // other_period_ps):
            events.setdefault(edge * other_period_ps // 2, []).append(f"{(edge + 1) % 2}#")
    for time in sorted(events):
        lines.append(f"#{time}")
        lines += events[time]
    return "\n".join(lines) + "\n"


class RouteReport(unittest.TestCase):
    # The excerpt is from a route stopped after its first iteration, since the finished route's
    # report is empty.
    def test_counts_every_violation_of_the_excerpt(self):
        self.assertEqual(run_flow.route_violations(case("flow_route_drc.rpt")), 4)

    def test_empty_report_is_a_clean_route(self):
        self.assertEqual(run_flow.route_violations(""), 0)
        self.assertEqual(run_flow.route_violations("\n\n"), 0)

    def test_unknown_line_fails(self):
        with self.assertRaises(FlowError):
            run_flow.route_violations(case("flow_route_drc.rpt") + "Total violations: 4\n")
        with self.assertRaises(FlowError):
            run_flow.route_violations("No violations found.\n")

    def test_violation_without_box_fails(self):
        report = case("flow_route_drc.rpt").splitlines()
        with self.assertRaises(FlowError):
            run_flow.route_violations("\n".join(report[:-1]))

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FlowError):
                run_flow.read(Path(folder) / "5_route_drc.rpt", "route report")

    def test_log_gives_its_last_count_in_either_order(self):
        self.assertEqual(run_flow.logged_route_violations(case("flow_route.log")), 0)
        self.assertEqual(run_flow.logged_route_violations(
            "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 7.\n"), 7)

    def test_log_without_count_fails(self):
        with self.assertRaises(FlowError):
            run_flow.logged_route_violations("[INFO DRT-0198] Complete detail routing.\n")


class Timing(unittest.TestCase):
    def test_slacks_and_area_of_the_excerpt(self):
        self.assertEqual(run_flow.worst_slacks(case("flow_timing_slow.log")), (0.8682, 0.2918))
        self.assertEqual(run_flow.worst_slacks(case("flow_timing_fast.log")), (1.5301, 0.1223))
        self.assertEqual(run_flow.design_area(case("flow_timing_slow.log")), 3043)

    def test_setup_and_hold_are_not_swapped_by_line_order(self):
        report = "worst slack min -0.0500\nworst slack max 2.2500\n"
        self.assertEqual(run_flow.worst_slacks(report), (2.25, -0.05))

    def test_worst_of_each_from_its_own_corner_in_both_orders(self):
        slow, fast = case("flow_timing_slow.log"), case("flow_timing_fast.log")
        for reports in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            figures = run_flow.judge_corners(reports)
            self.assertEqual(figures["setup_slack_ns"], 0.8682)
            self.assertEqual(figures["hold_slack_ns"], 0.1223)
            self.assertEqual(figures["setup_slack_fast_ns"], 1.5301)
            self.assertEqual(figures["hold_slack_slow_ns"], 0.2918)

    def test_a_negative_slack_is_kept_negative(self):
        figures = run_flow.judge_corners({"slow": "worst slack max -0.3000\nworst slack min 0.1000\n",
                                          "fast": "worst slack max 1.0000\nworst slack min 0.0500\n"})
        self.assertEqual((figures["setup_slack_ns"], figures["hold_slack_ns"]), (-0.3, 0.05))

    def test_missing_or_garbled_slack_fails(self):
        for report in ("worst slack max 0.8682\n", "", "worst slack max INF\nworst slack min 0.1\n",
                       "worst slack max 0.8682\nworst slack min n/a\n",
                       "worst slack max 1.0\nworst slack min 0.1\nworst slack max 0.5\n"):
            with self.subTest(report=report), self.assertRaises(FlowError):
                run_flow.worst_slacks(report)
        with self.assertRaises(FlowError):
            run_flow.judge_corners({})

    def test_missing_area_fails(self):
        with self.assertRaises(FlowError):
            run_flow.design_area("worst slack max 0.8682\nworst slack min 0.2918\n")


class Power(unittest.TestCase):
    def test_totals_of_the_excerpt(self):
        power = run_flow.power_totals(case("flow_power.log"))
        self.assertEqual(power, {"internal": 1.8674e-05, "switching": 2.6167e-05,
                                 "leakage": 3.7051e-08, "total": 4.4878e-05})

    def test_parts_that_do_not_add_up_fail(self):
        report = case("flow_power.log").replace("Total                1.8674e-05",
                                                "Total                3.8674e-05")
        with self.assertRaises(FlowError):
            run_flow.power_totals(report)

    def test_missing_or_garbled_total_fails(self):
        lines = [line for line in case("flow_power.log").splitlines() if not line.startswith("Total")]
        with self.assertRaises(FlowError):
            run_flow.power_totals("\n".join(lines))
        with self.assertRaises(FlowError):
            run_flow.power_totals(case("flow_power.log").replace("4.4878e-05 100.0%", "nan-ish 100.0%"))

    def test_annotation_must_cover_every_pin(self):
        self.assertEqual(run_flow.annotation(case("flow_power.log")), 679)
        for report in (case("flow_power.log").replace("unannotated     0", "unannotated   651"),
                       case("flow_power.log").replace("vcd           679", "vcd             0"),
                       "Annotated 0 pin activities.\n"):
            with self.assertRaises(FlowError):
                run_flow.annotation(report)

    def test_cells_highest_first_in_either_order(self):
        report = case("flow_power.log")
        lines = report.splitlines()
        reordered = "\n".join(lines[:17] + lines[17:24][::-1] + lines[24:])
        for text in (report, reordered):
            cells = run_flow.cell_powers(text)
            self.assertEqual(cells[0], (8.6927e-06, "enable_latched$_DLATCH_N_", "sg13g2_dllrq_1"))
            self.assertEqual(cells[1][1:], ("input5", "sg13g2_buf_1"))
            self.assertEqual(len(cells), 7)
        self.assertIn((5.4811e-10, "wake[2]$_DFFE_PN1P_", "sg13g2_dfrbpq_1"), cells)

    def test_cell_without_master_fails(self):
        with self.assertRaises(FlowError):
            run_flow.cell_powers(case("flow_power.log").replace("master input5 sg13g2_buf_1\n", ""))
        with self.assertRaises(FlowError):
            run_flow.cell_powers("master input5 sg13g2_buf_1\n")


class Clock(unittest.TestCase):
    def test_frequency_of_the_calibrator_clock(self):
        self.assertAlmostEqual(run_flow.clock_frequency(vcd(5000), "power_tb.calibrator"), 200e6, delta=1)
        self.assertAlmostEqual(run_flow.clock_frequency(vcd(10000), "power_tb.calibrator"), 100e6, delta=1)
        self.assertAlmostEqual(run_flow.clock_frequency(vcd(5, timescale="1ns"), "power_tb.calibrator"), 200e6,
                               delta=1)

    def test_clock_of_another_scope_is_not_taken(self):
        text = vcd(5000, other_period_ps=2500)
        self.assertAlmostEqual(run_flow.clock_frequency(text, "power_tb.calibrator"), 200e6, delta=1)
        self.assertAlmostEqual(run_flow.clock_frequency(text, "power_tb"), 400e6, delta=1)

    def test_stopped_or_missing_clock_fails(self):
        with self.assertRaises(FlowError):
            run_flow.clock_frequency(vcd(5000, cycles=1), "power_tb.calibrator")
        with self.assertRaises(FlowError):
            run_flow.clock_frequency(vcd(5000), "tb.calibrator")
        with self.assertRaises(FlowError):
            run_flow.clock_frequency(vcd(5000, timescale="10ps"), "power_tb.calibrator")


if __name__ == "__main__":
    unittest.main()
