import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

import macro_measure as measure

AMPLIFIERS = 4
BITS = 5
RESET_CODE = 16
PERIOD = 5e-9
FIRST_EDGE = 1e-9
RELEASE = 1.25e-9  # RST_N rises 250 ps after the first edge
WAKE_EDGES = 6  # synchroniser and wake cycles, code 16 throughout
WAKE_PERIOD = 2.5e-9
TRIAL_EDGES = 10  # two a bit; READY rises at the last
EDGE = 30e-12
BENCH = Path(__file__).resolve().parent
INCLUDES = ("sense_path.spice", "cell_current.spice")
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# TRIP PULSES
# Precharge is on for PRECHARGE, then PCH_B and SAE_GO rise together, so the lines float for the
# delay of sae_delay before SAE. SAE falls up to 750 ps after SAE_GO (ss_cold), and its reset kick
# lifts the lines up to 130 mV above VDD with a time constant of about 200 ps at tt, so precharge
# lasts 1.6 ns beyond the latest SAE fall to bring every pulse back to the DC start of the first.
# After the worst code change at ss_cold, TRIMP - TRIMN comes within half a unit step in 3.5 ns.
PRECHARGE = 2.4e-9
SENSE = 0.9e-9
SETTLE = 4.5e-9
CODE_HOLD = 1.0e-9  # after SAE_GO falls, so the last decision before a code change has ended
TRACE_STEP = 5e-12
DECIDED = 1e-6  # V of latch imbalance below which a sign means nothing


class SimulationError(Exception):
    pass


class Environment:
    """The corner and folders that signoff gives a command bench."""

    def __init__(self, variables=os.environ):
        try:
            self.header = variables["SIGNOFF_HEADER"]
            self.netlist = variables["SIGNOFF_NETLIST"]
            self.folder = Path(variables["SIGNOFF_DIR"])
            self.corner = variables["SIGNOFF_CORNER"]
            self.vdd = float(variables["SIGNOFF_VDD"])
            self.vref = float(variables["SIGNOFF_VREF"])
            self.temp = float(variables["SIGNOFF_TEMP"])
        except KeyError as error:
            raise measure.MeasureError(f"{error.args[0]} is not set") from None
        except ValueError as error:
            raise measure.MeasureError(f"a corner setting is not a number: {error}") from None


def pwl(points):
    return " ".join(f"{time:.5e} {value:.6g}" for time, value in points)


def steps(changes, edge=EDGE):
    """PWL points holding each level from its time on, with a ramp of one edge."""
    points = [(0.0, changes[0][1])]
    for time, value in changes[1:]:
        points += [(time, points[-1][1]), (time + edge, value)]
    return points


def setup_text(header, netlist):
    return "\n".join([f".include {header}", f".include {netlist}", f".include {STDCELLS}"]) + "\n"


def cell_sources(currents):
    """Bench current sources; currents maps a data line (inp0, inn3) to its (time, amperes) changes."""
    return [f"icell_{line} cell_{line} 0 pwl({pwl(steps(changes))})" for line, changes in currents.items()]


def line_currents(differential, common):
    """INP and INN currents for a differential current; a positive one lowers INN, as OUT = 1 needs."""
    return common + max(-differential, 0.0), common + max(differential, 0.0)


# CALIBRATION
def calibration_edges():
    """Rising CLK edges: one before reset release, the wake edges, then the trials at the macro's period.

    The run starts from an operating point with bias and ladders settled at code 16, so the wake
    edges, whose decisions the calibrator ignores, come at a shorter period. The last wake edge
    is a whole period before the first trial edge, so the first trial sees a normal cycle.
    """
    wake = [FIRST_EDGE + index * WAKE_PERIOD for index in range(WAKE_EDGES + 1)]
    return wake + [wake[-1] + index * PERIOD for index in range(1, TRIAL_EDGES + 1)]


def calibration_stop():
    return calibration_edges()[-1] + 0.6e-9


def calibration_stimuli(vdd, root, forced_ua=(0.0,) * AMPLIFIERS):
    clock = [(0.0, 0.0)]
    edges = calibration_edges()
    for edge, following in zip(edges, edges[1:] + [edges[-1] + PERIOD]):
        high = min(PERIOD, following - edge) / 2
        clock += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (edge + high - EDGE / 2, vdd),
                  (edge + high + EDGE / 2, 0.0)]
    currents = {}
    for amplifier, forced in enumerate(forced_ua):
        positive, negative = line_currents(forced * 1e-6, 0.0)
        currents[f"inp{amplifier}"] = [(0.0, positive)]
        currents[f"inn{amplifier}"] = [(0.0, negative)]
    lines = [
        f"vs_clk src_clk 0 pwl({pwl(clock)})",
        f"vs_rst_n src_rst_n 0 pwl({pwl(steps([(0.0, 0.0), (RELEASE, vdd)]))})",
        f".model calibrator d_cosim simulation=\"{root}/build/cosim/calibrator_cosim.so\" delay=20p",
        *cell_sources(currents),
        f".tran 20p {calibration_stop():.4e} 0 100p",
    ]
    return "\n".join(lines) + "\n"


