import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sense_deck as deck  # noqa: E402
import trip  # noqa: E402

CODES = (0, 16, 31)
WINDOW = 0.060  # V, wider than the trim range at every corner
STEPS = 10  # 0.12 mV final interval
DELTA = 1e-3  # V, input step for the preamplifier gain
SAE_RISE = 0.2e-9
SAE_WIDTH = 2.0e-9
SAMPLE = 1.9e-9  # after SAE_RISE, near the end of the pulse
UNDECIDED = 0.01  # V between OUT and OUT_B


class MeasureError(Exception):
    pass


# MEASUREMENT

def decision(out, out_b, vdd):
    """1 when OUT wins, 0 when OUT_B wins, from the sign of OUT - OUT_B late in the SAE pulse.

    A latch still regenerating near its trip point counts by its sign. Outputs that have not left
    reset, or that are both high, fail.
    """
    values = (out, out_b)
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise MeasureError(f"output samples {values} are not numbers")
    if abs(out - out_b) < UNDECIDED or min(values) > 0.5 * vdd:
        raise MeasureError(f"latch undecided, OUT {out:.3f} V, OUT_B {out_b:.3f} V")
    return int(out > out_b)


def input_gain(preamp_plus, preamp_minus, delta):
    """Differential preamplifier gain from two operating points at +delta and -delta."""
    if delta <= 0:
        raise MeasureError("the input step must be positive")
    return (preamp_plus - preamp_minus) / (2 * delta)


def attenuation(preamp_low, preamp_high, trim_low, trim_high, gain):
    """A: preamplifier response to the trim difference over its response to the input difference."""
    if trim_high == trim_low or gain == 0:
        raise MeasureError("the trim or the input does not move the preamplifier")
    return (preamp_high - preamp_low) / (trim_high - trim_low) / gain


def steps(trims, atten):
    """Input-referred change of each code transition. A positive step moves the decision toward OUT = 1."""
    if len(trims) != 32:
        raise MeasureError(f"expected 32 trim voltages, got {len(trims)}")
    return [atten * (high - low) for low, high in zip(trims, trims[1:])]


def trim_range(trip_low_code, trip_high_code):
    return min(trip_low_code, -trip_high_code)


def drain_margin(drains, gates, thresholds):
    """Smallest drain voltage above gate minus Vt over the main pair."""
    if not len(drains) == len(gates) == len(thresholds) == 2:
        raise MeasureError("the main pair needs two drains, gates and thresholds")
    return min(drain - (gate - vth) for drain, gate, vth in zip(drains, gates, thresholds))


def single_row(output, tag, width):
    rows = deck.tagged_rows(output, tag)
    if len(rows) != 1 or len(rows[0]) != width:
        raise MeasureError(f"expected one {tag} line of {width} numbers, got {rows}")
    return rows[0]


# DC DECK

