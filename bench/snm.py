import math
import os
import sys

DEADBAND = 0.5e-3  # volts, curves closer than this count as touching


def read_rows(path, what):
    """Rows of four finite numbers from a wrdata file, at least ten of them."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 10:
        raise ValueError(f"{path} holds {len(lines)} rows, too few for {what}")
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != 4:
            raise ValueError(f"{path} line {number}: expected 4 columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path} line {number}: not a finite number")
        rows.append(values)
    return rows


def read_butterfly(path):
    """The two half-cell curves as lists of (input, output) points.

    Each row holds the forced Q and the QB it gives, then the forced QB and the Q it gives.
    """
    forward, backward = [], []
    for values in read_rows(path, "a transfer curve"):
        forward.append((values[0], values[1]))
        backward.append((values[2], values[3]))
    for name, curve in (("first", forward), ("second", backward)):
        if any(b[0] <= a[0] for a, b in zip(curve, curve[1:])):
            raise ValueError(f"{path}: the {name} sweep does not rise monotonically")
    return forward, backward


def _diagonal_positions(points):
    """Map each point (x, y) to c = y - x, the offset of its slope-1 line, sorted by c."""
    pairs = sorted((y - x, x) for x, y in points)
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise ValueError("a transfer curve rises somewhere, so it is no inverter's")
    return [c for c, _ in pairs], [x for _, x in pairs]


def _interpolate(xs, ys, x):
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def lobes(forward, backward):
    """Side of the largest square in each lobe, in volts, as (Q low lobe, Q high lobe).

    forward holds (Q, QB) points of the half-cell driven from Q, and backward holds (QB, Q)
    points of the other half. Two corners of an inscribed square lie on a line of slope 1, so
    its side is the horizontal gap between the curves along such a line. A cell with no
    metastable crossing has lost a lobe and gets 0 for both.
    """
    offsets_a, positions_a = _diagonal_positions(forward)
    offsets_b, positions_b = _diagonal_positions([(q, qb) for qb, q in backward])
    low, high = max(offsets_a[0], offsets_b[0]), min(offsets_a[-1], offsets_b[-1])
    grid = sorted({c for c in offsets_a + offsets_b if low <= c <= high})
    if len(grid) < 3:
        raise ValueError("the two curves share too little of their range")
    gap = [_interpolate(offsets_a, positions_a, c) - _interpolate(offsets_b, positions_b, c) for c in grid]

    # crossings, ignoring noise where the curves touch
    signs = [1 if value > DEADBAND else -1 if value < -DEADBAND else 0 for value in gap]
    crossings, last = [], None
    for index, sign in enumerate(signs):
        if sign == 0:
            continue
        if last is not None and sign != signs[last]:
            crossings.append((index, sign))
        last = index

    # The metastable point is the crossing where the gap turns positive, and the stable
    # points on either side of it bound the two lobes.
    best = (0.0, 0.0)
    for position, (index, sign) in enumerate(crossings):
        if sign < 0:
            continue
        start = crossings[position - 1][0] if position > 0 else 0
        end = crossings[position + 1][0] if position + 1 < len(crossings) else len(gap)
        upper = max(gap[index:end])
        lower = max(-value for value in gap[start:index])
        if min(upper, lower) > min(best):
            best = (upper, lower)
    return best


def read_snm(forward, backward):
    return min(lobes(forward, backward))


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "butterfly.txt")
    try:
        margin = read_snm(*read_butterfly(path))
    except ValueError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
