import math


# INTERPOLATED SEARCH
EDGE_REACH = 1.1  # aim past the window edge, since the differential reached is known only afterwards


class Point:
    """One pulse of one comparator: differential at sense enable, latch imbalance trace, decision."""

    def __init__(self, differential, trace, decision):
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} is neither 0 nor 1")
        if len(trace) < 2:
            raise ValueError("a latch trace needs at least two samples")
        self.differential = differential
        self.trace = trace
        self.decision = decision


def crossing(low, high, limit):
    """Differential at which the latch imbalance crosses zero between a 0 point and a 1 point.

    Both traces are read at the latest common instant at which neither exceeds limit, since a
    latch offset weighs less the longer the latch has regenerated, and a saturated trace no longer
    scales with its input. The result is kept inside the two points.
    """
    count = min(len(low.trace), len(high.trace))
    below = [abs(a) <= limit and abs(b) <= limit for a, b in zip(low.trace[:count], high.trace[:count])]
    index = max((k for k, inside in enumerate(below) if inside), default=0)
    y_low, y_high = low.trace[index], high.trace[index]
    if y_high <= y_low:
        return (low.differential + high.differential) / 2
    value = low.differential - y_low * (high.differential - low.differential) / (y_high - y_low)
    return min(max(value, low.differential), high.differential)


class Search:
    """Trip point of one comparator whose decision rises with the differential, over several runs.

    The first run tries each magnitude of first on either side of zero. Each later run tries count
    differentials around the interpolated trip point, a pitch apart, the pitch being a sixteenth of
    the bracket or delta, whichever is larger; with delta under tolerance, a run whose pulses
    straddle the trip point ends the search. The search is done once the bracket is no wider than
    tolerance, or, where clipped, once the trip point is known to lie beyond the window edge,
    which is then its value.

    Near its trip point a comparator may decide 0 slightly above a differential at which it
    decided 1, since its decision is resolved no finer than a fraction of a millivolt. Such
    decisions out of order are the trip point's resolution: where the highest 0 lies above the
    lowest 1 by no more than tolerance, the trip point is the middle of that overlap and the search
    is done. A wider overlap is a comparator that does not switch at one point, and raises.
    """

    def __init__(self, first, window, delta, tolerance, limit, clipped, count=2):
        magnitudes = first if isinstance(first, (tuple, list)) else (first,)
        if not magnitudes or not all(0 < magnitude < window for magnitude in magnitudes):
            raise ValueError(f"first differentials {magnitudes} must lie inside the window {window}")
        if count < 2:
            raise ValueError("a run needs at least two differentials")
        self.first = min(magnitudes)
        self.magnitudes = sorted(magnitudes)
        self.count = count
        self.window = window
        self.delta = delta
        self.tolerance = tolerance
        self.limit = limit
        self.clipped = clipped
        self.points = []

    def add(self, point):
        self.points.append(point)
        self.bracket()

    def bracket(self):
        zeros = [point for point in self.points if point.decision == 0]
        ones = [point for point in self.points if point.decision == 1]
        low = max(zeros, key=lambda point: point.differential, default=None)
        high = min(ones, key=lambda point: point.differential, default=None)
        if low is not None and high is not None and low.differential - high.differential > self.tolerance:
            raise ValueError(f"decision 0 at {low.differential:.6g} lies above decision 1 at {high.differential:.6g}")
        return low, high

    @staticmethod
    def overlap(low, high):
        """The middle of the highest 0 and the lowest 1 of bracket() where they are out of order, else None."""
        if low is not None and high is not None and low.differential >= high.differential:
            return (low.differential + high.differential) / 2
        return None

    def beyond(self):
        """+1 or -1 where the trip point is known to lie beyond that window edge, else 0."""
        low, high = self.bracket()
        if high is None and low is not None and low.differential >= self.window:
            return 1
        if low is None and high is not None and high.differential <= -self.window:
            return -1
        return 0

    def done(self):
        low, high = self.bracket()
        if low is not None and high is not None:
            return high.differential - low.differential <= self.tolerance
        return self.clipped and self.beyond() != 0

    def value(self):
        low, high = self.bracket()
        middle = self.overlap(low, high)
        if middle is not None:
            return middle
        if low is not None and high is not None:
            if high.differential - low.differential > self.tolerance:
                raise ValueError("the search is not done")
            return crossing(low, high, self.limit)
        if self.clipped and self.beyond():
            return self.beyond() * self.window
        raise ValueError("the search never found a trip point")

    def estimate(self):
        low, high = self.bracket()
        middle = self.overlap(low, high)
        if middle is not None:
            return middle
        if low is not None and high is not None:
            return crossing(low, high, self.limit)
        return 0.0

    def targets(self):
        """The count differentials of the next run, or those of first in the first run."""
        if not self.points:
            return [-magnitude for magnitude in reversed(self.magnitudes)] + self.magnitudes
        low, high = self.bracket()
        if low is None or high is None:
            # every decision alike: spread toward the window edge on that side, the last past it
            side = high or low
            edge = -self.window if low is None else self.window
            if (edge - side.differential) * edge <= 0:
                raise ValueError(f"no trip point within +-{self.window:.6g}")
            reach = EDGE_REACH * edge - side.differential
            return [side.differential + reach * (index + 1) / self.count for index in range(self.count)]
        width = high.differential - low.differential
        centre = crossing(low, high, self.limit)
        pitch = max(self.delta, width / 16)
        # the group is kept whole inside the bracket, half a pitch clear of either end
        inner_low, inner_high = low.differential + pitch / 2, high.differential - pitch / 2
        if inner_high <= inner_low:
            inner_low = inner_high = (low.differential + high.differential) / 2
        span = min(pitch * (self.count - 1), inner_high - inner_low)
        start = min(max(centre - span / 2, inner_low), inner_high - span)
        return [start + span * index / (self.count - 1) for index in range(self.count)]


