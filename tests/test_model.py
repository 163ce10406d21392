import math
import os
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import adc, array, build, network, readout, records, simulation
from model.array import NetlistError
from model.simulation import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
UNIT = 75e-15


def ideal_law(w, l):
    """Units of UNIT; the 8 um bridge is 33/31 of a unit and 1/31 of the LSB node's own load,
    which makes the LSB side binary."""
    return UNIT if math.isclose(w, 7e-6) else (33 * UNIT + adc.LSB_LOAD) / 31


def ideal_netlist():
    lines = [".subckt cdac_array " + " ".join(array.PORTS)]
    for bit, count in zip(array.MSB_BITS, (16, 8, 4, 2, 1)):
        lines += [f"X{bit}_{k} TOP {bit} cap_cmim w=7u l=7u" for k in range(count)]
    for bit, count in zip(array.LSB_BITS, (16, 8, 4, 2, 1)):
        lines += [f"X{bit}_{k} LSB {bit} cap_cmim w=7u l=7u" for k in range(count)]
    lines += ["XTERM_1 LSB TERM cap_cmim w=7u l=7u", "XTERM_2 LSB TERM cap_cmim w=7u l=7u",
              "XBRIDGE TOP LSB cap_cmim w=8u l=8u", "XDUMMY VSS VSS cap_cmim w=7u l=7u",
              ".ends cdac_array"]
    return "\n".join(lines) + "\n"


def ideal_converter(top_load=200e-15, **terms):
    mim, wires = array.elements(ideal_netlist())
    positive = array.Array(mim, wires, ideal_law)
    negative = array.Array(mim, wires, ideal_law)
    converter = adc.Converter(positive, negative, top_load, **terms)
    if "input_gain" not in terms:
        # The gain that makes the LSB exactly VR / 1025, as benches/readings.sp takes it.
        unit = converter.weights["positive"][0][-1]
        converter = adc.Converter(positive, negative, top_load, input_gain=2050 * unit)
    return converter


class Figures(unittest.TestCase):

    def test_known_log(self):
        values = simulation.figures((CASES / "model_capacitors.log").read_text(),
                                    ["area_f_m2", "perimeter_f_m"])
        self.assertEqual(values, {"area_f_m2": 0.0015, "perimeter_f_m": 4e-11})

    def test_garbled_missing_or_repeated_figure_fails(self):
        for case in ("model_garbled.log", "model_truncated.log", "model_twice.log"):
            with self.subTest(case=case), self.assertRaises(SimulationError):
                simulation.figures((CASES / case).read_text(), ["area_f_m2", "perimeter_f_m"])
        with self.assertRaises(SimulationError):
            simulation.figures("area_f_m2 = nan\nperimeter_f_m = 1\n", ["area_f_m2"])


class Run(unittest.TestCase):

    def run_fake(self, log, status=0):
        with tempfile.TemporaryDirectory() as folder:
            bin_folder = Path(folder) / "bin"
            bin_folder.mkdir()
            (bin_folder / "ngspice").symlink_to(CASES / "fake_ngspice")
            saved = dict(os.environ)
            os.environ.update(PATH=f"{bin_folder}:{saved['PATH']}", FAKE_LOG=str(CASES / log),
                              FAKE_STATUS=str(status))
            try:
                return simulation.run("capacitors", folder, "header.spice", "cells.spice",
                                      ["area_f_m2", "perimeter_f_m"])
            finally:
                os.environ.clear()
                os.environ.update(saved)

    def test_reading(self):
        self.assertEqual(self.run_fake("model_capacitors.log")["area_f_m2"], 0.0015)

    def test_crash_fails(self):
        with self.assertRaises(SimulationError):
            self.run_fake("model_capacitors.log", status=1)

    def test_simulator_error_fails(self):
        # A failed measure keeps an old value in a loop; its error line must void the run.
        with self.assertRaises(SimulationError):
            self.run_fake("model_measure_error.log")

    def test_deck_carries_header_cells_and_parameters(self):
        text = simulation.deck("excitation", "header.spice", "cells.spice", {"rs_first": 2000})
        lines = text.splitlines()
        self.assertEqual(lines[1:3], [".include header.spice", ".include cells.spice"])
        self.assertEqual(lines[-2:], [".param rs_first=2000", ".end"])
        self.assertNotIn("$ROOT", text)


