import re

from power.netlist import NetlistError, parse_spef, parse_verilog

UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
LIBERTY_TOKEN = re.compile(r'\s*(?:(?P<string>"(?:\\.|[^"\\])*")|(?P<symbol>[{}();:,])'
                           r'|(?P<word>[^\s{}();:,"]+))')


class LoadError(Exception):
    pass


def _liberty_groups(text):
    """Groups of a Liberty file as (kind, name, attributes, subgroups), attributes as {key: value}."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL).replace("\\\n", " ")
    tokens, position = [], 0
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise LoadError(f"Liberty: unreadable text at offset {position}")
            break
        tokens.append(match.group(match.lastgroup).strip('"') if match.lastgroup == "string"
                      else match.group(match.lastgroup))
        position = match.end()

    root = ("root", "", {}, [])
    stack, index = [root], 0
    while index < len(tokens):
        token = tokens[index]
        if token == "}":
            if len(stack) == 1:
                raise LoadError("Liberty: unbalanced '}'")
            stack.pop()
            index += 1
            continue
        if index + 1 >= len(tokens):
            raise LoadError(f"Liberty: statement {token} is not finished")
        if tokens[index + 1] == ":":
            end = index + 2
            while end < len(tokens) and tokens[end] not in (";", "{", "}"):
                end += 1
            if end == len(tokens) or tokens[end] != ";":
                raise LoadError(f"Liberty: attribute {token} has no ';'")
            stack[-1][2][token] = " ".join(tokens[index + 2:end])
            index = end + 1
        elif tokens[index + 1] == "(":
            if ")" not in tokens[index:]:
                raise LoadError(f"Liberty: group {token} has no ')'")
            close = tokens.index(")", index)
            arguments = [item for item in tokens[index + 2:close] if item != ","]
            after = tokens[close + 1] if close + 1 < len(tokens) else None
            if after == "{":
                group = (token, " ".join(arguments), {}, [])
                stack[-1][3].append(group)
                stack.append(group)
                index = close + 2
            elif after == ";":
                stack[-1][2].setdefault(token, " ".join(arguments))
                index = close + 2
            else:
                index = close + 1
        else:
            raise LoadError(f"Liberty: unreadable statement at {token!r}")
    if len(stack) != 1:
        raise LoadError("Liberty: a group is not closed")
    return root


def liberty_pins(text):
    """Every pin of every cell in a Liberty file, as {cell: {pin: (direction, farads)}}."""
    root = _liberty_groups(text)
    libraries = [group for group in root[3] if group[0] == "library"]
    if len(libraries) != 1:
        raise LoadError("Liberty: expected one library")
    library = libraries[0]
    unit = re.fullmatch(r"([\d.]+)\s+(\w+)", library[2].get("capacitive_load_unit", ""))
    if not unit or unit.group(2).lower() not in UNITS:
        raise LoadError("Liberty: no capacitive_load_unit")
    scale = float(unit.group(1)) * UNITS[unit.group(2).lower()]
    default = library[2].get("default_input_pin_cap")

    cells = {}
    for cell in (group for group in library[3] if group[0] == "cell"):
        pins = {}
        for pin in (group for group in cell[3] if group[0] == "pin"):
            direction = pin[2].get("direction")
            if direction not in ("input", "output", "inout", "internal"):
                raise LoadError(f"Liberty: pin {cell[1]}/{pin[1]} has no direction")
            value = pin[2].get("capacitance", default if direction == "input" else "0")
            try:
                farads = float(value) * scale
            except (TypeError, ValueError):
                raise LoadError(f"Liberty: pin {cell[1]}/{pin[1]} has no capacitance") from None
            for name in pin[1].split():
                pins[name] = (direction, farads)
        cells[cell[1]] = pins
    if not cells:
        raise LoadError("Liberty: no cells")
    return cells


def port_loads(verilog, spef, pins, ports):
    """Load in farads on each of PORTS: the input pins on its net and the net's wire capacitance."""
    try:
        _, instances = parse_verilog(verilog)
        wires = parse_spef(spef)
    except NetlistError as error:
        raise LoadError(str(error)) from None

    loads = {}
    for port in ports:
        if port not in wires:
            raise LoadError(f"net {port} has no parasitics")
        total, receivers = wires[port], 0
        for cell, name, connections in instances:
            for pin, net in connections.items():
                if net != port:
                    continue
                if cell not in pins or pin not in pins[cell]:
                    raise LoadError(f"no pin {cell}/{pin} in the Liberty")
                direction, farads = pins[cell][pin]
                if direction == "input":
                    total += farads
                    receivers += 1
        if not receivers:
            raise LoadError(f"port {port} drives no cell")
        loads[port] = total
    return loads
