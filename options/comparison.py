from pathlib import Path

from trim.measurement import SimulationError, figures

LIMIT_LSB = 1


def readings(log):
    """DS and DR printed in one whole-circuit run log."""
    values = figures(log, ["ds", "dr"])
    return int(values["ds"]), int(values["dr"])


def differences(chosen, reference):
    """Largest change of DS or DR, in LSB, from the reference options to the chosen ones."""
    return max(abs(reference[0] - chosen[0]), abs(reference[1] - chosen[1]))


def run_log(folder, corner):
    """The command log of the measure bench at CORNER, in a folder named after the corner and,
    for a run with parameters, after them too (tt_solver_2.0)."""
    runs = [path for path in (Path(folder) / "spec" / "measure").glob(f"{corner}*")
            if path.name == corner or path.name.startswith(f"{corner}_")]
    if len(runs) != 1:
        raise SimulationError(f"expected one run of {corner} in {folder}, found {len(runs)}")
    log = runs[0] / "command.log"
    if not log.is_file():
        raise SimulationError(f"no run log in {runs[0]}")
    return log.read_text()
