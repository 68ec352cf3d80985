from dataclasses import dataclass, field

PERIOD = 5e-9
FIRST_EDGE = 5e-9
INPUT_DELAY = 250e-12
EDGE = 30e-12
WORD_BITS = 4
ADDRESS_BITS = 6

# calibration takes 16 edges from the first edge after reset release; SLEEP may fall once it
# is done, and the first access is four cycles after SLEEP falls
RESET_CYCLES = 2
CALIBRATION_EDGES = 16
WAKE_CYCLES = 4


@dataclass
class Cycle:
    """Inputs captured at one rising edge of CLK, and what the bench expects of it."""
    rst_n: int = 1
    ce: int = 0
    we: int = 0
    address: int = 0
    data: int = 0
    sleep: int = 0
    clock: bool = True
    expect: int | None = None    # word that a read must return
    tags: set = field(default_factory=set)


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def write(address, data, **extra):
    return Cycle(ce=1, we=1, address=address, data=data, **extra)


def read(address, expect, **extra):
    return Cycle(ce=1, address=address, expect=expect, **extra)


def calibration(sleep=0):
    """Reset, then the cycles of calibration."""
    cycles = [Cycle(rst_n=0, sleep=sleep) for _ in range(RESET_CYCLES)]
    cycles += [Cycle(sleep=sleep) for _ in range(CALIBRATION_EDGES + 1)]
    cycles[RESET_CYCLES].tags.add("reset_release")
    return cycles


# MACRO_READ
# Words 0, 1, 2, 4, 8, 16, 32 and 63 get distinct values, so a stuck or shorted address bit or two
# crossed data bits read wrong. Neighbours in a row (0, 1) and in a column (0, 4) get opposite data.
READ_WORDS = {0: 0x0, 1: 0xF, 2: 0x5, 4: 0xA, 8: 0x3, 16: 0xC, 32: 0x6, 63: 0x9}
EARLY_WRITE = (21, 0xF)
INITIAL_WORD = 0x0
POWER_CYCLES = 8
STANDBY_CYCLES = 3


def macro_read():
    # SLEEP stays high through most of the search and falls four cycles before the first access.
    # The write attempt comes after SLEEP falls and before CAL does, so only CAL can block it.
    cycles = calibration(sleep=1)
    for cycle in cycles[-WAKE_CYCLES:]:
        cycle.sleep = 0
    cycles[-3] = write(*EARLY_WRITE, tags={"early_write"})
    cycles += [write(address, data) for address, data in READ_WORDS.items()]
    cycles += [read(address, data) for address, data in READ_WORDS.items()]
    cycles.append(read(EARLY_WRITE[0], INITIAL_WORD, tags={"early_write_check"}))
    for index in range(POWER_CYCLES):
        address = 1 if index % 2 == 0 else 0
        cycles.append(read(address, READ_WORDS[address], tags={"power"}))
    cycles.append(Cycle(sleep=1))
    cycles += [Cycle(sleep=1, clock=False, tags={"standby"}) for _ in range(STANDBY_CYCLES)]
    cycles += [Cycle() for _ in range(WAKE_CYCLES)]
    cycles.append(read(63, READ_WORDS[63], tags={"wake_read"}))
    cycles.append(Cycle())
    return cycles


# MACRO_CHECKERBOARD
# Cell (row, column) holds (row + column) mod 2, so a word holds all ones or all zeros, and its
# value is A2 xor A0. Each of the eight parts covers 8 words (two rows).
def checkerboard_value(address, inverse=False):
    value = ((address >> 2) ^ address) & 1
    return (0xF if value else 0x0) ^ (0xF if inverse else 0x0)


CHECKERBOARD_PARTS = 8
WORDS_PER_PART = 64 // CHECKERBOARD_PARTS


def macro_checkerboard(part):
    words = range(WORDS_PER_PART * part, WORDS_PER_PART * (part + 1))
    cycles = calibration()
    for inverse in (False, True):
        cycles += [write(address, checkerboard_value(address, inverse)) for address in words]
        cycles += [read(address, checkerboard_value(address, inverse)) for address in words]
    cycles.append(Cycle())
    return cycles


