import tempfile
import unittest
from pathlib import Path

from options.comparison import differences, readings, run_log
from trim.measurement import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


class Differences(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(differences((427, 852), (427, 853)), 1)
        self.assertEqual(differences((427, 852), (425, 852)), 2)

    def test_either_order_and_sign(self):
        self.assertEqual(differences((425, 853), (427, 852)), 2)
        self.assertEqual(differences((427, 852), (425, 853)), 2)
        self.assertEqual(differences((-211, 870), (-209, 870)), 2)


class Readings(unittest.TestCase):

    def test_known_log(self):
        self.assertEqual(readings((CASES / "ngspice_good.log").read_text()), (-211, 870))

    def test_garbled_or_missing_fails(self):
        with self.assertRaises(SimulationError):
            readings((CASES / "ngspice_garbled.log").read_text())
        with self.assertRaises(SimulationError):
            readings((CASES / "ngspice_truncated.log").read_text())

    def test_run_with_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "spec" / "measure" / "fast_hot_solver_2.0"
            run.mkdir(parents=True)
            (run / "command.log").write_text((CASES / "ngspice_good.log").read_text())
            self.assertEqual(readings(run_log(folder, "fast_hot")), (-211, 870))
            with self.assertRaises(SimulationError):
                run_log(folder, "tt")

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SimulationError):
                run_log(folder, "tt")


if __name__ == "__main__":
    unittest.main()
