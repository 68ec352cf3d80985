import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import sense_loop as loop

BENCH = Path(__file__).resolve().parent
DECK = BENCH / "sa_noise.sp"
INCLUDES = ("sense_path.spice",)
SPECTRUM = "noise.txt"
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
SPOT = 100e6  # Hz, above the flicker corner and below the trim gates' roll-off
# The data lines' load in the sense path. The main pair's gate and the precharge devices add to
# it, so the kT/C taken on this alone is an upper bound.
LINE_CAPACITANCE = 35e-15
DECK_FIGURES = ("window_ps", "fall_mv", "temp_c", "gm_us", "drain_ff")
TIMEOUT = 600  # s, the deck takes about 12 s of CPU
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


# DECK OUTPUT
def deck_figures(log):
    """The deck's printed figures from its log; an ngspice error or a missing or garbled figure raises."""
    found = {}
    for line in log.splitlines():
        if line.lstrip().lower().startswith(("error", "fatal")):
            raise NoiseError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if not match or match.group(1) not in DECK_FIGURES:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{name} reads {text!r}, not a number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{name} is {text}")
        if name in found:
            raise NoiseError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in DECK_FIGURES if name not in found]
    if missing:
        raise NoiseError("the deck printed no " + ", ".join(missing))
    return found


def read_spectrum(path):
    """Frequencies and input-referred densities (V/sqrt(Hz)) from the deck's wrdata file."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) < 10 or any(len(row) != 2 for row in rows):
        raise NoiseError(f"{path} is not a spectrum of two columns and at least ten rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise NoiseError(f"{path} holds a field that is not a number") from None
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density <= 0):
        raise NoiseError(f"{path} has a non-finite value, a frequency out of order or a density of zero")
    return frequency, density


# ESTIMATE
def window_noise(frequency, density, window):
    """RMS input noise that an integration over window seconds keeps.

    The density is weighted by sinc^2(pi f window), which counts the flicker part and the
    roll-offs of the spectrum where a white density times 1 / (2 window) would not. Flicker
    below the spectrum's first frequency is left out, as drift of the offset.
    """
    weight = np.sinc(frequency * window) ** 2
    return math.sqrt(np.trapezoid(density ** 2 * weight, frequency))


def spot_density(frequency, density, at=SPOT):
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"the spectrum does not reach {at:.3g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def ktc(celsius, capacitance):
    """RMS difference of two nodes of capacitance each, released from the same level."""
    return math.sqrt(2 * BOLTZMANN * (celsius + ZERO_CELSIUS) / capacitance)


def estimate(deck, frequency, density):
    window = deck["window_ps"] * 1e-12
    drain = deck["drain_ff"] * 1e-15
    transconductance = deck["gm_us"] * 1e-6
    if window <= 0 or drain <= 0 or transconductance <= 0:
        raise NoiseError(f"window {window:.3g} s, drain {drain:.3g} F and gm {transconductance:.3g} S must be positive")

    # The drains integrate the pair's current over the window, so the reset kT/C left on them
    # at SAE reaches the input divided by gm T / C.
    gain = transconductance * window / drain
    white = spot_density(frequency, density)
    preamplifier = window_noise(frequency, density, window)
    drain_ktc = ktc(deck["temp_c"], drain) / gain
    line_ktc = ktc(deck["temp_c"], LINE_CAPACITANCE)
    return {
        "density_nv": white * 1e9,
        "noise_white_uv": white * math.sqrt(1 / (2 * window)) * 1e6,
        "noise_uv": preamplifier * 1e6,
        "integration_gain": gain,
        "drain_ktc_uv": drain_ktc * 1e6,
        "line_ktc_uv": line_ktc * 1e6,
        "total_noise_uv": math.sqrt(preamplifier ** 2 + drain_ktc ** 2 + line_ktc ** 2) * 1e6,
    }


def figures(log, spectrum):
    deck = deck_figures(log)
    return {**deck, **estimate(deck, *read_spectrum(spectrum))}


# RUNS
def deck_text(header, netlist):
    """The deck with the header, the netlist and the kit's standard cells included after its title."""
    title, body = DECK.read_text().split("\n", 1)
    return f"{title}\n{loop.setup_text(header, netlist)}{body}"


def run(folder, header, netlist, ngspice="ngspice"):
    """Run the deck in folder on a command bench's header and netlist and return its figures.

    The netlist must hold sense_amp, sa_bias, trim_dac, sae_delay and dout_latch. The figures
    are those that signoff prints for the deck bench, total_noise_uv among them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for include in INCLUDES:
        shutil.copyfile(BENCH / include, folder / include)
    (folder / "sa_noise.sp").write_text(deck_text(header, netlist))
    (folder / SPECTRUM).unlink(missing_ok=True)
    try:
        result = subprocess.run([ngspice, "-b", "sa_noise.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT, env=dict(os.environ))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NoiseError(f"ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    (folder / "sa_noise.log").write_text(log)
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited with {result.returncode}; see {folder / 'sa_noise.log'}")
    return figures(log, folder / SPECTRUM)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise NoiseError(f"cannot read the deck's log: {error.strerror}") from None
    for name, value in figures(log, folder / SPECTRUM).items():
        if name not in DECK_FIGURES:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NoiseError as error:
        print(f"sa_noise: {error}", file=sys.stderr)
        sys.exit(1)
