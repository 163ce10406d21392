import hashlib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUBCIRCUIT = "readout_ctrl_cells"
SOURCES = ["rtl/readout_ctrl.sv", "flow/config.mk", "flow/readout_ctrl.sdc", "flow/make_tracks.tcl",
           "flow/fastroute.tcl", "flow/dont_touch.tcl", "power/netlist.py"]
PORTS = (["clk", "rst_n", "start"] + [f"code[{bit}]" for bit in range(4, -1, -1)]
         + ["comp", "ready", "en", "phase", "sel", "track", "conv", "preset"]
         + [f"dac[{bit}]" for bit in range(9, -1, -1)] + [f"code_q[{bit}]" for bit in range(4, -1, -1)]
         + [f"ds[{bit}]" for bit in range(10, -1, -1)] + [f"dr[{bit}]" for bit in range(10, -1, -1)]
         + ["done", "busy"])
OUTPUTS = {"X", "Y", "Q", "Q_N", "L_HI", "L_LO"}


class NetlistError(Exception):
    pass


def sources_digest(names=SOURCES):
    """Digest of the files NAMES, by default those that the routed netlist follows from."""
    digest = hashlib.sha256()
    for name in names:
        digest.update((ROOT / name).read_bytes())
    return digest.hexdigest()[:16]


def _identifier(name):
    """A Verilog or SPEF name with its escapes taken off."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name.replace("\\", "")


def spice_name(name):
    """The SPICE node of a net: letters, digits and underscores only."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def cell_library(text):
    """Subcircuits of the kit's standard-cell SPICE file, as {cell: (pins, text)}."""
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends[^\n]*\n", text,
                             re.MULTILINE | re.DOTALL | re.IGNORECASE):
        cells[match.group(1)] = (match.group(2).split(), match.group(0))
    return cells


def _bits(declaration, names):
    width = re.match(r"\[(\d+):(\d+)\]", declaration) if declaration else None
    for name in names:
        if width:
            high, low = int(width.group(1)), int(width.group(2))
            step = -1 if high >= low else 1
            yield from (f"{name}[{bit}]" for bit in range(high, low + step, step))
        else:
            yield name


def parse_verilog(text):
    """Ports (name, direction), in order, and instances (cell, name, {pin: net}) of a flat netlist."""
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule", text, re.DOTALL)
    if not module:
        raise NetlistError("no module in the netlist")
    body = module.group(3)

    directions = {}
    for match in re.finditer(r"^\s*(input|output|inout)\s+(\[\d+:\d+\])?\s*([^;]+);", body,
                             re.MULTILINE):
        names = [_identifier(name) for name in match.group(3).split(",")]
        for bit in _bits(match.group(2), names):
            directions[bit] = match.group(1)
    if not directions:
        raise NetlistError("the module has no ports")
    if re.search(r"^\s*assign\b", body, re.MULTILINE):
        raise NetlistError("the netlist has assign statements, which are not converted")

    instances = []
    statement = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.MULTILINE | re.DOTALL)
    for match in statement.finditer(body):
        pins = {}
        for pin in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match.group(3)):
            pins[pin.group(1)] = _identifier(pin.group(2)) if pin.group(2) else None
        instances.append((match.group(1), _identifier(match.group(2)), pins))
    if not instances:
        raise NetlistError("the netlist has no cells")
    return list(directions.items()), instances


def parse_spef(text):
    """Total capacitance in farads of each net of a SPEF file."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.MULTILINE)
    if not unit:
        raise NetlistError("the SPEF file has no capacitance unit")
    scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[unit.group(2).upper()]
    names = {}
    block = re.search(r"^\*NAME_MAP\s*\n(.*?)\n\s*\n", text, re.MULTILINE | re.DOTALL)
    if block:
        for line in block.group(1).splitlines():
            key, name = line.split(maxsplit=1)
            names[key] = _identifier(name)
    capacitance = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        net = names.get(match.group(1), _identifier(match.group(1)))
        capacitance[net] = float(match.group(2)) * scale
    if not capacitance:
        raise NetlistError("the SPEF file has no nets")
    return capacitance


def convert(verilog, spef, library, order=PORTS):
    """SPICE text of the routed netlist on the kit's cells, with each net's wire load."""
    ports, instances = parse_verilog(verilog)
    capacitance = parse_spef(spef) if spef is not None else {}
    cells = cell_library(library)

    nodes = {}

    def node(net):
        spice = spice_name(net)
        if nodes.setdefault(spice, net) != net:
            raise NetlistError(f"nets {nodes[spice]} and {net} share the node {spice}")
        return spice

    lines = []
    used = {}
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"no subcircuit of {cell} in the cell library")
        pin_order, text = cells[cell]
        used[cell] = text
        connections = []
        for pin in pin_order:
            if pin in ("VDD", "VSS"):
                connections.append(pin)
            elif pins.get(pin):
                connections.append(node(pins[pin]))
            elif pin in OUTPUTS:
                # Clock-tree loads leave their outputs open.
                connections.append(f"open_{spice_name(name)}_{pin}")
            else:
                raise NetlistError(f"input {pin} of {name} is not connected")
        lines.append(f"X{spice_name(name)} {' '.join(connections)} {cell}")

    if sorted(port for port, _ in ports) != sorted(order):
        raise NetlistError("the routed netlist's ports are not those of readout_ctrl")
    port_nodes = [node(port) for port in order]
    missing = [net for net in nodes.values() if net not in capacitance]
    loads = []
    for spice, net in sorted(nodes.items()):
        if net in capacitance and capacitance[net] > 0:
            loads.append(f"CW_{spice} {spice} VSS {capacitance[net]:.4e}")

    header = [f"* Generated by power/netlist.py from the flow's routed netlist; sources {sources_digest()}.",
              "* Wire loads are each net's total capacitance in the flow's parasitics, to VSS.",
              f"* {len(instances)} cells, {len(loads)} wire loads, {len(missing)} nets with no parasitics."]
    text = header + ["", "* KIT CELLS"]
    text += [used[cell].rstrip("\n") for cell in sorted(used)]
    text += ["", f".subckt {SUBCIRCUIT} {' '.join(port_nodes)} VDD VSS"]
    text += lines + ["", "* WIRE LOADS"] + loads + [f".ends {SUBCIRCUIT}", ""]
    return "\n".join(text), port_nodes
