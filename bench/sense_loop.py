import os
import subprocess
from pathlib import Path

import macro_measure as measure

AMPLIFIERS = 4
BITS = 5
RESET_CODE = 16
PERIOD = 5e-9
RELEASE = 10.25e-9  # RST_N rises 250 ps after the second edge
CALIBRATION_STOP = 93e-9  # READY is due at the 16th edge after release, 90 ns
EDGE = 30e-12
SOURCE_RESISTOR = "rppd w=0.5u l=2u b=0 m=1"  # about 1 kohm into 25 fF of data line
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(Exception):
    pass


# SHARED PREFIX
# ngspice draws mismatch per instance in netlist order, so both decks place these devices first
# and in the same order; only then does a trip point measured at forced codes belong to the
# amplifiers that the calibrator trimmed in the other deck.
def shared_prefix():
    """Sense path, code buffers and DOUT loads, identical in both decks and placed first."""
    lines = ["xbias bias_en vbn vdd 0 sa_bias", "xsae_delay sae_go sae vdd 0 sae_delay"]
    for amplifier in range(AMPLIFIERS):
        bits = " ".join(f"code{BITS * amplifier + bit}" for bit in range(BITS))
        lines.append(f"xdac{amplifier} vref bias_en cal_q {bits} trimp{amplifier} trimn{amplifier} vdd 0 trim_dac")
    for amplifier in range(AMPLIFIERS):
        lines.append(f"xsa{amplifier} inp{amplifier} inn{amplifier} trimp{amplifier} trimn{amplifier} vbn sae "
                     f"out{amplifier} out_b{amplifier} vdd 0 sense_amp")
    for bit in range(AMPLIFIERS * BITS):
        lines.append(f"xbuf_code{bit} code{bit} a_code{bit} vdd 0 sg13g2_buf_1")
    for amplifier in range(AMPLIFIERS):
        lines += [
            f"xout{amplifier} out{amplifier} out_b{amplifier} dout{amplifier} vdd 0 dout_latch",
            f"xload{amplifier} load_q{amplifier} load_qn{amplifier} clk dout{amplifier} vbench vbench 0 sg13g2_dfrbp_1",
            f"xwire{amplifier} dout{amplifier} 0 cparasitic c=10f",
            f".ic v(xout{amplifier}.state)=0 v(xout{amplifier}.state_b)={{vdd}}",
        ]
    return lines


def supplies():
    return [
        "vdd_sense vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "vref_bench vref_source 0 {vref}",
        "xvref_r vref_source vref 0 rppd w=4u l=1u b=0 m=1",
    ]


def inputs(levels):
    """Data lines driven through the source resistor; levels[k] = (INP, INN) PWL pairs in volts."""
    lines = []
    for amplifier, (positive, negative) in enumerate(levels):
        for name, points in ((f"inp{amplifier}", positive), (f"inn{amplifier}", negative)):
            lines += [
                f"v{name} src_{name} 0 pwl({pwl(points)})",
                f"x{name}_r src_{name} {name} 0 {SOURCE_RESISTOR}",
                f"x{name}_wire {name} 0 cparasitic c=25f",
            ]
    return lines


def pwl(points):
    return " ".join(f"{time:.5e} {value:.6f}" for time, value in points)


def steps(changes, edge=EDGE):
    """PWL points holding each level from its time on, with a ramp of one edge."""
    points = [(0.0, changes[0][1])]
    for time, value in changes[1:]:
        points += [(time, points[-1][1]), (time + edge, value)]
    return points


