import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import macro_measure as measure  # noqa: E402
import sense_loop as loop  # noqa: E402

FORCED_MV = (20.0, 20.0, -20.0, -20.0)
FORCED_UA = (4.0, 4.0, -4.0, -4.0)  # 3 uA gave only 17.5 mV at ff_hot
HIGHEST_FOR_POSITIVE = 8
LOWEST_FOR_NEGATIVE = 23
CELLS = ("sense_amp", "sa_bias", "trim_dac", "dout_latch", "input_reg", "clock_gen", "sae_delay")
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"


def corners():
    with open(ROOT / "signoff" / "ophel_macro.limits.toml", "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def spice_settings():
    """Simulator options and init lines, the same as signoff's runs."""
    with open(ROOT / "signoff" / "ophel_macro.toml", "rb") as handle:
        spice = tomllib.load(handle)["spice"]
    return spice["options"], spice.get("init", [])


def header(corner, folder):
    lines = [
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".lib cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} vref={corner['params']['vref']}",
        f".option {spice_settings()[0]}",
    ]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist(folder):
    parts = []
    for cell in CELLS:
        source = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not source.is_file():
            raise SystemExit(f"{source} is missing; run make first")
        parts.append(source.read_text())
    path = folder / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def spiceinit(folder):
    models = KIT / "libs.tech" / "ngspice"
    lines = [f"setcs sourcepath = ( $sourcepath {models}/models )", "set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += spice_settings()[1]
    lines += [f"osdi '{models}/osdi/{name}.osdi'" for name in ("psp103", "psp103_nqs", "r3_cmc")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def forced_differentials(table, vdd):
    """Median INP - INN of each amplifier at SAE's 50 % rises after reset release, in mV."""
    time = measure.column(table, "time")
    rises = measure.crossings(time, measure.column(table, "v(sae)"), vdd / 2, True)
    rises = rises[rises > loop.RELEASE]
    if len(rises) < 10:
        raise measure.MeasureError(f"SAE fired {len(rises)} times after reset release")
    result = []
    for amplifier in range(loop.AMPLIFIERS):
        values = [measure.value_at(time, measure.column(table, f"v(inp{amplifier})"), at)
                  - measure.value_at(time, measure.column(table, f"v(inn{amplifier})"), at) for at in rises]
        result.append(1e3 * float(np.median(values)))
    return result


def check(codes, forced=FORCED_MV):
    """Names of the amplifiers whose code went the wrong way for its forced offset, or whose forcing fell short."""
    misses = []
    for amplifier, (wanted, reached) in enumerate(zip(FORCED_MV, forced)):
        if wanted * reached <= 0 or abs(reached) < abs(wanted):
            misses.append(f"amplifier {amplifier} saw {reached:+.1f} mV at SAE, not {wanted:+.0f} mV or beyond")
    for amplifier, (forced, code) in enumerate(zip(FORCED_MV, codes)):
        if forced > 0 and code > HIGHEST_FOR_POSITIVE or forced < 0 and code < LOWEST_FOR_NEGATIVE:
            misses.append(f"amplifier {amplifier} ({forced:+.0f} mV) ended at code {code}")
    return misses


def run_corner(name, corner):
    folder = ROOT / "build" / "calibration_force" / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    stimuli = loop.calibration_stimuli(corner["vdd"], ROOT, FORCED_UA)
    table = loop.run("sense_calibration.sp", stimuli, folder, "calibration", header(corner, folder), netlist(folder),
                     "calibration.txt")
    return loop.found_codes(table, corner["vdd"]), forced_differentials(table, corner["vdd"])


def outcome(name, corner):
    try:
        codes, forced = run_corner(name, corner)
    except (loop.SimulationError, measure.MeasureError) as error:
        return f"{name}: {error}", True
    misses = check(codes, forced)
    reached = ", ".join(f"{value:+.1f}" for value in forced)
    return f"{name}: codes {codes} for {reached} mV at SAE: {'; '.join(misses) or 'as expected'}", bool(misses)


def main(names):
    if not names:
        raise SystemExit("name at least one corner")
    known = corners()
    for name in names:
        if name not in known:
            raise SystemExit(f"no corner {name} in the limits file")

    # one ngspice process a corner, side by side
    with ThreadPoolExecutor(len(names)) as pool:
        results = list(pool.map(lambda name: outcome(name, known[name]), names))
    for line, _ in results:
        print(line)
    return 1 if any(failed for _, failed in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
