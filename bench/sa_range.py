import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import macro_measure as measure  # noqa: E402
import sense_loop as loop  # noqa: E402
import trip  # noqa: E402

CODES = (0, 15, 16, 31)  # one amplifier at each
WINDOW_UA = 8.0  # differential cell current, wider than the trim range at every corner
TOLERANCE_UA = 0.05  # bracket of a trip point, about 0.45 mV at tt
LINEAR_LIMIT = 0.15  # V of latch imbalance up to which it scales with the input
RUNS = 12
GAIN_STEP_UA = 0.6  # about 6 mV at tt, either side of the trip point
TAIL_DELAY = 100e-12
MARGIN_AMPLIFIERS = (0, 1, 3)  # codes 0, 15 and 31


# MEASUREMENT
def trim_range(trip_low_code, trip_high_code):
    return min(trip_low_code, -trip_high_code)


def bracket_trips(measured, brackets, estimates):
    """Trip point of each comparator as a differential, from its bracket's ends and its estimate.

    measured[k] maps a search value of comparator k to the differential that it gave; the
    estimate, a search value inside the bracket, is carried over to the differentials linearly.
    """
    result = []
    for comparator, ((low, high), estimate) in enumerate(zip(brackets, estimates)):
        if not low <= estimate <= high or low == high:
            raise measure.MeasureError(f"comparator {comparator}: estimate {estimate} outside {low} to {high}")
        try:
            at_low, at_high = measured[comparator][low], measured[comparator][high]
        except KeyError:
            raise measure.MeasureError(f"comparator {comparator} has no differential at {low} or {high}") from None
        result.append(at_low + (estimate - low) / (high - low) * (at_high - at_low))
    return result


def latch_start(table, amplifier, start, stop, vdd):
    """sharp2 falling through half the supply, where the cross pair's common source is pulled down."""
    time = measure.column(table, "time")
    at = measure.first_crossing(time, measure.column(table, f"v(xsa{amplifier}.sharp2)"), vdd / 2, False, start, stop)
    if at is None:
        raise measure.MeasureError(f"the latch of amplifier {amplifier} never started between {start:.4g} and {stop:.4g} s")
    return at


def drain_differential(table, amplifier, at):
    time = measure.column(table, "time")
    return (measure.value_at(time, measure.column(table, f"v(xsa{amplifier}.drain_p)"), at)
            - measure.value_at(time, measure.column(table, f"v(xsa{amplifier}.drain_n)"), at))


def preamp_gain(output_plus, output_minus, input_plus, input_minus):
    """Differential gain between two pulses either side of the trip point."""
    if input_plus == input_minus:
        raise measure.MeasureError("both gain pulses have the same input")
    return (output_plus - output_minus) / (input_plus - input_minus)


def saturation_margins(table, amplifier, at):
    """Drain minus (gate minus Vth) of the main and auxiliary devices, as (main, auxiliary) lists."""
    time = measure.column(table, "time")

    def value(name):
        return measure.value_at(time, measure.column(table, name), at)

    margins = {"main": [], "aux": []}
    for pair, gates in (("main", ("inp", "inn")), ("aux", ("trimp", "trimn"))):
        for side, gate in zip(("p", "n"), gates):
            vth = value(f"@n.xprobe_{pair}_{side}{amplifier}.nsg13_lv_nmos[vth]")
            if not 0.05 < vth < 1.0:
                raise measure.MeasureError(f"Vth of {pair}_{side} in amplifier {amplifier} reads {vth:.3f} V")
            margins[pair].append(value(f"v(xsa{amplifier}.drain_{side})") - (value(f"v({gate}{amplifier})") - vth))
    return margins["main"], margins["aux"]


def tail_percent(table, start):
    """Tail-source current on VBN TAIL_DELAY after SAE, over that on VBN held at its value before SAE."""
    time = measure.column(table, "time")
    at = start + TAIL_DELAY
    shared = measure.value_at(time, measure.column(table, "@n.xprobe_tail.nsg13_lv_nmos[ids]"), at)
    settled = measure.value_at(time, measure.column(table, "@n.xprobe_tail_ref.nsg13_lv_nmos[ids]"), at)
    if not settled > 0:
        raise measure.MeasureError(f"the reference tail carries {settled:.3g} A")
    return 100 * shared / settled


