import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"

# The logic bench drives the power window, around the model of the typical corner with the routed
# calibrator in place of its RTL.
TESTBENCH = (ROOT / "bench" / "logic_tb.sv", ROOT / "model" / "ophel_macro.sv")
TESTBENCH_OPTIONS = ("-DGATE_LEVEL", f'-Plogic_tb.TABLE="{ROOT / "model" / "tables" / "tt.txt"}"')
SCOPE = "logic_tb.dut.calibrator"

PLATFORM = "ihp-sg13g2"
DESIGN = "trim_calibrator"
NUM_CORES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
CLOCK_HZ = 200e6
WINDOW_CYCLES = 200
SETTLE_CYCLES = 4  # after READY, so that the gate has closed before the window opens

FLOW_MINUTES = 20
TOOL_MINUTES = 5


class FlowError(Exception):
    pass


# REPORT PARSING
def route_violations(report):
    """Violations listed in a detailed-route DRC report; the router writes it empty when clean."""
    count = 0
    boxes = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif count and line[0].isspace():
            if line.strip().startswith("bbox ="):
                boxes += 1
        else:
            raise FlowError(f"route report line {number} unreadable: {line.strip()[:60]}")
    if boxes != count:
        raise FlowError(f"route report lists {count} violations but {boxes} boxes")
    return count


def logged_route_violations(log):
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("route log holds no violation count")
    return int(counts[-1])


def worst_slacks(report):
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", report, re.MULTILINE):
        if kind in slacks:
            raise FlowError(f"two worst {kind} slacks in one timing report")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack '{value}' is not a number") from None
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"timing report holds no worst {kind} slack")
        if not math.isfinite(slacks[kind]):
            raise FlowError(f"worst {kind} slack is {slacks[kind]}, nothing constrained")
    return slacks["max"], slacks["min"]


def judge_corners(reports):
    """Worst setup and hold slack over the corners' timing reports, and each corner's own."""
    figures = {}
    for corner, report in reports.items():
        figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"] = worst_slacks(report)
    if not figures:
        raise FlowError("no corner was timed")
    figures["setup_slack_ns"] = min(figures[f"setup_slack_{corner}_ns"] for corner in reports)
    figures["hold_slack_ns"] = min(figures[f"hold_slack_{corner}_ns"] for corner in reports)
    return figures