def found_codes(table, vdd):
    """The code of each amplifier from the buffered code bits at the end of the run."""
    time = measure.column(table, "time")
    ready = measure.column(table, "v(ready)")
    if ready[-1] < 0.9 * vdd:
        raise measure.MeasureError("READY never rose")
    codes = []
    for amplifier in range(AMPLIFIERS):
        code = 0
        for bit in range(BITS):
            level = measure.value_at(time, measure.column(table, f"v(code{BITS * amplifier + bit})"), time[-1])
            if 0.1 * vdd < level < 0.9 * vdd:
                raise measure.MeasureError(f"code bit {BITS * amplifier + bit} sits at {level:.3f} V")
            code |= int(level > vdd / 2) << bit
        codes.append(code)
    return codes


# TRIP RUNS
class Pulse:
    """One sense pulse; differentials_ua[k] is amplifier k's differential current, common_ua is on every line.

    idle is time in seconds without sense enable ahead of the pulse's precharge, as in cycles
    without a read.
    """

    def __init__(self, differentials_ua, common_ua=0.0, idle=0.0):
        if idle < 0:
            raise ValueError(f"idle time {idle} is negative")
        self.differentials_ua = list(differentials_ua)
        self.common_ua = common_ua
        self.idle = idle
        self.window = None


def trip_stimuli(vdd, segments):
    """Sense pulses in segments of (codes of each amplifier, pulses); sets each pulse's window.

    The codes of a later segment change once the last pulse before it has ended, SAE fallen,
    and its first pulse waits for the ladders to settle. A pulse's idle time keeps the previous
    pulse's cell currents and precharge on, and its own currents start with its precharge, so
    its last PRECHARGE before SAE is the same as a back-to-back pulse's.
    """
    sense = [(0.0, 0.0)]
    codes = []
    currents = {f"{side}{amplifier}": [] for amplifier in range(AMPLIFIERS) for side in ("inp", "inn")}
    time = 0.0
    for index, (segment_codes, pulses) in enumerate(segments):
        if index:
            time += CODE_HOLD
        codes.append((time, segment_codes))
        if index:
            time += SETTLE - PRECHARGE
        for pulse in pulses:
            time += pulse.idle
            for amplifier, differential in enumerate(pulse.differentials_ua):
                positive, negative = line_currents(differential * 1e-6, pulse.common_ua * 1e-6)
                currents[f"inp{amplifier}"].append((time, positive))
                currents[f"inn{amplifier}"].append((time, negative))
            rise = time + PRECHARGE
            time = rise + SENSE
            pulse.window = (rise, time + CODE_HOLD)
            sense += [(rise, 0.0), (rise + EDGE, vdd), (time, vdd), (time + EDGE, 0.0)]
    lines = [f"vs_sae_go src_sae_go 0 pwl({pwl(sense)})", f"vs_pch src_pch 0 pwl({pwl(sense)})"]
    for amplifier in range(AMPLIFIERS):
        for bit in range(BITS):
            changes = [(start, vdd * ((code[amplifier] >> bit) & 1)) for start, code in codes]
            lines.append(f"vs_code{BITS * amplifier + bit} a_code{BITS * amplifier + bit} 0 pwl({pwl(steps(changes))})")
    lines += cell_sources(currents)
    lines.append(f".tran 5p {time + CODE_HOLD:.4e} 0 50p")
    return "\n".join(lines) + "\n"


def sense_window(table, pulse, vdd):
    """SAE 50 % rise and fall of a pulse; SAE lags the bench's sense-enable source by sae_delay."""
    if pulse is None:
        raise measure.MeasureError("a pulse was never placed in the stimuli")
    time = measure.column(table, "time")
    sense = measure.column(table, "v(sae)")
    rise, fall = pulse
    start = measure.first_crossing(time, sense, vdd / 2, True, rise, fall)
    if start is None:
        raise measure.MeasureError(f"no sense enable between {rise:.3g} and {fall:.3g} s")
    stop = measure.first_crossing(time, sense, vdd / 2, False, start, time[-1])
    if stop is None:
        raise measure.MeasureError(f"sense enable never fell after {start:.3g} s")
    return start, stop


