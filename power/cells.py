import itertools
import os
import re
from pathlib import Path

from power.netlist import cell_library
from power.simulation import run

LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SLOT_NS = 5
EDGE_NS = 1
RAMP_PS = 100
SETTLE_NS = 1
LOAD_F = 5e-15
# The macro's own inverter is the next stage of every output and the receiver of every input.
INVERTER = ("inverter", ["A"], "Y")
MEASURE = re.compile(r"^(c_\w+)\s*=\s*(\S+)", re.MULTILINE)


class CellError(Exception):
    pass


# LIBERTY FUNCTIONS
def _groups(text, kind, names=None):
    """{name: body} of the groups KIND (name) { ... } in TEXT, of NAMES only when given."""
    found = {}
    for match in re.finditer(rf"\b{kind}\s*\(\s*\"?([\w!]+)\"?\s*\)\s*{{", text):
        if names is not None and match.group(1) not in names:
            continue
        depth, position = 1, match.end()
        while depth:
            brace = re.compile(r"[{}]").search(text, position)
            if not brace:
                raise CellError(f"unclosed group {kind} ({match.group(1)})")
            depth += 1 if brace.group(0) == "{" else -1
            position = brace.end()
        found.setdefault(match.group(1), text[match.end():position - 1])
    return found


def _attribute(body, name):
    match = re.search(rf"\b{name}\s*:\s*\"([^\"]*)\"", body)
    return match.group(1) if match else None


