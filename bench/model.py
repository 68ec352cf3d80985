import resource
import sys
from pathlib import Path

import numpy as np

import icarus
import macro_measure as measure
import macro_sequence as sequence
import model_run
import model_table
import sense_loop as loop

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(ROOT / "spice"))
import gen_array  # noqa: E402

CODE = 16
AMPLIFIERS = 4
CODE_BITS = 5
WORD_BITS = sequence.WORD_BITS
PERIOD = sequence.PERIOD
EDGE = sequence.EDGE
REGISTERS = [f"A{bit}" for bit in range(sequence.ADDRESS_BITS)] + ["CE", "WE"]
REGISTERS += [f"DIN{bit}" for bit in range(WORD_BITS)] + ["SLEEP"]

# FRONT RUN
# One read of word 4 after a read of word 2, so the row changes as in the second read of the
# whole-macro run.
FRONT_HELD = sequence.read(2, sequence.READ_WORDS[2])
FRONT_READ = sequence.read(4, sequence.READ_WORDS[4])
FRONT_ROW = FRONT_READ.address >> 2  # row 1, whose cells the deck holds
FRONT_STOP = 2.0e-9  # after the edge; SAE rises 0.8 ns after it at tt

SPLIT_REFERENCE_MV = 100.0  # the model's sense time is given at this effective split

# SENSE RUN
# Rows 0 and 1 hold 0x5 and 0xA at column 2 and are read in turn from DOUT at 0xA, so every bit
# of DOUT moves in both pulses. SAE_GO comes from the bench, placed from the front run's CLK to
# SAE_GO delay and moved by a share of its wordline-to-SAE delay, for a split either side of the
# macro's own. The three-pulse version of this run, with one at the macro's timing, put the
# middle point 1 ps off the fitted curve and DOUT within 2 ps of the other two (tt).
SENSE_COLUMN = 2
SENSE_WORDS = {0: 0x5, 1: 0xA}  # row: word
SENSE_PULSES = [(0, -0.35), (1, 0.45)]  # row, shift of SAE_GO over t_wl_sae
SENSE_FIRST_EDGE = 1.0e-9
SAE_GO_FALL = 80e-12  # after CLK falls, as the clock generator's window gate lets it go


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# INITIAL STATES
# .ic rather than .nodeset: the operating point of these circuits needs gmin stepping, which
# drops nodesets and leaves every bitcell at its metastable point.
def level(bit):
    return "{vdd}" if bit else "0"


def register_states(prefix, held, following):
    """Input registers with CLK low: Q holds held[pin], and the open master already follows following[pin]."""
    lines = []
    for pin in held:
        register = f"{prefix}xreg_{pin.lower()}"
        lines.append(f".ic v({register}.master)={level(following[pin])} v({register}.slave)={level(not held[pin])}")
    return lines


def latch_states(prefix, word):
    lines = []
    for bit in range(WORD_BITS):
        latch, value = f"{prefix}xout{bit}", word >> bit & 1
        lines.append(f".ic v({latch}.state)={level(value)} v({latch}.state_b)={level(not value)}")
    return lines


def cell_states(cells):
    """Bitcells instantiated in the deck as xr{row}c{column}, from (row, column) -> bit."""
    return [f".ic v(xr{row}c{column}.q)={level(bit)}" for (row, column), bit in sorted(cells.items())]


def code_sources(code):
    return [f"vs_code{CODE_BITS * amplifier + bit} src_code{CODE_BITS * amplifier + bit} 0 {level(code >> bit & 1)}"
            for amplifier in range(AMPLIFIERS) for bit in range(CODE_BITS)]


def register_levels(cycle, cal=0):
    levels = sequence.pin_levels(cycle)
    return dict({pin: levels[pin] for pin in REGISTERS}, CAL=cal)


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value}" for time, value in points)


def pulses(rises, width):
    """Points of a {vdd}-high pulse train, each edge centred on its time."""
    points = [(0.0, "0")]
    for rise in rises:
        points += [(rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}"),
                   (rise + width - EDGE / 2, "{vdd}"), (rise + width + EDGE / 2, "0")]
    return points


