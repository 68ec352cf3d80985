import math
import os
import resource
import sys
from pathlib import Path

import macro_measure as measure
import sense_loop as loop
import trip

# SEARCHES
# Every run tries the differentials of each search for all four amplifiers at once; the trip point
# is interpolated on the latch imbalance between the nearest pulses that decide apart. At the found
# codes a trip point beyond +-16 mV prints the window edge, which fails the 4 mV row anyway.
# A search is done in two runs when its second run brackets the trip point more tightly than its
# tolerance. Interpolated from +-4 mV, the trip points of the found codes came out up to 0.75 mV off
# (tt, two samples), so their second run tries three pulses 0.8 mV apart. The untrimmed one starts
# at +-16 and +-48 mV, from which the interpolation came out up to 1 mV off, and its second run
# tries two pulses 3.2 mV apart.
READ_COMMON_UA = 6.5  # both lines about 60 mV lower at SAE at tt, as in a read
SEARCHES = {
    # name: (common current in uA, first differentials, window edge, pitch, tolerance, in mV;
    #        clipped, differentials a run after the first)
    "vdd": (0.0, (4.0,), 16.0, 0.8, 1.0, True, 3),
    "read": (READ_COMMON_UA, (4.0,), 16.0, 0.8, 1.0, True, 3),
    "reset": (0.0, (16.0, 48.0), 200.0, 3.2, 4.0, False, 2),
}
FOUND = ("vdd", "read")
LINEAR_LIMIT = 0.15  # V of latch imbalance up to which it scales with the input
PRIOR_MV_PER_UA = 9.0  # tt; each amplifier's own slope is fitted once it has two points
MAX_RUNS = 5
MAX_PAUSE_RUNS = 3
RESOLVE_MV = 8.0
RESOLVE_SLACK_MV = 1.0  # a resolve pulse further off its target is repeated in the next run
PAUSES = (1, 4)  # idle cycles of loop.PERIOD ahead of a paused resolve pair
# The pause run costs a fifth of a sample's CPU, so it is made only at the corners of the
# resolve_after_idle row.
PAUSE_CORNERS = ("ss_cold",)


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ["SIGNOFF_CORNER"],
        }
    except KeyError as missing:
        raise SystemExit(f"sa_trim: {missing} is not set")
    except ValueError:
        raise SystemExit("sa_trim: SIGNOFF_VDD is not a number")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# CURRENT TO DIFFERENTIAL
def current_for(points, target):
    """Differential cell current in uA that should give target volts, from (uA, volts) points so far."""
    currents = sorted({current for current, _ in points})
    if len(currents) < 2:
        if not points:
            return target * 1e3 / PRIOR_MV_PER_UA
        current, reached = points[-1]
        return current + (target - reached) * 1e3 / PRIOR_MV_PER_UA
    mean_x = sum(current for current, _ in points) / len(points)
    mean_y = sum(value for _, value in points) / len(points)
    spread = sum((current - mean_x) ** 2 for current, _ in points)
    slope = sum((current - mean_x) * (value - mean_y) for current, value in points) / spread
    if not slope > 0:
        raise measure.MeasureError("the differential at SAE does not rise with the cell current")
    return mean_x + (target - mean_y) / slope


# CALIBRATION
def calibrate(setting, root):
    stimuli = loop.calibration_stimuli(setting["vdd"], root)
    table = loop.run("sense_calibration.sp", stimuli, setting["folder"], "calibration", setting["header"],
                     setting["netlist"], "calibration.txt")
    return loop.found_codes(table, setting["vdd"])