# MODEL
# A short run from initial states, as if word 0 had just been read: words 2 and 4 of macro_read
# are read, so DOUT rises to 0x5 and then every bit moves, and SLEEP is then registered and the
# clock stopped for standby as in macro_read.
MODEL_WORDS = {address: READ_WORDS[address] for address in (2, 4)}
MODEL_PREVIOUS = read(0, READ_WORDS[0])


def model_read():
    cycles = [read(address, value) for address, value in MODEL_WORDS.items()]
    cycles[-1].tags.add("power")
    cycles.append(Cycle(sleep=1))
    cycles += [Cycle(sleep=1, clock=False, tags={"standby"}) for _ in range(STANDBY_CYCLES)]
    return cycles


SEQUENCES = {"macro_read": macro_read}


# STIMULUS
def pin_levels(cycle):
    levels = {"RST_N": cycle.rst_n, "CE": cycle.ce, "WE": cycle.we, "SLEEP": cycle.sleep}
    levels.update({f"A{bit}": cycle.address >> bit & 1 for bit in range(ADDRESS_BITS)})
    levels.update({f"DIN{bit}": cycle.data >> bit & 1 for bit in range(WORD_BITS)})
    return levels


def pwl_points(cycles):
    """Time and level points of every input pin; levels are 0 or 1, scaled by the deck."""
    points = {name: [(0.0, level)] for name, level in pin_levels(cycles[0]).items()}
    for index, cycle in enumerate(cycles[1:], start=1):
        start = edge_time(index - 1) + INPUT_DELAY
        for name, level in pin_levels(cycle).items():
            last = points[name][-1][1]
            if level != last:
                points[name] += [(start, last), (start + EDGE, level)]
    clock = [(0.0, 0)]
    for index, cycle in enumerate(cycles):
        if cycle.clock:
            rise = edge_time(index) - EDGE / 2
            fall = rise + PERIOD / 2
            clock += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    points["CLK"] = clock
    return points


def stop_time(cycles):
    return edge_time(len(cycles)) + PERIOD / 2


def tagged(cycles, tag):
    return [index for index, cycle in enumerate(cycles) if tag in cycle.tags]


def power_and_standby(table, cycles, vdd, vref):
    """VDD and VREF power in uW over the cycles tagged power, and their current in uA over those tagged standby."""
    import macro_measure as measure

    time = measure.column(table, "time")
    supplies = [(measure.column(table, "i_vdd"), vdd), (measure.column(table, "i_vref"), vref)]
    power, standby = tagged(cycles, "power"), tagged(cycles, "standby")
    if not power or not standby:
        raise measure.MeasureError("the sequence has no power or no standby cycles")
    read_power = measure.mean_power(time, supplies, edge_time(power[0]), edge_time(power[-1] + 1)) * 1e6
    currents = [current for current, _ in supplies]
    standby_current = measure.mean_current(time, currents, edge_time(standby[0]), edge_time(standby[-1] + 1)) * 1e6
    return read_power, standby_current


def stimulus(cycles, supply="vbench", stop=None):
    """SPICE sources for every pin, each buffered by a kit cell from the bench supply."""
    lines = []
    power = tagged(cycles, "power")
    if power:
        lines.append(f".csparam t_power={edge_time(power[0]):.6g}")
    for name, points in pwl_points(cycles).items():
        pairs = " ".join(f"{time * 1e9:.4f}n {{{level}*vdd}}" for time, level in points)
        lines.append(f"vs_{name.lower()} src_{name.lower()} 0 pwl({pairs})")
        buffer = "sg13g2_buf_4" if name == "CLK" else "sg13g2_buf_1"
        lines.append(f"xdrive_{name.lower()} {name.lower()} src_{name.lower()} {supply} 0 {buffer}")
    # the largest step is given, since ngspice would otherwise cap it at the print step
    stop = stop_time(cycles) if stop is None else stop
    lines.append(f".tran 10p {stop * 1e9:.4f}n 0 200p")
    return "\n".join(lines) + "\n"


def main(argv):
    name, path = argv[1], argv[2]
    cycles = SEQUENCES[name]()
    with open(path, "w") as handle:
        handle.write(f"* generated by bench/macro_sequence.py from the {name} sequence, do not edit\n")
        handle.write(stimulus(cycles))


if __name__ == "__main__":
    import sys
    main(sys.argv)
