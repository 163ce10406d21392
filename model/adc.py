import numpy as np

from .array import BITS, LSB_BITS, MSB_BITS

VREFP = 0.9
VREFN = 0.3
VR = VREFP - VREFN
NOMINAL_LSB = VR / 1025        # the LSB of benches/readings.sp
LSB_LOAD = 1e-15               # wire load of the LSB node in top_switch


def bits(codes):
    """Bit matrix of CODES, one column per bit from B9 down to B0."""
    codes = np.asarray(codes, dtype=int)
    return (codes[..., None] >> np.arange(BITS - 1, -1, -1)) & 1


class Converter:
    """The split-array SAR ADC from the charge on its two floating top plates.

    The positive array's bottom plates and the negative array's top plate sample INP, the other
    two sample INN; the LSB nodes are held at VREFN. In conversion a set bit takes the positive
    array's bottom plate to VREFP and the negative array's to VREFN, and the termination sits at
    the code 0 level. top_load is the capacitance on each top plate outside the array (the
    comparator input, switches, wiring) as the DAC sees it in conversion. The input gain defaults
    to the capacitor model's, 1 + the sampled share of both arrays. The comparator's input
    capacitance is nonlinear between the sampled level and the DAC mid-level, and the top
    switches inject charge that depends on the level they sample. Each top plate samples the
    other input, so by symmetry both enter as G(INP) - G(INN): the fit takes G as a cubic,
    whose linear part joins the gain, plus a constant offset.
    """

    def __init__(self, positive, negative, top_load, input_gain=None, offset=0.0,
                 square=0.0, cube=0.0):
        self.top_load = top_load
        self.offset = offset
        self.square = square
        self.cube = cube
        self.weights = {}
        for name, array in (("positive", positive), ("negative", negative)):
            response = array.weights(top_load, LSB_LOAD)
            self.weights[name] = (np.array([response[b] for b in MSB_BITS + LSB_BITS]),
                                  response["TERM"])
        msb = np.arange(BITS) < len(MSB_BITS)
        self.sampled = {name: (w * msb).sum() for name, (w, _) in self.weights.items()}
        self.capacitor_gain = 1 + (self.sampled["positive"] + self.sampled["negative"]) / 2
        self.gain = self.capacitor_gain if input_gain is None else input_gain
        self.arrays = (positive, negative)

    def difference(self, vin, common, codes):
        """Top-plate difference top_n - top_p at the comparator for a trial code."""
        vin = np.asarray(vin, dtype=float)
        common = np.asarray(common, dtype=float)
        d = bits(codes)
        w_p, _ = self.weights["positive"]
        w_n, term_n = self.weights["negative"]
        inp = common + vin / 2
        inn = common - vin / 2
        sampled = self.gain * vin + self.square * (inp**2 - inn**2) + self.cube * (inp**3 - inn**3)
        unbalance = (self.sampled["negative"] - self.sampled["positive"]) * (VREFN - common)
        dac = VR * (((1 - d) * w_n).sum(axis=-1) + term_n - (d * w_p).sum(axis=-1))
        return sampled + unbalance + dac + self.offset

    def comparator_common(self, vin, common, codes):
        """Common mode of the two top plates at a code, from the capacitor model alone."""
        d = bits(codes)
        inp = common + vin / 2
        inn = common - vin / 2
        w_p, _ = self.weights["positive"]
        w_n, term_n = self.weights["negative"]
        top_p = inn + self.sampled["positive"] * (VREFN - inp) + VR * (d * w_p).sum(axis=-1)
        top_n = (inp + self.sampled["negative"] * (VREFN - inn)
                 + VR * (((1 - d) * w_n).sum(axis=-1) + term_n))
        return (top_p + top_n) / 2

    def input_gain(self, common=0.2):
        """Top-plate difference per volt of input, for small inputs at COMMON."""
        return self.gain + 2 * self.square * common + 3 * self.cube * common**2

    def threshold(self, codes, common):
        """Input at which trial code CODES balances the comparator (transition into the code).

        Two Newton steps from the linear estimate; the sampled terms are nearly linear.
        """
        vin = -self.difference(0.0, common, codes) / self.input_gain(common)
        for _ in range(2):
            vin = vin - self.difference(vin, common, codes) / self.input_gain(common)
        return vin

    def convert(self, vin, common, comparator_offset=0.0, decision_noise=None):
        """SAR conversion as the register does it: trial bit kept when top_n > top_p.

        comparator_offset is added at the comparator; decision_noise, if given, holds one
        draw per decision (last axis of length BITS).
        """
        vin = np.asarray(vin, dtype=float)
        common = np.broadcast_to(np.asarray(common, dtype=float), vin.shape)
        code = np.zeros(vin.shape, dtype=int)
        for step, bit in enumerate(range(BITS - 1, -1, -1)):
            trial = code | (1 << bit)
            seen = self.difference(vin, common, trial) + comparator_offset
            if decision_noise is not None:
                seen = seen + decision_noise[..., step]
            code = np.where(seen > 0, trial, code)
        return code

    def sampled_noise_variance(self, kt):
        """kT/C of both arrays at the comparator, each top plate and LSB node sampled once."""
        positive, negative = self.arrays
        return (positive.top_noise_variance(kt, self.top_load, LSB_LOAD)
                + negative.top_noise_variance(kt, self.top_load, LSB_LOAD))

    def transitions(self, common=0.2):
        """Input levels of the transitions into codes 1 to 1023."""
        return self.threshold(np.arange(1, 1 << BITS), common)


def linearity(transitions):
    """INL and DNL in LSB of each code 1 to 1022 against the end-point line of the transitions."""
    transitions = np.asarray(transitions, dtype=float)
    step = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    if not step > 0:
        raise ValueError("the transitions do not rise")
    ideal = transitions[0] + step * np.arange(len(transitions))
    inl = (transitions - ideal) / step
    dnl = np.diff(transitions) / step - 1
    return inl, dnl


def fit(positive, negative, samples, loads=np.linspace(0, 1e-12, 1001)):
    """The converter that best gives the simulated top-plate differences, and its rms misfit.

    samples: (vin, common, code, difference) rows from the conversion deck. The DAC's top-plate
    load is taken from a grid and refined once; the input gain, the square and cube terms of the
    sampled levels and the offset follow by least squares at each load.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != 4 or len(samples) < 6:
        raise ValueError("the fit needs at least six (vin, common, code, difference) rows")
    vin, common, codes, measured = samples.T
    codes = codes.astype(int)
    inp = common + vin / 2
    inn = common - vin / 2
    columns = np.column_stack([vin, inp**2 - inn**2, inp**3 - inn**3, np.ones(len(samples))])

    def residue(load):
        converter = Converter(positive, negative, load, input_gain=0.0)
        error = measured - converter.difference(vin, common, codes)
        solution, *_ = np.linalg.lstsq(columns, error, rcond=None)
        left = error - columns @ solution
        return float(left @ left), solution

    def best(grid):
        scores = [residue(load)[0] for load in grid]
        return grid[int(np.argmin(scores))]

    coarse = best(loads)
    spacing = loads[1] - loads[0]
    load = best(np.linspace(max(coarse - spacing, 0.0), coarse + spacing, 201))
    if load in (loads[0], loads[-1]):
        raise ValueError(f"top-plate load at the end of its range: {load:.3g} F")
    score, (gain, square, cube, offset) = residue(load)
    converter = Converter(positive, negative, load, gain, offset, square, cube)
    return converter, float(np.sqrt(score / len(samples)))
