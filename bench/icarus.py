import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = (ROOT / "model" / "ophel_macro.sv", ROOT / "rtl" / "trim_calibrator.sv")


class SimulationError(Exception):
    pass


def parameter(value):
    """An iverilog -P value: strings quoted, numbers as they are."""
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return str(int(value))
    return repr(value)


def simulate(folder, name, top, sources, parameters=None, defines=(), errors_stop=True):
    """Compile and run one testbench in folder and return what it printed.

    A compile error or a non-zero exit ($fatal) raises, and so does an ERROR line ($error) unless
    errors_stop is false.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    command += [f"-D{define}" for define in defines]
    command += [f"-P{top}.{key}={parameter(value)}" for key, value in (parameters or {}).items()]
    command += [str(source) for source in sources]
    built = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise SimulationError(f"{name} did not compile: {(built.stdout + built.stderr).strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(text)
    errors = [line for line in text.splitlines() if line.startswith(("ERROR", "FATAL") if errors_stop else "FATAL")]
    if run.returncode != 0 or errors:
        raise SimulationError(f"{name} stopped: " + (errors[0] if errors else f"vvp exited with {run.returncode}"))
    return text


def figure(text, name, kind=float):
    """The one value printed on a line 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"{name} printed {len(found)} times, not once")
    try:
        return kind(found[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[0]!r} is not a number") from None


def error_lines(text):
    return sum(line.startswith("ERROR") for line in text.splitlines())
