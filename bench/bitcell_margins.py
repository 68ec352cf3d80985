import os
import sys

import snm


def read_write_sweep(path):
    """(BL, Q, QB) points of the write sweep, in sweep order.

    Each row holds BL and Q, then BL and QB, as wrdata writes them.
    """
    points = []
    for number, (bitline, q, again, qb) in enumerate(snm.read_rows(path, "a sweep"), 1):
        if again != bitline:
            raise ValueError(f"{path} line {number}: the two sweeps disagree")
        points.append((bitline, q, qb))
    if any(b[0] >= a[0] for a, b in zip(points, points[1:])):
        raise ValueError(f"{path}: BL does not fall monotonically")
    return points


def write_margin(points):
    """BL voltage at which the cell, holding 1, flips to 0 (Q falls below QB).

    A cell that never flips gets the lowest BL of the sweep, which is below 0 V.
    A cell that does not hold 1 at the start flips at the first point.
    """
    previous = None
    for bitline, q, qb in points:
        split = q - qb
        if split < 0:
            if previous is None:
                return bitline
            share = previous[1] / (previous[1] - split)
            return previous[0] + share * (bitline - previous[0])
        previous = (bitline, split)
    return points[-1][0]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        read_margin = snm.read_snm(*snm.read_butterfly(os.path.join(folder, "butterfly.txt")))
        margin = write_margin(read_write_sweep(os.path.join(folder, "write.txt")))
    except ValueError as error:
        print(f"bitcell_margins.py: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {read_margin * 1e3:.2f}")
    print(f"write_margin_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
