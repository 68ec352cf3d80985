import argparse
import json
import os
import re
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

FIGURE_LINE = re.compile(r"^(\S+) (\S+): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (.*)$")
PAIR = re.compile(r"([\w.]+)=([^,\s]+)")
STOP_WORDS = re.compile(r"error|abort|too small|singular|trouble|fatal|failed|timed? ?out|killed|not converge",
                        re.IGNORECASE)
LOG_TAIL = 4


def read_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    rows = [row for row in config["spec"]]
    return config, corners, benches, rows


def git(*words):
    result = subprocess.run(["git", *words], capture_output=True, text=True, check=True)
    return result.stdout.strip()


# ONE RUN

def log_reasons(folder):
    """Lines that name why a simulation or its post script stopped, newest last."""
    reasons = []
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            lines = [line.strip() for line in handle if line.strip()]
        hits = [line for line in lines if STOP_WORDS.search(line)]
        if name == "post.log" and not hits:
            hits = [line for line in lines if "=" not in line][-1:]
        reasons += [f"{name}: {line}" for line in hits[-LOG_TAIL:]]
    return reasons


def read_run(run):
    """Figures, signoff's row verdicts and stop reasons of one run, from what it left in its folder."""
    bench, corner = run["bench"], run["corner"]
    out = run["out"] if "out" in run else run["log"].removesuffix(".log")
    with open(out + ".log", errors="replace") as handle:
        printed = [line.rstrip("\n") for line in handle]
    figures, rows, other = {}, {}, []
    for line in printed:
        row = ROW_LINE.match(line)
        figure = FIGURE_LINE.match(line)
        if row:
            rows[row.group(1)] = row.group(2)
        elif figure and figure.group(1) == bench and figure.group(2) == corner:
            figures.update(PAIR.findall(figure.group(3)))
        elif line.strip():
            other.append(line.strip())
    reasons = log_reasons(os.path.join(out, "spec", bench, corner))
    return {**run, "figures": figures, "rows": rows, "printed": other, "reasons": reasons}


