import numpy as np

import macro_sequence as sequence

VDD = 1.2
STEP = 5e-12


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def macro_read_tables(folder, access=None, split=0.06, ready_edge=16, vdd_current=-100e-6,
                      vref_current=-40e-6, storage_volts=0.0):
    """Write macro.txt and storage.txt as the deck would; access maps a read index to its delay."""
    cycles = sequence.macro_read()
    period, edge = sequence.PERIOD, sequence.edge_time
    stop = edge(len(cycles)) + period / 2
    time = np.arange(0.0, stop, STEP)
    clock = np.zeros_like(time)
    for index, cycle in enumerate(cycles):
        if cycle.clock:
            clock = np.maximum(clock, ramp(time, edge(index) - 15e-12, 30e-12, 0, VDD)
                               - ramp(time, edge(index) + period / 2 - 15e-12, 30e-12, 0, VDD))
    release = edge(sequence.RESET_CYCLES - 1) + sequence.INPUT_DELAY
    reset_n = ramp(time, release, 30e-12, 0, VDD)
    ready = ramp(time, edge(sequence.RESET_CYCLES - 1 + ready_edge) + 0.2e-9, 30e-12, 0, VDD)
    douts = [np.zeros_like(time) for _ in range(sequence.WORD_BITS)]
    sense_enable = np.zeros_like(time)
    lines = {f"dl{bit}": np.full_like(time, VDD) for bit in range(sequence.WORD_BITS)}
    lines.update({f"dlb{bit}": np.full_like(time, VDD) for bit in range(sequence.WORD_BITS)})
    state = [0] * sequence.WORD_BITS
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        delay = (access or {}).get(index, 1.0e-9)
        fire = edge(index) + 0.4e-9
        sense_enable += ramp(time, fire - 15e-12, 30e-12, 0, VDD) - ramp(time, edge(index) + period / 2, 30e-12, 0, VDD)
        for bit in range(sequence.WORD_BITS):
            wanted = cycle.expect >> bit & 1
            low = f"dlb{bit}" if wanted else f"dl{bit}"
            lines[low] -= ramp(time, edge(index) + 0.2e-9, 0.2e-9, 0, split) - ramp(time, edge(index) + period / 2, 0.1e-9, 0, split)
            if wanted != state[bit]:
                # DOUT moves linearly over 100 ps and reaches its 10 % point at exactly delay
                start = edge(index) + delay - 0.09e-9
                douts[bit] += ramp(time, start, 0.1e-9, 0, VDD) * (1 if wanted else -1)
                state[bit] = wanted
    names = ["time", "v(clk)", "v(rst_n)", "v(ready)"] + [f"v(dout{bit})" for bit in range(4)] + ["sae"]
    names += [f"dl{bit}" for bit in range(4)] + [f"dlb{bit}" for bit in range(4)] + ["i_vdd", "i_vref"]
    columns = [time, clock, reset_n, ready, *douts, sense_enable, *(lines[f"dl{bit}"] for bit in range(4)),
               *(lines[f"dlb{bit}"] for bit in range(4)), np.full_like(time, vdd_current), np.full_like(time, vref_current)]
    with open(f"{folder}/macro.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")
    with open(f"{folder}/storage.txt", "w") as handle:
        handle.write("# storage nodes at the power window\n")
        for row in range(16):
            for col in range(16):
                handle.write(f"xr{row}c{col} {storage_volts}\n")
    return cycles