# BISECTION TURNING TO INTERPOLATION
def interpolated(decide, count, low, high, tolerance, limit, runs):
    """Trip points of count comparators at once whose decision rises with the value.

    decide(values) runs one simulation with values[k] at comparator k and returns a list of
    (decision, latch imbalance trace) a comparator. The decision is taken to be 0 at low and 1 at
    high. Each comparator is bisected until it holds a traced point either side, and from then
    on tried at the zero crossing of crossing() between them, kept an eighth of the bracket clear of
    its ends; after two moves of the same end in a row it is bisected once more. A comparator is
    done once its bracket is no wider than tolerance; while others go on it is held four
    tolerances below its 0 end, clear of its trip point, so that it cannot hang undecided. The
    result is each comparator's last (low, high) bracket and the crossing between them, or the
    middle where an end was never traced.
    """
    if not (math.isfinite(low) and math.isfinite(high) and low < high) or not tolerance > 0:
        raise ValueError(f"bad search window {low} to {high} or tolerance {tolerance}")
    zeros = [(low, None)] * count
    ones = [(high, None)] * count
    moved = [[] for _ in range(count)]

    def width(comparator):
        return ones[comparator][0] - zeros[comparator][0]

    def estimate(comparator):
        (a, trace_a), (b, trace_b) = zeros[comparator], ones[comparator]
        if trace_a is None or trace_b is None:
            return (a + b) / 2
        return crossing(Point(a, trace_a, 0), Point(b, trace_b, 1), limit)

    for _ in range(runs):
        active = [width(comparator) > tolerance for comparator in range(count)]
        if not any(active):
            break
        values = []
        for comparator in range(count):
            a, b = zeros[comparator][0], ones[comparator][0]
            if not active[comparator]:
                values.append(a - 4 * tolerance)
                continue
            value = estimate(comparator)
            if moved[comparator][-2:] in (["zero", "zero"], ["one", "one"]):
                value = (a + b) / 2
            values.append(min(max(value, a + (b - a) / 8), b - (b - a) / 8))
        results = list(decide(values))
        if len(results) != count:
            raise ValueError(f"expected {count} decisions, got {len(results)}")
        for comparator, (decision, trace) in enumerate(results):
            if decision not in (0, 1):
                raise ValueError(f"decision {decision!r} is neither 0 nor 1")
            if not active[comparator]:
                continue
            side = "one" if decision else "zero"
            (ones if decision else zeros)[comparator] = (values[comparator], trace)
            moved[comparator].append(side)
    for comparator in range(count):
        if width(comparator) > tolerance:
            raise ValueError(f"comparator {comparator} was not within {tolerance} after {runs} runs")
        if zeros[comparator][1] is None and ones[comparator][1] is None:
            raise ValueError(f"comparator {comparator} was never simulated")
        if zeros[comparator][0] == low or ones[comparator][0] == high:
            raise ValueError(f"comparator {comparator} never left the end of {low} to {high}")
    brackets = [(zeros[comparator][0], ones[comparator][0]) for comparator in range(count)]
    return brackets, [estimate(comparator) for comparator in range(count)]
