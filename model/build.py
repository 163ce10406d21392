import numpy as np

from . import adc, array, network, readout, simulation

CONVERSION_SAMPLES = 5
CONVERSION_CODES = ((496, 528), (706, 738), (69, 101), (923, 955), (286, 318))  # conversion.sp
EXCITATION_FIGURES = ("rs", "sa", "ra", "rb", "sb", "common_sa", "common_ra", "common_rb",
                      "common_sb", "current_sa", "current_ra", "current_rb", "current_sb",
                      "low_side_a", "low_side_b")
COMPARATOR_FIGURES = ("preamp_level_v", "preamp_gain", "preamp_noise_v", "latch_density_v2_hz",
                      "integration_s")


class ModelError(Exception):
    pass


def conversion_names():
    return [f"{kind}_{k}" for k in range(CONVERSION_SAMPLES)
            for kind in ("input", "common", "low", "high")]


def conversion_rows(figures):
    """(vin, common, code, difference) rows of the conversion deck's figures."""
    rows = []
    for k, (low_code, high_code) in enumerate(CONVERSION_CODES):
        vin, common = figures[f"input_{k}"], figures[f"common_{k}"]
        for code, name in ((low_code, "low"), (high_code, "high")):
            value = figures[f"{name}_{k}"]
            if abs(value) > 0.3 or abs(vin) > 0.3 or not 0 <= common <= 0.6:
                raise ModelError(f"conversion sample {k} out of range: {vin}, {common}, {value}")
            rows.append((vin, common, code, value))
        if not figures[f"low_{k}"] > 0 > figures[f"high_{k}"]:
            raise ModelError(f"conversion sample {k}: its codes do not straddle the threshold")
    return rows


def excitation_names(points=1):
    return [f"{name}_{k}" for k in range(points) for name in EXCITATION_FIGURES]


def excitations(figures, points=1):
    """One readout.Excitation for each Rs point of the excitation deck."""
    result = []
    for k in range(points):
        f = {name: figures[f"{name}_{k}"] for name in EXCITATION_FIGURES}
        pairs = {name: (f[name], f[f"common_{name}"]) for name in readout.CONVERSIONS}
        currents = {name: f[f"current_{name}"] for name in readout.CONVERSIONS}
        if not (pairs["sa"][0] > 0 > pairs["sb"][0] and pairs["rb"][0] > 0 > pairs["ra"][0]):
            raise ModelError(f"excitation point {k}: the pairs do not reverse: {pairs}")
        if not all(0 < f[f"low_side_{side}"] < 1e4 for side in "ab"):
            raise ModelError(f"excitation point {k}: low-side resistance out of range")
        result.append(readout.Excitation(f["rs"], pairs, currents,
                                         (f["low_side_a"], f["low_side_b"])))
    return result


def arrays(netlist_text, law, generator=None):
    """Both cdac_arrays from the netlist, with the kit's mismatch when a generator is given."""
    mim, wires = array.elements(netlist_text)
    scales = [None, None] if generator is None else \
        [array.mismatch_scales(mim, generator) for _ in range(2)]
    return [array.Array(mim, wires, law, scale) for scale in scales]


def capacitor_law(figures):
    area, perimeter = figures["area_f_m2"], figures["perimeter_f_m"]
    if not (1e-3 < area < 2e-3 and 0 <= perimeter < 1e-9):
        raise ModelError(f"MIM law out of range: {area} F/m2, {perimeter} F/m")
    return array.unit_law(area, perimeter)


def comparator_noise(figures):
    """Preamplifier and latch noise at the comparator input, from the comparator deck."""
    f = figures
    if not (0.01 < f["preamp_gain"] < 1000 and 0 < f["preamp_noise_v"] < 0.1
            and 0 < f["latch_density_v2_hz"] < 1e-12 and 1e-12 < f["integration_s"] < 1e-8):
        raise ModelError(f"comparator noise figures out of range: {f}")
    return f["preamp_noise_v"], f["latch_density_v2_hz"], f["integration_s"], f["preamp_gain"]


def model(netlist_text, law_figures, conversion_figures, comparator_figures, excitation,
          temperature, generator=None):
    """The readout model of one corner (and one mismatch draw when a generator is given)."""
    law = capacitor_law(law_figures)
    positive, negative = arrays(netlist_text, law)
    fitted, misfit = adc.fit(positive, negative, conversion_rows(conversion_figures))
    if generator is not None:
        # The transistor runs are nominal, so the fit is made on the nominal arrays and the
        # mismatch draw replaces them afterwards with the fitted terms kept.
        positive, negative = arrays(netlist_text, law, generator)
        fitted = adc.Converter(positive, negative, fitted.top_load, fitted.gain, fitted.offset,
                               fitted.square, fitted.cube)
    preamp, density, integration, gain = comparator_noise(comparator_figures)
    kt = readout.BOLTZMANN * (temperature + 273.15)
    across_p, bottom_p, top_p = network.tracking_load(positive, fitted.top_load)
    across_n, bottom_n, top_n = network.tracking_load(negative, fitted.top_load)
    loads = (across_p + across_n, bottom_p + top_n, top_p + bottom_n)
    parts = network.sensor_network(excitation.rs, readout.RREF)
    sense = readout.sense_variance(parts, temperature, ("SSP", "SSN"), loads)
    noise = readout.Noise(preamp, density, integration, gain,
                          fitted.sampled_noise_variance(kt), sense)
    return readout.Readout(fitted, excitation, noise), misfit


def lsb(converter_model):
    transitions = converter_model.transitions()
    return (transitions[-1] - transitions[0]) / (len(transitions) - 1)


def run_blocks(folder, header, netlist, rs_points=(5e3,), code=16):
    """Runs the model's block decks and returns their figures."""
    points = len(rs_points)
    step = rs_points[1] - rs_points[0] if points > 1 else 1e3
    if points > 1 and not np.allclose(np.diff(rs_points), step):
        raise ModelError("the Rs points must be evenly spaced")
    return {
        "capacitors": simulation.run("capacitors", folder, header, netlist,
                                     ["area_f_m2", "perimeter_f_m"]),
        "conversion": simulation.run("conversion", folder, header, netlist, conversion_names()),
        "comparator": simulation.run("comparator_noise", folder, header, netlist,
                                     list(COMPARATOR_FIGURES)),
        "excitation": simulation.run("excitation", folder, header, netlist,
                                     excitation_names(points),
                                     {"rs_first": rs_points[0], "rs_step": step,
                                      "points": points, "code": code}),
    }
