import contextlib
import io
import os
import re
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import power.__main__ as power
from power import activity, cells
from power.activity import ActivityError
from power.cells import CellError
from power.energy import EnergyError, parse_netlist, switching, verilog
from power.netlist import NetlistError, convert, parse_spef, sources_digest, spice_name
from power.replica import ReplicaError
from power.simulation import SimulationError, deck, failed_measures, figures
from tests.test_replica import settled_waves, write_waves

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
ORDER = ["clk", "code[1]", "code[0]", "en"]


def converted(verilog=None, spef=None):
    verilog = verilog if verilog is not None else (CASES / "power_routed.v").read_text()
    spef = spef if spef is not None else (CASES / "power_routed.spef").read_text()
    return convert(verilog, spef, (CASES / "power_cells.spice").read_text(), ORDER)


class Netlist(unittest.TestCase):

    def test_known_answer(self):
        text, ports = converted()
        self.assertEqual(ports, ["clk", "code_1_", "code_0_", "en"])
        lines = text.splitlines()
        self.assertIn(".subckt readout_ctrl_cells clk code_1_ code_0_ en VDD VSS", lines)
        self.assertIn("X_100_ _000_ code_1_ code_0_ VDD VSS sg13g2_nand2_1", lines)
        self.assertIn("Xstate_0___DFF_PN0_ state_0_ clk _000_ net1 VDD VSS sg13g2_dfrbpq_1", lines)
        self.assertIn("CW_state_0_ state_0_ VSS 2.5000e-15", lines)
        self.assertIn("CW_clk clk VSS 4.0000e-15", lines)
        self.assertIn(f"sources {sources_digest()}.", lines[0])

    def test_open_output_gets_its_own_node(self):
        text, _ = converted()
        self.assertIn("Xclkload0 open_clkload0_Y clk VDD VSS sg13g2_inv_1", text.splitlines())

    def test_kit_cells_copied(self):
        text, _ = converted()
        self.assertEqual(text.count(".subckt sg13g2_"), 5)

    def test_floating_input_fails(self):
        verilog = (CASES / "power_routed.v").read_text().replace(".B(code[0]),", "")
        with self.assertRaises(NetlistError):
            converted(verilog=verilog)

    def test_unknown_cell_fails(self):
        verilog = (CASES / "power_routed.v").read_text().replace("sg13g2_buf_1", "sg13g2_buf_16")
        with self.assertRaises(NetlistError):
            converted(verilog=verilog)

    def test_other_ports_fail(self):
        verilog = (CASES / "power_routed.v").read_text().replace("output en;", "output busy;")
        with self.assertRaises(NetlistError):
            converted(verilog=verilog)

    def test_spef_units(self):
        spef = (CASES / "power_routed.spef").read_text()
        self.assertAlmostEqual(parse_spef(spef)["state[0]"], 2.5e-15)
        self.assertAlmostEqual(parse_spef(spef.replace("1 PF", "1 FF"))["clk"], 4e-18)
        with self.assertRaises(NetlistError):
            parse_spef(spef.replace("*C_UNIT 1 PF\n", ""))