# TABLES
def plain(table):
    """A wrdata table keyed by bare names: v(dl0) becomes dl0."""
    return {name[2:-1] if name.startswith("v(") and name.endswith(")") else name: values
            for name, values in table.items()}


def crossing_time(table, name, level_v, start, stop, rising=True):
    time = measure.column(table, "time")
    found = measure.first_crossing(time, measure.column(table, name), level_v, rising, start, stop)
    if found is None:
        direction = "rise" if rising else "fall"
        raise measure.MeasureError(f"{name} does not {direction} through {level_v:.3g} V between "
                                   f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return found


def read_steps(table, start, row, word, previous, vdd):
    """Wordline, SAE, split, decision and DOUT of one read whose cycle starts at start.

    The decision is the winning sense-amplifier output at 50 % (OUT for a 1, OUT_B for a 0), and
    DOUT is timed to 10 % of its new rail from there, for the bits that change.
    """
    time = measure.column(table, "time")
    stop = start + PERIOD
    sae = crossing_time(table, "sae", vdd / 2, start, start + PERIOD / 2)
    wordline = crossing_time(table, f"wl{row}", vdd / 2, start, sae)
    steps = {"wordline": wordline, "sae": sae, "bits": []}
    for bit in range(WORD_BITS):
        value = word >> bit & 1
        split = (measure.value_at(time, measure.column(table, f"dl{bit}"), sae)
                 - measure.value_at(time, measure.column(table, f"dlb{bit}"), sae))
        if (split > 0) != bool(value):
            raise measure.MeasureError(f"bit {bit} has a split of {split * 1e3:.1f} mV at SAE, "
                                       f"the wrong sign for a {value}")
        winner = f"out{bit}" if value else f"out_b{bit}"
        decision = crossing_time(table, winner, vdd / 2, sae, stop)
        dout = None
        if value != previous >> bit & 1:
            target = 0.9 * vdd if value else 0.1 * vdd
            dout = crossing_time(table, f"dout{bit}", target, decision, stop, rising=bool(value)) - decision
        steps["bits"].append({"value": value, "split": split, "sense": decision - sae, "dout": dout})
    return steps


def mean_between(time, values, start, stop):
    grid = np.linspace(start, stop, 201)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


# WHOLE-MACRO READ
# read_power_uw and standby_ua come from this run: it holds every block of the macro, which
# both figures need, its second read is a cycle of continuous reads with every bit of DOUT moving,
# and standby costs only a registered SLEEP and idle time after the reads. A run of its own would
# repeat the operating point of the whole core, the costliest part here. Standby is averaged
# over the window of macro_read, from one period after SLEEP is registered for three periods. The
# ladders are still charging then, and at tt the current falls on from 0.6 uA to under 0.1 uA
# 30 ns after SLEEP.
def read_stimuli(cycles):
    lines = [sequence.stimulus(cycles, stop=sequence.edge_time(len(cycles)) + 0.1e-9).rstrip()]
    lines += code_sources(CODE) + ["vs_cal src_cal 0 0"]
    lines += register_states("xmacro.", register_levels(sequence.MODEL_PREVIOUS), register_levels(cycles[0]))
    lines += latch_states("xmacro.", sequence.MODEL_PREVIOUS.expect)
    return "\n".join(lines) + "\n"


def read_run(env):
    cycles = sequence.model_read()
    folder = env.folder / "read"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "array.spice").write_text(gen_array.array_netlist(sequence.MODEL_WORDS))
    table = loop.run("model_read.sp", read_stimuli(cycles), folder, "read", env.header, env.netlist, "read.txt",
                     includes=[ROOT / "spice" / "ophel_macro.spice"])
    return plain(table), cycles


def expected_changes(cycles):
    word, changes = sequence.MODEL_PREVIOUS.expect, 0
    for cycle in cycles:
        if cycle.expect is not None:
            changes += bin(word ^ cycle.expect).count("1")
            word = cycle.expect
    return changes