def vbn_before(table, start):
    time = measure.column(table, "time")
    return measure.value_at(time, measure.column(table, "v(vbn)"), start - 50e-12)


# RUNS
class Bench:
    def __init__(self, env, codes=CODES):
        self.env = env
        self.codes = list(codes)
        self.runs = 0
        self.measured = [{} for _ in codes]
        self.vbn = 0.0

    def simulate(self, pulses):
        segments = [(self.codes, pulses)]
        stimuli = loop.trip_stimuli(self.env.vdd, segments)
        stimuli += f".param vbn_settled={self.vbn:.6f}\n"
        self.runs += 1
        return loop.run("sa_range.sp", stimuli, self.env.folder, f"range{self.runs:02d}", self.env.header,
                        self.env.netlist, "range.txt")

    def decide(self, currents):
        """Decision and latch imbalance trace of every amplifier for one pulse of differential currents."""
        pulse = loop.Pulse(currents)
        table = self.simulate([pulse])
        traces = loop.latch_traces(table, pulse.window, self.env.vdd)
        found = loop.decided(traces)
        for amplifier, (current, differential) in enumerate(zip(currents, loop.differentials(table, pulse.window, self.env.vdd))):
            self.measured[amplifier][current] = differential
        start, _ = loop.sense_window(table, pulse.window, self.env.vdd)
        self.vbn = vbn_before(table, start)
        return list(zip(found, traces))


def trip_points(bench):
    """Trip point of each amplifier at its code, and the cell current there in uA."""
    # a higher differential current lowers INN and moves the decision toward OUT = 1
    brackets, estimates = trip.interpolated(bench.decide, len(bench.codes), -WINDOW_UA, WINDOW_UA, TOLERANCE_UA,
                                            LINEAR_LIMIT, RUNS)
    return bracket_trips(bench.measured, brackets, estimates), estimates


def main():
    env = loop.Environment()
    bench = Bench(env)
    trips, centres = trip_points(bench)
    at_trip = loop.Pulse(centres)
    plus = loop.Pulse([centre + GAIN_STEP_UA for centre in centres])
    minus = loop.Pulse([centre - GAIN_STEP_UA for centre in centres])
    table = bench.simulate([at_trip, plus, minus])

    # a higher INP discharges drain_p faster, so the stage inverts and its gain is printed positive
    gains = []
    for amplifier in range(len(CODES)):
        outputs, inputs = [], []
        for pulse in (plus, minus):
            start, stop = loop.sense_window(table, pulse.window, env.vdd)
            latch = latch_start(table, amplifier, start, stop, env.vdd)
            outputs.append(drain_differential(table, amplifier, latch))
            inputs.append(loop.differentials(table, pulse.window, env.vdd)[amplifier])
        gains.append(-preamp_gain(outputs[0], outputs[1], inputs[0], inputs[1]))

    start, stop = loop.sense_window(table, at_trip.window, env.vdd)
    main_margins, aux_margins = [], []
    for amplifier in MARGIN_AMPLIFIERS:
        latch = latch_start(table, amplifier, start, stop, env.vdd)
        main, aux = saturation_margins(table, amplifier, latch)
        main_margins += main
        aux_margins += aux

    trip_at = dict(zip(CODES, trips))
    figures = {
        "trim_range_mv": 1e3 * trim_range(trip_at[0], trip_at[31]),
        "trim_step_mv": 1e3 * (trip_at[15] - trip_at[16]),
        "preamp_gain": min(gains),
        "main_margin_mv": 1e3 * min(main_margins),
        "aux_margin_mv": 1e3 * min(aux_margins),
        "tail_current_pct": tail_percent(table, start),
        "offset_code16_mv": 1e3 * trip_at[16],
    }
    with open(env.folder / "sa_range_detail.txt", "w") as handle:
        handle.write("code trip_mv gain\n")
        for code, value, gain in zip(CODES, trips, gains):
            handle.write(f"{code} {1e3 * value:.3f} {gain:.3f}\n")
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"sa_range: {error}", file=sys.stderr)
        sys.exit(1)
