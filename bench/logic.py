import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import icarus  # noqa: E402

TABLE = icarus.ROOT / "model" / "tables" / "tt.txt"
BENCH = icarus.ROOT / "bench"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    try:
        text = icarus.simulate(folder, "logic", "logic_tb", [BENCH / "logic_tb.sv", *icarus.MODEL],
                               {"TABLE": str(TABLE)}, errors_stop=False)
        # an $error of the model is a failed check too
        failures = icarus.figure(text, "failures", int) + icarus.error_lines(text)
        checks = icarus.figure(text, "checks", int)
        unknown = 0
        for level in (0, 1):
            text = icarus.simulate(folder, f"reset_sleep{level}", "reset_tb", [BENCH / "reset_tb.sv", *icarus.MODEL],
                                   {"TABLE": str(TABLE), "SLEEP_LEVEL": level}, errors_stop=False)
            unknown += icarus.figure(text, "unknown_outputs", int)
    except icarus.SimulationError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    if checks < 1:
        print("logic: the bench checked nothing", file=sys.stderr)
        return 1
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
