#!/usr/bin/env python3
import argparse
import statistics
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import icarus  # noqa: E402
import model_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot")
MACROS = 250  # four amplifiers each
RESIDUAL_LIMIT_MV = 4.0
SEED = 2026


def untrimmed_offsets(run, corner):
    """Untrimmed offsets in mV of every amplifier of every sa_trim sample at a corner of a signoff run."""
    offsets = []
    details = sorted(Path(run).glob(f"spec/sa_trim/{corner}_sample_*/sa_trim_detail.txt"))
    for path in details:
        lines = path.read_text().split("\n")
        header = lines[0].split()
        try:
            column = header.index("untrimmed_mv")
            offsets += [float(line.split()[column]) for line in lines[1:] if line.strip()]
        except (ValueError, IndexError):
            raise model_table.TableError(f"{path} has no readable untrimmed_mv column") from None
    if len(offsets) < 8:
        raise model_table.TableError(f"{run} holds {len(offsets)} untrimmed offsets at {corner}, too few for a sigma")
    return offsets


def reach(values, mean):
    """Distance in mV from the mean untrimmed offset to the nearer of those that codes 0 and 31 cancel."""
    lowest = values["trip_code16_mv"] - values["trip_code0_mv"]
    highest = values["trip_code16_mv"] - values["trip_code31_mv"]
    if not lowest < mean < highest:
        raise model_table.TableError(f"the mean offset {mean:.2f} mV lies outside the trim's {lowest:.2f} to {highest:.2f} mV")
    return min(mean - lowest, highest - mean)


def testbench(table, vref, offsets, seed):
    """Text of a testbench that calibrates one model macro for every four offsets and prints each residual."""
    lines = ["`timescale 1ps / 1fs", "module yield_tb;", "  logic CLK = 1'b0;", "  logic RST_N = 1'b0;",
             "  real VREF;", "  always #2500 CLK = !CLK;"]
    for macro in range(len(offsets) // 4):
        own = ", ".join(f".OFFSET{amplifier}_MV({offsets[4 * macro + amplifier]:.6f})" for amplifier in range(4))
        lines.append(f'  ophel_macro #(.TABLE("{table}"), {own}, .NOISE_SEED({seed + macro})) macro{macro} '
                     "(.CLK, .RST_N, .CE(1'b0), .WE(1'b0), .A(6'd0), .DIN(4'd0), .SLEEP(1'b0), .DOUT(), .READY(), .VREF);")
    lines += ["  initial begin", f"    VREF = {vref};", "    repeat (3) @(posedge CLK);", "    #250 RST_N = 1'b1;",
              "    repeat (17) @(posedge CLK);"]
    for macro in range(len(offsets) // 4):
        lines.append(f"    if (macro{macro}.READY !== 1'b1) $fatal(1, \"macro {macro} not ready\");")
        for amplifier in range(4):
            lines.append(f'    $display("residual {4 * macro + amplifier} %.4f %0d", macro{macro}.residual_mv({amplifier}), '
                         f'macro{macro}.code_of({amplifier}));')
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def corner_yield(run, corner, folder):
    table = model_table.committed(corner)
    values = model_table.complete(model_table.read(table))
    measured = untrimmed_offsets(run, corner)
    mean, sigma = statistics.fmean(measured), statistics.stdev(measured)
    rng = np.random.default_rng(SEED + CORNERS.index(corner))
    drawn = rng.normal(mean, sigma, 4 * MACROS)
    own = list(drawn - values["trip_code16_mv"])
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "yield_tb.sv"
    source.write_text(testbench(table, values["vref_v"], own, SEED))
    text = icarus.simulate(folder, "yield", "yield_tb", [source, *icarus.MODEL])
    results = [(float(fields[2]), int(fields[3])) for fields in (line.split() for line in text.splitlines())
               if fields[:1] == ["residual"]]
    if len(results) != 4 * MACROS:
        raise icarus.SimulationError(f"{corner}: {len(results)} residuals printed, not {4 * MACROS}")
    residuals = [value for value, _ in results]
    trim_range = min(values["trip_code0_mv"], -values["trip_code31_mv"])
    within = sum(abs(value) <= RESIDUAL_LIMIT_MV for value in residuals)
    saturated = sum(abs(value) > RESIDUAL_LIMIT_MV and code in (0, 31) for value, code in results)
    return {"corner": corner, "amplifiers": len(measured), "mean": mean, "sigma": sigma, "noise": values["noise_uv"],
            "range": trim_range, "range_sigmas": reach(values, mean) / sigma, "within": 100.0 * within / len(residuals),
            "beyond": len(residuals) - within, "saturated": saturated, "worst": max(abs(value) for value in residuals)}


def report(rows, run, out):
    lines = ["Yield by the model", "==================", "",
             f"We calibrated {4 * MACROS:,} amplifiers a corner with the macro model and its committed parameter",
             "tables (``make yield``). The untrimmed offsets are drawn from a normal distribution with the",
             f"mean and sigma of the sa_trim amplifiers of {run}, and every decision of the",
             "calibration carries the table's Gaussian input noise. The reach in sigmas is the distance",
             "from the mean offset to the nearer of the two untrimmed offsets that codes 0 and 31 cancel,",
             "over the sigma, and an amplifier beyond 4 mV counts as saturated where its code is 0 or 31.",
             "These figures come from the model.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Amplifiers measured", "     - Mean (mV)", "     - Sigma (mV)",
             "     - Noise (uV)", "     - Trim range (mV)", "     - Reach in sigmas",
             f"     - Within {RESIDUAL_LIMIT_MV:g} mV (%)", "     - Beyond, of them saturated", "     - Worst residual (mV)"]
    for row in rows:
        lines += [f"   * - {row['corner']}", f"     - {row['amplifiers']}", f"     - {row['mean']:.2f}",
                  f"     - {row['sigma']:.2f}", f"     - {row['noise']:.0f}", f"     - {row['range']:.1f}",
                  f"     - {row['range_sigmas']:.2f}", f"     - {row['within']:.1f}",
                  f"     - {row['beyond']}, {row['saturated']}", f"     - {row['worst']:.2f}"]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="residual-offset yield of the calibration, by the model")
    parser.add_argument("--run", required=True, help="words naming the signoff run, for the record")
    parser.add_argument("--out", default=str(ROOT / "doc" / "yield.rst"))
    parser.add_argument("--work", default=str(ROOT / "build" / "yield"))
    parser.add_argument("folder", help="the signoff output folder whose sa_trim samples give the offsets")
    args = parser.parse_args(argv)
    try:
        rows = [corner_yield(args.folder, corner, Path(args.work) / corner) for corner in CORNERS]
    except (model_table.TableError, icarus.SimulationError, OSError) as error:
        print(f"model_yield: {error}", file=sys.stderr)
        return 1
    report(rows, args.run, args.out)
    for row in rows:
        print(f"{row['corner']}: {row['within']:.1f} % within {RESIDUAL_LIMIT_MV:g} mV ({row['saturated']} of "
              f"{row['beyond']} beyond saturated), worst {row['worst']:.2f} mV, reach {row['range_sigmas']:.2f} sigma")
    return 0


if __name__ == "__main__":
    sys.exit(main())
