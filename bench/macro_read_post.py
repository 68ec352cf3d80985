import os
import sys

import macro_measure as measure
import macro_sequence as sequence

SPLIT_MIN = 0.030


def figures(folder, vdd, vref):
    table = measure.load_table(os.path.join(folder, "macro.txt"))
    time = measure.column(table, "time")
    clock = measure.column(table, "v(clk)")
    douts = [measure.column(table, f"v(dout{bit})") for bit in range(sequence.WORD_BITS)]
    cycles = sequence.macro_read()
    period = sequence.PERIOD
    edge = sequence.edge_time
    result = {}

    result["calibration_cycles"] = measure.calibration_cycles(
        time, clock, measure.column(table, "v(rst_n)"), measure.column(table, "v(ready)"), vdd)

    reads = [index for index, cycle in enumerate(cycles) if cycle.expect is not None]
    if not reads:
        raise measure.MeasureError("the sequence reads nothing")

    # ACCESS TIME AND BITS READ
    expected = [(edge(index), cycles[index].expect) for index in reads]
    right, total, access = measure.read_results(time, clock, douts, expected, period, vdd)
    if not access:
        raise measure.MeasureError("no read changed DOUT, so access time was not measured")
    result["access_ns"] = max(delay for *_, delay in access) * 1e9

    # SPLIT AT SENSE ENABLE
    sense_enable = measure.column(table, "sae")
    splits = []
    for index in reads:
        for bit in range(sequence.WORD_BITS):
            splits.append(measure.split_at(time, sense_enable, measure.column(table, f"dl{bit}"),
                                           measure.column(table, f"dlb{bit}"), edge(index), edge(index) + period / 2, vdd))
    result["sae_split_mv"] = min(splits) * 1e3
    kicks = []
    for index in reads:
        for bit in range(sequence.WORD_BITS):
            kicks.append(measure.kickback_share(time, sense_enable, measure.column(table, f"dl{bit}"),
                                                measure.column(table, f"dlb{bit}"), edge(index),
                                                edge(index) + period / 2, vdd))
    result["sae_kickback_pct"] = 100.0 * max(kicks)

    # POWER AND STANDBY
    result["read_power_uw"], result["standby_ua"] = sequence.power_and_standby(table, cycles, vdd, vref)

    # GATES ON THE BIT COUNT
    storage = measure.load_storage(os.path.join(folder, "storage.txt"))
    if len(storage) != 256:
        raise measure.MeasureError(f"storage.txt lists {len(storage)} nodes, not 256")
    stuck = measure.midrail_nodes(storage, vdd)
    if stuck:
        raise measure.MeasureError(f"storage nodes between 10 and 90 % of VDD at the power window: {', '.join(stuck[:8])}")
    if result["sae_split_mv"] < SPLIT_MIN * 1e3:
        print(f"sae_split_mv = {result['sae_split_mv']:.2f}")
        raise measure.MeasureError(f"the smallest data-line split at sense enable is under {SPLIT_MIN * 1e3:.0f} mV")
    result["bits_right_pct"] = 100.0 * right / total
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREF"])
        values = figures(folder, vdd, vref)
    except (KeyError, ValueError) as error:
        print(f"macro_read_post: missing or bad corner setting: {error}", file=sys.stderr)
        return 1
    except measure.MeasureError as error:
        print(f"macro_read_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