def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def dc_deck(env, pair):
    main_p, main_n, aux_p, aux_tail = pair
    lines = deck.preamble(env, "sa_range operating points")
    lines += [deck.reference(0)]
    lines += deck.data_lines(0, env.vdd, env.vdd)
    for bit in range(5):
        lines += deck.buffered(f"c{bit}", 0)
    lines += deck.buffered("cal", 0) + deck.buffered("en", "{vdd}") + deck.buffered("sae", "{vdd}")
    lines += ["xbias en vbn vdd 0 sa_bias",
              "xdac vref0 en cal c0 c1 c2 c3 c4 trimp trimn vdd 0 trim_dac",
              "xsa inp0 inn0 trimp trimn vbn sae out out_b vdd 0 sense_amp"]
    lines += deck.output_loads("out", "out_b")
    preamp = f"$&v(xsa.{main_p.drain}) $&v(xsa.{main_n.drain})"
    control = [".control"]
    for code in range(32):
        control += [f"alter vc{bit} dc = {level * env.vdd}" for bit, level in enumerate(bits(code))]
        control += ["op", f'echo "CODE {code} $&v(trimp) $&v(trimn) {preamp}"']
    control += [f"alter vc{bit} dc = {level * env.vdd}" for bit, level in enumerate(bits(16))]
    control += [f"alter vinn0 dc = {env.vdd - DELTA}", "op", f'echo "PLUS {preamp}"',
                f"alter vinn0 dc = {env.vdd}", f"alter vinp0 dc = {env.vdd - DELTA}", "op",
                f'echo "MINUS {preamp}"',
                f"alter vinp0 dc = {env.vdd}", "op",
                f'echo "MARGIN {preamp} $&v(inp0) $&v(inn0) '
                f'$&{deck.vth_vector("xsa", main_p)} $&{deck.vth_vector("xsa", main_n)} '
                f'$&v(xsa.{aux_p.source}) {"0" if aux_tail == "vss" else f"$&v(xsa.{aux_tail})"}"',
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def dc_figures(output):
    rows = deck.tagged_rows(output, "CODE")
    if [int(row[0]) for row in rows] != list(range(32)) or any(len(row) != 5 for row in rows):
        raise MeasureError("the code sweep is incomplete")
    trims = [row[1] - row[2] for row in rows]
    preamps = [row[3] - row[4] for row in rows]
    plus = single_row(output, "PLUS", 2)
    minus = single_row(output, "MINUS", 2)
    gain = input_gain(plus[0] - plus[1], minus[0] - minus[1], DELTA)
    atten = attenuation(preamps[15], preamps[16], trims[15], trims[16], gain)
    drain_p, drain_n, gate_p, gate_n, vth_p, vth_n, aux_source, aux_tail = single_row(output, "MARGIN", 8)
    return {"attenuation": atten,
            "trim_step_mv": 1e3 * max(steps(trims, atten)),
            "drain_margin_mv": 1e3 * drain_margin((drain_p, drain_n), (gate_p, gate_n), (vth_p, vth_n)),
            "aux_tail_vds_mv": 1e3 * (aux_source - aux_tail)}


# TRIP DECK

def trip_deck(env, values):
    lines = deck.preamble(env, "sa_range trip points at codes " + ", ".join(map(str, CODES)))
    lines += deck.buffered("low", 0) + deck.buffered("high", "{vdd}") + deck.buffered("en", "{vdd}")
    lines += [f"vsae sae_source 0 pulse(0 {{vdd}} {SAE_RISE} 30p 30p {SAE_WIDTH} 10n)",
              "xbuf_sae sae sae_source vbench 0 sg13g2_buf_1",
              "xbias en vbn vdd 0 sa_bias"]
    samples = []
    for index, (code, value) in enumerate(zip(CODES, values)):
        inp, inn = deck.input_levels(value, env.vdd)
        code_nets = " ".join("high" if level else "low" for level in bits(code))
        lines += [deck.reference(index)] + deck.data_lines(index, inp, inn)
        lines += [f"xdac{index} vref{index} en low {code_nets} trimp{index} trimn{index} vdd 0 trim_dac",
                  f"xsa{index} inp{index} inn{index} trimp{index} trimn{index} vbn sae out{index} out_b{index} "
                  "vdd 0 sense_amp"]
        lines += deck.output_loads(f"out{index}", f"out_b{index}")
        samples += [f"meas tran sample_out{index} find v(out{index}) at={SAE_RISE + SAMPLE}",
                    f"meas tran sample_out_b{index} find v(out_b{index}) at={SAE_RISE + SAMPLE}",
                    f'echo "LATCH {index} $&sample_out{index} $&sample_out_b{index}"']
    saved = " ".join(f"out{index} out_b{index}" for index in range(len(CODES)))
    control = [".control", f"save {saved}", f"tran 10p {SAE_RISE + SAMPLE + 0.05e-9}"] + samples + [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def trip_decisions(output, count, vdd):
    rows = deck.tagged_rows(output, "LATCH")
    if [int(row[0]) for row in rows] != list(range(count)) or any(len(row) != 3 for row in rows):
        raise MeasureError("latch samples are missing")
    return [decision(row[1], row[2], vdd) for row in rows]


# MAIN

def main():
    env = deck.environment()
    with open(env.netlist) as handle:
        devices = deck.subckt_devices(handle.read(), "sense_amp")
    main_p = deck.device_on_gate(devices, "INP")
    main_n = deck.device_on_gate(devices, "INN")
    aux_p = deck.device_on_gate(devices, "TRIMP")
    aux_n = deck.device_on_gate(devices, "TRIMN")
    aux_tail = deck.tail_of(devices, aux_p.source, (aux_p, aux_n))

    figures = dc_figures(deck.run(dc_deck(env, (main_p, main_n, aux_p, aux_tail)), env.folder, "operating_points"))

    runs = []

    def decide(values):
        runs.append(values)
        output = deck.run(trip_deck(env, values), env.folder, f"trip{len(runs):02d}")
        return trip_decisions(output, len(CODES), env.vdd)

    trips = dict(zip(CODES, trip.bisect(decide, len(CODES), -WINDOW, WINDOW, STEPS)))
    figures["trim_range_mv"] = 1e3 * trim_range(trips[0], trips[31])
    figures["offset_code16_mv"] = 1e3 * trips[16]

    for name in ("trim_range_mv", "trim_step_mv", "attenuation", "offset_code16_mv",
                 "drain_margin_mv", "aux_tail_vds_mv"):
        value = figures[name]
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (deck.DeckError, MeasureError, ValueError, OSError) as error:
        print(f"sa_range: {error}", file=sys.stderr)
        sys.exit(1)