def evaluate(function, values):
    """Value (0 or 1) of a Liberty function for VALUES {pin: 0 or 1}."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!*&+|^()']|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise CellError(f"unreadable function {function!r}")
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() else None
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = either()
            if take() != ")":
                raise CellError(f"unbalanced function {function!r}")
        elif token in ("0", "1"):
            value = int(token)
        elif token and re.fullmatch(r"[A-Za-z_]\w*", token) and token in values:
            value = values[token]
        else:
            raise CellError(f"unreadable function {function!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def exclusive():
        value = primary()
        while peek() == "^":
            take()
            value ^= primary()
        return value

    def both():
        value = exclusive()
        while peek() in ("*", "&") or (peek() and peek() not in ("+", "|", ")", "^")):
            if peek() in ("*", "&"):
                take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() in ("+", "|"):
            take()
            value |= both()
        return value

    value = either()
    if peek() is not None:
        raise CellError(f"unreadable function {function!r}")
    return value


def cell_functions(liberty, names):
    """For each cell of NAMES: its inputs, outputs and either {output: function} or its register."""
    cells = _groups(liberty, "cell", set(names))
    described = {}
    for name in names:
        if name not in cells:
            raise CellError(f"no cell {name} in the Liberty file")
        body = cells[name]
        pins = _groups(body, "pin")
        inputs = [pin for pin, text in pins.items() if _attribute(text, "direction") == "input"]
        outputs = {pin: _attribute(text, "function") for pin, text in pins.items()
                   if _attribute(text, "direction") == "output"}
        register = None
        for kind, clock_key in (("ff", "clocked_on"), ("latch", "enable")):
            match = re.search(rf"\b{kind}\s*\([^)]*\)\s*{{([^}}]*)}}", body)
            if match:
                clock = _attribute(match.group(1), clock_key)
                clear = _attribute(match.group(1), "clear")
                data = _attribute(match.group(1), "next_state" if kind == "ff" else "data_in")
                register = {"clock": clock.lstrip("!"), "active": 0 if clock.startswith("!") else 1,
                            "clear": clear.lstrip("!") if clear else None, "data": data}
        if register is None and any(function is None for function in outputs.values()):
            raise CellError(f"cell {name} has an output with no function")
        described[name] = {"inputs": inputs, "outputs": list(outputs), "functions": outputs,
                           "register": register}
    return described


# TEST PLAN
def sensitising(cell, pin):
    """Levels of the other inputs at which a toggle of PIN moves an output of CELL."""
    others = [name for name in cell["inputs"] if name != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        for function in cell["functions"].values():
            if evaluate(function, {**state, pin: 0}) != evaluate(function, {**state, pin: 1}):
                return state
    raise CellError(f"no input state lets {pin} move an output")


def tests(name, cell):
    """Tests of one cell as (label, initial levels, [changes of each slot], counted slots)."""
    register = cell["register"]
    if register is None:
        plan = []
        for pin in cell["inputs"]:
            state = sensitising(cell, pin)
            plan.append((pin, {**state, pin: 0}, [{pin: 1}, {pin: 0}], [1, 2]))
        return plan

    # Every register test starts cleared, and the clear is released in the first slot.
    if register["clear"] is None or register["data"] not in cell["inputs"]:
        raise CellError(f"register {name} has no clear or no plain data pin")
    clock, clear, data = register["clock"], register["clear"], register["data"]
    idle, active = 1 - register["active"], register["active"]
    start = {clock: idle, clear: 0, data: 0}
    return [
        ("clock", start, [{clear: 1}, {clock: active}, {clock: idle}, {clock: active},
                          {clock: idle}], [2, 3, 4, 5]),
        (data, start, [{clear: 1}, {data: 1}, {data: 0}], [2, 3]),
        ("capture", start, [{clear: 1}, {data: 1}, {clock: active}, {clock: idle}, {data: 0},
                            {clock: active}, {clock: idle}], [3, 4, 6, 7]),
        (clear, start, [{clear: 1}, {clear: 0}, {clear: 1}], [2, 3]),
    ]


# DECK
def _pwl(initial, slots, pin):
    points = [(0.0, initial[pin])]
    level = initial[pin]
    for index, change in enumerate(slots, start=1):
        if pin in change and change[pin] != level:
            edge = index * SLOT_NS + EDGE_NS
            points += [(edge, level), (edge + RAMP_PS / 1000, change[pin])]
            level = change[pin]
    return " ".join(f"{time:g}n {{{level}*vdd}}" for time, level in points)


def plan(cells):
    """Every test of CELLS {name: description} and of the inverter, in deck order."""
    runs = []
    for name in sorted(cells):
        for test in tests(name, cells[name]):
            runs.append((name, *test))
    runs.append((INVERTER[0], "A", {"A": 0}, [{"A": 1}, {"A": 0}], [1, 2]))
    return runs


def deck(title, runs, pin_orders):
    """ngspice deck of RUNS; each test has its own supply, input sources and output loads."""
    length = max(len(test[3]) for test in runs) + 1
    lines = [title, "* Generated by power/cells.py.", "", "* TESTS"]
    control = []
    for index, (name, label, initial, slots, _) in enumerate(runs):
        prefix = f"t{index}"
        nodes = []
        for pin in pin_orders[name]:
            if pin == "VDD":
                nodes.append(f"{prefix}_vdd")
            elif pin == "VSS":
                nodes.append("0")
            else:
                nodes.append(f"{prefix}_{pin.lower()}")
        lines.append(f"* {name} {label}")
        lines.append(f"X{prefix} {' '.join(nodes)} {name}")
        lines.append(f"V{prefix}_vdd {prefix}_vdd 0 {{vdd}}")
        for pin in pin_orders[name]:
            node = f"{prefix}_{pin.lower()}"
            if pin in initial:
                lines.append(f"V{prefix}_{pin.lower()} {node} 0 pwl({_pwl(initial, slots, pin)})")
            elif pin not in ("VDD", "VSS"):
                lines.append(f"C{prefix}_{pin.lower()} {node} 0 {LOAD_F:g}")
        for slot in range(length):
            begin, end = slot * SLOT_NS, (slot + 1) * SLOT_NS
            control.append(f"meas tran c_{prefix}_s{slot}_supply integ i(v{prefix}_vdd) "
                           f"from={begin}n to={end}n")
            control.append(f"meas tran c_{prefix}_s{slot}_static avg i(v{prefix}_vdd) "
                           f"from={end - SETTLE_NS}n to={end}n")
        for slot in range(1, len(slots) + 1):
            begin, end = slot * SLOT_NS, (slot + 1) * SLOT_NS
            for pin in slots[slot - 1]:
                control.append(f"meas tran c_{prefix}_s{slot}_in_{pin.lower()} integ "
                               f"i(v{prefix}_{pin.lower()}) from={begin}n to={end}n")
            for pin in pin_orders[name]:
                if pin not in initial and pin not in ("VDD", "VSS"):
                    for edge, time in (("begin", begin), ("end", end)):
                        control.append(f"meas tran c_{prefix}_s{slot}_{edge}_{pin.lower()} find "
                                       f"v({prefix}_{pin.lower()}) at={time}n")
    lines += ["", ".control", "set num_threads=1", f"tran 10p {length * SLOT_NS}n"] + control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measures(log):
    """Every c_ measure of the cell deck's log, in coulombs, amperes or volts."""
    found = {}
    for match in MEASURE.finditer(log):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise CellError(f"unreadable measure {match.group(0)!r}") from None
    return found