class Netlist(unittest.TestCase):

    def test_schematic_array(self):
        mim, wires = array.elements((ROOT / "spice" / "cdac_array.sp").read_text())
        self.assertEqual(len(mim), 64 + 1 + 56)
        self.assertEqual(wires, [])
        law = array.unit_law(1.5e-3, 4e-11)
        network_model = array.Array(mim, wires, law)
        unit = 1.5e-3 * 49e-12 + 4e-11 * 28e-6
        self.assertAlmostEqual(network_model.between("TOP", "B9") / unit, 16)
        self.assertAlmostEqual(network_model.between("LSB", "B0") / unit, 1)
        self.assertAlmostEqual(network_model.between("TOP", "LSB"), law(7.28e-6, 7.28e-6))

    def test_numbers(self):
        self.assertAlmostEqual(array.number("7.28u"), 7.28e-6)
        self.assertAlmostEqual(array.number("2.50535e-15"), 2.50535e-15)
        self.assertAlmostEqual(array.number("10meg"), 1e7)
        with self.assertRaises(NetlistError):
            array.number("7x")

    def test_garbled_netlist_fails(self):
        text = ideal_netlist()
        for broken in (text.replace("w=8u", "w=8x"),
                       text.replace(".subckt cdac_array", ".subckt other"),
                       text.replace(".ends cdac_array", ""),
                       text.replace("XDUMMY VSS VSS cap_cmim w=7u l=7u", "C1 TOP inner 1f"),
                       text.replace("TOP LSB B9", "TOP B9 LSB")):
            with self.subTest(), self.assertRaises(NetlistError):
                array.elements(broken)


class Converter(unittest.TestCase):

    def test_known_codes(self):
        converter = ideal_converter()
        lsb = adc.NOMINAL_LSB
        self.assertEqual(int(converter.convert(0.0, 0.2)), 512)
        self.assertEqual(int(converter.convert(100.2 * lsb, 0.2)), 612)
        self.assertEqual(int(converter.convert(-100.2 * lsb, 0.2)), 412)
        self.assertEqual(int(converter.convert(0.35, 0.2)), 1023)
        self.assertEqual(int(converter.convert(-0.35, 0.2)), 0)

    def test_ideal_array_is_linear(self):
        converter = ideal_converter()
        transitions = converter.transitions()
        steps = np.diff(transitions)
        self.assertTrue(np.allclose(steps, adc.NOMINAL_LSB, rtol=1e-3))
        self.assertAlmostEqual(transitions[511] / adc.NOMINAL_LSB, -0.5, places=2)
        inl, dnl = adc.linearity(transitions)
        self.assertLess(abs(inl).max(), 0.01)
        self.assertLess(abs(dnl).max(), 0.01)

    def test_threshold_and_conversion_agree(self):
        converter = ideal_converter()
        for code in (1, 300, 512, 513, 1023):
            level = converter.threshold(code, 0.3)
            self.assertEqual(int(converter.convert(level + 1e-6, 0.3)), code)
            self.assertEqual(int(converter.convert(level - 1e-6, 0.3)), code - 1)

    def test_comparator_offset_sign(self):
        # An offset that raises the comparator's input keeps more bits: the code goes up.
        converter = ideal_converter()
        gain = converter.input_gain()
        raised = converter.convert(0.0, 0.2, comparator_offset=3.2 * adc.NOMINAL_LSB * gain)
        self.assertEqual(int(raised), 515)

    def test_heavy_bit_shows_in_linearity(self):
        mim, wires = array.elements(ideal_netlist())
        scales = np.ones(len(mim))
        scales[0] = 1.1                 # one of the 16 units of B9, 10% heavy
        positive = array.Array(mim, wires, ideal_law, scales)
        negative = array.Array(mim, wires, ideal_law)
        converter = adc.Converter(positive, negative, 200e-15)
        inl, dnl = adc.linearity(converter.transitions())
        code = int(np.argmax(abs(dnl))) + 1
        self.assertEqual(code + 1, 512)
        # 0.1 unit of 32 LSB units in one of the two arrays: code 511 is 1.6 LSB wider
        self.assertGreater(dnl[code - 1], 1.5)
        self.assertLess(dnl[code - 1], 1.7)

    def test_linearity_known_answer(self):
        transitions = np.arange(10, dtype=float)
        transitions[4] += 0.25
        inl, dnl = adc.linearity(transitions)
        self.assertAlmostEqual(inl[4], 0.25)
        self.assertAlmostEqual(dnl[3], 0.25)
        self.assertAlmostEqual(dnl[4], -0.25)
        with self.assertRaises(ValueError):
            adc.linearity(transitions[::-1])