def read_figures(table, cycles, vdd, vref):
    """Access time, power and standby current of the whole-macro run, and the steps of each read."""
    time = measure.column(table, "time")
    clock = measure.column(table, "clk")
    douts = [measure.column(table, f"dout{bit}") for bit in range(WORD_BITS)]
    edge = sequence.edge_time
    reads = [(index, cycle) for index, cycle in enumerate(cycles) if cycle.expect is not None]
    expected = [(edge(index), cycle.expect) for index, cycle in reads]
    right, total, accesses = measure.read_results(time, clock, douts, expected, PERIOD, vdd)
    if right != total:
        raise measure.MeasureError(f"the core read {total - right} of {total} bits wrong")
    if len(accesses) != expected_changes(cycles):
        raise measure.MeasureError(f"{len(accesses)} DOUT bits moved, not {expected_changes(cycles)}")
    figures = {"access_ns": max(delay for *_, delay in accesses) * 1e9}

    figures["read_power_uw"], figures["standby_ua"] = sequence.power_and_standby(table, cycles, vdd, vref)

    steps = []
    previous = sequence.MODEL_PREVIOUS.expect
    for index, cycle in reads:
        start = measure.clock_edge(time, clock, vdd, edge(index), PERIOD / 4)
        step = read_steps(table, start, cycle.address >> 2, cycle.expect, previous, vdd)
        step["clock"] = start
        steps.append(step)
        previous = cycle.expect
    return figures, steps


# FRONT RUN
def front_stimuli():
    cycles = [FRONT_READ]
    lines = [sequence.stimulus(cycles, stop=sequence.edge_time(0) + FRONT_STOP).rstrip()]
    lines += code_sources(CODE) + ["vs_cal src_cal 0 0"]
    lines += register_states("", register_levels(FRONT_HELD), register_levels(FRONT_READ))
    cells = {(FRONT_ROW, column): 0 for column in range(gen_array.COLUMNS)}
    cells.update(gen_array.word_cells(FRONT_READ.address, FRONT_READ.expect))
    lines += cell_states(cells)
    return "\n".join(lines) + "\n"


def front_run(env):
    table = loop.run("model_front.sp", front_stimuli(), env.folder / "front", "front", env.header, env.netlist,
                     "front.txt", includes=["sense_path.spice"])
    return plain(table)


def front_figures(table, vdd):
    time = measure.column(table, "time")
    edge = sequence.edge_time(0)
    clock = measure.clock_edge(time, measure.column(table, "clk"), vdd, edge, PERIOD / 4)
    stop = edge + FRONT_STOP
    go = crossing_time(table, "sae_go", vdd / 2, clock, stop)
    sae = crossing_time(table, "sae", vdd / 2, clock, stop)
    wordline = crossing_time(table, f"wl{FRONT_ROW}", vdd / 2, clock, stop)
    return {"t_clk_wl_ps": (wordline - clock) * 1e12, "t_wl_sae_ps": (sae - wordline) * 1e12,
            "t_clk_go_ps": (go - clock) * 1e12}


# SENSE RUN
def sense_edges():
    return [SENSE_FIRST_EDGE + index * PERIOD for index in range(len(SENSE_PULSES))]