class Activity(unittest.TestCase):

    def changes(self):
        return activity.parse_vcd((CASES / "power_activity.vcd").read_text())

    def test_vcd_known_answer(self):
        changes = self.changes()
        self.assertEqual(changes["clk"], [(0, "0"), (1000, "1"), (2000, "0"), (3000, "1"),
                                          (4000, "0"), (5000, "1")])
        self.assertEqual(changes["code[1]"], [(0, "1"), (1500, "0"), (5000, "1")])
        self.assertEqual(changes["code[0]"], [(0, "0"), (1500, "1")])
        self.assertEqual(changes["state[0]"], [(0, "0"), (1500, "1"), (3000, "0")])
        self.assertEqual(changes["net1"], [(0, "0"), (2000, "1")])
        self.assertNotIn("dut", changes)

    def test_window_known_answer(self):
        # From the rise of EN at 1 ns through DONE at 4 ns; the edges at 1 ns are the launch.
        counts = activity.transitions(self.changes(), 1000, 4000)
        self.assertEqual(counts, {"clk": 3, "en": 0, "done": 1, "code[1]": 1, "code[0]": 1,
                                  "state[0]": 2, "net1": 1})

    def test_unknown_level_fails(self):
        text = (CASES / "power_activity.vcd").read_text().replace("#300\n1!", "#300\nx!")
        with self.assertRaises(ActivityError):
            activity.transitions(activity.parse_vcd(text), 1000, 4000)

    def test_garbled_vcd_fails(self):
        text = (CASES / "power_activity.vcd").read_text()
        for garbled in (text.replace("#150\n1%", "#150\n1?"), text.replace("$timescale", "$time"),
                        text.split("$enddefinitions")[0], text.replace("b1 $", "b1")):
            with self.assertRaises(ActivityError):
                activity.parse_vcd(garbled)

    def words(self, ds, dr, launch=3500, done=49500):
        changes = {"en": [(0, "0"), (launch, "1")], "done": [(0, "0"), (done, "1")],
                   "clk": [(0, "0"), (launch, "1"), (launch + 500, "0"), (done, "1")]}
        for name, value in (("ds", ds), ("dr", dr)):
            for bit in range(11):
                level = str((value % 2048) >> bit & 1)
                changes[spice_name(f"{name}[{bit}]")] = [(0, "0"), (done, level)]
        return changes

    def test_count_checks_the_words(self):
        counts, launch, done, words = activity.count(self.words(427, 853))
        self.assertEqual((launch, done, words), (3500, 49500, {"ds": 427, "dr": 853}))
        self.assertEqual(counts["clk"], 2)
        self.assertEqual(counts["ds_0_"] + counts["ds_1_"] + counts["ds_2_"], 2)
        for ds, dr in ((853, 427), (427, 852), (-427, 853)):
            with self.assertRaises(ActivityError):
                activity.count(self.words(ds, dr))

    def test_done_before_launch_fails(self):
        with self.assertRaises(ActivityError):
            activity.count(self.words(427, 853, launch=50000))
        changes = self.words(427, 853)
        del changes["done"]
        with self.assertRaises(ActivityError):
            activity.count(changes)

    def test_negative_word(self):
        changes = self.words(-5, 853)
        self.assertEqual(activity.word(changes, "ds", 11, 49500), -5)

    def test_sequence_is_that_of_the_logic_deck(self):
        text = (ROOT / "benches" / "logic_power.sp").read_text()
        source = re.search(r"^Vcomp .*?pwl\((.*?)\)", text, re.MULTILINE | re.DOTALL).group(1)
        points = source.replace("\n+", " ").split()
        steps = [(float(time.rstrip("n")), level) for time, level in zip(points[::2], points[1::2])]
        # Each change of COMP is a pair of points 0.2 ns apart; take its start and new level.
        changes = [(round(time), 1 if level == "{vdd}" else 0)
                   for (time, _), (_, level) in zip(steps[1::2], steps[2::2])]
        expected = []
        level = 0
        for time, value in activity.comp_changes():
            if value != level:
                expected.append((time, value))
                level = value
        self.assertEqual(changes, expected)
        starts = [float(value.rstrip("u")) * 1000 for value in
                  re.findall(r"^Vready_\w+ .*? (\S+u) 0\.2n 0\.2n 30n 70n 10\)", text,
                             re.MULTILINE)]
        self.assertEqual(starts, activity.CONVERSIONS_NS)

    def test_testbench_connects_every_port(self):
        text = activity.testbench({"code[4]": "code_4_", "en": "en"})
        self.assertIn("readout_ctrl_cells dut (.code_4_(code[4]), .en(en));", text)
        self.assertIn("reg [4:0] code = 5'd16;", text)


