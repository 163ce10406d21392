import re

import numpy as np

BITS = 10
MSB_BITS = ("B9", "B8", "B7", "B6", "B5")
LSB_BITS = ("B4", "B3", "B2", "B1", "B0")
DRIVEN = ("B9", "B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "TERM", "VDD", "VSS")
FLOATING = ("TOP", "LSB")
GROUNDS = ("0", "VSS", "untied_substrate")
PORTS = ("TOP", "LSB") + DRIVEN
KIT_MISMATCH = 0.01            # cap_cmim area factor sigma, divided by sqrt(area in um2)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number such as 7u, 7.28u or 2.5e-15."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2) == "meg":
        return value * 1e6
    return value * SUFFIX.get(match.group(2), 1.0)


def subcircuit(netlist, name):
    """The body lines of subcircuit NAME, continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    inside = None
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name]:
            if words[2:] != list(PORTS):
                raise NetlistError(f"{name} has the ports {' '.join(words[2:])}")
            inside = []
        elif inside is not None and words[:1] == [".ends"]:
            return inside
        elif inside is not None and words and not line.startswith("*"):
            inside.append(words)
    raise NetlistError(f"no complete subcircuit {name} in the netlist")


def elements(netlist):
    """The cdac_array's capacitors: MIM devices as (plus, minus, w, l), others as (a, b, farads)."""
    mim, wires = [], []
    for words in subcircuit(netlist, "cdac_array"):
        kind = words[0][0].upper()
        if kind == "X" and len(words) >= 4 and words[3] == "cap_cmim":
            sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            if set(sizes) - {"w", "l"} or len(sizes) != 2:
                raise NetlistError(f"cap_cmim without w and l alone: {' '.join(words)}")
            mim.append((words[1], words[2], number(sizes["w"]), number(sizes["l"])))
        elif kind == "C" and len(words) >= 4:
            wires.append((words[1], words[2], number(words[3])))
        elif kind == "R" and len(words) >= 4 and {words[1], words[2]} <= set(GROUNDS):
            continue
        else:
            raise NetlistError(f"unexpected element in cdac_array: {' '.join(words)}")
    if not mim:
        raise NetlistError("cdac_array holds no cap_cmim")
    for element in mim + wires:
        for node in element[:2]:
            if node not in PORTS and node not in GROUNDS:
                raise NetlistError(f"capacitor on an inner net of cdac_array: {node}")
    return mim, wires


class Array:
    """One cdac_array as a capacitance network between its ports.

    law(w, l) gives a MIM device's capacitance. scales, one per MIM device, holds its mismatch.
    """

    def __init__(self, mim, wires, law, scales=None):
        index = {name: k for k, name in enumerate(PORTS)}
        self.coupling = np.zeros((len(PORTS), len(PORTS)))
        scales = np.ones(len(mim)) if scales is None else np.asarray(scales)
        if len(scales) != len(mim):
            raise ValueError("one mismatch scale is needed for each MIM device")

        def add(a, b, value):
            a = "VSS" if a in GROUNDS else a
            b = "VSS" if b in GROUNDS else b
            if a not in index or b not in index:
                raise NetlistError(f"capacitor on an inner net: {a} {b}")
            if a != b:
                self.coupling[index[a], index[b]] += value
                self.coupling[index[b], index[a]] += value

        for (plus, minus, w, l), scale in zip(mim, scales):
            add(plus, minus, law(w, l) * scale)
        for a, b, value in wires:
            add(a, b, value)

    def between(self, a, b):
        return self.coupling[PORTS.index(a), PORTS.index(b)]

    def floating(self, top_load=0.0, lsb_load=0.0):
        """Maxwell matrix of TOP and LSB and their coupling to the driven ports.

        top_load and lsb_load are capacitances to ground outside the array.
        """
        f = [PORTS.index(name) for name in FLOATING]
        d = [PORTS.index(name) for name in DRIVEN]
        maxwell = -self.coupling[np.ix_(f, f)]
        np.fill_diagonal(maxwell, self.coupling[f].sum(axis=1))
        maxwell += np.diag([top_load, lsb_load])
        return maxwell, self.coupling[np.ix_(f, d)]

    def weights(self, top_load=0.0, lsb_load=0.0):
        """Change of TOP for 1 V on each driven port, TOP and LSB floating (dict by port)."""
        maxwell, driven = self.floating(top_load, lsb_load)
        response = np.linalg.solve(maxwell, driven)[0]
        return dict(zip(DRIVEN, response))

    def top_noise_variance(self, kt, top_load=0.0, lsb_load=0.0):
        """Variance of TOP after both floating nodes were sampled: kT times (C^-1)[TOP, TOP]."""
        maxwell, _ = self.floating(top_load, lsb_load)
        return kt * np.linalg.inv(maxwell)[0, 0]


def unit_law(area_farad_per_m2, perimeter_farad_per_m):
    """A MIM capacitance law from its area and perimeter coefficients."""
    return lambda w, l: area_farad_per_m2 * w * l + perimeter_farad_per_m * 2 * (w + l)


def mismatch_scales(mim, generator):
    """One mismatch draw per MIM device, by the kit's area law."""
    areas = np.array([w * l * 1e12 for _, _, w, l in mim])
    return 1 + generator.standard_normal(len(mim)) * KIT_MISMATCH / np.sqrt(areas)
