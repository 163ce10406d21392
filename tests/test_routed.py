import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import routed.__main__ as routed
from routed.annotation import AnnotationError, drop_conditioned, fine_precision, strip_ifnone
from routed.loads import LoadError, liberty_pins, port_loads

CASES = Path(__file__).resolve().parent / "cases"
PORTS = ["clk", "comp", "code[0]"]


def case(name):
    return (CASES / name).read_text()


class CellModels(unittest.TestCase):

    def test_ifnone_known_answer(self):
        text, removed = strip_ifnone(case("routed_cells.v"))
        self.assertEqual(removed, 3)
        self.assertEqual(text, case("routed_cells_stripped.v"))

    def test_level_ifnone_and_conditioned_paths_stay(self):
        text, _ = strip_ifnone(case("routed_cells.v"))
        self.assertIn("ifnone (A2 => X) = (0.0,0.0);", text)
        self.assertIn("if (B1 == 1'b0)\n\t\t\t(posedge A1 => (X : A1))", text)

    def test_kit_without_ifnone_unchanged(self):
        text = case("routed_cells_stripped.v")
        self.assertEqual(strip_ifnone(text), (text, 0))

    def test_precision(self):
        text = fine_precision(case("routed_cells.v"))
        self.assertEqual(text.count("`timescale 1ns/1ps"), 2)
        self.assertNotIn("10ps", text)
        with self.assertRaises(AnnotationError):
            fine_precision(case("routed_cells.v").replace("`timescale 1ns/10ps", ""))

    def test_garbled_models_fail(self):
        text = case("routed_cells.v")
        for garbled in (text.split("ifnone (A2")[0],
                        text.replace("(posedge A1 => (X : A1)) = (0.0,0.0);\n\t\tifnone \n\t\t\t(negedge",
                                     "(posedge A1 => (X : A1)) = (0.0,0.0)\n\t\tifnone \n\t\t\t(negedge"),
                        text.replace("ifnone (A2 => X)", "ifnone begin"),
                        text.replace("endspecify\nendmodule\n`endcelldefine\n\n", "", 1),
                        "", "// no cells\n"):
            with self.assertRaises(AnnotationError):
                strip_ifnone(garbled)

    def test_missing_models_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                routed.cell_models(Path(folder) / "verilog", Path(folder) / "cells")


class Conditioned(unittest.TestCase):

    def test_cond_known_answer(self):
        text, removed, shortfall = drop_conditioned(case("routed_conditioned.sdf"))
        self.assertEqual(text, case("routed_conditioned_dropped.sdf"))
        self.assertEqual(removed, 2)
        # The slowest removed entry of S to X, 0.2054 ns, against 0.1734 ns kept
        self.assertAlmostEqual(shortfall, 0.032)

    def test_timescale(self):
        text = case("routed_conditioned.sdf").replace("(TIMESCALE 1ns)", "(TIMESCALE 100 ps)")
        self.assertAlmostEqual(drop_conditioned(text)[2], 0.0032)
        with self.assertRaises(AnnotationError):
            drop_conditioned(text.replace("100 ps", "1 fortnight"))

    def test_condelse_removed(self):
        text = case("routed_conditioned.sdf").replace("(COND (A0 == 1'b0 && A1 == 1'b1)",
                                                      "(CONDELSE")
        dropped, removed, _ = drop_conditioned(text)
        self.assertEqual(dropped, case("routed_conditioned_dropped.sdf"))
        self.assertEqual(removed, 2)

    def test_output_has_no_cond(self):
        text, _, _ = drop_conditioned(case("routed_conditioned.sdf"))
        self.assertNotIn("COND", text)
        self.assertEqual(text.count("(IOPATH"), 4)
        self.assertEqual(text.count("(INTERCONNECT"), 2)

    def test_arc_without_unconditioned_entry_fails(self):
        text = case("routed_conditioned.sdf").replace(
            "    (IOPATH S X (0.1287::0.1356) (0.1632::0.1734))\n", "")
        with self.assertRaises(AnnotationError):
            drop_conditioned(text)

    def test_garbled_sdf_fails(self):
        text = case("routed_conditioned.sdf")
        for garbled in (text[:-3],
                        text + ")",
                        text.replace("(DELAYFILE", "(DELAY_FILE"),
                        text.replace("(IOPATH S X (0.1395::0.1501) (0.1531::0.1596))", "(0.1)"),
                        text.replace("(SETUP (posedge D)", "(SETUP (COND D == 1'b1 (posedge D))"),
                        text.replace("(ABSOLUTE\n    (IOPATH A0", "(RELATIVE\n    (IOPATH A0"),
                        text.replace('(CELLTYPE "readout_ctrl")', '(CELLTYPE "readout_ctrl)'),
                        "", "(DELAYFILE (SDFVERSION \"3.0\"))"):
            with self.assertRaises(AnnotationError):
                drop_conditioned(garbled)


