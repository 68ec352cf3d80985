import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "bench")]

import macro_checkerboard as checkerboard  # noqa: E402
import macro_measure as measure  # noqa: E402
import macro_sequence as sequence  # noqa: E402

VDD = 1.2


def write_table(path, part, wrong=None):
    """DOUT settles 1 ns after each read edge to the expected word, except where wrong names a read index."""
    cycles = sequence.macro_checkerboard(part)
    time = np.arange(0.0, sequence.edge_time(len(cycles)) + 2e-9, 20e-12)
    douts = np.zeros((4, len(time)))
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        word = cycle.expect ^ (1 if index == wrong else 0)
        after = time >= sequence.edge_time(index) + 1e-9
        for bit in range(4):
            douts[bit][after] = VDD * (word >> bit & 1)
    with open(path, "w") as handle:
        handle.write("time v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(ready)\n")
        np.savetxt(handle, np.column_stack([time, np.zeros_like(time), *douts, np.zeros_like(time)]))


class Checkerboard(unittest.TestCase):
    def setUp(self):
        self.path = os.path.join(tempfile.mkdtemp(), "part.txt")

    def test_values_follow_a2_xor_a0(self):
        self.assertEqual(sequence.checkerboard_value(0b000), 0x0)
        self.assertEqual(sequence.checkerboard_value(0b001), 0xF)
        self.assertEqual(sequence.checkerboard_value(0b100), 0xF)
        self.assertEqual(sequence.checkerboard_value(0b101), 0x0)
        self.assertEqual(sequence.checkerboard_value(0b101, inverse=True), 0xF)

    def test_each_part_reads_64_bits_over_both_patterns(self):
        for part in range(8):
            reads = [cycle for cycle in sequence.macro_checkerboard(part) if cycle.expect is not None]
            self.assertEqual(len(reads), 16)
            self.assertEqual({cycle.address for cycle in reads}, set(range(8 * part, 8 * part + 8)))

    def test_parts_cover_all_words_once(self):
        words = [cycle.address for part in range(checkerboard.PARTS)
                 for cycle in sequence.macro_checkerboard(part) if cycle.expect is not None]
        self.assertEqual(sorted(set(words)), list(range(64)))
        self.assertEqual(len(words), 128)

    def test_right_words_count_every_bit(self):
        write_table(self.path, 2)
        self.assertEqual(checkerboard.bits_right(self.path, 2, VDD), (64, 64))

    def test_one_wrong_bit_is_counted(self):
        cycles = sequence.macro_checkerboard(1)
        last = max(index for index, cycle in enumerate(cycles) if cycle.expect is not None)
        write_table(self.path, 1, wrong=last)
        self.assertEqual(checkerboard.bits_right(self.path, 1, VDD), (63, 64))

    def test_missing_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            checkerboard.bits_right(self.path, 0, VDD)


if __name__ == "__main__":
    unittest.main()