class Functions(unittest.TestCase):

    def test_known_answers(self):
        function = "!((A1*A2)+(B1*B2)+C1)"
        self.assertEqual(cells.evaluate(function, dict(A1=1, A2=1, B1=0, B2=0, C1=0)), 0)
        self.assertEqual(cells.evaluate(function, dict(A1=1, A2=0, B1=0, B2=1, C1=0)), 1)
        self.assertEqual(cells.evaluate("(!S*A0)+(S*A1)", dict(S=1, A0=0, A1=1)), 1)
        self.assertEqual(cells.evaluate("(!S*A0)+(S*A1)", dict(S=1, A0=1, A1=0)), 0)
        self.assertEqual(cells.evaluate("!(A^B)", dict(A=1, B=0)), 0)
        self.assertEqual(cells.evaluate("A B'", dict(A=1, B=0)), 1)

    def test_garbled_function_fails(self):
        for function in ("!(A*B", "A*C", "A**B"):
            with self.assertRaises(CellError):
                cells.evaluate(function, dict(A=1, B=0))

    def test_sensitising_states(self):
        nand = {"inputs": ["A", "B"], "functions": {"Y": "!(A*B)"}}
        self.assertEqual(cells.sensitising(nand, "A"), {"B": 1})
        nor = {"inputs": ["A", "B"], "functions": {"Y": "!(A+B)"}}
        self.assertEqual(cells.sensitising(nor, "B"), {"A": 0})
        with self.assertRaises(CellError):
            cells.sensitising({"inputs": ["A", "B"], "functions": {"Y": "A"}}, "B")

    def test_liberty_cells(self):
        liberty = """library (x) {
  cell (inv) { pin (A) { direction : "input"; } pin (Y) { direction : "output"; function : "!A"; } }
  cell (dff) { pin (CLK) { direction : "input"; } pin (D) { direction : "input"; }
    pin (RESET_B) { direction : "input"; } pin (Q) { direction : "output"; function : "IQ"; }
    ff (IQ,IQN) { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "D"; } }
}"""
        described = cells.cell_functions(liberty, ["inv", "dff"])
        self.assertEqual(described["inv"]["functions"], {"Y": "!A"})
        self.assertEqual(described["dff"]["register"],
                         {"clock": "CLK", "active": 1, "clear": "RESET_B", "data": "D"})
        with self.assertRaises(CellError):
            cells.cell_functions(liberty, ["nand2"])


