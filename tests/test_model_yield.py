import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import model_table  # noqa: E402
import model_yield  # noqa: E402

HEADER = "amplifier code untrimmed_mv residual_vdd_mv residual_read_mv resolve_plus_mv resolve_minus_mv\n"


def detail(offsets):
    return HEADER + "".join(f"{index} 16 {value} 0.1 0.2 8.0 -8.0\n" for index, value in enumerate(offsets))


class OffsetsTest(unittest.TestCase):
    def run_folder(self, folder, samples):
        for number, text in samples.items():
            target = Path(folder) / "spec" / "sa_trim" / f"tt_sample_{number}"
            target.mkdir(parents=True)
            (target / "sa_trim_detail.txt").write_text(text)

    def test_every_amplifier_of_every_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            self.run_folder(folder, {1: detail([1.5, -2.0, 3.25, 0.0]), 2: detail([4.0, 5.0, -6.0, 7.5])})
            found = model_yield.untrimmed_offsets(folder, "tt")
        self.assertEqual(sorted(found), sorted([1.5, -2.0, 3.25, 0.0, 4.0, 5.0, -6.0, 7.5]))

    def test_too_few_or_garbled_fail(self):
        for samples in ({1: detail([1.0, 2.0, 3.0, 4.0])}, {1: detail([1.0, 2.0, 3.0, 4.0]),
                                                             2: "amplifier code\n0 16\n"},
                        {1: detail([1.0, 2.0, 3.0, 4.0]), 2: detail(["x", 1.0, 2.0, 3.0])}):
            with tempfile.TemporaryDirectory() as folder:
                self.run_folder(folder, samples)
                with self.assertRaises(model_table.TableError):
                    model_yield.untrimmed_offsets(folder, "tt")

    def test_other_corners_not_taken(self):
        with tempfile.TemporaryDirectory() as folder:
            self.run_folder(folder, {1: detail([1.0, 2.0, 3.0, 4.0]), 2: detail([5.0, 6.0, 7.0, 8.0])})
            with self.assertRaises(model_table.TableError):
                model_yield.untrimmed_offsets(folder, "ff_hot")


class ReachTest(unittest.TestCase):
    values = {"trip_code0_mv": 35.0, "trip_code16_mv": -4.0, "trip_code31_mv": -43.0}

    def test_nearer_end_either_side(self):
        # codes 0 and 31 cancel untrimmed offsets of -39 and +39 mV
        self.assertAlmostEqual(model_yield.reach(self.values, -2.0), 37.0)
        self.assertAlmostEqual(model_yield.reach(self.values, 2.0), 37.0)
        self.assertAlmostEqual(model_yield.reach(self.values, 10.0), 29.0)

    def test_mean_beyond_the_trim_fails(self):
        with self.assertRaises(model_table.TableError):
            model_yield.reach(self.values, 40.0)


if __name__ == "__main__":
    unittest.main()