class Loads(unittest.TestCase):

    def pins(self, text=None):
        return liberty_pins(text if text is not None else case("routed_cells.lib"))

    def test_liberty_known_answer(self):
        pins = self.pins()
        self.assertEqual(sorted(pins), ["sg13g2_buf_1", "sg13g2_dfrbpq_1"])
        self.assertEqual(pins["sg13g2_buf_1"]["X"][0], "output")
        self.assertAlmostEqual(pins["sg13g2_buf_1"]["A"][1], 2.04e-15)
        self.assertAlmostEqual(pins["sg13g2_dfrbpq_1"]["RESET_B"][1], 5.1e-15)
        # D has no capacitance of its own and takes the library's default
        self.assertAlmostEqual(pins["sg13g2_dfrbpq_1"]["D"][1], 6e-15)

    def test_load_unit(self):
        pins = self.pins(case("routed_cells.lib").replace("(1,pf)", "(1,ff)"))
        self.assertAlmostEqual(pins["sg13g2_dfrbpq_1"]["CLK"][1], 2.7e-18)

    def test_port_load_known_answer(self):
        loads = port_loads(case("routed_ports.v"), case("routed_ports.spef"), self.pins(), PORTS)
        # clk: 10 fF of wire and two clock pins; comp: 3.6 fF, a buffer and two clears
        self.assertAlmostEqual(loads["clk"], 15.4e-15)
        self.assertAlmostEqual(loads["comp"], 15.84e-15)
        self.assertAlmostEqual(loads["code[0]"], 3.54e-15)

    def test_garbled_liberty_fails(self):
        text = case("routed_cells.lib")
        for garbled in (text[:-2],
                        text + "}\n",
                        text.replace("  capacitive_load_unit (1,pf);\n", ""),
                        text.replace('      direction : "input";\n      capacitance : 0.00204;',
                                     "      capacitance : 0.00204;"),
                        text.replace("capacitance : 0.0051;", "capacitance : 0.0051"),
                        text.replace("capacitance : 0.00204;", "capacitance : 0.00204"),
                        text.replace("capacitance : 0.0027;", "capacitance : high;"),
                        text.replace("library (routed_test)", "cell (routed_test)"),
                        ""):
            with self.assertRaises(LoadError):
                liberty_pins(garbled)

    def test_unknown_pin_fails(self):
        verilog = case("routed_ports.v").replace(".RESET_B(comp),\n    .Q(en)",
                                                 ".SET_B(comp),\n    .Q(en)")
        with self.assertRaises(LoadError):
            port_loads(verilog, case("routed_ports.spef"), self.pins(), PORTS)
        with self.assertRaises(LoadError):
            port_loads(case("routed_ports.v").replace("sg13g2_buf_1 input2", "sg13g2_buf_2 input2"),
                       case("routed_ports.spef"), self.pins(), PORTS)

    def test_missing_parasitics_fail(self):
        spef = case("routed_ports.spef").replace("*D_NET *4 0.0015", "*D_NET *3 0.0015")
        with self.assertRaises(LoadError):
            port_loads(case("routed_ports.v"), spef, self.pins(), PORTS)
        with self.assertRaises(LoadError):
            port_loads(case("routed_ports.v"), "", self.pins(), PORTS)

    def test_port_without_receiver_fails(self):
        verilog = case("routed_ports.v").replace(".A(code[0])", ".A(comp)")
        with self.assertRaises(LoadError):
            port_loads(verilog, case("routed_ports.spef"), self.pins(), PORTS)


class Annotation(unittest.TestCase):

    def check(self, log, status=0):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "bin").mkdir()
            (folder / "bin" / "vvp").symlink_to(CASES / "routed_fake_vvp")
            sdf = folder / "readout_ctrl_icarus.sdf"
            sdf.write_text(case("routed_conditioned_dropped.sdf"))
            environment = dict(PATH=f"{folder / 'bin'}:{os.environ['PATH']}",
                               FAKE_LOG=str(CASES / log), FAKE_STATUS=str(status))
            with mock.patch.dict(os.environ, environment):
                routed.check_annotation(folder / "readout_ctrl.vvp", sdf, folder)

    def test_timing_checks_alone_pass(self):
        self.check("routed_annotation_good.log")

    def test_sdf_error_fails(self):
        with self.assertRaises(routed.RoutedError):
            self.check("routed_annotation_error.log")

    def test_silent_annotation_fails(self):
        # No warning for the timing check means that the reader stopped before the flop.
        with self.assertRaises(routed.RoutedError):
            self.check("routed_annotation_empty.log")

    def test_crash_fails(self):
        with self.assertRaises(routed.RoutedError):
            self.check("routed_annotation_good.log", status=1)


if __name__ == "__main__":
    unittest.main()