def differentials(table, pulse, vdd):
    """INP - INN of each amplifier at SAE's 50 % rise, in volts."""
    time = measure.column(table, "time")
    start, _ = sense_window(table, pulse, vdd)
    return [measure.value_at(time, measure.column(table, f"v(inp{amplifier})"), start)
            - measure.value_at(time, measure.column(table, f"v(inn{amplifier})"), start)
            for amplifier in range(AMPLIFIERS)]


def common_modes(table, pulse, vdd):
    """Mean of INP and INN of each amplifier at SAE's 50 % rise, in volts."""
    time = measure.column(table, "time")
    start, _ = sense_window(table, pulse, vdd)
    return [(measure.value_at(time, measure.column(table, f"v(inp{amplifier})"), start)
             + measure.value_at(time, measure.column(table, f"v(inn{amplifier})"), start)) / 2
            for amplifier in range(AMPLIFIERS)]


def latch_traces(table, pulse, vdd):
    """lat_n - lat_p of each amplifier from its fire instant to 20 ps before SAE falls, every TRACE_STEP.

    A positive imbalance drives OUT high.
    """
    time = measure.column(table, "time")
    start, stop = sense_window(table, pulse, vdd)
    traces = []
    for amplifier in range(AMPLIFIERS):
        fire = measure.first_crossing(time, measure.column(table, f"v(xsa{amplifier}.fire)"), vdd / 2, True, start, stop)
        if fire is None:
            raise measure.MeasureError(f"amplifier {amplifier} never fired between {start:.4g} and {stop:.4g} s")
        grid = np.arange(fire, stop - 20e-12, TRACE_STEP)
        if len(grid) < 2:
            raise measure.MeasureError(f"amplifier {amplifier} fired too late to be read")
        imbalance = measure.column(table, f"v(xsa{amplifier}.lat_n)") - measure.column(table, f"v(xsa{amplifier}.lat_p)")
        traces.append(np.interp(grid, time, imbalance))
    return traces


def decisions(table, pulse, vdd):
    """Each amplifier's decision just before SAE falls: 1 where the latch drives OUT high.

    The latch imbalance is read rather than OUT, because near its trip point a latch may still
    be regenerating when SAE falls at ss_cold.
    """
    return decided(latch_traces(table, pulse, vdd))


def decided(traces):
    """The decision that each amplifier's latch imbalance trace ends on."""
    result = []
    for amplifier, trace in enumerate(traces):
        if abs(trace[-1]) < DECIDED:
            raise measure.MeasureError(f"amplifier {amplifier} undecided, latch imbalance {trace[-1]:.3g} V")
        result.append(int(trace[-1] > 0))
    return result


def resolve_times(table, pulse, expected, vdd):
    """SAE at 50 % to the expected output at 90 % of VDD, for each amplifier.

    An amplifier that resolves the wrong way, or not while SAE is high, gets the whole window.
    """
    time = measure.column(table, "time")
    start, stop = sense_window(table, pulse, vdd)
    result = []
    for amplifier, sign in enumerate(expected):
        winner = f"v(out{amplifier})" if sign > 0 else f"v(out_b{amplifier})"
        loser = f"v(out_b{amplifier})" if sign > 0 else f"v(out{amplifier})"
        done = measure.first_crossing(time, measure.column(table, winner), 0.9 * vdd, True, start, stop)
        wrong = measure.first_crossing(time, measure.column(table, loser), 0.9 * vdd, True, start, stop)
        if done is None or (wrong is not None and wrong < done):
            result.append(stop - start)
        else:
            result.append(done - start)
    return result


# RUNS
def run(deck, stimuli, folder, name, header, netlist, table, includes=None):
    """Run a deck of bench/ in folder with its stimuli; a simulation that stops or reports an error raises.

    The deck and its includes (files of bench/ by name, or paths) are copied beside the stimuli so
    that its relative includes resolve, and the run's deck, stimuli and table are kept under the
    run's name.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "setup.spice").write_text(setup_text(header, netlist))
    for include in INCLUDES if includes is None else includes:
        source = BENCH / include
        shutil.copyfile(source, folder / source.name)
    (folder / "stimuli.spice").write_text(stimuli)
    shutil.copyfile(folder / "stimuli.spice", folder / f"{name}.stimuli")
    shutil.copyfile(BENCH / deck, folder / f"{name}.sp")
    (folder / table).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
              or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or failed:
        raise SimulationError(f"{folder / name}.sp failed: " + (failed[0] if failed else f"exit {result.returncode}"))
    if not (folder / table).is_file():
        raise SimulationError(f"{folder / name}.sp wrote no {table}")
    shutil.move(folder / table, folder / f"{name}.txt")
    return measure.load_table(folder / f"{name}.txt")