# TRIP RUNS
class Bench:
    def __init__(self, setting, codes):
        self.setting = setting
        self.codes = codes
        self.searches = {}
        for name, (_, first, window, pitch, tolerance, clipped, count) in SEARCHES.items():
            self.searches[name] = [trip.Search(tuple(value * 1e-3 for value in first), window * 1e-3, pitch * 1e-3,
                                               tolerance * 1e-3, LINEAR_LIMIT, clipped, count)
                                   for _ in range(loop.AMPLIFIERS)]
        self.points = {name: [[] for _ in range(loop.AMPLIFIERS)] for name in SEARCHES}
        self.resolve = None
        self.resolve_times = None
        self.reached = None
        self.paused = {cycles: None for cycles in PAUSES}
        self.paused_reached = {cycles: None for cycles in PAUSES}
        self.paused_points = {cycles: [[] for _ in range(loop.AMPLIFIERS)] for cycles in PAUSES}
        self.seconds = []

    def pending(self, name):
        return [not search.done() for search in self.searches[name]]

    def finished(self):
        return self.resolve is not None and not any(any(self.pending(name)) for name in SEARCHES)

    def paused_done(self):
        return all(times is not None for times in self.paused.values())

    def search_pulses(self, name):
        common = SEARCHES[name][0]
        targets = [None if search.done() else search.targets() for search in self.searches[name]]
        count = max(len(values) for values in targets if values is not None)
        for amplifier, search in enumerate(self.searches[name]):
            if targets[amplifier] is None:
                # kept clear of the trip point so that it cannot hang, and not recorded
                centre = search.estimate()
                targets[amplifier] = [centre + (search.first if index % 2 else -search.first) for index in range(count)]
        return [loop.Pulse([current_for(self.points[name][amplifier], targets[amplifier][index])
                            for amplifier in range(loop.AMPLIFIERS)], common) for index in range(count)]

    def resolve_pulses(self, cycles=0):
        points = self.points["vdd"]
        if cycles:
            points = [shared + own for shared, own in zip(points, self.paused_points[cycles])]
        return [loop.Pulse([current_for(points[amplifier], sign * RESOLVE_MV * 1e-3) for amplifier in range(loop.AMPLIFIERS)],
                           idle=cycles * loop.PERIOD) for sign in (1, -1)]

    def record(self, name, pulse, table, active):
        vdd = self.setting["vdd"]
        reached = loop.differentials(table, pulse.window, vdd)
        traces = loop.latch_traces(table, pulse.window, vdd)
        for amplifier in range(loop.AMPLIFIERS):
            self.points[name][amplifier].append((pulse.differentials_ua[amplifier], reached[amplifier]))
            if not active[amplifier]:
                continue
            final = traces[amplifier][-1]
            if abs(final) < loop.DECIDED:
                raise measure.MeasureError(f"amplifier {amplifier} undecided, latch imbalance {final:.3g} V")
            self.searches[name][amplifier].add(trip.Point(reached[amplifier], traces[amplifier], int(final > 0)))

    def run(self, index):
        found, reset, jobs = [], [], []
        for name in SEARCHES:
            active = self.pending(name)
            if not any(active):
                continue
            pulses = self.search_pulses(name)
            (reset if name == "reset" else found).extend(pulses)
            jobs += [(name, pulse, active) for pulse in pulses]
        # the resolve pulses need a fitted slope, so they wait for the second run
        resolving = self.resolve is None and index > 0
        if resolving:
            resolve = self.resolve_pulses()
            found.extend(resolve)
        segments = []
        if found:
            segments.append((self.codes, found))
        if reset:
            segments.append(([loop.RESET_CODE] * loop.AMPLIFIERS, reset))
        stimuli = loop.trip_stimuli(self.setting["vdd"], segments)

        before = child_seconds()
        table = loop.run("sense_trip.sp", stimuli, self.setting["folder"], f"trip{index}", self.setting["header"],
                         self.setting["netlist"], "trip.txt")
        self.seconds.append((f"trip{index}", child_seconds() - before, len(found) + len(reset), len(segments) > 1, 0))

        for name, pulse, active in jobs:
            self.record(name, pulse, table, active)
        if resolving:
            self.measure_resolve(table, resolve)

    def pause_run(self, index):
        """Paused resolve pairs at the found codes, in a run of their own after the trip runs.

        An unmeasured back-to-back pair goes first, so that every paused pulse follows a decision of
        the other sign.
        """
        paused = {cycles: self.resolve_pulses(cycles) for cycles in PAUSES if self.paused[cycles] is None}
        pulses = self.resolve_pulses() + [pulse for pair in paused.values() for pulse in pair]
        stimuli = loop.trip_stimuli(self.setting["vdd"], [(self.codes, pulses)])

        before = child_seconds()
        table = loop.run("sense_trip.sp", stimuli, self.setting["folder"], f"pause{index}", self.setting["header"],
                         self.setting["netlist"], "trip.txt")
        self.seconds.append((f"pause{index}", child_seconds() - before, len(pulses), False,
                             sum(len(pair) for pair in paused.values())))

        for cycles, pair in paused.items():
            self.measure_paused(table, cycles, pair)

    def timed_pair(self, table, pulses, points):
        """Resolve times of a +8 mV and a -8 mV pulse and the differentials they reached.

        The reached points are added to points either way, and the times are None where a pulse
        missed its target by more than the slack.
        """
        vdd = self.setting["vdd"]
        reached = [loop.differentials(table, pulse.window, vdd) for pulse in pulses]
        for amplifier in range(loop.AMPLIFIERS):
            points[amplifier] += [(pulse.differentials_ua[amplifier], values[amplifier])
                                  for pulse, values in zip(pulses, reached)]
        if not on_target(reached):
            return None, reached
        return [loop.resolve_times(table, pulse.window, [sign] * loop.AMPLIFIERS, vdd)
                for pulse, sign in zip(pulses, (1, -1))], reached

    def measure_resolve(self, table, pulses):
        times, reached = self.timed_pair(table, pulses, self.points["vdd"])
        if times is None:
            return
        self.resolve = max(times[0] + times[1])
        self.resolve_times = times
        self.reached = reached

    def measure_paused(self, table, cycles, pulses):
        times, reached = self.timed_pair(table, pulses, self.paused_points[cycles])
        if times is None:
            return
        self.paused[cycles] = times
        self.paused_reached[cycles] = reached

    def trip_points(self):
        return {name: [search.value() for search in group] for name, group in self.searches.items()}