class Fit(unittest.TestCase):

    def test_recovers_known_converter(self):
        mim, wires = array.elements(ideal_netlist())
        positive = array.Array(mim, wires, ideal_law)
        negative = array.Array(mim, wires, ideal_law)
        truth = adc.Converter(positive, negative, 230e-15, input_gain=1.83, offset=2e-4,
                              square=0.02, cube=0.07)
        rows = []
        for (low, high), (vin, common) in zip(build.CONVERSION_CODES,
                                              ((0, 0.2), (0.123, 0.31), (-0.25, 0.135),
                                               (0.25, 0.25), (-0.123, 0.064))):
            for code in (low, high):
                rows.append((vin, common, code, float(truth.difference(vin, common, code))))
        fitted, misfit = adc.fit(positive, negative, rows)
        self.assertAlmostEqual(fitted.top_load, 230e-15, delta=1e-15)
        self.assertAlmostEqual(fitted.gain, 1.83, delta=2e-3)
        self.assertLess(misfit, 1e-6)

    def test_too_few_or_garbled_rows_fail(self):
        mim, wires = array.elements(ideal_netlist())
        a = array.Array(mim, wires, ideal_law)
        with self.assertRaises(ValueError):
            adc.fit(a, a, [(0, 0.2, 512, 0.0)] * 3)
        with self.assertRaises(ValueError):
            adc.fit(a, a, [(0, 0.2, 512)] * 8)


class Network(unittest.TestCase):

    PARTS = [("R", "A", "VSS", 1e3), ("C", "A", "VSS", 1e-9), ("R", "B", "VSS", 1e3),
             ("C", "B", "VSS", 1e-9), ("R", "F", "VSS", 1e3)]

    def test_relaxation_known_answer(self):
        # 1 pC drawn from A: -1 mV, and 1 us later e^-1 of it is left.
        left = network.residue(self.PARTS, ("A", "B"), "F", 1e3, (0, 0, 0), (1e-12, 0), 1e-6)
        self.assertAlmostEqual(left / -1e-3, math.exp(-1), places=4)
        other = network.residue(self.PARTS, ("A", "B"), "F", 1e3, (0, 0, 0), (0, 1e-12), 1e-6)
        self.assertAlmostEqual(other / 1e-3, math.exp(-1), places=4)

    def test_bench_network(self):
        parts = network.sensor_network(2e3, 10e3)
        values = {(kind, a, b): value for kind, a, b, value in parts}
        self.assertEqual(values[("R", "stop", "sbot")], 2e3)
        self.assertEqual(values[("R", "rtop", "rbot")], 10e3)
        self.assertEqual(values[("C", "SSP", "VSS")], 100e-12)
        with self.assertRaises(ValueError):
            network.sensor_network(2e3, 10e3, text="* nothing here\n")

    def test_preset_charge_follows_the_input(self):
        mim, wires = array.elements(ideal_netlist())
        a = array.Array(mim, wires, ideal_law)
        across, bottom_side, top_side = network.tracking_load(a, 100e-15)
        start = network.preset_charge(a, 100e-15, True, 621, (0.3, 0.2), (0.01, 0.26))
        moved = network.preset_charge(a, 100e-15, True, 621, (0.3, 0.2), (0.02, 0.26))
        self.assertAlmostEqual((moved[0] - start[0]) / 0.01, across + bottom_side, delta=1e-16)
        self.assertAlmostEqual((moved[1] - start[1]) / 0.01, -across, delta=1e-16)
        self.assertAlmostEqual(across, 31 * UNIT, delta=1e-18)


