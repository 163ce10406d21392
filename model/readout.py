import numpy as np

from . import network
from .adc import BITS

BOLTZMANN = 1.380649e-23
RREF = 10e3
SETTLE_AFTER_CHANGE = 2e-6     # tracking between a change of pair and its sample
PRESET_OFFSET = 536            # readout_ctrl: top plates 0.3 V from the DAC mid-level
REFERENCE_TARGET = 85          # readout_ctrl: RA preset at 83% of full scale
FULL_CODE = (1 << BITS) - 1
CONVERSIONS = ("sa", "ra", "rb", "sb")


class Excitation:
    """Sense-pair voltages of one transistor run of the excitation at the four sample instants.

    pairs: {"sa": (difference, common), ...}, the sensor pair straight and the reference pair
    inverted as the multiplexer maps them; currents: the signed force current at each instant;
    low_side: the hbridge's resistance to VSS in phase A and B.
    """

    def __init__(self, rs, pairs, currents, low_side):
        self.rs = rs
        self.pairs = pairs
        self.currents = currents
        self.low_side = low_side

    def drift(self):
        """Ratio error from the current's change between the instants, in parts of one."""
        c = self.currents
        return (abs(c["sa"]) + abs(c["sb"])) / (abs(c["ra"]) + abs(c["rb"])) - 1


class Readout:
    """DS and DR of one measurement from the converter, the excitation and the kick residues."""

    def __init__(self, converter, excitation, noise=None, rref=RREF):
        self.converter = converter
        self.excitation = excitation
        self.noise = noise
        self.rref = rref
        self.balance = (0.0, 0.6, 0.0)       # comparator balance point: at a common mode, slope

    def comparator_offset(self, vin, common):
        """Offset at the comparator for one conversion, from the balance point of the comparator
        at the top plates' common mode (the comparator keeps a bit above the balance point)."""
        balance, reference, slope = self.balance
        if balance == 0 and slope == 0:
            return 0.0
        code = self.converter.convert(vin, common)
        level = self.converter.comparator_common(vin, common, code)
        return -(balance + slope * (level - reference))

    def preset_residues(self, sa_code):
        """Residues of RA and SB after the arrays' presets, INP - INN at the sample instant.

        The preset codes are those of readout_ctrl: REFERENCE_TARGET + PRESET_OFFSET before RA,
        1024 + PRESET_OFFSET - SA (clipped to 1023) before SB. Each array draws the charge between
        its preset and the new pair, and the network's RC relaxes it for SETTLE_AFTER_CHANGE.
        """
        converter = self.converter
        parts = network.sensor_network(self.excitation.rs, self.rref)
        positive, negative = converter.arrays
        load = converter.top_load
        pairs = self.excitation.pairs

        def pins(name):
            difference, common = pairs[name]
            return (common + difference / 2, common - difference / 2)

        def kick(code, last, new, nodes, grounded, low_side):
            charge = np.add(
                network.preset_charge(positive, load, True, code, pins(last), pins(new)),
                network.preset_charge(negative, load, False, code, pins(last), pins(new)))
            across_p, bottom_p, top_p = network.tracking_load(positive, load)
            across_n, bottom_n, top_n = network.tracking_load(negative, load)
            loads = (across_p + across_n, bottom_p + top_n, top_p + bottom_n)
            return network.residue(parts, nodes, grounded, low_side, loads, charge,
                                   SETTLE_AFTER_CHANGE)

        reference_preset = REFERENCE_TARGET + PRESET_OFFSET
        sensor_preset = min(1024 + PRESET_OFFSET - sa_code, FULL_CODE)
        ra = kick(reference_preset, "sa", "ra", ("SRN", "SRP"), "FR", self.excitation.low_side[0])
        sb = kick(sensor_preset, "rb", "sb", ("SSP", "SSN"), "FS", self.excitation.low_side[1])
        return {"sa": 0.0, "ra": ra, "rb": 0.0, "sb": sb}

    def inputs(self):
        """The ADC input (difference, common) of each conversion, residues included."""
        pairs = self.excitation.pairs
        sa_code = int(self.converter.convert(pairs["sa"][0], pairs["sa"][1],
                                             self.comparator_offset(*pairs["sa"])))
        residues = self.preset_residues(sa_code)
        return {name: (pairs[name][0] + residues[name], pairs[name][1]) for name in CONVERSIONS}, \
            residues

    def shares(self):
        """Ratio of the pins alone, with the residues, and through the converter unquantized."""
        pairs = self.excitation.pairs
        inputs, _ = self.inputs()

        def ratio(values):
            return (values["sa"] - values["sb"]) / (values["rb"] - values["ra"])

        def fractional(name):
            difference, common = inputs[name]
            levels = self.converter.threshold(np.arange(1, FULL_CODE + 1), common)
            return np.interp(difference, levels, np.arange(1, FULL_CODE + 1))

        return (ratio({name: pairs[name][0] for name in CONVERSIONS}),
                ratio({name: inputs[name][0] for name in CONVERSIONS}),
                ratio({name: fractional(name) for name in CONVERSIONS}))

    def measure(self, trials=None, generator=None):
        """Codes of the four conversions and DS, DR; with TRIALS, that many noisy measurements.

        Noise draws: the sampled kT/C and the sense network once per conversion, the comparator
        once per decision, all referred to the comparator input.
        """
        inputs, _ = self.inputs()
        shape = () if trials is None else (trials,)
        codes = {}
        for name in CONVERSIONS:
            difference, common = inputs[name]
            vin = np.full(shape, difference, dtype=float)
            decision_noise = None
            if trials is not None:
                gain = self.converter.input_gain(common)
                sampled = generator.standard_normal(shape) * self.noise.sampled_rms(gain)
                vin = vin + sampled / gain
                decision_noise = (generator.standard_normal(shape + (BITS,))
                                  * self.noise.comparator_rms)
            offset = self.comparator_offset(difference, common)
            codes[name] = self.converter.convert(vin, common, offset, decision_noise)
        ds = codes["sa"] - codes["sb"]
        dr = codes["rb"] - codes["ra"]
        return codes, ds, dr


