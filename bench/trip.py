import math


def bisect(decide, count, low, high, steps, rising=None):
    """The midpoint of each comparator's last interval of bracket()."""
    lows, highs = bracket(decide, count, low, high, steps, rising)
    return [(a + b) / 2 for a, b in zip(lows, highs)]


def bracket(decide, count, low, high, steps, rising=None):
    """Trip points of count comparators at once, by bisection on each.

    decide(values) runs one simulation with values[k] at comparator k and returns the list of its
    decisions (0 or 1). Every comparator must decide differently at low and at high. The result is
    the ends of each comparator's last interval, as a list of lows and a list of highs.

    Where rising is given, the decision is known to be 1 at high (rising true) or at low, and the
    two end runs are skipped; a comparator whose search never left one end of the window then
    raises, since its trip point may lie outside.
    """
    if not steps >= 1:
        raise ValueError("bisection needs at least one step")
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValueError(f"bad search window {low} to {high}")

    if rising is None:
        at_low = _checked(decide([low] * count), count)
        at_high = _checked(decide([high] * count), count)
        for comparator, (first, last) in enumerate(zip(at_low, at_high)):
            if first == last:
                raise ValueError(f"comparator {comparator} decides {first} at both ends of {low} to {high}")
    else:
        at_high = [int(rising)] * count

    lows = [low] * count
    highs = [high] * count
    for _ in range(steps):
        middles = [(a + b) / 2 for a, b in zip(lows, highs)]
        for comparator, decision in enumerate(_checked(decide(middles), count)):
            if decision == at_high[comparator]:
                highs[comparator] = middles[comparator]
            else:
                lows[comparator] = middles[comparator]
    if rising is not None:
        for comparator, (a, b) in enumerate(zip(lows, highs)):
            if a == low or b == high:
                raise ValueError(f"comparator {comparator} never left the end of {low} to {high}")
    return lows, highs


def _checked(decisions, count):
    decisions = list(decisions)
    if len(decisions) != count:
        raise ValueError(f"expected {count} decisions, got {len(decisions)}")
    for decision in decisions:
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} is neither 0 nor 1")
    return decisions