def sense_stimulus_text(clock_to_go, wordline_to_sae):
    """Clock, SAE_GO and row selects of the sense run; SAE_GO falls SAE_GO_FALL after each CLK fall."""
    edges = sense_edges()
    goes = [edge + clock_to_go + shift * wordline_to_sae for edge, (_, shift) in zip(edges, SENSE_PULSES)]
    go_points = [(0.0, "0")]
    for edge, go in zip(edges, goes):
        fall = edge + PERIOD / 2 + SAE_GO_FALL
        go_points += [(go - EDGE / 2, "0"), (go + EDGE / 2, "{vdd}"),
                      (fall - EDGE / 2, "{vdd}"), (fall + EDGE / 2, "0")]
    lines = [f"vs_clk src_clk 0 pwl({pwl(pulses(edges, PERIOD / 2))})", f"vs_sae_go src_sae_go 0 pwl({pwl(go_points)})"]

    # rows change in the middle of the low clock phase, when WLEN holds every wordline low
    for row in range(len(SENSE_WORDS)):
        points = [(0.0, level(SENSE_PULSES[0][0] == row))]
        for edge, (previous, _), (current, _) in zip(edges[1:], SENSE_PULSES, SENSE_PULSES[1:]):
            if previous != current:
                change = edge - PERIOD / 4
                points += [(change - EDGE / 2, level(previous == row)), (change + EDGE / 2, level(current == row))]
        lines.append(f"vs_pa{row} src_pa{row} 0 pwl({pwl(points)})")
    fixed = {"pa2": 0, "pa3": 0, "pb0": 1, "pb1": 0, "pb2": 0, "pb3": 0, "ce_q": 1, "we_q": 0, "cal_q": 0, "sleep_q": 0}
    fixed.update({f"sel{column}": int(column == SENSE_COLUMN) for column in range(4)})
    fixed.update({f"din_q{bit}": 0 for bit in range(WORD_BITS)})
    lines += [f"vs_{name} src_{name} 0 {level(value)}" for name, value in fixed.items()]
    lines += code_sources(CODE)

    cells = {}
    for row, word in SENSE_WORDS.items():
        cells.update({(row, column): 0 for column in range(gen_array.COLUMNS)})
        cells.update(gen_array.word_cells(4 * row + SENSE_COLUMN, word))
    lines += cell_states(cells)
    lines += latch_states("", SENSE_WORDS[SENSE_PULSES[-1][0]])
    stop = edges[-1] + PERIOD / 2 + 0.2e-9
    lines.append(f".tran 10p {stop * 1e9:.4f}n 0 200p")
    return "\n".join(lines) + "\n"


def sense_run(env, front):
    stimuli = sense_stimulus_text(front["t_clk_go_ps"] * 1e-12, front["t_wl_sae_ps"] * 1e-12)
    table = loop.run("model_sense.sp", stimuli, env.folder / "sense", "sense", env.header, env.netlist, "sense.txt",
                     includes=[])
    return plain(table)


def sense_steps(table, vdd):
    """The steps of each sense pulse, with the mean current of each discharging cell from wordline to SAE."""
    time = measure.column(table, "time")
    steps = []
    previous = SENSE_WORDS[SENSE_PULSES[-1][0]]
    for edge, (row, _) in zip(sense_edges(), SENSE_PULSES):
        word = SENSE_WORDS[row]
        step = read_steps(table, edge, row, word, previous, vdd)
        for bit, item in enumerate(step["bits"]):
            cell = f"r{row}c{4 * bit + SENSE_COLUMN}"
            # a 1 holds QB low, so the cell pulls BLB down through its BLB access device
            device = f"iblb_{cell}" if item["value"] else f"ibl_{cell}"
            item["current"] = mean_between(time, measure.column(table, device), step["wordline"], step["sae"])
        steps.append(step)
        previous = word
    return steps


def fit_sense(points):
    """t_sense_100mv_ps and t_sense_tau_ps from (split in mV, SAE to decision in ps) points, by least squares."""
    splits = np.array([abs(split) for split, _ in points], dtype=float)
    delays = np.array([delay for _, delay in points], dtype=float)
    if len(points) < 2 or np.any(splits <= 0) or splits.max() < 1.2 * splits.min():
        raise measure.MeasureError("the sense runs need two splits at least 20 % apart")
    design = np.column_stack([np.ones_like(splits), np.log(SPLIT_REFERENCE_MV / splits)])
    (offset, tau), *_ = np.linalg.lstsq(design, delays, rcond=None)
    residual = float(np.max(np.abs(design @ np.array([offset, tau]) - delays)))
    return float(offset), float(tau), residual