class Noise(unittest.TestCase):

    def test_quantization_alone(self):
        silent = readout.Noise(0, 0, 1e-10, 1, 0, 0)
        self.assertAlmostEqual(silent.input_rms(2.0, 1e-3), math.sqrt(1 / 12))

    def test_known_parts(self):
        noise = readout.Noise(2e-3, 0, 1e-10, 1, 0, 0)
        self.assertAlmostEqual(noise.input_rms(2.0, 1e-3), math.sqrt(1 + 1 / 12))
        latch = readout.Noise(0, 4e-16, 2e-10, 10, 0, 0)
        self.assertAlmostEqual(latch.latch_rms, 1e-4)
        sampled = readout.Noise(0, 0, 1e-10, 1, 9e-8, 1e-8)
        self.assertAlmostEqual(sampled.sampled_rms(2.0), math.sqrt(9e-8 + 4e-8))

    def test_equipartition(self):
        parts = [("R", "A", "VSS", 1e3), ("C", "A", "VSS", 1e-12), ("R", "B", "VSS", 5e3),
                 ("C", "B", "VSS", 4e-12)]
        kt = readout.BOLTZMANN * 300.15
        variance = readout.sense_variance(parts, 27.0, ("A", "B"), (0, 0, 0))
        self.assertAlmostEqual(variance / kt, 1 / 1e-12 + 1 / 4e-12, delta=1e6)

    def test_kt_over_c_of_the_arrays(self):
        converter = ideal_converter(top_load=0.0)
        kt = 4e-21
        positive, _ = converter.arrays
        maxwell, _ = positive.floating(0.0, adc.LSB_LOAD)
        self.assertGreater(converter.sampled_noise_variance(kt), 2 * kt / maxwell[0, 0])
        self.assertLess(converter.sampled_noise_variance(kt), 2.2 * kt / maxwell[0, 0])


