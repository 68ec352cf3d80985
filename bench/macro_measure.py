import math

import numpy as np


class MeasureError(Exception):
    pass


def load_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames, as name -> array."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(names) < 2 or not rows:
        raise MeasureError(f"{path} holds no table")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has rows of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a field that is not a number") from error
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} has a non-finite value or a time that runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the table has no vector {name}") from None


def crossings(time, values, level, rising):
    """Times at which values pass level in one direction, by linear interpolation."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, level, rising, start, stop):
    found = crossings(time, values, level, rising)
    found = found[(found > start) & (found <= stop)]
    return float(found[0]) if len(found) else None


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the run")
    return float(np.interp(at, time, values))


def calibration_cycles(time, clock, reset_n, ready, vdd):
    """Rising CLK edges from reset release up to and including the one that raises READY."""
    release = first_crossing(time, reset_n, vdd / 2, True, time[0], time[-1])
    if release is None:
        raise MeasureError("RST_N never rises")
    done = first_crossing(time, ready, vdd / 2, True, release, time[-1])
    if done is None:
        raise MeasureError("READY never rises after reset release")
    edges = crossings(time, clock, vdd / 2, True)
    return int(np.count_nonzero((edges > release) & (edges <= done)))


def clock_edge(time, clock, vdd, near, window):
    """The CLK 50 % rising crossing within window of the nominal edge time near."""
    found = first_crossing(time, clock, vdd / 2, True, near - window, near + window)
    if found is None:
        raise MeasureError(f"no CLK edge near {near * 1e9:.3f} ns")
    return found


def access_time(time, clock, dout, edge, period, new_bit, vdd):
    """CLK 50 % at the pin to DOUT within 10 % of its new rail; the period where it never gets there."""
    start = clock_edge(time, clock, vdd, edge, period / 4)
    level = 0.9 * vdd if new_bit else 0.1 * vdd
    reached = first_crossing(time, dout, level, bool(new_bit), start, edge + period)
    return period if reached is None else reached - start


def read_word(time, douts, at, vdd):
    word = 0
    for bit, dout in enumerate(douts):
        word |= int(value_at(time, dout, at) > vdd / 2) << bit
    return word


def read_results(time, clock, douts, reads, period, vdd):
    """Bits right and access times of reads, each an (edge time, expected word) pair.

    DOUT just before the edge decides which bits change; each of those gives (edge, bit, new bit,
    access time). A word is read 50 ps before the next edge.
    """
    right = total = 0
    accesses = []
    for edge, expect in reads:
        before = read_word(time, douts, edge, vdd)
        after = read_word(time, douts, edge + period - 0.05e-9, vdd)
        for bit, dout in enumerate(douts):
            wanted = expect >> bit & 1
            total += 1
            right += (after >> bit & 1) == wanted
            if (before >> bit & 1) != wanted:
                accesses.append((edge, bit, wanted, access_time(time, clock, dout, edge, period, wanted, vdd)))
    return right, total, accesses


def mean_power(time, currents_and_volts, start, stop):
    """Average power delivered by sources over a window; ngspice gives a delivering source negative current."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the run")
    grid = np.linspace(start, stop, 2001)
    power = sum(-volts * np.interp(grid, time, current) for current, volts in currents_and_volts)
    return float(np.trapezoid(power, grid) / (stop - start))


def mean_current(time, currents, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the current window lies outside the run")
    grid = np.linspace(start, stop, 2001)
    current = sum(-np.interp(grid, time, one) for one in currents)
    return float(np.trapezoid(current, grid) / (stop - start))


def sense_enable_rise(time, sense_enable, start, stop, vdd):
    """First 50 % rise of sense enable within a window."""
    fire = first_crossing(time, sense_enable, vdd / 2, True, start, stop)
    if fire is None:
        raise MeasureError(f"sense enable does not fire between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return fire


def split_at(time, sense_enable, positive, negative, start, stop, vdd):
    """Absolute data-line split at the first 50 % rise of sense enable within a window."""
    fire = sense_enable_rise(time, sense_enable, start, stop, vdd)
    return abs(value_at(time, positive, fire) - value_at(time, negative, fire))


def kickback_share(time, sense_enable, positive, negative, start, stop, vdd, window=0.3e-9):
    """Largest loss of the data-line split within window after sense enable, over the split at it.

    The cell only widens the split, so a loss comes from the sense amplifier kicking the lines.
    """
    fire = sense_enable_rise(time, sense_enable, start, stop, vdd)
    split = value_at(time, positive, fire) - value_at(time, negative, fire)
    if split == 0:
        raise MeasureError(f"no split at sense enable {fire * 1e9:.3f} ns")
    inside = (time >= fire) & (time <= fire + window)
    signed = np.sign(split) * (positive[inside] - negative[inside])
    return max(0.0, abs(split) - float(signed.min())) / abs(split)


def load_storage(path):
    """Storage-node voltages, one 'name volts' line each after a comment line."""
    values = {}
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for fields in lines:
        if len(fields) != 2:
            raise MeasureError(f"{path}: cannot read the line {' '.join(fields)!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: {fields[1]!r} is not a number") from None
    if not values:
        raise MeasureError(f"{path} lists no storage node")
    return values


def midrail_nodes(values, vdd):
    return sorted(name for name, volts in values.items() if 0.1 * vdd < volts < 0.9 * vdd)


def print_figures(figures, digits=4):
    """Print each figure as 'name = value'; a figure that is not finite raises instead."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.{digits}g}")