def sense_figures(steps, wordline_to_sae):
    """Sense, DOUT and cell figures of the sense pulses; the cell current and split are taken at
    the front run's wordline-to-SAE delay, between the pulses either side of it."""
    points = [(item["split"] * 1e3, item["sense"] * 1e12) for step in steps for item in step["bits"]]
    offset, tau, residual = fit_sense(points)
    items = [item for step in steps for item in step["bits"]]
    rises = [item["dout"] for item in items if item["dout"] is not None and item["value"]]
    falls = [item["dout"] for item in items if item["dout"] is not None and not item["value"]]
    if not rises or not falls:
        raise measure.MeasureError("the sense pulses must move DOUT both ways")

    windows = np.array([step["sae"] - step["wordline"] for step in steps])
    if not windows.min() <= wordline_to_sae <= windows.max():
        raise measure.MeasureError(f"the sense pulses, {windows.min() * 1e12:.0f} to {windows.max() * 1e12:.0f} ps "
                                   f"from wordline to SAE, miss the front run's {wordline_to_sae * 1e12:.0f} ps")
    order = np.argsort(windows)
    currents = np.array([np.mean([item["current"] for item in step["bits"]]) for step in steps])
    splits = np.array([np.mean([abs(item["split"]) for item in step["bits"]]) for step in steps])
    current = float(np.interp(wordline_to_sae, windows[order], currents[order]))
    split = float(np.interp(wordline_to_sae, windows[order], splits[order]))
    return {
        "i_cell_ua": current * 1e6,
        "c_line_ff": current * wordline_to_sae / split * 1e15,
        "t_sense_100mv_ps": offset,
        "t_sense_tau_ps": tau,
        "t_dout_rise_ps": max(rises) * 1e12,
        "t_dout_fall_ps": max(falls) * 1e12,
    }, residual


def main():
    env = loop.Environment()
    seconds = {}

    def timed(name, function, *arguments):
        before = child_seconds()
        result = function(*arguments)
        seconds[name] = child_seconds() - before
        return result

    front_table = timed("front", front_run, env)
    front = front_figures(front_table, env.vdd)
    sense_table = timed("sense", sense_run, env, front)
    sense, residual = sense_figures(sense_steps(sense_table, env.vdd), front["t_wl_sae_ps"] * 1e-12)
    read_table, cycles = timed("read", read_run, env)
    macro, macro_steps = read_figures(read_table, cycles, env.vdd, env.vref)

    parameters = {"corner": env.corner, "vdd_v": env.vdd, "temp_c": env.temp, "vref_v": env.vref,
                  "t_clk_wl_ps": front["t_clk_wl_ps"], "t_wl_sae_ps": front["t_wl_sae_ps"], **sense,
                  "read_power_uw": macro["read_power_uw"], "standby_ua": macro["standby_ua"]}
    model_table.write(env.folder / "model_table.txt", parameters,
                      f"timing and power at {env.corner}, from the block runs of the model bench",
                      model_table.CORNER + model_table.TIMING)
    figures = {"access_ns": macro["access_ns"]}
    figures.update((name, parameters[name]) for name in model_table.TIMING)

    # MODEL
    # The model reads 0x5 and then 0xA as the core did, once with this run's timing and the
    # committed trim part, and once with the committed table of the corner as it stands.
    committed = model_table.committed(env.corner)
    fresh = env.folder / "model_fresh_table.txt"
    model_table.write(fresh, model_table.merged(parameters, model_table.TIMING, committed),
                      f"committed {env.corner} table with the timing part of this run")
    figures["model_access_ns"] = model_run.model_access_ns(env.folder, "model_fresh", fresh, env.vref)
    figures["access_error_pct"] = model_run.error_pct(figures["model_access_ns"], macro["access_ns"])
    figures["committed_access_ns"] = model_run.model_access_ns(env.folder, "model_committed", committed, env.vref)
    figures["committed_table_error_pct"] = model_run.error_pct(figures["committed_access_ns"], macro["access_ns"])

    # STEPS OF THE WHOLE-MACRO READS
    figures["sense_fit_residual_ps"] = residual
    for index, step in enumerate(macro_steps):
        figures[f"read{index}_clk_wl_ps"] = (step["wordline"] - step["clock"]) * 1e12
        figures[f"read{index}_wl_sae_ps"] = (step["sae"] - step["wordline"]) * 1e12
        figures[f"read{index}_split_mv"] = min(abs(item["split"]) for item in step["bits"]) * 1e3
        figures[f"read{index}_sense_ps"] = max(item["sense"] for item in step["bits"]) * 1e12

    measure.print_figures(figures, 5)
    for name, cost in seconds.items():
        print(f"model: the {name} run took {cost:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.SimulationError, measure.MeasureError, icarus.SimulationError, model_table.TableError,
            ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