class CellEnergies(unittest.TestCase):

    def inverter(self, supply=(-5e-15, -1e-15), rise=(1.2, 0.0)):
        runs = [("inv", "A", {"A": 0}, [{"A": 1}, {"A": 0}], [1, 2])]
        orders = {"inv": ["Y", "A", "VDD", "VSS"]}
        # The output falls in slot 1 and rises in slot 2; leakage is 1 nA throughout.
        found = {"c_t0_s0_static": -1e-9, "c_t0_s1_static": -1e-9, "c_t0_s2_static": -1e-9,
                 "c_t0_s1_supply": supply[1] - 5e-18, "c_t0_s2_supply": supply[0] - 5e-18,
                 "c_t0_s1_in_a": 3.6e-15, "c_t0_s2_in_a": -3.6e-15,
                 "c_t0_s1_begin_y": 1.2, "c_t0_s1_end_y": 0.0,
                 "c_t0_s2_begin_y": rise[1], "c_t0_s2_end_y": rise[0]}
        return cells.energies(["inv"], runs, found, 1.2, orders), found, runs, orders

    def test_known_answer(self):
        # Slot 2 draws 5 fC, of which the 5 fF load takes 6 fC at 1.2 V: -1 fC inside.
        result, *_ = self.inverter(supply=(-8e-15, -1e-15))
        self.assertAlmostEqual(result["inv"]["internal"]["A"] * 1e15, (1 + 2) / 2 * 1.2)
        self.assertAlmostEqual(result["inv"]["pins"]["A"] * 1e15, 3.0)

    def test_load_is_taken_off_a_rise_only(self):
        result, *_ = self.inverter(supply=(-8e-15, -1e-15), rise=(0.0, 1.2))
        self.assertAlmostEqual(result["inv"]["internal"]["A"] * 1e15, (1 + 8) / 2 * 1.2)

    def test_missing_measure_fails(self):
        _, found, runs, orders = self.inverter()
        del found["c_t0_s2_begin_y"]
        with self.assertRaises(CellError):
            cells.energies(["inv"], runs, found, 1.2, orders)

    def register(self, clock_pin=(3.6e-15, 3.6e-15)):
        described = {"inputs": ["CLK", "D", "RESET_B"], "outputs": ["Q"], "functions": {},
                     "register": {"clock": "CLK", "active": 1, "clear": "RESET_B", "data": "D"}}
        runs = [("dff", *test) for test in cells.tests("dff", described)]
        orders = {"dff": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}
        found = {}
        for index, (_, label, initial, slots, counted) in enumerate(runs):
            for slot in range(len(slots) + 1):
                found[f"c_t{index}_s{slot}_static"] = 0.0
                found[f"c_t{index}_s{slot}_supply"] = 0.0
            for slot in range(1, len(slots) + 1):
                for pin in slots[slot - 1]:
                    charge = 3.6e-15
                    if pin == "CLK":
                        charge = clock_pin[label == "capture"]
                    found[f"c_t{index}_s{slot}_in_{pin.lower()}"] = charge
                found[f"c_t{index}_s{slot}_begin_q"] = found[f"c_t{index}_s{slot}_end_q"] = 0.0
            for slot in counted:
                found[f"c_t{index}_s{slot}_supply"] = -(2e-15 if label == "clock" else 5e-15)
        return cells.energies(["dff"], runs, found, 1.2, orders)["dff"]

    def test_pin_takes_the_larger_test(self):
        for clock_pin in ((3.6e-15, 4.8e-15), (4.8e-15, 3.6e-15)):
            self.assertAlmostEqual(self.register(clock_pin)["pins"]["CLK"] * 1e15, 4.0)

    def test_capture_over_the_clock(self):
        result = self.register()
        self.assertEqual(result["clock"], "CLK")
        self.assertAlmostEqual(result["internal"]["clock"] * 1e15, 2.4)
        # Four clock edges draw 3 fC more each when they capture, over two output changes.
        self.assertAlmostEqual(result["internal"]["capture"] * 1e15, 2 * 3 * 1.2)
        self.assertAlmostEqual(result["internal"]["D"] * 1e15, 6.0)

    def test_deck_measures_every_slot(self):
        runs = [("inv", "A", {"A": 0}, [{"A": 1}, {"A": 0}], [1, 2])]
        text = cells.deck("Cells", runs, {"inv": ["Y", "A", "VDD", "VSS"]})
        self.assertEqual(text.splitlines()[0], "Cells")
        self.assertIn("Vt0_a t0_a 0 pwl(0n {0*vdd} 6n {0*vdd} 6.1n {1*vdd} 11n {1*vdd} "
                      "11.1n {0*vdd})", text)
        self.assertIn("Ct0_y t0_y 0 5e-15", text)
        self.assertEqual(text.count("_supply integ"), 3)

    def test_garbled_measure_fails(self):
        self.assertEqual(cells.measures("c_t0_s1_supply      =  -1.5e-15 from= 5e-09 to= 1e-08\n"),
                         {"c_t0_s1_supply": -1.5e-15})
        with self.assertRaises(CellError):
            cells.measures("c_t0_s1_supply = nan)\n")


