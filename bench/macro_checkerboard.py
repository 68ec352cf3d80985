import os
import subprocess
import sys

import macro_measure as measure
import macro_sequence as sequence

PARTS = sequence.CHECKERBOARD_PARTS
# one ngspice process a core, up to all eight parts at once
PARALLEL = min(PARTS, len(os.sched_getaffinity(0)))
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CONTROL = """.control
save clk dout0 dout1 dout2 dout3 ready
run
set wr_singlescale
set wr_vecnames
wrdata {table} v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(ready)
.endc
.end
"""


def deck(part, header, netlist):
    harness = open(os.path.join(ROOT, "bench", "macro_harness.spice")).read().replace("$ROOT", ROOT)
    first = sequence.WORDS_PER_PART * part
    lines = [f"* ophel-macro checkerboard, words {first} to {first + sequence.WORDS_PER_PART - 1}",
             f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{STDCELLS.format(pdk=os.environ["PDK_ROOT"])}"',
             f'.include "{ROOT}/spice/ophel_macro.spice"', f'.include "{ROOT}/spice/array.spice"',
             harness, sequence.stimulus(sequence.macro_checkerboard(part)),
             CONTROL.format(table=f"part{part}.txt")]
    return "\n".join(lines)


def bits_right(table_path, part, vdd):
    table = measure.load_table(table_path)
    time = measure.column(table, "time")
    douts = [measure.column(table, f"v(dout{bit})") for bit in range(sequence.WORD_BITS)]
    cycles = sequence.macro_checkerboard(part)
    right = total = 0
    for index, cycle in enumerate(cycles):
        if cycle.expect is None:
            continue
        word = measure.read_word(time, douts, sequence.edge_time(index + 1) - 0.05e-9, vdd)
        right += sequence.WORD_BITS - bin(word ^ cycle.expect).count("1")
        total += sequence.WORD_BITS
    return right, total


def start(part, folder, header, netlist):
    work = os.path.join(folder, f"part{part}")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(deck(part, header, netlist))
    log = open(os.path.join(work, "run.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    return part, work, log, process


def finish(run, vdd):
    """Bits right and read of one finished part, or None where it failed."""
    part, work, log, process = run
    process.wait()
    log.close()
    text = open(os.path.join(work, "run.log")).read()
    if process.returncode or "Error" in text or "aborted" in text:
        print(f"macro_checkerboard: part {part} failed, see {work}/run.log", file=sys.stderr)
        return None
    try:
        return bits_right(os.path.join(work, f"part{part}.txt"), part, vdd)
    except measure.MeasureError as error:
        print(f"macro_checkerboard: part {part}: {error}", file=sys.stderr)
        return None


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # eight parts of 8 words, because a part of 16 words took over 25 minutes
    results = {}
    for wave in range(0, PARTS, PARALLEL):
        runs = [start(part, folder, header, netlist) for part in range(wave, min(wave + PARALLEL, PARTS))]
        for run in runs:
            results[run[0]] = finish(run, vdd)

    if any(result is None for result in results.values()):
        return 1
    for part in range(PARTS):
        print(f"bits_right_part{part} = {results[part][0]}")
    print(f"bits_read = {sum(result[1] for result in results.values())}")
    print(f"bits_right = {sum(result[0] for result in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
