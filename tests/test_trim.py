import os
import tempfile
import unittest
from pathlib import Path

from trim.measurement import SimulationError, figures, measure, solver_levels
from trim.procedure import TrimError, relative_current, search

CASES = Path(__file__).resolve().parent / "cases"


def macro(unit):
    """DR of an ideal macro whose unit current reads UNIT LSB, with RA and RB on the rails."""
    def read(code):
        reading = unit * relative_current(code)
        ra = min(max(round(512 - reading / 2), 0), 1023)
        rb = min(max(round(512 + reading / 2), 0), 1023)
        return rb - ra
    return read


class Search(unittest.TestCase):

    def test_known_answer(self):
        # 900 x (0.85 + 0.30 x 17/31) = 913.1 LSB, read as 914, is the last code below 921.6
        code, dr, readings = search(macro(900))
        self.assertEqual(code, 17)
        self.assertEqual(dr, 914)
        self.assertEqual(readings[0], (16, 904))

    def test_low_part_steps_up(self):
        code, dr, _ = search(macro(760))
        self.assertEqual(code, 31)
        self.assertEqual(dr, 874)

    def test_clipped_reading_steps_down_first(self):
        code, dr, readings = search(macro(1040))
        self.assertEqual(readings[0], (16, 1023))
        self.assertEqual(readings[1][0], 8)
        self.assertEqual(code, 3)
        self.assertTrue(768 <= dr <= 921)

    def test_part_out_of_range_fails(self):
        with self.assertRaises(TrimError):
            search(macro(1150))
        with self.assertRaises(TrimError):
            search(macro(600))

    def test_non_positive_reading_fails(self):
        with self.assertRaises(TrimError):
            search(lambda code: -870)


class Figures(unittest.TestCase):

    def test_known_log(self):
        values = figures((CASES / "ngspice_good.log").read_text(), ["ds", "dr"])
        self.assertEqual(values, {"ds": -211.0, "dr": 870.0})

    def test_garbled_log_fails(self):
        with self.assertRaises(SimulationError):
            figures((CASES / "ngspice_garbled.log").read_text(), ["ds", "dr"])

    def test_missing_figure_fails(self):
        with self.assertRaises(SimulationError):
            figures((CASES / "ngspice_truncated.log").read_text(), ["ds", "dr"])
        with self.assertRaises(SimulationError):
            figures("", ["ds", "dr"])


class Deck(unittest.TestCase):

    def test_logic_view_by_relative_link(self):
        # ngspice lowercases sim_args, so no path of the machine may stand there
        from trim.measurement import ROOT, deck, local_views
        with tempfile.TemporaryDirectory() as folder:
            text = local_views(folder, deck("header.spice", "cells.spice", {"code": 16}))
            link = Path(folder) / "build_cosim_readout_ctrl.vvp"
            self.assertEqual(Path(os.readlink(link)), ROOT / "build" / "cosim" / "readout_ctrl.vvp")
        lines = [line for line in text.splitlines() if "sim_args" in line]
        self.assertEqual(len(lines), 1)
        self.assertIn('sim_args=["./build_cosim_readout_ctrl.vvp"]', lines[0])
        self.assertIn(f".include {ROOT}/build/cosim/readout_ctrl.sp", text.splitlines())

    def test_stale_link_is_replaced(self):
        from trim.measurement import ROOT, local_views
        with tempfile.TemporaryDirectory() as folder:
            link = Path(folder) / "build_cosim_readout_ctrl.vvp"
            link.symlink_to(Path(folder) / "elsewhere.vvp")
            local_views(folder, f'sim_args=["{ROOT}/build/cosim/readout_ctrl.vvp"]')
            self.assertEqual(Path(os.readlink(link)), ROOT / "build" / "cosim" / "readout_ctrl.vvp")


