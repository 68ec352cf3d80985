#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
SIZE = (6.4, 3.6)


class RunError(Exception):
    pass


def figures(folder):
    """Every 'name = number' line that the logs of one bench run printed."""
    values = {}
    for log in sorted(Path(folder).glob("*.log")):
        for name, value in FIGURE.findall(log.read_text(errors="replace")):
            values[name] = float(value)
    if not values:
        raise RunError(f"{folder} holds no figures")
    return values


def run_figure(run, bench, point, name):
    folder = Path(run) / "spec" / bench / point
    values = figures(folder)
    if name not in values:
        raise RunError(f"{folder} has no {name}")
    return values[name]


def samples(run, bench, corner, name):
    folders = sorted(Path(run).glob(f"spec/{bench}/{corner}_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not folders:
        raise RunError(f"{run} has no {bench} samples at {corner}")
    return [(int(folder.name.split("_")[-1]), figures(folder)[name]) for folder in folders]


def access_plot(run, out):
    transistors = [run_figure(run, "macro_read", corner, "access_ns") for corner in CORNERS]
    model = [run_figure(run, "model", corner, "model_access_ns") for corner in CORNERS]
    positions = range(len(CORNERS))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar([x - 0.2 for x in positions], transistors, 0.4, label="transistors, extracted sense amplifier (macro_read)")
    axes.bar([x + 0.2 for x in positions], model, 0.4, label="model (model bench)")
    axes.axhline(2.5, color="black", linestyle="--", linewidth=1, label="specification, 2.5 ns")
    axes.set_xticks(list(positions), CORNERS)
    axes.set_ylabel("read access (ns)")
    axes.set_ylim(0, 3.0)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def residual_plot(run, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 2]})
    for offset, corner in enumerate(CORNERS):
        points = samples(run, "sa_trim", corner, "residual_offset_mv")
        left.plot([sample + 0.12 * (offset - 2) for sample, _ in points], [value for _, value in points], "o",
                  markersize=3, label=corner)
    left.axhline(4.0, color="black", linestyle="--", linewidth=1)
    left.set_xlabel("mismatch sample")
    left.set_ylabel("largest residual offset (mV)")
    left.set_ylim(0, 4.5)
    left.legend(fontsize=6, ncol=3, loc="lower right")
    points = samples(run, "sa_trim", "ss_cold", "resolve_ps")
    right.plot([sample for sample, _ in points], [value for _, value in points], "o", markersize=3, color="C1")
    right.axhline(600, color="black", linestyle="--", linewidth=1)
    right.set_xlabel("mismatch sample, ss_cold")
    right.set_ylabel("resolve time, +-8 mV (ps)")
    right.set_ylim(400, 650)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def range_trips(run, corner):
    """(code, trip point in mV) that sa_range measured at a corner."""
    path = Path(run) / "spec" / "sa_range" / corner / "sa_range_detail.txt"
    try:
        lines = path.read_text().splitlines()
        return [(int(fields[0]), float(fields[1])) for fields in (line.split() for line in lines[1:]) if fields]
    except (OSError, ValueError, IndexError):
        raise RunError(f"cannot read {path}") from None


def transfer_plot(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        table = model_table.read(model_table.committed(corner))
        codes = [0, 16, 31]
        trips = [table["trip_code0_mv"], table["trip_code16_mv"], table["trip_code31_mv"]]
        axes.plot(codes, trips, color=f"C{index}", linewidth=1, label=corner)
        measured = [(8, (trips[0] + trips[1]) / 2 + run_figure(run, "model_trim", corner, "line_error_code8_mv"))]
        measured += range_trips(run, corner)
        axes.plot([code for code, _ in measured], [trip for _, trip in measured], "o", color=f"C{index}", markersize=3)
    axes.axhline(30, color="black", linestyle="--", linewidth=1)
    axes.axhline(-30, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point, INP - INN (mV)")
    axes.set_title("lines: model tables; dots: extracted amplifier (sa_range, model_trim)", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from a signoff run folder")
    parser.add_argument("run", help="signoff output folder, such as build/signoff/ophel_macro")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    try:
        access_plot(args.run, Path(args.out) / "access_time.png")
        residual_plot(args.run, Path(args.out) / "residual_offset.png")
        transfer_plot(args.run, Path(args.out) / "trim_transfer.png")
    except (RunError, model_table.TableError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
