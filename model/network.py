import re

import numpy as np

from .array import LSB_BITS, MSB_BITS, number
from .adc import LSB_LOAD, VREFN, VREFP, bits
from .simulation import ROOT

NETWORK = ROOT / "benches" / "network.sp"
INNER_NODE = 1e-15             # nodes with no capacitor of their own get this much


def sensor_network(rs, rref, text=None):
    """Resistors and capacitors of the bench's sensor_network, as (kind, a, b, value)."""
    text = NETWORK.read_text() if text is None else text
    match = re.search(r"^\.subckt sensor_network (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise ValueError("no sensor_network in the bench network")
    values = {"rs": rs, "rref": rref}
    parts = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] not in "RC" or len(words) != 4:
            raise ValueError(f"unexpected line in sensor_network: {line}")
        value = words[3]
        if value.startswith("{"):
            value = values[value.strip("{}")]
        else:
            value = number(value)
        parts.append((words[0][0], words[1], words[2], value))
    return parts


def tracking_load(array, top_load):
    """Capacitance that one tracking array puts between its inputs and to ground.

    Returns (across, bottom_side, top_side): MSB bottom plates to the top plate, the bottom
    plates to everything else, and the top plate to everything else with its outer load.
    """
    msb = list(MSB_BITS)
    across = sum(array.between(b, "TOP") for b in msb)
    others = [p for p in ("LSB",) + LSB_BITS + ("TERM", "VDD", "VSS")]
    bottom_side = sum(array.between(b, m) for b in msb for m in others)
    top_side = sum(array.between("TOP", m) for m in others) + top_load
    return across, bottom_side, top_side


def preset_charge(array, top_load, positive, preset_code, last_input, new_input):
    """Charge that one array draws from INP and INN when it starts to track a new pair.

    Before: top plate at its preset level, bottom plates at the preset code, the LSB node where
    its charge from the last sample leaves it. After: the new pair on the plates, the LSB side at
    VREFN. positive selects the array's wiring; inputs are (INP, INN) pairs.
    """
    d = dict(zip(MSB_BITS + LSB_BITS, bits(preset_code)))
    level = (lambda k: VREFN + d[k] * (VREFP - VREFN)) if positive else \
        (lambda k: VREFP - d[k] * (VREFP - VREFN))
    bottom_input, top_input = (0, 1) if positive else (1, 0)

    sampled = {b: last_input[bottom_input] for b in MSB_BITS}
    sampled.update({b: VREFN for b in LSB_BITS + ("TERM", "LSB")})
    sampled.update({"TOP": last_input[top_input], "VDD": 0.0, "VSS": 0.0})
    before = {b: level(b) for b in MSB_BITS + LSB_BITS}
    before.update({"TOP": VREFP if positive else VREFN, "TERM": VREFN if positive else VREFP,
                   "VDD": 0.0, "VSS": 0.0})
    lsb_total = sum(array.between("LSB", m) for m in before) + LSB_LOAD
    lsb_charge = sum(array.between("LSB", m) * (VREFN - sampled[m]) for m in before)
    held = sum(array.between("LSB", m) * before[m] for m in before)
    before["LSB"] = (lsb_charge + held) / lsb_total

    after = {b: new_input[bottom_input] for b in MSB_BITS}
    after.update({b: VREFN for b in LSB_BITS + ("TERM", "LSB")})
    after.update({"TOP": new_input[top_input], "VDD": 0.0, "VSS": 0.0})
    change = {k: after[k] - before[k] for k in after}

    def drawn(nodes):
        charge = 0.0
        for a in nodes:
            charge += sum(array.between(a, m) * (change[a] - change[m]) for m in change
                          if m not in nodes)
            if a == "TOP":
                charge += top_load * change[a]
        return charge

    bottom = drawn(set(MSB_BITS))
    top = drawn({"TOP"})
    return (bottom, top) if positive else (top, bottom)


def residue(parts, pins, grounded, low_side, loads, charge, delay):
    """Difference INP - INN left at DELAY after the arrays drew CHARGE from the pins.

    parts: the network; pins: the (INP, INN) nodes of the pair; grounded: the force pin held by
    the hbridge through low_side; loads: (across, to ground at INP, to ground at INN).
    """
    nodes = sorted(({p[1] for p in parts} | {p[2] for p in parts}) - {"VSS", "0"})
    index = {n: k for k, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    c = np.zeros((len(nodes), len(nodes)))

    def stamp(matrix, a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x in index and y in index:
                matrix[index[x], index[y]] += sign * value

    for kind, a, b, value in parts:
        stamp(g if kind == "R" else c, a, b, 1 / value if kind == "R" else value)
    stamp(g, grounded, "VSS", 1 / low_side)
    across, at_inp, at_inn = loads
    stamp(c, pins[0], pins[1], across)
    stamp(c, pins[0], "VSS", at_inp)
    stamp(c, pins[1], "VSS", at_inn)
    for k in range(len(nodes)):
        if c[k, k] <= 0:
            c[k, k] = INNER_NODE

    injected = np.zeros(len(nodes))
    injected[index[pins[0]]] = -charge[0]
    injected[index[pins[1]]] = -charge[1]
    start = np.linalg.solve(c, injected)

    # v(t) = expm(-C^-1 G t) v(0), through the symmetric form L^-1 G L^-T with C = L L^T.
    lower = np.linalg.cholesky(c)
    inverse = np.linalg.inv(lower)
    rates, modes = np.linalg.eigh(inverse @ g @ inverse.T)
    if rates.min() < -1e-9 * abs(rates).max():
        raise ValueError("the network is not passive")
    state = modes.T @ (lower.T @ start)
    late = inverse.T @ (modes @ (np.exp(-np.clip(rates, 0, None) * delay) * state))
    return late[index[pins[0]]] - late[index[pins[1]]]