def design_area(report):
    found = re.findall(r"^Design area (\S+) um\^2", report, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("timing report holds no design area")
    return float(found[0])


def power_totals(report):
    """Internal, switching, leakage and total power in watts from report_power's Total line."""
    found = re.findall(r"^Total((?:\s+\S+){4})\s+100\.0%\s*$", report, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("power report holds no total line")
    try:
        internal, switching, leakage, total = (float(value) for value in found[0].split())
    except ValueError:
        raise FlowError(f"power total line unreadable: {found[0].strip()}") from None
    if not math.isclose(internal + switching + leakage, total, rel_tol=0.01, abs_tol=1e-12):
        raise FlowError("power report's parts do not add up to its total")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def annotation(report):
    """Pins annotated from the VCD; every pin must be, or the activity is the tool's guess."""
    vcd = re.findall(r"^vcd\s+(\d+)\s*$", report, re.MULTILINE)
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", report, re.MULTILINE)
    if len(vcd) != 1 or len(missing) != 1:
        raise FlowError("power report holds no activity annotation")
    if int(vcd[0]) == 0 or int(missing[0]) != 0:
        raise FlowError(f"{missing[0]} pins without activity from the VCD, {vcd[0]} with")
    return int(vcd[0])


def cell_powers(report):
    """(total watts, instance, master) of every instance, highest first."""
    masters = {name.replace("\\", ""): master
               for name, master in re.findall(r"^master (\S+) (\S+)\s*$", report, re.MULTILINE)}
    cells = []
    for line in report.splitlines():
        fields = line.split()
        if len(fields) != 5 or not re.fullmatch(r"[-+0-9.e]+", fields[0]):
            continue
        name = fields[4].replace("\\", "")
        if name not in masters:
            raise FlowError(f"power report names an unknown instance {fields[4]}")
        try:
            cells.append((float(fields[3]), name, masters[name]))
        except ValueError:
            raise FlowError(f"power line unreadable: {line.strip()}") from None
    if not cells:
        raise FlowError("power report holds no instance powers")
    return sorted(cells, reverse=True)


def clock_frequency(vcd, scope, name="clk"):
    """Frequency of a 1-bit signal over the whole dump, from its rising edges."""
    path = []
    code = None
    for line in vcd.splitlines():
        fields = line.split()
        if fields[:1] == ["$scope"] and len(fields) > 2:
            path.append(fields[2])
        elif fields[:1] == ["$upscope"]:
            path.pop()
        elif fields[:1] == ["$var"] and len(fields) > 4 and ".".join(path) == scope and fields[4] == name:
            code = fields[3]
        elif fields[:1] == ["$enddefinitions"]:
            break
    if code is None:
        raise FlowError(f"VCD holds no {name} in {scope}")

    now = None
    value = None
    rises = []
    for line in vcd.splitlines():
        if line.startswith("#"):
            now = int(line[1:])
        elif line[:1] in ("0", "1", "x", "z") and line[1:].strip() == code:
            if value == "0" and line[0] == "1":
                rises.append(now)
            value = line[0]
    if len(rises) < 2:
        raise FlowError(f"{name} does not toggle in the VCD")
    unit = re.search(r"\$timescale\s+1\s*(s|ms|us|ns|ps|fs)\s+\$end", vcd)
    if unit is None:
        raise FlowError("VCD timescale is not 1 s, ms, us, ns, ps or fs")
    seconds = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[unit.group(1)]
    return (len(rises) - 1) / ((rises[-1] - rises[0]) * seconds)


# RUNS
def run(command, log, minutes, env=None, cwd=None):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                    timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{Path(command[0]).name} stopped after {minutes} minutes, see {log}") from None
    except OSError as error:
        raise FlowError(f"{command[0]}: {error.strerror}") from None
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited {result.returncode}, see {log}")
    return text


def tool_environment(folder):
    # Yosys and OpenROAD keep history and runtime files under HOME and XDG_RUNTIME_DIR
    home = folder / "home"
    runtime = home / "runtime"
    runtime.mkdir(parents=True, exist_ok=True)
    runtime.chmod(0o700)
    env = dict(os.environ, HOME=str(home), XDG_RUNTIME_DIR=str(runtime))
    env.pop("MAKEFLAGS", None)
    return env


def read(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError:
        raise FlowError(f"{what} {path} missing") from None


def window_probe(path, vcd):
    """A second top module that dumps the calibrator from a few cycles after READY.

    Icarus 13 finds an unknown in the concatenation of these three netlist ports where there is
    none, so each is tested on its own.
    """
    path.write_text(f"""`timescale 1ns / 1ps
module power_window;
  initial begin
    wait ({SCOPE}.ready === 1'b1);
    repeat ({SETTLE_CYCLES}) @(posedge {SCOPE}.clk);
    if ($isunknown({SCOPE}.code) || $isunknown({SCOPE}.cal) || $isunknown({SCOPE}.ready))
      $fatal(1, "power window: unknown output after READY");
    $dumpfile("{vcd}");
    $dumpvars(0, {SCOPE});
    repeat ({WINDOW_CYCLES}) @(posedge {SCOPE}.clk);
    $display("power window: {WINDOW_CYCLES} cycles");
    $finish;
  end
endmodule
""")


def main(arguments):
    if len(arguments) > 1:
        raise FlowError("usage: run_flow.py [FOLDER]")
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("give a folder or set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    if folder == ROOT or ROOT in folder.parents and folder.relative_to(ROOT).parts[0] != "build":
        raise FlowError(f"{folder} lies in the repository outside build/")
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    start = time.monotonic()

    # STOCK FLOW
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = tool_environment(folder)
    variant = f"{PLATFORM}/{DESIGN}/base"
    results = work / "results" / variant
    reports = work / "reports" / variant
    logs = work / "logs" / variant
    run(["make", "-C", str(work), "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", f"{logs}/6_report.log", f"{results}/6_final.sdc"],
        folder / "flow.log", FLOW_MINUTES, env=env)
    odb, sdc, spef, netlist = (results / name for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v"))
    for path in (odb, sdc, spef, netlist):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path.name}")
    figures = {}

    # ROUTE
    violations = route_violations(read(reports / "5_route_drc.rpt", "route report"))
    logged = logged_route_violations(read(logs / "5_2_route.log", "route log"))
    if violations != logged:
        raise FlowError(f"route report lists {violations} violations, its log {logged}")
    figures["route_violations"] = violations

    # TIMING
    libraries = Path(flow_home) / "platforms" / PLATFORM / "lib"
    timing = {}
    for corner, liberty in CORNERS.items():
        timing_env = dict(env, FLOW_LIBERTY=str(libraries / liberty), FLOW_ODB=str(odb), FLOW_SDC=str(sdc),
                          FLOW_SPEF=str(spef))
        timing[corner] = run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")],
                             folder / f"timing_{corner}.log", TOOL_MINUTES, env=timing_env)
    slacks = judge_corners(timing)
    figures["setup_slack_ns"] = slacks.pop("setup_slack_ns")
    figures["hold_slack_ns"] = slacks.pop("hold_slack_ns")
    figures["area_um2"] = design_area(timing["slow"])
    figures.update(slacks)

    # GATE-LEVEL SIMULATION
    probe = folder / "power_window.v"
    vcd = folder / "power_window.vcd"
    window_probe(probe, vcd)
    cells = Path(pdk_root) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "verilog"
    run(["iverilog", "-g2012", "-o", str(folder / "power.vvp"), "-s", SCOPE.split(".")[0], "-s", "power_window",
         *TESTBENCH_OPTIONS, *map(str, TESTBENCH), str(probe), str(netlist), str(cells / "sg13g2_stdcell.v"),
         str(cells / "sg13g2_udp.v")],
        folder / "iverilog.log", TOOL_MINUTES, env=env)
    simulation = run(["vvp", "-n", str(folder / "power.vvp")], folder / "vvp.log", TOOL_MINUTES, env=env,
                     cwd=folder)
    if f"power window: {WINDOW_CYCLES} cycles" not in simulation:
        raise FlowError("the bench ended before the power window closed, see vvp.log")
    frequency = clock_frequency(read(vcd, "VCD"), SCOPE)
    if not math.isclose(frequency, CLOCK_HZ, rel_tol=0.01):
        raise FlowError(f"clk runs at {frequency / 1e6:.1f} MHz in the window, not {CLOCK_HZ / 1e6:.0f}")

    # POWER
    power_env = dict(env, FLOW_LIBERTY=str(libraries / TYPICAL), FLOW_ODB=str(odb), FLOW_SDC=str(sdc),
                     FLOW_SPEF=str(spef), FLOW_VCD=str(vcd), FLOW_SCOPE=SCOPE.replace(".", "/"))
    report = run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "power.tcl")],
                 folder / "power.log", TOOL_MINUTES, env=power_env)
    annotation(report)
    power = power_totals(report)
    figures["power_uw"] = 1e6 * power["total"]
    for part in ("internal", "switching", "leakage"):
        figures[f"power_{part}_uw"] = 1e6 * power[part]

    for total, name, master in cell_powers(report)[:5]:
        print(f"power by cell: {name} ({master}) {1e6 * total:.3f} uW")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["wall_s"] = time.monotonic() - start
    figures["cpu_s"] = children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
