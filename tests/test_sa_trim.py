import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import macro_measure as measure  # noqa: E402
import sa_trim  # noqa: E402


class CurrentTest(unittest.TestCase):
    def test_prior_slope_without_points(self):
        self.assertAlmostEqual(sa_trim.current_for([], 9e-3), 9e-3 * 1e3 / sa_trim.PRIOR_MV_PER_UA)
        self.assertAlmostEqual(sa_trim.current_for([], -4.5e-3), -4.5e-3 * 1e3 / sa_trim.PRIOR_MV_PER_UA)

    def test_one_point_moves_by_the_prior_slope(self):
        found = sa_trim.current_for([(1.0, 10e-3)], 1e-3)
        self.assertAlmostEqual(found, 1.0 - 9e-3 * 1e3 / sa_trim.PRIOR_MV_PER_UA)

    def test_fitted_line_with_offset(self):
        # 13 mV per uA through -0.5 mV at zero current
        points = [(-2.0, -26.5e-3), (0.5, 6.0e-3), (3.0, 38.5e-3)]
        self.assertAlmostEqual(sa_trim.current_for(points, 8e-3), 8.5 / 13, delta=1e-9)
        self.assertAlmostEqual(sa_trim.current_for(list(reversed(points)), -8e-3), -7.5 / 13, delta=1e-9)

    def test_falling_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            sa_trim.current_for([(-1.0, 9e-3), (1.0, -9e-3)], 0.0)


class ResidualTest(unittest.TestCase):
    def test_largest_found_code_trip_point_in_both_orders(self):
        trips = {"vdd": [1.2e-3, -3.1e-3, 0.4e-3, 0.0], "read": [2.5e-3, 0.1e-3, -0.7e-3, 1.0e-3],
                 "reset": [40e-3, -60e-3, 5e-3, 1e-3]}
        self.assertAlmostEqual(sa_trim.residual(trips), 3.1e-3)
        trips["read"][3] = -3.3e-3
        self.assertAlmostEqual(sa_trim.residual(trips), 3.3e-3)
        trips["vdd"][1], trips["read"][3] = 3.1e-3, 3.3e-3
        self.assertAlmostEqual(sa_trim.residual(trips), 3.3e-3)

    def test_missing_search_fails(self):
        with self.assertRaises(KeyError):
            sa_trim.residual({"vdd": [1e-3] * 4})


if __name__ == "__main__":
    unittest.main()
