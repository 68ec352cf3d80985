import os
import re
import subprocess

STDCELLS = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INPUT_RESISTOR = "rppd w=1u l=2u b=0 m=1"  # about 590 ohm, as the column mux
DATA_LINE = "25f"
VREF_RESISTOR = "rppd w=4u l=1u b=0 m=1"  # about 80 ohm per ladder
LOAD_WIRE = "2f"


class DeckError(Exception):
    pass


class Environment:
    def __init__(self, header, netlist, folder, vdd, vref, pdk_root):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.vdd = vdd
        self.vref = vref
        self.pdk_root = pdk_root


def environment(variables=os.environ):
    try:
        header = variables["SIGNOFF_HEADER"]
        netlist = variables["SIGNOFF_NETLIST"]
        folder = variables["SIGNOFF_DIR"]
        vdd = float(variables["SIGNOFF_VDD"])
        vref = float(variables["SIGNOFF_VREF"])
        pdk_root = variables["PDK_ROOT"]
    except KeyError as error:
        raise DeckError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise DeckError(f"supply or reference is not a number: {error}") from None
    if not 0.5 < vdd < 2.0 or not 0.5 < vref < vdd:
        raise DeckError(f"VDD {vdd} V and VREF {vref} V are out of range")
    return Environment(header, netlist, folder, vdd, vref, pdk_root)


# NETLIST READING

class Device:
    def __init__(self, name, nodes, model):
        self.name = name
        self.nodes = nodes
        self.model = model

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]


def subckt_devices(text, subckt):
    """Kit MOS instances (X name d g s b model ...) of one subcircuit, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    inside = False
    found = False
    devices = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x") and len(words) >= 6 and "=" not in words[5]:
            if re.search(r"(nmos|pmos)", words[5].lower()):
                devices.append(Device(words[0].lower(), [node.lower() for node in words[1:5]], words[5].lower()))
    if not found:
        raise DeckError(f"no subcircuit {subckt} in the netlist")
    return devices


def device_on_gate(devices, gate):
    matches = [device for device in devices if device.gate == gate.lower() and "nmos" in device.model]
    if len(matches) != 1:
        raise DeckError(f"expected one NMOS with its gate on {gate}, found {len(matches)}")
    return matches[0]


def tail_of(devices, node, pair):
    """The source node of a device that sinks the common-source node, other than the pair itself."""
    names = {device.name for device in pair}
    for device in devices:
        if device.name not in names and device.drain == node and "nmos" in device.model:
            return device.source
    raise DeckError(f"no tail device on {node}")


def vth_vector(instance, device):
    return f"@n.{instance}.{device.name}.n{device.model}[vth]"


# DECK PIECES

def preamble(env, title):
    stdcells = STDCELLS.format(pdk=env.pdk_root)
    return [f"* {title}",
            f'.include "{env.header}"',
            f'.include "{env.netlist}"',
            f'.include "{stdcells}"',
            "* the blocks sit on vdd, bench buffers and loads on vbench",
            "vdd_dut vdd 0 {vdd}",
            "vbench vbench 0 {vdd}",
            "vref_bench vref_source 0 {vref}"]


def reference(ladder):
    return f"xvref_r{ladder} vref_source vref{ladder} 0 {VREF_RESISTOR}"


def input_levels(value, vdd):
    """Source levels of INP and INN for a differential input, lowering one side as a read does."""
    if value >= 0:
        return vdd, vdd - value
    return vdd + value, vdd


def data_lines(index, inp, inn):
    return [f"vinp{index} inp_source{index} 0 {inp:.7f}",
            f"vinn{index} inn_source{index} 0 {inn:.7f}",
            f"xrinp{index} inp_source{index} inp{index} 0 {INPUT_RESISTOR}",
            f"xrinn{index} inn_source{index} inn{index} 0 {INPUT_RESISTOR}",
            f"xcinp{index} inp{index} 0 cparasitic c={DATA_LINE}",
            f"xcinn{index} inn{index} 0 cparasitic c={DATA_LINE}"]


def buffered(name, level):
    """A bench source through a kit buffer, as the calibrator and clock_gen drive the blocks."""
    return [f"v{name} {name}_source 0 {level}",
            f"xbuf_{name} {name} {name}_source vbench 0 sg13g2_buf_1"]


def output_loads(out, out_b):
    """dout_latch input on each output: a kit inverter and wire."""
    lines = []
    for node in (out, out_b):
        lines += [f"xload_{node} load_{node} {node} vbench 0 sg13g2_inv_1",
                  f"xwire_{node} {node} 0 cparasitic c={LOAD_WIRE}"]
    return lines


# RUNNING

def run(text, folder, stem):
    deck_path = os.path.join(folder, stem + ".sp")
    log_path = os.path.join(folder, stem + ".log")
    notes_path = os.path.join(folder, stem + ".notes")
    with open(deck_path, "w") as handle:
        handle.write(text)
    # notes on stderr go to their own file, since they land inside echoed lines otherwise
    with open(log_path, "w") as log, open(notes_path, "w") as notes:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log, stderr=notes)
    with open(log_path) as handle:
        output = handle.read()
    with open(notes_path) as handle:
        notes = handle.read()
    failure = re.search(r"(?im)^.*(error|aborted|timestep too small).*$", output + "\n" + notes)
    if result.returncode or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise DeckError(f"{stem}: {reason}, see {log_path}")
    return output


def tagged_rows(output, tag):
    """Numbers echoed on lines that start with tag, as lists, in order."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise DeckError(f"{tag} line is not all numbers: {line.strip()}") from None
        if not values:
            raise DeckError(f"{tag} line is empty")
        rows.append(values)
    return rows