# CALIBRATION DECK
def calibration_deck(header, netlist, root, vdd, forced_mv=(0.0,) * AMPLIFIERS):
    """The loop calibrating with INP - INN = forced_mv at each amplifier, common mode at VDD."""
    levels = []
    for offset in forced_mv:
        half = offset * 1e-3
        levels.append(([(0.0, vdd + min(half, 0.0))], [(0.0, vdd - max(half, 0.0))]))
    clock = [(0.0, 0.0)]
    edge = PERIOD
    while edge < CALIBRATION_STOP:
        clock += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (edge + PERIOD / 2 - EDGE / 2, vdd),
                  (edge + PERIOD / 2 + EDGE / 2, 0.0)]
        edge += PERIOD
    decision_nodes = " ".join(f"d_decision{k}" for k in reversed(range(AMPLIFIERS)))
    code_digital = " ".join(f"d_code{k}" for k in reversed(range(AMPLIFIERS * BITS)))
    code_analog = " ".join(f"a_code{k}" for k in reversed(range(AMPLIFIERS * BITS)))
    douts = " ".join(f"dout{k}" for k in reversed(range(AMPLIFIERS)))
    lines = [
        "* sense path calibrating through the calibrator",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        *shared_prefix(),
        "",
        "* CONTROL PATH",
        "xreg_cal cal clk cal_q vdd 0 input_reg",
        ".ic v(xreg_cal.master)={vdd} v(xreg_cal.master_b)=0 v(xreg_cal.slave)=0 v(xreg_cal.slave_b)={vdd}",
        "xbuf_cal cal a_cal vdd 0 sg13g2_buf_1",
        "xclock clk 0 0 cal_q 0 sae pch_b wlen wden sae_go bias_en vdd 0 clock_gen",
        "",
        "* CALIBRATOR",
        f"acal_in [{douts} rst_n clk] [{decision_nodes} d_rst_n d_clk] calibrator_in",
        f"acalibrator [{decision_nodes} d_rst_n d_clk] [d_ready d_cal {code_digital}] calibrator",
        f"acal_out [d_ready d_cal {code_digital}] [a_ready a_cal {code_analog}] calibrator_out",
        "xbuf_ready ready a_ready vdd 0 sg13g2_buf_1",
        ".model calibrator_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p",
        ".model calibrator_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p",
        f".model calibrator d_cosim simulation=\"{root}/build/cosim/calibrator_cosim.so\" delay=20p",
        "",
        "* BENCH",
        *supplies(),
        *inputs(levels),
        f"vs_clk src_clk 0 pwl({pwl(clock)})",
        "xdrive_clk clk src_clk vbench 0 sg13g2_buf_4",
        f"vs_rst_n src_rst_n 0 pwl({pwl(steps([(0.0, 0.0), (RELEASE, vdd)]))})",
        "xdrive_rst_n rst_n src_rst_n vbench 0 sg13g2_buf_1",
        "",
        ".control",
        "save time clk rst_n ready " + " ".join(f"code{k}" for k in range(AMPLIFIERS * BITS)),
        f"tran 20p {CALIBRATION_STOP:.4e} 0 100p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata calibration.txt v(clk) v(rst_n) v(ready) "
        + " ".join(f"v(code{k})" for k in range(AMPLIFIERS * BITS)),
        ".endc",
        ".end",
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


# TRIP DECK
# One input sits at the pulse's common-mode level and the other is lowered, as in a read. The
# latch needs about 1 ns of SAE low to reset, and a ladder needs 4 ns at ss_cold to settle on a
# new code.
READ_DROP = 0.060
SETTLE = 4.5e-9


class Pulse:
    def __init__(self, change, rise, fall, drop, differentials_mv):
        self.change, self.rise, self.fall, self.drop = change, rise, fall, drop
        self.differentials_mv = list(differentials_mv)

    @property
    def window(self):
        return (self.rise, self.fall)


def trip_deck(header, netlist, vdd, codes, pulses, stop, table="trip.txt", nodeset=None):
    """Sense pulses at forced codes; codes is a list of (time, code of each amplifier)."""
    levels = []
    for amplifier in range(AMPLIFIERS):
        positive, negative = [], []
        for pulse in pulses:
            top = vdd - pulse.drop
            value = pulse.differentials_mv[amplifier] * 1e-3
            positive.append((pulse.change, top + min(value, 0.0)))
            negative.append((pulse.change, top - max(value, 0.0)))
        levels.append((steps(positive), steps(negative)))

    sense = [(0.0, 0.0)]
    for pulse in pulses:
        sense += [(pulse.rise, 0.0), (pulse.rise + EDGE, vdd), (pulse.fall, vdd), (pulse.fall + EDGE, 0.0)]

    lines = [
        "* sense path at forced codes",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        *shared_prefix(),
        "",
        "* BENCH",
        *supplies(),
        *inputs(levels),
    ]
    if nodeset:
        lines.append(f".include {nodeset}")
    for amplifier in range(AMPLIFIERS):
        for bit in range(BITS):
            index = BITS * amplifier + bit
            changes = [(time, vdd * ((code[amplifier] >> bit) & 1)) for time, code in codes]
            lines.append(f"vs_code{index} a_code{index} 0 pwl({pwl(steps(changes))})")
    lines += [
        "vs_enable src_enable 0 {vdd}",
        "xdrive_enable bias_en src_enable vbench 0 sg13g2_buf_1",
        "vs_cal src_cal 0 0",
        "xdrive_cal cal_q src_cal vbench 0 sg13g2_buf_1",
        f"vs_sae_go src_sae_go 0 pwl({pwl(sense)})",
        "xdrive_sae_go sae_go src_sae_go vbench 0 sg13g2_buf_1",
        "vs_clk clk 0 0",
        "",
        ".control",
        "save time sae " + " ".join(f"out{k} out_b{k}" for k in range(AMPLIFIERS)),
        f"tran 5p {stop:.4e} 0 50p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} v(sae) " + " ".join(f"v(out{k}) v(out_b{k})" for k in range(AMPLIFIERS)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sense_window(table, pulse, vdd):
    """SAE 50 % rise and fall of a pulse; SAE lags the bench's sense-enable source by sae_delay."""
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


def decisions(table, pulse, vdd):
    """Each amplifier's decision just before SAE falls: 1 where OUT is above OUT_B."""
    time = measure.column(table, "time")
    _, stop = sense_window(table, pulse, vdd)
    result = []
    for amplifier in range(AMPLIFIERS):
        out = measure.value_at(time, measure.column(table, f"v(out{amplifier})"), stop - 20e-12)
        out_b = measure.value_at(time, measure.column(table, f"v(out_b{amplifier})"), stop - 20e-12)
        result.append(int(out > out_b))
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


# OPERATING POINT
# Every trip run starts from nearly the same operating point, which takes ngspice some 700
# iterations of gmin stepping to find; a nodeset from one operating point takes about 40.
def operating_point_deck(deck_text, dump="op.txt"):
    """The same deck with its control block replaced by an operating point and a dump of it."""
    head = deck_text[:deck_text.index(".control")]
    return head + f".control\nop\nprint all > {dump}\n.endc\n.end\n"


def nodeset_lines(path):
    """.nodeset lines for every plain node voltage of a 'print all' dump."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    lines = []
    for row in text.splitlines():
        words = row.split()
        if len(words) != 3 or words[1] != "=":
            continue
        name, value = words[0], words[2]
        if "#" in name or name.startswith("@"):
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        try:
            float(value)
        except ValueError:
            raise measure.MeasureError(f"{path}: {name} has no number") from None
        lines.append(f".nodeset v({name})={value}")
    if not lines:
        raise measure.MeasureError(f"{path} holds no node voltages")
    return lines


# RUNS
def run(deck_text, folder, name):
    """Run one deck in folder; a simulation that stops or reports an error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
              or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or failed:
        raise SimulationError(f"{deck} failed: " + (failed[0] if failed else f"exit {result.returncode}"))
    return log


def load(folder, name):
    return measure.load_table(Path(folder) / name)