class Noise:
    """Noise of one conversion at the comparator input (volts rms)."""

    def __init__(self, preamp_rms, latch_density, integration, preamp_gain, kt_variance,
                 sense_variance):
        self.preamp_rms = preamp_rms
        self.latch_rms = np.sqrt(latch_density / (2 * integration)) / preamp_gain
        self.comparator_rms = float(np.hypot(self.preamp_rms, self.latch_rms))
        self.kt_rms = float(np.sqrt(kt_variance))
        self.sense_variance = sense_variance

    def sampled_rms(self, gain):
        """kT/C of the arrays and the sense network's noise, at the comparator."""
        return float(np.sqrt(self.kt_rms**2 + self.sense_variance * gain**2))

    def input_rms(self, gain, lsb):
        """Input-referred noise of one conversion in LSB rms, quantization included."""
        thermal = np.hypot(self.comparator_rms, self.sampled_rms(gain)) / gain
        return float(np.sqrt((thermal / lsb)**2 + 1 / 12))


def sense_variance(parts, temperature, pins, loads):
    """Thermal noise of the network's resistors on the sense pair, kT (e)^T C^-1 (e).

    Every resistor is at one temperature, so the node voltages hold kT times the inverse of the
    capacitance matrix (equipartition), whatever the resistors and whichever force pin is
    grounded. The idac's output is a current source and adds none.
    """
    nodes = sorted(({p[1] for p in parts} | {p[2] for p in parts}) - {"VSS", "0"})
    index = {n: k for k, n in enumerate(nodes)}
    c = np.zeros((len(nodes), len(nodes)))

    def stamp(a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x in index and y in index:
                c[index[x], index[y]] += sign * value

    for kind, a, b, value in parts:
        if kind == "C":
            stamp(a, b, value)
    across, at_inp, at_inn = loads
    stamp(pins[0], pins[1], across)
    stamp(pins[0], "VSS", at_inp)
    stamp(pins[1], "VSS", at_inn)
    for k in range(len(nodes)):
        if c[k, k] <= 0:
            c[k, k] = network.INNER_NODE
    e = np.zeros(len(nodes))
    e[index[pins[0]]], e[index[pins[1]]] = 1, -1
    return float(BOLTZMANN * (temperature + 273.15) * e @ np.linalg.solve(c, e))
