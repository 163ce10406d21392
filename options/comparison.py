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
    # The measure bench is a command bench, whose figures are in its command log.
    log = Path(folder) / "spec" / "measure" / corner / "command.log"
    if not log.is_file():
        raise SimulationError(f"no run log in {log.parent}")
    return log.read_text()
