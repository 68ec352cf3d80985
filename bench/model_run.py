import re

import icarus

# reads of 0x5 and then 0xA from DOUT = 0: bits 0 and 2 rise, then fall, while 1 and 3 rise
EXPECTED_CHANGES = [(0, 1), (2, 1), (0, 0), (1, 1), (2, 0), (3, 1)]
CHANGE = re.compile(r"^access bit (\d) to ([01xz]) after (\S+) ps$", re.MULTILINE)


def access_from_log(text):
    """Worst read access in ns from the model testbench's printed DOUT changes."""
    changes = [(int(bit), level, float(delay)) for bit, level, delay in CHANGE.findall(text)]
    seen = sorted((bit, level) for bit, level, _ in changes)
    expected = sorted((bit, str(level)) for bit, level in EXPECTED_CHANGES)
    if seen != expected:
        raise icarus.SimulationError(f"DOUT changed as {seen}, not as {expected}")
    delays = [delay for _, _, delay in changes]
    if not all(0.0 < delay < 5000.0 for delay in delays):
        raise icarus.SimulationError(f"an access took {max(delays):.1f} ps, outside the cycle")
    return max(delays) * 1e-3


def model_access_ns(folder, name, table, vref):
    """Run the model's read of 0x5 and then 0xA with a parameter table and return its access in ns."""
    text = icarus.simulate(folder, name, "model_read_tb", [icarus.ROOT / "bench" / "model_read_tb.sv", *icarus.MODEL],
                           {"TABLE": str(table), "VREF_V": float(vref)})
    return access_from_log(text)


def error_pct(model, transistors):
    if not transistors > 0:
        raise ValueError(f"transistor access {transistors} is not positive")
    return 100.0 * abs(model - transistors) / transistors
