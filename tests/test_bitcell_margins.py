import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
BENCH = HERE.parent / "bench"
sys.path[:0] = [str(BENCH), str(HERE)]

import bitcell_margins  # noqa: E402
from test_snm import curves, step_inverter, write_file  # noqa: E402

VDD = 1.2
STEP = 0.002


def bitline_sweep(low=-0.2):
    count = int(round((VDD - low) / STEP))
    return [round(VDD - index * STEP, 6) for index in range(count + 1)]


def flipping_cell(flip):
    """(BL, Q, QB): the cell holds 1 until BL falls below flip."""
    return [(bitline, VDD - 0.3 * (VDD - bitline) / VDD, 0.1) if bitline > flip else (bitline, 0.05, VDD)
            for bitline in bitline_sweep()]


def write_sweep(folder, points):
    path = os.path.join(folder, "write.txt")
    with open(path, "w") as handle:
        handle.write("".join(f" {bl:.8e}  {q:.8e}  {bl:.8e}  {qb:.8e} \n" for bl, q, qb in points))
    return path


class WriteMargin(unittest.TestCase):
    def test_flip_point_is_the_margin(self):
        for flip in (0.401, 0.201):
            self.assertAlmostEqual(bitcell_margins.write_margin(flipping_cell(flip)), flip, delta=STEP)

    def test_cell_that_never_flips_has_a_negative_margin(self):
        points = [(bitline, VDD, 0.0) for bitline in bitline_sweep()]
        self.assertLess(bitcell_margins.write_margin(points), 0)

    def test_flip_below_ground_is_negative(self):
        self.assertAlmostEqual(bitcell_margins.write_margin(flipping_cell(-0.099)), -0.099, delta=STEP)

    def test_cell_holding_0_flips_at_the_first_point(self):
        points = [(bitline, 0.05, VDD) for bitline in bitline_sweep()]
        self.assertEqual(bitcell_margins.write_margin(points), VDD)

    def test_interpolates_between_points(self):
        points = [(0.6, 1.0, 0.2), (0.5, 0.8, 0.4), (0.4, 0.2, 1.0), (0.3, 0.1, 1.1)]
        # Q - QB goes 0.4 -> -0.8 between 0.5 V and 0.4 V
        self.assertAlmostEqual(bitcell_margins.write_margin(points), 0.5 - 0.1 / 3, places=9)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_reads_the_sweep_in_order(self):
        points = bitcell_margins.read_write_sweep(write_sweep(self.folder, flipping_cell(0.401)))
        self.assertEqual(points[0][0], VDD)
        self.assertAlmostEqual(bitcell_margins.write_margin(points), 0.401, delta=STEP)

    def test_missing_empty_and_garbled(self):
        with self.assertRaises(ValueError):
            bitcell_margins.read_write_sweep(os.path.join(self.folder, "none.txt"))
        with self.assertRaises(ValueError):
            bitcell_margins.read_write_sweep(write_sweep(self.folder, []))
        path = write_sweep(self.folder, flipping_cell(0.401))
        with open(path, "a") as handle:
            handle.write(" 1.0 2.0 3.0\n")
        with self.assertRaises(ValueError):
            bitcell_margins.read_write_sweep(path)

    def test_rising_bitline_is_refused(self):
        with self.assertRaises(ValueError):
            bitcell_margins.read_write_sweep(write_sweep(self.folder, flipping_cell(0.401)[::-1]))

    def test_columns_from_two_sweeps_are_refused(self):
        path = os.path.join(self.folder, "write.txt")
        with open(path, "w") as handle:
            handle.write("".join(f" {bl} 1.0 {bl + 0.1} 0.0\n" for bl in bitline_sweep()))
        with self.assertRaises(ValueError):
            bitcell_margins.read_write_sweep(path)


class Script(unittest.TestCase):
    def run_script(self, folder):
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, str(BENCH / "bitcell_margins.py")], env=environment,
                              capture_output=True, text=True)

    def test_prints_both_figures(self):
        folder = tempfile.mkdtemp()
        forward, backward = curves(step_inverter(0.4), step_inverter(0.6))
        write_file(folder, [(*a, *b) for a, b in zip(forward, backward)])
        write_sweep(folder, flipping_cell(0.401))
        done = self.run_script(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
        self.assertEqual(sorted(figures), ["read_snm_mv", "write_margin_mv"])
        self.assertAlmostEqual(float(figures["read_snm_mv"]), 400, delta=3)
        self.assertAlmostEqual(float(figures["write_margin_mv"]), 401, delta=2)

    def test_fails_without_the_write_sweep(self):
        folder = tempfile.mkdtemp()
        forward, backward = curves(step_inverter(0.4), step_inverter(0.6))
        write_file(folder, [(*a, *b) for a, b in zip(forward, backward)])
        done = self.run_script(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
