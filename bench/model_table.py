import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "model" / "tables"

CORNER = ("corner", "vdd_v", "temp_c", "vref_v")
TIMING = ("t_clk_wl_ps", "t_wl_sae_ps", "i_cell_ua", "c_line_ff", "t_sense_100mv_ps", "t_sense_tau_ps",
          "t_dout_rise_ps", "t_dout_fall_ps", "read_power_uw", "standby_ua")
TRIM = ("trip_code0_mv", "trip_code16_mv", "trip_code31_mv", "noise_uv")
NAMES = CORNER + TIMING + TRIM


class TableError(Exception):
    pass


def read(path):
    """Parameters of a table file as name -> value (the corner's name as text, the rest as floats)."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise TableError(f"{path}:{number}: expected 'name value', got {line!r}")
        name, text = fields
        if name not in NAMES:
            raise TableError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise TableError(f"{path}:{number}: {name} given twice")
        if name == "corner":
            values[name] = text
            continue
        try:
            values[name] = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: {name} = {text!r} is not a number") from None
    return values


def complete(values, names=NAMES):
    missing = [name for name in names if name not in values]
    if missing:
        raise TableError(f"the table lacks {', '.join(missing)}")
    return values


def write(path, values, comment, names=NAMES):
    """A table file of the parameters in names, in that order, under comment lines."""
    complete(values, names)
    bad = [name for name in names if name != "corner" and not math.isfinite(values[name])]
    if bad:
        raise TableError(f"{', '.join(bad)} not finite")
    lines = [f"# {line}" for line in comment.splitlines()]
    for name in names:
        value = values[name]
        lines.append(f"{name} {value}" if name == "corner" else f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def merged(fresh, names, committed_path):
    """The committed table of the corner with the parameters named in names taken from fresh."""
    values = read(committed_path)
    complete(fresh, CORNER + tuple(names))
    if fresh["corner"] != values.get("corner"):
        raise TableError(f"{committed_path} is for corner {values.get('corner')}, not {fresh['corner']}")
    values.update({name: fresh[name] for name in CORNER + tuple(names)})
    return complete(values)


def committed(corner):
    return COMMITTED / f"{corner}.txt"
