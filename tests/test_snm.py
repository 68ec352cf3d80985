import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))

import snm  # noqa: E402

VDD = 1.2
STEP = 0.001


def sweep():
    return [round(index * STEP, 6) for index in range(int(round(VDD / STEP)) + 1)]


def step_inverter(trip):
    """Output at VDD below trip, falling to 0 over one sweep step."""
    return lambda value: VDD if value <= trip else max(0.0, VDD - VDD * (value - trip) / STEP)


def linear_inverter(gain, low=0.0, trip=VDD / 2):
    middle = (VDD + low) / 2
    return lambda value: min(VDD, max(low, middle - gain * (value - trip)))


def curves(first, second):
    return [(value, first(value)) for value in sweep()], [(value, second(value)) for value in sweep()]


def write_file(folder, rows):
    path = os.path.join(folder, "butterfly.txt")
    with open(path, "w") as handle:
        handle.write("".join(f" {a:.8e}  {b:.8e}  {c:.8e}  {d:.8e} \n" for a, b, c, d in rows))
    return path


class Lobes(unittest.TestCase):
    def test_steps_give_each_lobe_its_rectangle(self):
        # Q-low lobe is [0, 0.4] x [0.6, 1.2], Q-high lobe is [0.4, 1.2] x [0, 0.6]
        upper, lower = snm.lobes(*curves(step_inverter(0.4), step_inverter(0.6)))
        self.assertAlmostEqual(upper, 0.4, delta=0.003)
        self.assertAlmostEqual(lower, 0.6, delta=0.003)

    def test_swapped_halves_swap_the_lobes_and_keep_the_worst(self):
        upper, lower = snm.lobes(*curves(step_inverter(0.6), step_inverter(0.4)))
        self.assertAlmostEqual(upper, 0.6, delta=0.003)
        self.assertAlmostEqual(lower, 0.4, delta=0.003)
        for order in ((0.4, 0.6), (0.6, 0.4)):
            margin = snm.read_snm(*curves(step_inverter(order[0]), step_inverter(order[1])))
            self.assertAlmostEqual(margin, 0.4, delta=0.003)

    def test_finite_gain_matches_closed_form(self):
        # symmetric linear halves of gain g: side = VDD / 2 * (1 - 1 / g)
        for gain, expected in ((4.0, 0.45), (2.0, 0.30)):
            margin = snm.read_snm(*curves(linear_inverter(gain), linear_inverter(gain)))
            self.assertAlmostEqual(margin, expected, delta=0.002)

    def test_cell_that_flips_on_read_has_no_margin(self):
        # the second half trips at 0.05 V, so only the Q-low state survives
        forward, backward = curves(linear_inverter(4.0, 0.1), linear_inverter(4.0, 0.1, trip=0.05))
        self.assertLessEqual(snm.read_snm(forward, backward), 0.0)

    def test_rising_curve_is_refused(self):
        forward, backward = curves(linear_inverter(4.0), lambda value: value)
        with self.assertRaises(ValueError):
            snm.lobes(forward, backward)


class File(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_reads_what_wrdata_writes(self):
        forward, backward = curves(linear_inverter(4.0), linear_inverter(4.0))
        path = write_file(self.folder, [(*a, *b) for a, b in zip(forward, backward)])
        read_forward, read_backward = snm.read_butterfly(path)
        self.assertEqual(len(read_forward), len(forward))
        self.assertAlmostEqual(snm.read_snm(read_forward, read_backward), 0.45, delta=0.002)

    def test_missing_file(self):
        with self.assertRaises(ValueError):
            snm.read_butterfly(os.path.join(self.folder, "none.txt"))

    def test_empty_file(self):
        path = write_file(self.folder, [])
        with self.assertRaises(ValueError):
            snm.read_butterfly(path)

    def test_garbled_rows(self):
        good = [(value, 1.0, value, 1.0) for value in sweep()[:50]]
        for bad in ("0.1 0.2 0.3\n", "0.1 0.2 x 0.4\n", "0.1 nan 0.3 0.4\n"):
            path = write_file(self.folder, good)
            with open(path, "a") as handle:
                handle.write(bad)
            with self.assertRaises(ValueError, msg=bad):
                snm.read_butterfly(path)

    def test_sweep_out_of_order(self):
        rows = [(value, 1.0, value, 1.0) for value in sweep()[:50]]
        rows[10], rows[20] = rows[20], rows[10]
        with self.assertRaises(ValueError):
            snm.read_butterfly(write_file(self.folder, rows))


class Script(unittest.TestCase):
    def run_script(self, folder):
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, str(BENCH / "snm.py")], env=environment, capture_output=True, text=True)

    def test_prints_the_figure(self):
        folder = tempfile.mkdtemp()
        forward, backward = curves(step_inverter(0.4), step_inverter(0.6))
        write_file(folder, [(*a, *b) for a, b in zip(forward, backward)])
        done = self.run_script(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        name, value = done.stdout.strip().split(" = ")
        self.assertEqual(name, "read_snm_mv")
        self.assertAlmostEqual(float(value), 400, delta=3)

    def test_fails_without_a_file(self):
        done = self.run_script(tempfile.mkdtemp())
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