class Build(unittest.TestCase):

    def excitation_figures(self, **changes):
        values = {"rs": 5e3, "sa": 0.12, "ra": -0.24, "rb": 0.24, "sb": -0.12,
                  "common_sa": 0.31, "common_ra": 0.135, "common_rb": 0.25, "common_sb": 0.064,
                  "current_sa": 24e-6, "current_ra": 24e-6, "current_rb": -24e-6,
                  "current_sb": -24e-6, "low_side_a": 260, "low_side_b": 260}
        values.update(changes)
        return {f"{name}_0": value for name, value in values.items()}

    def test_excitation(self):
        (excitation,) = build.excitations(self.excitation_figures())
        self.assertEqual(excitation.pairs["ra"], (-0.24, 0.135))
        self.assertAlmostEqual(excitation.drift(), 0.0)
        (drifting,) = build.excitations(self.excitation_figures(current_sb=-24.24e-6))
        self.assertAlmostEqual(drifting.drift(), 0.005)

    def test_excitation_that_does_not_reverse_fails(self):
        with self.assertRaises(build.ModelError):
            build.excitations(self.excitation_figures(sb=0.12))
        with self.assertRaises(build.ModelError):
            build.excitations(self.excitation_figures(low_side_b=1e6))

    def test_conversion_rows_must_straddle(self):
        figures = {}
        for k in range(build.CONVERSION_SAMPLES):
            figures.update({f"input_{k}": 0.0, f"common_{k}": 0.2, f"low_{k}": 0.01,
                            f"high_{k}": -0.01})
        self.assertEqual(len(build.conversion_rows(figures)), 2 * build.CONVERSION_SAMPLES)
        figures["high_2"] = 0.01
        with self.assertRaises(build.ModelError):
            build.conversion_rows(figures)
        figures["high_2"] = 1e3
        with self.assertRaises(build.ModelError):
            build.conversion_rows(figures)

    def test_measurement_known_answer(self):
        # Ideal converter and noiseless pairs: DS and DR are the pair differences in LSB, twice.
        converter = ideal_converter()
        lsb = adc.NOMINAL_LSB
        pairs = {"sa": (200.3 * lsb, 0.3), "sb": (-200.3 * lsb, 0.06),
                 "ra": (-400.3 * lsb, 0.13), "rb": (400.3 * lsb, 0.25)}
        excitation = readout.Excitation(5e3, pairs, dict.fromkeys(pairs, 24e-6), (260, 260))
        model = readout.Readout(converter, excitation)
        model.preset_residues = lambda sa_code: dict.fromkeys(pairs, 0.0)
        codes, ds, dr = model.measure()
        self.assertEqual((codes["sa"], codes["sb"], codes["ra"], codes["rb"]), (712, 312, 112, 912))
        self.assertEqual((int(ds), int(dr)), (400, 800))
        pins, residues, unquantized = model.shares()
        self.assertAlmostEqual(pins, 400.6 / 800.6)
        self.assertAlmostEqual(residues, pins)
        self.assertAlmostEqual(unquantized, pins, places=4)


class Records(unittest.TestCase):

    def test_worst_in_both_orders(self):
        self.assertEqual(records.worst([0.3, -0.4]), -0.4)
        self.assertEqual(records.worst([-0.4, 0.3]), -0.4)
        self.assertEqual(records.worst([0.4, -0.3]), 0.4)
        self.assertEqual(records.worst([-0.3, 0.4]), 0.4)
        with self.assertRaises(ValueError):
            records.worst([])

    def test_mismatch_header(self):
        header = ("* tt\n.lib x/cornerMOSlv.lib mos_tt\n.lib x/cornerCAP.lib cap_typ\n"
                  ".lib x/cornerRES.lib res_typ\n.option seed=1 method=gear\n")
        text = records.mismatch_header(header, 17)
        self.assertIn("mos_tt_mismatch\n", text)
        self.assertIn("cap_typ_mismatch\n", text)
        self.assertIn(".option seed=17 method=gear", text)
        with self.assertRaises(ValueError):
            records.mismatch_header(header.replace(".option seed=1 ", ".option "), 17)

    def test_mismatch_header_of_another_process(self):
        header = (".lib x/cornerMOSlv.lib mos_ss\n.lib x/cornerMOShv.lib mos_ss\n"
                  ".lib x/cornerRES.lib res_wcs\n.lib x/cornerHBT.lib hbt_wcs\n"
                  ".lib x/cornerDIO.lib dio_ss\n.option seed=1\n")
        text = records.mismatch_header(header, 3, "ss")
        self.assertEqual(text.count("mos_ss_mismatch\n"), 2)
        self.assertIn("res_wcs_mismatch\n", text)
        self.assertIn("hbt_wcs_mismatch\n", text)
        self.assertIn("dio_ss\n", text)
        self.assertEqual(records.mismatch_header(text, 4, "ss"), records.mismatch_header(header, 4, "ss"))
        with self.assertRaises(ValueError):
            records.mismatch_header(header, 3)


if __name__ == "__main__":
    unittest.main()
