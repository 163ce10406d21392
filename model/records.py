import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import adc, build, readout, simulation
from .array import NetlistError
from .simulation import SimulationError

RS_POINTS = tuple(1e3 * k for k in range(1, 11))
AVERAGES = (1, 2, 4, 8, 16, 32, 64)
AVERAGING_TRIALS = 2000
MISMATCH_SEEDS = 100
SEED = 2024
OFFSET_COMMONS = (0.55, 0.65)
# The kit's corner sections that have a mismatch twin (the diode corners have none)
MISMATCH_SECTION = re.compile(r"\b((?:mos|res|cap|hbt)_[a-z]+)$", re.MULTILINE)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    return max(values, key=abs)


def write_table(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def corner_model(folder, header, netlist, temperature, rs_points=(5e3,), generator=None):
    """One Readout for each Rs point, from block runs in FOLDER."""
    blocks = build.run_blocks(folder, header, netlist, rs_points=rs_points)
    text = Path(netlist).read_text()
    models = []
    for excitation in build.excitations(blocks["excitation"], len(rs_points)):
        model, _ = build.model(text, blocks["capacitors"], blocks["conversion"],
                               blocks["comparator"], excitation, temperature, generator)
        models.append(model)
    return blocks, models


def linearity(folder, header, netlist, temperature):
    """INL and DNL of the extracted arrays alone (the DAC with a linear input), and of the whole
    converter with the fitted terms of the sampled levels, at an input common mode of 0.2 V."""
    _, (model,) = corner_model(folder, header, netlist, temperature)
    converter = model.converter
    positive, negative = converter.arrays
    arrays_alone = adc.Converter(positive, negative, converter.top_load, input_gain=converter.gain)
    inl, dnl = adc.linearity(arrays_alone.transitions())
    whole_inl, whole_dnl = adc.linearity(converter.transitions())
    rows = [(code, f"{inl[code - 1]:.5f}", f"{dnl[code - 1]:.5f}" if code < 1023 else "",
             f"{whole_inl[code - 1]:.5f}", f"{whole_dnl[code - 1]:.5f}" if code < 1023 else "")
            for code in range(1, 1024)]
    write_table(folder / "linearity.csv",
                ["code", "inl_lsb", "dnl_lsb", "converter_inl_lsb", "converter_dnl_lsb"], rows)
    return {"inl_lsb": float(worst(inl)), "dnl_lsb": float(worst(dnl)),
            "inl_code": int(np.argmax(abs(inl))) + 1, "dnl_code": int(np.argmax(abs(dnl))) + 1,
            "converter_inl_lsb": float(worst(whole_inl)),
            "converter_dnl_lsb": float(worst(whole_dnl))}


def ratio(folder, header, netlist, temperature):
    _, models = corner_model(folder, header, netlist, temperature, rs_points=RS_POINTS)
    rows, errors = [], []
    for model in models:
        _, ds, dr = model.measure()
        share = model.excitation.rs / readout.RREF
        error = 100 * (ds / dr - share)
        errors.append(error)
        pins, residues, unquantized = (100 * (value - share) for value in model.shares())
        rows.append((f"{model.excitation.rs:.0f}", int(ds), int(dr), f"{error:.4f}",
                     f"{pins:.4f}", f"{residues:.4f}", f"{unquantized:.4f}"))
    write_table(folder / "ratio.csv", ["rs_ohm", "ds", "dr", "error_pct", "pins_pct",
                                       "with_residues_pct", "unquantized_pct"], rows)
    return {"worst_error_pct": float(worst(errors))}


def averaging(folder, header, netlist, temperature):
    _, (model,) = corner_model(folder, header, netlist, temperature)
    generator = np.random.default_rng(SEED)
    rows, figures = [], {}
    for count in AVERAGES:
        _, ds, dr = model.measure(AVERAGING_TRIALS * count, generator)
        ds = ds.reshape(AVERAGING_TRIALS, count).mean(axis=1)
        dr = dr.reshape(AVERAGING_TRIALS, count).mean(axis=1)
        ds_noise = float(np.std(ds))
        ratio_noise = float(100 * np.std(ds / dr))
        rows.append((count, f"{ds_noise:.4f}", f"{ratio_noise:.5f}"))
        figures[f"ds_noise_{count}_lsb"] = ds_noise
        figures[f"ratio_noise_{count}_pct"] = ratio_noise
    write_table(folder / "averaging.csv", ["measurements", "ds_noise_lsb", "ratio_noise_pct"],
                rows)
    return figures


def mismatch_header(header_text, seed, process="tt"):
    """The corner's header with the kit's mismatch sections and SEED, as signoff writes a sample."""
    text = MISMATCH_SECTION.sub(r"\1_mismatch", header_text)
    text, count = re.subn(r"\.option seed=\d+", f".option seed={seed}", text)
    if count != 1 or f"mos_{process}_mismatch" not in text:
        raise ValueError(f"the header has no seed option or no MOS section of process {process}")
    return text


def mismatch(folder, header, netlist, temperature):
    blocks, (nominal,) = corner_model(folder, header, netlist, temperature)
    text = Path(netlist).read_text()
    header_text = Path(header).read_text()
    excitation = nominal.excitation
    rows, errors = [], []
    for seed in range(1, MISMATCH_SEEDS + 1):
        sample = folder / f"seed_{seed}"
        sample.mkdir(exist_ok=True)
        (sample / "header.spice").write_text(mismatch_header(header_text, seed))
        offsets = simulation.run("comparator_offset", sample, sample / "header.spice", netlist,
                                 ["offset_low_v", "offset_high_v"])
        if not all(abs(value) < 0.03 for value in offsets.values()):
            raise build.ModelError(f"seed {seed}: no balance point within 30 mV: {offsets}")
        generator = np.random.default_rng(SEED + seed)
        model, _ = build.model(text, blocks["capacitors"], blocks["conversion"],
                               blocks["comparator"], excitation, temperature, generator)
        slope = (offsets["offset_high_v"] - offsets["offset_low_v"]) / np.diff(OFFSET_COMMONS)[0]
        model.balance = (offsets["offset_low_v"], OFFSET_COMMONS[0], slope)
        _, ds, dr = model.measure()
        error = 100 * (ds / dr - excitation.rs / readout.RREF)
        errors.append(error)
        rows.append((seed, int(ds), int(dr), f"{error:.4f}", f"{1e3 * offsets['offset_low_v']:.4f}",
                     f"{1e3 * offsets['offset_high_v']:.4f}"))
    write_table(folder / "mismatch.csv",
                ["seed", "ds", "dr", "error_pct", "offset_055_mv", "offset_065_mv"], rows)
    return {"worst_error_pct": float(worst(errors)), "mean_error_pct": float(np.mean(errors)),
            "sigma_error_pct": float(np.std(errors))}


TASKS = {"linearity": linearity, "ratio": ratio, "averaging": averaging, "mismatch": mismatch}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("task", choices=sorted(TASKS))
    task = parser.parse_args().task
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"model.records: {missing.args[0]} is not set; run under signoff")
    try:
        figures = TASKS[task](folder, header, netlist, temperature)
    except (SimulationError, NetlistError, build.ModelError, ValueError,
            np.linalg.LinAlgError) as failure:
        print(f"model.records: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
