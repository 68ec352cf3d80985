import os
import sys
from pathlib import Path

import macro_measure as measure
import sense_loop as loop
import trip

# SEARCH
# found code at VDD, found code 60 mV lower, reset code at VDD; an amplifier whose offset lies
# outside the trim range still has its residual found
WINDOWS_MV = (128.0, 128.0, 160.0)
STEPS = 9  # 0.5 mV at the found code, 0.63 mV at the reset code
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
    deck = loop.calibration_deck(setting["header"], setting["netlist"], root, setting["vdd"])
    loop.run(deck, setting["folder"], "calibration")
    return loop.found_codes(loop.load(setting["folder"], "calibration.txt"), setting["vdd"])


def search_pulses(fractions):
    """The three searches of one run; the reset code comes last, after the ladders settle."""
    differentials = [[window * fractions[loop.AMPLIFIERS * search + amplifier] for amplifier in range(loop.AMPLIFIERS)]
                     for search, window in enumerate(WINDOWS_MV)]
    return [
        loop.Pulse(0.0, 0.8e-9, 1.8e-9, 0.0, differentials[0]),
        loop.Pulse(2.0e-9, 3.0e-9, 4.0e-9, loop.READ_DROP, differentials[1]),
        loop.Pulse(4.2e-9, 4.2e-9 + loop.SETTLE, 5.2e-9 + loop.SETTLE, 0.0, differentials[2]),
    ]


def operating_point(setting, codes):
    """A nodeset file from the operating point at the found codes, shared by every later run."""
    pulses = search_pulses([0.0] * len(WINDOWS_MV) * loop.AMPLIFIERS)
    deck = loop.trip_deck(setting["header"], setting["netlist"], setting["vdd"], [(0.0, codes)], pulses, 1e-9)
    loop.run(loop.operating_point_deck(deck), setting["folder"], "operating_point")
    path = setting["folder"] / "nodeset.spice"
    path.write_text("\n".join(loop.nodeset_lines(setting["folder"] / "op.txt")) + "\n")
    return path


def trip_points(setting, codes):
    """Trip points at the found codes at both common modes, and at the reset code."""
    count = len(WINDOWS_MV) * loop.AMPLIFIERS
    schedule = [(0.0, codes), (4.2e-9, [loop.RESET_CODE] * loop.AMPLIFIERS)]
    runs = []
    nodeset = operating_point(setting, codes)

    def decide(fractions):
        pulses = search_pulses(fractions)
        name = f"trip{len(runs)}"
        runs.append(name)
        deck = loop.trip_deck(setting["header"], setting["netlist"], setting["vdd"], schedule, pulses,
                              pulses[-1].fall + 1.0e-9, table=name + ".txt", nodeset=nodeset)
        loop.run(deck, setting["folder"], name)
        table = loop.load(setting["folder"], name + ".txt")
        result = []
        for pulse in pulses:
            result += loop.decisions(table, pulse.window, setting["vdd"])
        return result

    # a higher INP - INN always moves the decision toward OUT = 1
    found = trip.bisect(decide, count, -1.0, 1.0, STEPS, rising=True)
    return [[window * value for value in found[loop.AMPLIFIERS * search:loop.AMPLIFIERS * (search + 1)]]
            for search, window in enumerate(WINDOWS_MV)]


def resolve(setting, codes, nodeset):
    """Worst resolve time of +8 mV and -8 mV at the found codes."""
    pulses = [
        loop.Pulse(0.0, 0.8e-9, 1.8e-9, 0.0, [RESOLVE_MV] * loop.AMPLIFIERS),
        loop.Pulse(2.0e-9, 3.0e-9, 4.0e-9, 0.0, [-RESOLVE_MV] * loop.AMPLIFIERS),
    ]
    deck = loop.trip_deck(setting["header"], setting["netlist"], setting["vdd"], [(0.0, codes)], pulses,
                          5.0e-9, table="resolve.txt", nodeset=nodeset)
    loop.run(deck, setting["folder"], "resolve")
    table = loop.load(setting["folder"], "resolve.txt")
    rising = loop.resolve_times(table, pulses[0].window, [1] * loop.AMPLIFIERS, setting["vdd"])
    falling = loop.resolve_times(table, pulses[1].window, [-1] * loop.AMPLIFIERS, setting["vdd"])
    return max(rising + falling)


def main():
    setting = environment()
    root = Path.cwd()
    try:
        codes = calibrate(setting, root)
        at_vdd, at_read, untrimmed = trip_points(setting, codes)
        resolve_s = resolve(setting, codes, setting["folder"] / "nodeset.spice")
    except (loop.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"sa_trim: {error}", file=sys.stderr)
        return 1

    residual = max(abs(value) for value in at_vdd + at_read)
    with open(setting["folder"] / "sa_trim_detail.txt", "w") as handle:
        handle.write("amplifier code untrimmed_mv residual_vdd_mv residual_read_mv\n")
        for amplifier in range(loop.AMPLIFIERS):
            handle.write(f"{amplifier} {codes[amplifier]} {untrimmed[amplifier]:.3f} "
                         f"{at_vdd[amplifier]:.3f} {at_read[amplifier]:.3f}\n")
    print(f"untrimmed_offset_mv = {untrimmed[0]:.3f}")
    print(f"residual_offset_mv = {residual:.3f}")
    print(f"resolve_ps = {resolve_s * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