class Sums(unittest.TestCase):

    def netlist(self):
        text, _ = converted()
        return parse_netlist(text, ORDER)

    def energies(self):
        return {"sg13g2_nand2_1": {"internal": {"A": 2e-15, "B": 3e-15},
                                   "pins": {"A": 1e-15, "B": 2e-15}},
                "sg13g2_buf_1": {"internal": {"A": 4e-15}, "pins": {"A": 1e-15}},
                "sg13g2_inv_1": {"internal": {"A": 1e-15}, "pins": {"A": 1e-15}},
                "sg13g2_tiehi": {"internal": {}, "pins": {}},
                "sg13g2_dfrbpq_1": {"internal": {"clock": 5e-15, "D": 6e-15, "capture": 7e-15,
                                                 "RESET_B": 0.0},
                                    "pins": {"CLK": 2e-15, "D": 1e-15, "RESET_B": 1e-15},
                                    "clock": "CLK"}}

    def test_parse_netlist(self):
        ports, instances, orders, loads = self.netlist()
        self.assertEqual(ports, ["clk", "code_1_", "code_0_", "en"])
        self.assertIn(("X_100_", "sg13g2_nand2_1", ["_000_", "code_1_", "code_0_", "VDD", "VSS"]),
                      instances)
        self.assertAlmostEqual(loads["clk"], 4e-15)
        text = verilog(instances, orders, ORDER)
        self.assertIn("  sg13g2_nand2_1 X_100_ (.Y(_000_), .A(code_1_), .B(code_0_));", text)
        self.assertIn("  input code_1_;", text)
        self.assertIn("  output en;", text)

    def test_garbled_netlist_fails(self):
        text, _ = converted()
        for garbled in (text.replace("sg13g2_nand2_1\n", "sg13g2_nand2_1 extra\n"),
                        text.replace(".subckt readout_ctrl_cells", ".subckt other"),
                        text.replace("CW_clk clk VSS", "CW_clk clk")):
            with self.assertRaises(EnergyError):
                parse_netlist(garbled, ORDER)
        with self.assertRaises(EnergyError):
            parse_netlist(text)

    def count(self, instances, net_counts):
        nodes = {node for _, _, nodes in instances for node in nodes} - {"VDD", "VSS"}
        return {node: net_counts.get(node, 0) for node in nodes}

    def test_known_answer(self):
        _, instances, orders, loads = self.netlist()
        counts = self.count(instances, {"clk": 4, "state_0_": 2})
        nets, internal = switching(counts, instances, orders, loads, self.energies(), 1e-15, 1.0,
                                   ORDER)
        # clk carries 4 fF of wire, the flop's clock pin and the clock-tree inverter.
        clk = 4e-15 + 2e-15 + 1e-15
        state = loads["state_0_"] + sum(
            self.energies()[cell]["pins"][pin] for _, cell, nodes in instances
            for pin, node in zip(orders[cell], nodes) if node == "state_0_" and pin not in
            ("Q", "X", "Y"))
        self.assertAlmostEqual(nets, 4 * clk / 2 + 2 * state / 2)
        readers = sum(1 for _, cell, nodes in instances
                      for pin, node in zip(orders[cell], nodes)
                      if node == "state_0_" and pin not in ("Q", "X", "Y"))
        expected = 4 * (5e-15 + 1e-15) + 2 * 7e-15 + 2 * readers * 4e-15
        self.assertAlmostEqual(internal, expected)

    def test_supply_squared(self):
        _, instances, orders, loads = self.netlist()
        counts = self.count(instances, {"clk": 4})
        low = switching(counts, instances, orders, loads, self.energies(), 0, 1.0, ORDER)
        high = switching(counts, instances, orders, loads, self.energies(), 0, 2.0, ORDER)
        self.assertAlmostEqual(high[0], 4 * low[0])
        self.assertAlmostEqual(high[1], low[1])

    def test_output_port_carries_the_next_stage(self):
        _, instances, orders, loads = self.netlist()
        counts = self.count(instances, {"en": 2})
        without = switching(counts, instances, orders, loads, self.energies(), 0, 1.0, ORDER)[0]
        loaded = switching(counts, instances, orders, loads, self.energies(), 3e-15, 1.0, ORDER)[0]
        self.assertAlmostEqual(loaded - without, 2 * 3e-15 / 2)

    def test_missing_input_fails(self):
        _, instances, orders, loads = self.netlist()
        counts = self.count(instances, {})
        del counts["clk"]
        with self.assertRaises(EnergyError):
            switching(counts, instances, orders, loads, self.energies(), 0, 1.0, ORDER)
        energies = self.energies()
        del energies["sg13g2_buf_1"]
        with self.assertRaises(EnergyError):
            switching(self.count(instances, {}), instances, orders, loads, energies, 0, 1.0, ORDER)


