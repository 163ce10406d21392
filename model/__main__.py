import os
import sys
from pathlib import Path

import numpy as np

from . import build
from .array import NetlistError
from .simulation import SimulationError

AGREEMENT_CORNER = "tt"
AGREEMENT_POINT = {"code": 16, "rs": 5e3, "rref": 10e3}
MISFIT_LIMIT = 1.0             # LSB rms; a worse fit means that the model does not hold
NOISE_TRIALS = 400
NOISE_SEED = 2024


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"],
                float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SystemExit(f"model: {missing.args[0]} is not set; run under signoff") from None


def whole_circuit(folder, header, netlist):
    """DS of one whole-circuit transistor run at the agreement point."""
    from trim.measurement import SimulationError as WholeError, measure
    try:
        ds, _ = measure(folder / "whole_circuit", header, netlist, **AGREEMENT_POINT)
    except WholeError as failure:
        raise SimulationError(str(failure)) from None
    return ds


def main():
    folder, header, netlist, corner, temperature = environment()
    figures = {}
    notes = []
    try:
        blocks = build.run_blocks(folder, header, netlist, rs_points=(AGREEMENT_POINT["rs"],),
                                  code=AGREEMENT_POINT["code"])
        excitation = build.excitations(blocks["excitation"])[0]
        readout, misfit = build.model(Path(netlist).read_text(), blocks["capacitors"],
                                      blocks["conversion"], blocks["comparator"], excitation,
                                      temperature)
        converter = readout.converter
        lsb = build.lsb(converter)
        misfit_lsb = misfit / (converter.input_gain() * lsb)
        if not misfit_lsb <= MISFIT_LIMIT:
            raise build.ModelError(f"the converter fits the conversion deck to {misfit_lsb:.2f} "
                                   f"LSB rms, more than {MISFIT_LIMIT}")

        # READINGS
        codes, ds, dr = readout.measure()
        inputs, residues = readout.inputs()
        figures["ds"] = int(ds)
        figures["dr"] = int(dr)
        figures["ratio_error_pct"] = 100 * (ds / dr - excitation.rs / AGREEMENT_POINT["rref"])
        for name in ("sa", "ra", "rb", "sb"):
            figures[f"code_{name}"] = int(codes[name])
        figures["residue_ra_lsb"] = residues["ra"] / lsb
        figures["residue_sb_lsb"] = residues["sb"] / lsb
        figures["drift_pct"] = 100 * excitation.drift()

        # NOISE OF ONE CONVERSION
        noise = readout.noise
        gain = converter.input_gain(inputs["sa"][1])
        figures["noise_lsb"] = noise.input_rms(gain, lsb)
        figures["comparator_noise_uv"] = 1e6 * noise.comparator_rms / gain
        figures["latch_noise_uv"] = 1e6 * noise.latch_rms / gain
        figures["sampled_noise_uv"] = 1e6 * noise.sampled_rms(gain) / gain
        generator = np.random.default_rng(NOISE_SEED)
        _, noisy_ds, noisy_dr = readout.measure(NOISE_TRIALS, generator)
        figures["ds_noise_lsb"] = float(np.std(noisy_ds))
        figures["ratio_noise_pct"] = float(100 * np.std(noisy_ds / noisy_dr))

        # CONVERTER
        figures["lsb_uv"] = 1e6 * lsb
        figures["top_load_ff"] = 1e15 * converter.top_load
        figures["input_gain"] = converter.gain
        figures["fit_misfit_lsb"] = misfit_lsb

        # AGREEMENT
        if corner == AGREEMENT_CORNER:
            transistors = whole_circuit(folder, header, netlist)
            figures["ds_transistors"] = transistors
            figures["agreement_lsb"] = int(ds) - transistors
        else:
            notes.append(f"no agreement figure at {corner}: the whole-circuit run is made at "
                         f"{AGREEMENT_CORNER} alone")
    except (SimulationError, NetlistError, build.ModelError, ValueError,
            np.linalg.LinAlgError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print("note: noise_lsb is an estimate from .noise of the comparator and kT/C of the "
          "sampling network, with quantization; the devices are silent in transient")
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