class Measure(unittest.TestCase):

    def run_fake(self, log, status=0, keep=None):
        with tempfile.TemporaryDirectory() as folder:
            bin_folder = Path(folder) / "bin"
            bin_folder.mkdir()
            (bin_folder / "ngspice").symlink_to(CASES / "fake_ngspice")
            saved = dict(os.environ)
            os.environ.update(PATH=f"{bin_folder}:{saved['PATH']}", FAKE_LOG=str(CASES / log),
                              FAKE_STATUS=str(status))
            try:
                reading = measure(Path(folder) / "run", "header.lib", "cells.sp", code=16, rs=5000)
                if keep:
                    keep(Path(folder) / "run")
                return reading
            finally:
                os.environ.clear()
                os.environ.update(saved)

    def test_reading(self):
        self.assertEqual(self.run_fake("ngspice_good.log"), (-211, 870))

    def test_logic_view_linked(self):
        self.run_fake("ngspice_good.log", keep=self.assert_linked)

    def assert_linked(self, folder):
        self.assertTrue((folder / "build_cosim_readout_ctrl.vvp").is_symlink())

    def test_crash_fails(self):
        with self.assertRaises(SimulationError):
            self.run_fake("ngspice_good.log", status=1)

    def test_garbled_output_fails(self):
        with self.assertRaises(SimulationError):
            self.run_fake("ngspice_garbled.log")


class SolverLadder(unittest.TestCase):

    def run_fake(self, stop_below):
        with tempfile.TemporaryDirectory() as folder:
            bin_folder = Path(folder) / "bin"
            bin_folder.mkdir()
            (bin_folder / "ngspice").symlink_to(CASES / "fake_ngspice_stops")
            saved = dict(os.environ)
            os.environ.update(PATH=f"{bin_folder}:{saved['PATH']}",
                              FAKE_LOG=str(CASES / "ngspice_good.log"), FAKE_SOLVER=str(stop_below))
            try:
                reading = measure(Path(folder) / "run", "header.lib", "cells.sp", code=16)
                run = Path(folder) / "run"
                return reading, sorted(path.name for path in run.glob("run_solver*.log")), \
                    (run / "run.sp").read_text()
            finally:
                os.environ.clear()
                os.environ.update(saved)

    def test_first_options_kept(self):
        reading, stopped, deck = self.run_fake(0)
        self.assertEqual(reading, (-211, 870))
        self.assertEqual(stopped, [])
        self.assertTrue(deck.rstrip().endswith(".param solver=0\n.end"))

    def test_stop_takes_the_next_options(self):
        reading, stopped, deck = self.run_fake(2)
        self.assertEqual(reading, (-211, 870))
        self.assertEqual(stopped, ["run_solver0.log", "run_solver1.log"])
        self.assertTrue(deck.rstrip().endswith(".param solver=2\n.end"))

    def test_stop_with_every_option_fails(self):
        with self.assertRaises(SimulationError):
            self.run_fake(3)

    def test_levels(self):
        whole = "title\n.include /x/benches/whole_circuit.sp\n.param rs=5k\n.end\n"
        self.assertEqual(solver_levels(whole), [0, 1, 2])
        self.assertEqual(solver_levels(whole.replace("rs=5k", "rs=5k solver=1")), [1, 2])
        self.assertEqual(solver_levels("title\n.include logic.sp\n.end\n"), [None])


if __name__ == "__main__":
    unittest.main()


class RatioPoints(unittest.TestCase):

    def test_errors_of_known_readings(self):
        import contextlib
        import io
        import trim.__main__ as command

        readings = {1000.0: (88, 870), 10000.0: (866, 870)}
        saved = command.measure
        command.measure = lambda folder, header, netlist, code, rs, rref: readings[rs]
        output = io.StringIO()
        try:
            with contextlib.redirect_stdout(output):
                command.ratio(Path("unused"), "header.lib", "cells.sp", 17, (437, 870))
        finally:
            command.measure = saved
        errors = {line.split(" = ")[0]: float(line.split(" = ")[1])
                  for line in output.getvalue().splitlines() if " = " in line}
        # 88/870 - 0.1 = +0.1149%, 437/870 - 0.5 = +0.2299%, 866/870 - 1 = -0.4598%
        self.assertAlmostEqual(errors["error_0p1_pct"], 0.1149, places=4)
        self.assertAlmostEqual(errors["error_0p5_pct"], 0.2299, places=4)
        self.assertAlmostEqual(errors["error_1p0_pct"], -0.4598, places=4)