class Logs(unittest.TestCase):

    def test_figures_and_failed_measures(self):
        log = (CASES / "power_measure_whole.log").read_text()
        self.assertEqual(figures(log)["power_uw"], 2.34)
        self.assertNotIn("t_enable", figures(log))
        self.assertEqual(failed_measures(log), ["t_second_enable"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(SimulationError):
            figures("power_uw = nan)\n")

    def test_measure_deck_names_its_corner(self):
        text = deck(ROOT / "benches" / "measure.sp", "header.spice", "cells.spice", {},
                    corner="fast_hot")
        self.assertIn(f".include {ROOT}/build/routed/fast_hot/readout_ctrl.sp", text)
        self.assertIn(f'sim_args=["{ROOT}/build/routed/fast_hot/readout_ctrl.vvp"]', text)
        self.assertNotIn("build/cosim", text)
        with self.assertRaises(SimulationError):
            deck(ROOT / "benches" / "measure.sp", "header.spice", "cells.spice", {})

    def test_deck_takes_header_cells_and_parameters(self):
        text = deck(ROOT / "benches" / "logic_power.sp", "header.spice",
                    "cells.spice", {"measure_run": 0}, dropped=["spice/inverter.sp"])
        lines = text.splitlines()
        self.assertEqual(lines[1:3], [".include header.spice", ".include cells.spice"])
        self.assertFalse(any("inverter.sp" in line for line in lines))
        self.assertEqual(lines[-2:], [".param measure_run=0", ".end"])


ESTIMATE = {"logic_transitions": 7000, "logic_active_us": 46, "logic_ds": 427, "logic_dr": 853,
            "logic_net_energy_nj": 0.04, "logic_internal_energy_nj": 0.06,
            "logic_energy_nj": 0.1, "logic_idle_na": 41.6667, "logic_idle_uw": 0.05,
            "logic_power_uw": 0.15}


class Bench(unittest.TestCase):

    def run_bench(self, task, logic_log="power_measure_logic.log", logic_status=0,
                  whole_log="power_measure_whole.log", estimate=None, corner="tt", routed=True,
                  netlist_built=True, keep=None, waves=True):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            wave_file = folder / "waves.txt"
            if waves:
                write_waves(settled_waves((50e-6, -30e-6, 20e-6, -10e-6)), wave_file)
            (folder / "bin").mkdir()
            (folder / "bin" / "ngspice").symlink_to(CASES / "power_fake_ngspice")
            netlist = folder / "readout_ctrl_cells.sp"
            if netlist_built:
                netlist.write_text(f"* Generated by power/netlist.py; sources {sources_digest()}.\n")
            environment = dict(PATH=f"{folder / 'bin'}:{os.environ['PATH']}",
                               SIGNOFF_DIR=str(folder / "run"), SIGNOFF_HEADER="header.spice",
                               SIGNOFF_NETLIST="cells.spice", SIGNOFF_VDD="1.2",
                               SIGNOFF_CORNER=corner,
                               FAKE_WHOLE_LOG=str(CASES / whole_log),
                               FAKE_LOGIC_LOG=str(CASES / logic_log),
                               FAKE_LOGIC_STATUS=str(logic_status),
                               FAKE_WAVES=str(wave_file) if waves else "")
            output = io.StringIO()
            with mock.patch.dict(os.environ, environment), \
                    mock.patch.object(power, "NETLIST", netlist), \
                    mock.patch.object(power, "routed_current", lambda _: routed), \
                    mock.patch.object(power, "logic_estimate",
                                      estimate or (lambda *_: dict(ESTIMATE))), \
                    contextlib.redirect_stdout(output):
                try:
                    power.bench(task)
                finally:
                    if keep:
                        keep(folder / "run")
            return output.getvalue()

    def printed(self, text):
        return dict(line.split(" = ") for line in text.splitlines() if " = " in line)

    def test_sums(self):
        text = self.run_bench("measure")
        printed = self.printed(text)
        self.assertAlmostEqual(float(printed["power_uw"]), 2.49)
        self.assertAlmostEqual(float(printed["energy_nj"]), 2.2)
        self.assertAlmostEqual(float(printed["idle_uw"]), 0.3)
        self.assertEqual(printed["ds"], "427")
        self.assertEqual(printed["logic_power_uw"], "0.15")
        self.assertEqual(printed["power_analog_uw"], "2.34")
        self.assertIn("not a transistor-level transient of the whole logic", text)
        self.assertAlmostEqual(float(printed["disturbance_sa_mv"]), 0.05, delta=1e-4)
        self.assertAlmostEqual(float(printed["disturbance_lsb"]), 0.0854, delta=1e-3)

    def test_other_corner_prints_the_analog_part_alone(self):
        def unused(*_):
            raise AssertionError("the logic estimate ran at slow_cold")
        printed = self.printed(self.run_bench("measure", corner="slow_cold", estimate=unused))
        self.assertEqual(printed["power_analog_uw"], "2.34")
        self.assertEqual(printed["ds"], "427")
        self.assertNotIn("power_uw", printed)
        self.assertNotIn("logic_power_uw", printed)

    def test_failed_estimate_fails(self):
        def failing(*_):
            raise ActivityError("the gate-level run gave DS 426")
        with self.assertRaises(ActivityError):
            self.run_bench("measure", estimate=failing)

    def test_missing_waves_fail(self):
        with self.assertRaises(ReplicaError):
            self.run_bench("measure", waves=False)

    def test_failed_whole_circuit_fails(self):
        with self.assertRaises(SimulationError):
            self.run_bench("measure", whole_log="power_logic_failed_measure.log")

    def test_whole_circuit_runs_the_routed_view_of_its_corner(self):
        def linked(folder):
            link = folder / "whole_circuit" / "build_routed_slow_cold_readout_ctrl.vvp"
            self.assertEqual(Path(os.readlink(link)),
                             ROOT / "build" / "routed" / "slow_cold" / "readout_ctrl.vvp")
            text = (folder / "whole_circuit" / "run.sp").read_text()
            self.assertIn(f".include {ROOT}/build/routed/slow_cold/readout_ctrl.sp", text)
            self.assertIn('sim_args=["./build_routed_slow_cold_readout_ctrl.vvp"]', text)
            self.assertNotIn("$CORNER", text)
        self.run_bench("measure", corner="slow_cold", keep=linked)

    def test_missing_routed_view_fails_before_any_simulation(self):
        def untouched(folder):
            self.assertFalse((folder / "whole_circuit").exists())
        for corner in ("tt", "slow_cold"):
            with self.assertRaises(SimulationError):
                self.run_bench("measure", corner=corner, routed=False, keep=untouched)
        with self.assertRaises(SimulationError):
            self.run_bench("measure", corner="ss_hot_bcs", keep=untouched)

    def test_missing_cell_netlist_fails_before_any_simulation(self):
        def untouched(folder):
            self.assertFalse((folder / "whole_circuit").exists())
        for task in ("measure", "standby"):
            with self.assertRaises(SimulationError):
                self.run_bench(task, whole_log="power_standby_whole.log", netlist_built=False,
                               keep=untouched)

    def test_failed_annotation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "whole.log"
            log.write_text("SDF ERROR: readout_ctrl_icarus.sdf:21: Invalid/malformed COND\n"
                           + (CASES / "power_measure_whole.log").read_text())
            with self.assertRaises(SimulationError):
                self.run_bench("measure", whole_log=log)

    def test_standby_sums(self):
        printed = self.printed(self.run_bench("standby", whole_log="power_standby_whole.log"))
        self.assertAlmostEqual(float(printed["current_na"]), 23.0 + 41.6667)

    def test_failed_idle_run_fails(self):
        with self.assertRaises(SimulationError):
            self.run_bench("standby", whole_log="power_standby_whole.log", logic_status=1)

    def test_stopped_idle_run_fails(self):
        with self.assertRaises(SimulationError):
            self.run_bench("standby", whole_log="power_standby_whole.log",
                           logic_log="power_logic_aborted.log")

    def test_standby_without_analog_current_fails(self):
        with self.assertRaises(SimulationError):
            self.run_bench("standby")


class Summary(unittest.TestCase):

    def test_power_is_energy_times_rate_plus_idle(self):
        result = power.summary({"clk": 2, "en": 1}, 1000, 47000, {"ds": 427, "dr": 853},
                               0.3e-9, 0.2e-9, 100.0, 1.2)
        self.assertAlmostEqual(result["logic_energy_nj"], 0.5)
        self.assertAlmostEqual(result["logic_idle_uw"], 0.12)
        self.assertAlmostEqual(result["logic_power_uw"], 0.62)
        self.assertAlmostEqual(result["logic_active_us"], 0.046)
        self.assertEqual(result["logic_transitions"], 3)


if __name__ == "__main__":
    unittest.main()