def _value(found, name):
    if name not in found:
        raise CellError(f"no measure {name} in the cell deck's output")
    return found[name]


def energies(names, runs, found, vdd, pin_orders):
    """Internal energy in joules per transition and pin capacitance in farads of each cell.

    Returns {cell: {"internal": {label: joules}, "pins": {pin: farads}}}. The supply charge of
    a slot has the leakage of the states before and after it taken off, and so has the charge
    that the supply puts into the output loads. A register's "capture" is the energy of a
    change of its output, over that of its clock alone.
    """
    results = {name: {"internal": {}, "pins": {}} for name in names}
    for index, (name, label, initial, slots, counted) in enumerate(runs):
        prefix = f"c_t{index}"
        charges, inputs = [], {}
        for slot in counted:
            static = (_value(found, f"{prefix}_s{slot - 1}_static")
                      + _value(found, f"{prefix}_s{slot}_static")) / 2
            charge = -(_value(found, f"{prefix}_s{slot}_supply") - static * SLOT_NS * 1e-9)
            for pin in pin_orders[name]:
                if pin not in initial and pin not in ("VDD", "VSS"):
                    rise = (_value(found, f"{prefix}_s{slot}_end_{pin.lower()}")
                            - _value(found, f"{prefix}_s{slot}_begin_{pin.lower()}"))
                    charge -= LOAD_F * max(rise, 0)
            charges.append(charge * vdd)
            for pin in slots[slot - 1]:
                inputs.setdefault(pin, []).append(
                    abs(_value(found, f"{prefix}_s{slot}_in_{pin.lower()}")) / vdd)
        cell = results.setdefault(name, {"internal": {}, "pins": {}})
        if label == "clock":
            cell["clock"] = next(iter(slots[1]))
        for pin, values in inputs.items():
            cell["pins"][pin] = max(cell["pins"].get(pin, 0), sum(values) / len(values))
        cell["internal"][label] = sum(charges) / len(charges)
    for cell in results.values():
        internal = cell["internal"]
        if "capture" in internal:
            internal["capture"] = 2 * (internal["capture"] - internal["clock"])
    return results


def characterise(folder, header, cells_netlist, library, names, vdd):
    """Energies and pin capacitances of the kit cells NAMES and of the inverter, from ngspice.

    CELLS_NETLIST is the run's netlist, which holds the inverter, and LIBRARY the text of the
    kit's cell file, from which the cells are copied into the deck.
    """
    liberty = (Path(os.environ["PDK_ROOT"]) / LIBERTY).read_text()
    described = cell_functions(liberty, names)
    kit = cell_library(library)
    orders = {name: kit[name][0] for name in names}
    orders[INVERTER[0]] = INVERTER[1] + [INVERTER[2], "VDD", "VSS"]
    runs = plan(described)
    text = deck("Standard-cell energies per transition", runs, orders)
    subcircuits = "\n".join(kit[name][1] for name in sorted(names))
    text = text.replace("\n* TESTS", f"\n.include {header}\n.include {cells_netlist}\n"
                        f"* KIT CELLS\n{subcircuits}\n* TESTS", 1)
    log = run(folder, text)
    result = energies(list(names) + [INVERTER[0]], runs, measures(log), vdd, orders)
    rows = ["# Generated by power/cells.py from the cell deck in this folder.",
            "cell,test,internal_fj,pin,capacitance_ff"]
    for name, cell in result.items():
        rows += [f"{name},{label},{joules * 1e15:.4f},,"
                 for label, joules in cell["internal"].items()]
        rows += [f"{name},,,{pin},{farads * 1e15:.4f}" for pin, farads in cell["pins"].items()]
    (Path(folder) / "energies.csv").write_text("\n".join(rows) + "\n")
    return result