def run_one(config_path, bench, corner, out_root, lock):
    out = os.path.join(out_root, bench, corner)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    command = ["signoff", "sim", config_path, bench, "--corner", corner, "-j", "1", "--out", out]
    with lock:
        print(f"start {bench} {corner}", flush=True)
    begin = time.monotonic()
    with open(out + ".log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - begin

    # The CPU time of wait4 covers signoff and the ngspice and post processes it waited for.
    result = {
        "started": time.strftime("%Y-%m-%d %H:%M", time.localtime(time.time() - wall)),
        "bench": bench,
        "corner": corner,
        "exit": process.returncode,
        "wall_s": round(wall, 1),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "out": out,
    }
    figures = read_run(result)["figures"]
    with lock:
        print(f"done {bench} {corner}: exit {process.returncode}, {wall:.0f} s wall, "
              f"{result['cpu_s']:.0f} s CPU, {' '.join(f'{k}={v}' for k, v in figures.items()) or 'no figure'}",
              flush=True)
    return result


# TABLE

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def cell_text(run, row):
    if run is None:
        return "not run"
    figure = row["figure"].split(".", 1)[1]
    value = run["figures"].get(figure)
    status = run["rows"].get(row["name"], "")
    if value is None:
        return "stopped" if run["exit"] != 0 else "no figure"
    if status.startswith("met"):
        return value
    if status:
        return f"{value} (missed)"
    return f"{value} (not judged)"


def problems(runs, rows_of):
    """Every run that stopped, printed no figure, or missed a row, with the reason its logs give."""
    found = []
    for run in runs:
        missing = [row["name"] for row in rows_of[run["bench"]]
                   if row["figure"].split(".", 1)[1] not in run["figures"]]
        missed = [f"{name} ({text})" for name, text in run["rows"].items() if not text.startswith("met")]
        if run["exit"] == 0 and not missing and not missed:
            continue
        what = []
        if run["exit"] != 0:
            what.append(f"signoff sim exited {run['exit']}")
        if missing:
            what.append("no figure for " + ", ".join(missing))
        if missed:
            what.append("missed " + "; ".join(missed))
        reasons = run["reasons"] or [line for line in run["printed"] if not line.startswith("Not a sign-off")][-LOG_TAIL:]
        found.append((run, what, reasons or ["no reason found in the logs"]))
    return found


def rst_table(header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def format_line(items):
        return "  ".join(str(item).ljust(width) for item, width in zip(items, widths)).rstrip()
    return "\n".join([rule, format_line(header), rule, *map(format_line, lines), rule])


def netlists_text(config):
    """Which blocks the runs simulate from their extracted layout, from the configuration's cells."""
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if "layout" in cell)
    if not drawn:
        return "Every figure comes from the schematic, as no layout is extracted yet."
    return (f"Every bench simulates the extracted netlist of the drawn {', '.join(drawn)}; the other "
            "blocks are schematics.")


def write_note(path, config, corners, benches, rows, results, not_run, remarks):
    rows_of = {bench: [row for row in rows if row["figure"].split(".", 1)[0] == bench] for bench in benches}
    corner_of = {corner["name"]: corner for corner in config["corner"]}
    runs = [read_run(results[key]) for key in sorted(results)]
    results = {f"{run['bench']}/{run['corner']}": run for run in runs}
    text = []

    text += ["Crossings", "=========", ""]
    jobs = max(run["jobs"] for run in runs) if runs else 0
    text += [textwrap.fill(
        "The locked corners pair slow devices with cold and fast devices with heat. We also run each "
        "block's shortest bench once at the crossings of the specification's ranges below, outside CI "
        "and outside sign-off, with the limits of the locked rows. ``make crossings`` runs them through "
        f"``signoff sim`` with bench/crossings.toml, at most {jobs} simulations at a time, and writes this "
        f"note. {netlists_text(config)}", 96), ""]
    commits = sorted({run["commit"] for run in runs})
    if runs:
        first = min(run["started"] for run in runs)
        text += [f"The runs below were made on commit{'s' if len(commits) > 1 else ''} {', '.join(commits)}, "
                 f"the first started {first}.", ""]

    text += ["Corners", "-------", ""]
    text += [rst_table(["Crossing", "Devices", "VDD (V)", "Temperature (C)", "res, cap, hbt", "VREF (V)"],
                       [[name, corner_of[name]["process"], f"{corner_of[name]['vdd']:g}",
                         f"{corner_of[name]['temp']:g}", corner_of[name].get("res", "typ"),
                         f"{corner_of[name]['params']['vref']:g}"] for name in corners]), ""]

    text += ["Figures", "-------", ""]
    text += ["A figure alone means that signoff judged the row met at that crossing. \"stopped\" means",
             "that the run ended without the figure, \"not run\" that the bench was not started, and",
             "\"not valid\" that the bench's own figures show it did not measure the block (see below).", ""]
    header = ["Bench", "Row", "Limit", *corners]
    lines = []
    for bench in benches:
        for row in rows_of[bench]:
            cells = [cell_text(results.get(f"{bench}/{corner}"), row) for corner in corners]
            if bench in remarks:
                cells = [cell if cell in ("not run", "stopped", "no figure") else f"{cell} (not valid)"
                         for cell in cells]
            lines.append([bench, row["name"], limit_text(row), *cells])
    text += [rst_table(header, lines), ""]

    judged = {row["figure"] for row in rows}
    extra = []
    for bench in benches:
        names = []
        for corner in corners:
            run = results.get(f"{bench}/{corner}")
            names += [name for name in (run["figures"] if run else []) if name not in names]
        for name in names:
            if f"{bench}.{name}" in judged:
                continue
            extra.append([bench, name, *[results[f"{bench}/{corner}"]["figures"].get(name, "none")
                                         if f"{bench}/{corner}" in results else "not run" for corner in corners]])
    if extra:
        text += ["The benches also print figures that no row judges here:", ""]
        text += [rst_table(["Bench", "Figure", *corners], extra), ""]

    text += ["Stops and misses", "----------------", ""]
    found = problems(runs, rows_of)
    if not found:
        text += ["Every run that was started printed all its figures, and signoff judged every row met.", ""]
    for run, what, reasons in found:
        text += [f"- **{run['bench']} at {run['corner']}**: {', '.join(what)}. The logs give:", ""]
        text += [f"  - ``{reason}``" for reason in reasons]
        text += [""]
    for bench in benches:
        if any(f"{bench}/{corner}" in results for corner in corners):
            continue
        reason = not_run.get(bench, "no reason was given")
        text += [f"- **{bench}** was not run at any crossing, because {reason}.", ""]
    for bench, remark in remarks.items():
        text += [textwrap.fill(f"- **{bench}**: {remark}", 96, subsequent_indent="  "), ""]

    text += ["Run times", "---------", ""]
    text += ["Each run is one ``signoff sim`` on one ngspice thread. CPU time counts signoff, ngspice and",
             "the post script.", ""]
    text += [rst_table(["Bench", "Crossing", "Commit", "Started", "Exit", "Wall (s)", "CPU (s)"],
                       [[run["bench"], run["corner"], run["commit"], run["started"], run["exit"],
                         f"{run['wall_s']:.0f}", f"{run['cpu_s']:.0f}"] for run in runs]), ""]

    with open(path, "w") as handle:
        handle.write("\n".join(text))


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="bench/crossings.toml")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--benches", nargs="*")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--not-run", action="append", default=[], metavar="BENCH=REASON")
    parser.add_argument("--remark", action="append", default=[], metavar="BENCH=TEXT")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--note", default="doc/crossings.rst")
    parser.add_argument("--table-only", action="store_true", help="rewrite the note from the saved runs")
    args = parser.parse_args()

    config, corners, benches, rows = read_config(args.config)
    wanted = args.benches or benches
    not_run = dict(item.split("=", 1) for item in args.not_run)
    remarks = dict(item.split("=", 1) for item in args.remark)
    unknown = [name for name in [*wanted, *not_run, *remarks] if name not in benches]
    unknown += [name for name in args.corners or [] if name not in corners]
    if unknown:
        print(f"crossings: not in {args.config}: {', '.join(unknown)}", file=sys.stderr)
        return 2

    # Results of earlier passes are kept, so a bench run later joins the same table. Each run
    # records its own commit, so a stale one shows in the run times.
    store = os.path.join(args.out, "results.json")
    results = {}
    if os.path.exists(store):
        with open(store) as handle:
            results = json.load(handle)
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " (modified)"

    jobs = [] if args.table_only else [(bench, corner) for bench in wanted for corner in args.corners or corners]
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(run_one, args.config, bench, corner, args.out, lock) for bench, corner in jobs]
        for future in futures:
            run = future.result()
            run["commit"] = commit
            run["jobs"] = args.jobs
            results[f"{run['bench']}/{run['corner']}"] = run
            with open(store, "w") as handle:
                json.dump(results, handle, indent=1)

    write_note(args.note, config, corners, benches, rows, results, not_run, remarks)
    rows_of = {bench: [row for row in rows if row["figure"].startswith(bench + ".")] for bench in benches}
    judged = [f"{bench}/{corner}" for bench, corner in jobs] or list(results)
    bad = problems([read_run(results[key]) for key in judged], rows_of)
    print(f"crossings: {len(judged)} runs, {len(bad)} stopped or missed; table in {args.note}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
