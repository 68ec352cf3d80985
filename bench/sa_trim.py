import os
import sys
from pathlib import Path

import macro_measure as measure
import sense_loop as loop
import trip

# SEARCH
# Differential cell currents in uA, about 9 mV each at tt. The searches at the found code sit
# within a few steps of zero; the one at the reset code spans the untrimmed offset.
WINDOWS_UA = (3.0, 3.0, 12.0)  # found code at VDD, found code at the read level, reset code
READ_COMMON_UA = 6.5  # both lines about 60 mV lower at SAE, as in a read
STEPS = 8
RESOLVE_MV = 8.0


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise SystemExit(f"sa_trim: {missing} is not set")
    except ValueError:
        raise SystemExit("sa_trim: SIGNOFF_VDD is not a number")


def calibrate(setting, root):
    stimuli = loop.calibration_stimuli(setting["vdd"], root)
    table = loop.run("sense_calibration.sp", stimuli, setting["folder"], "calibration", setting["header"],
                     setting["netlist"], "calibration.txt")
    return loop.found_codes(table, setting["vdd"])


def slopes(measured):
    """Differential per unit of search value of each comparator, by a least-squares line through its points."""
    result = []
    for comparator, points in enumerate(measured):
        if len(points) < 2:
            raise measure.MeasureError(f"comparator {comparator} has fewer than two points")
        values = list(points)
        mean_x = sum(values) / len(values)
        mean_y = sum(points.values()) / len(values)
        spread = sum((x - mean_x) ** 2 for x in values)
        if spread == 0:
            raise measure.MeasureError(f"comparator {comparator} was tried at one value only")
        slope = sum((x - mean_x) * (points[x] - mean_y) for x in values) / spread
        if not slope > 0:
            raise measure.MeasureError(f"comparator {comparator}: the differential does not rise with the current")
        result.append(slope)
    return result


def trip_points(setting, codes):
    """Trip points at the found codes at both common modes, and at the reset code, in volts."""
    count = len(WINDOWS_UA) * loop.AMPLIFIERS
    measured = [{} for _ in range(count)]
    runs = []

    def decide(fractions):
        currents = [[window * fractions[loop.AMPLIFIERS * search + amplifier] for amplifier in range(loop.AMPLIFIERS)]
                    for search, window in enumerate(WINDOWS_UA)]
        pulses = [loop.Pulse(currents[0]), loop.Pulse(currents[1], READ_COMMON_UA), loop.Pulse(currents[2])]
        segments = [(codes, pulses[:2]), ([loop.RESET_CODE] * loop.AMPLIFIERS, pulses[2:])]
        stimuli = loop.trip_stimuli(setting["vdd"], segments)
        name = f"trip{len(runs)}"
        runs.append(name)
        table = loop.run("sense_trip.sp", stimuli, setting["folder"], name, setting["header"], setting["netlist"],
                         "trip.txt")
        result = []
        for search, pulse in enumerate(pulses):
            found = loop.differentials(table, pulse.window, setting["vdd"])
            for amplifier, differential in enumerate(found):
                measured[loop.AMPLIFIERS * search + amplifier][fractions[loop.AMPLIFIERS * search + amplifier]] = differential
            result += loop.decisions(table, pulse.window, setting["vdd"])
        return result

    # a higher differential current lowers INN and moves the decision toward OUT = 1
    lows, highs = trip.bracket(decide, count, -1.0, 1.0, STEPS, rising=True)
    found = [(points[low] + points[high]) / 2 for points, low, high in zip(measured, lows, highs)]
    per_ua = [slope / WINDOWS_UA[comparator // loop.AMPLIFIERS] for comparator, slope in enumerate(slopes(measured))]
    return [found[loop.AMPLIFIERS * search:loop.AMPLIFIERS * (search + 1)] for search in range(len(WINDOWS_UA))], \
        per_ua[:loop.AMPLIFIERS], [(low + high) / 2 * WINDOWS_UA[0] for low, high in zip(lows, highs)][:loop.AMPLIFIERS]


def resolve(setting, codes, per_ua, centres_ua):
    """Worst resolve time of +8 mV and -8 mV at the found codes, with the differentials reached."""
    step = [RESOLVE_MV * 1e-3 / slope for slope in per_ua]
    pulses = [loop.Pulse([centre + delta for centre, delta in zip(centres_ua, step)]),
              loop.Pulse([centre - delta for centre, delta in zip(centres_ua, step)])]
    stimuli = loop.trip_stimuli(setting["vdd"], [(codes, pulses)])
    table = loop.run("sense_trip.sp", stimuli, setting["folder"], "resolve", setting["header"], setting["netlist"],
                     "trip.txt")
    rising = loop.resolve_times(table, pulses[0].window, [1] * loop.AMPLIFIERS, setting["vdd"])
    falling = loop.resolve_times(table, pulses[1].window, [-1] * loop.AMPLIFIERS, setting["vdd"])
    reached = loop.differentials(table, pulses[0].window, setting["vdd"]) + \
        loop.differentials(table, pulses[1].window, setting["vdd"])
    return max(rising + falling), reached


def main():
    setting = environment()
    root = Path.cwd()
    try:
        codes = calibrate(setting, root)
        (at_vdd, at_read, untrimmed), per_ua, centres = trip_points(setting, codes)
        resolve_s, reached = resolve(setting, codes, per_ua, centres)
    except (loop.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"sa_trim: {error}", file=sys.stderr)
        return 1

    residual = max(abs(value) for value in at_vdd + at_read)
    with open(setting["folder"] / "sa_trim_detail.txt", "w") as handle:
        handle.write("amplifier code untrimmed_mv residual_vdd_mv residual_read_mv mv_per_ua resolve_plus_mv resolve_minus_mv\n")
        for amplifier in range(loop.AMPLIFIERS):
            handle.write(f"{amplifier} {codes[amplifier]} {1e3 * untrimmed[amplifier]:.3f} {1e3 * at_vdd[amplifier]:.3f} "
                         f"{1e3 * at_read[amplifier]:.3f} {1e3 * per_ua[amplifier]:.3f} "
                         f"{1e3 * reached[amplifier]:.2f} {1e3 * reached[loop.AMPLIFIERS + amplifier]:.2f}\n")
    print(f"untrimmed_offset_mv = {1e3 * untrimmed[0]:.3f}")
    print(f"residual_offset_mv = {1e3 * residual:.3f}")
    print(f"resolve_ps = {resolve_s * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