def on_target(reached):
    """True when every differential of a resolve pair lies within the slack of +-RESOLVE_MV."""
    off = [abs(abs(value) - RESOLVE_MV * 1e-3) for values in reached for value in values]
    return max(off) <= RESOLVE_SLACK_MV * 1e-3


def residual(trips):
    return max(abs(value) for name in FOUND for value in trips[name])


def worst_paused(paused):
    """Longest resolve time after a pause, as (seconds, idle cycles, sign, amplifier).

    paused maps idle cycles to the times of the +8 mV and the -8 mV pulse, one per amplifier.
    """
    found = []
    for cycles in PAUSES:
        pair = paused.get(cycles)
        if pair is None or len(pair) != 2:
            raise measure.MeasureError(f"no resolve pair after {cycles} idle cycles")
        for sign, times in zip((1, -1), pair):
            if len(times) != loop.AMPLIFIERS or not all(math.isfinite(time) and time > 0 for time in times):
                raise measure.MeasureError(f"resolve times after {cycles} idle cycles, sign {sign:+d}, are incomplete: {times}")
            found += [(time, cycles, sign, amplifier) for amplifier, time in enumerate(times)]
    return max(found)


def write_detail(folder, codes, trips, bench, seconds, paused=True):
    columns = ["amplifier", "code", "untrimmed_mv", "residual_vdd_mv", "residual_read_mv", "resolve_plus_mv",
               "resolve_minus_mv", "resolve_plus_ps", "resolve_minus_ps"]
    pauses = PAUSES if paused else ()
    for cycles in pauses:
        columns += [f"idle{cycles}_plus_ps", f"idle{cycles}_minus_ps", f"idle{cycles}_plus_mv", f"idle{cycles}_minus_mv"]
    with open(folder / "sa_trim_detail.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for amplifier in range(loop.AMPLIFIERS):
            fields = [f"{amplifier} {codes[amplifier]} {1e3 * trips['reset'][amplifier]:.3f}",
                      f"{1e3 * trips['vdd'][amplifier]:.3f} {1e3 * trips['read'][amplifier]:.3f}",
                      f"{1e3 * bench.reached[0][amplifier]:.2f} {1e3 * bench.reached[1][amplifier]:.2f}",
                      " ".join(f"{1e12 * times[amplifier]:.1f}" for times in bench.resolve_times)]
            for cycles in pauses:
                fields.append(" ".join(f"{1e12 * times[amplifier]:.1f}" for times in bench.paused[cycles]))
                fields.append(" ".join(f"{1e3 * values[amplifier]:.2f}" for values in bench.paused_reached[cycles]))
            handle.write(" ".join(fields) + "\n")
    with open(folder / "sa_trim_cpu.txt", "w") as handle:
        handle.write("run cpu_s pulses code_change paused\n")
        for name, spent, count, change, paused_count in seconds:
            handle.write(f"{name} {spent:.1f} {count} {int(change)} {paused_count}\n")


def main():
    setting = environment()
    root = Path.cwd()
    try:
        before = child_seconds()
        codes = calibrate(setting, root)
        calibration = ("calibration", child_seconds() - before, 0, False, 0)
        bench = Bench(setting, codes)
        for index in range(MAX_RUNS):
            if bench.finished():
                break
            bench.run(index)
        if not bench.finished():
            raise measure.MeasureError(f"the searches were not done after {MAX_RUNS} runs")
        paused = setting["corner"] in PAUSE_CORNERS
        for index in range(MAX_PAUSE_RUNS if paused else 0):
            if bench.paused_done():
                break
            bench.pause_run(index)
        if paused and not bench.paused_done():
            raise measure.MeasureError(f"the paused resolve pairs were not on target after {MAX_PAUSE_RUNS} runs")
        trips = bench.trip_points()
        worst = worst_paused(bench.paused)[0] if paused else None
        write_detail(setting["folder"], codes, trips, bench, [calibration] + bench.seconds, paused)
    except (loop.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"sa_trim: {error}", file=sys.stderr)
        return 1

    print(f"untrimmed_offset_mv = {1e3 * trips['reset'][0]:.3f}")
    print(f"residual_offset_mv = {1e3 * residual(trips):.3f}")
    print(f"resolve_ps = {bench.resolve * 1e12:.1f}")
    if paused:
        print(f"resolve_idle_ps = {worst * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
