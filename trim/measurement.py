import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "measure_rtl.sp"
VIEW = re.compile(r'sim_args=\["([^"]+\.vvp)"\]')
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
# Whole-circuit solver options from the fastest to the former ones (benches/readings.sp)
WHOLE_CIRCUIT = "benches/whole_circuit.sp"
SOLVER_LEVELS = [0, 1, 2]
SOLVER_CHOSEN = re.compile(r"^\.param\b.*\bsolver=(\d)\b", re.MULTILINE)
STOP = re.compile(r"Timestep too small; time = (\S+?),")


class SimulationError(Exception):
    pass


def figures(log, names):
    """The figures NAMES printed as 'name = value' in an ngspice log."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable figure: {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)} in the simulator output")
    return found


def deck(header, netlist, parameters):
    """The measurement deck with the run's header, cells and parameters."""
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT)).replace("\n.end\n", "\n")
    overrides = " ".join(f"{name}={value}" for name, value in parameters.items())
    return (f"{title}\n.include {header}\n.include {netlist}\n{body}"
            f".param {overrides}\n.end\n")


def solver_levels(text):
    """The solver options that a deck runs through, none unless it is a whole-circuit deck.

    A deck whose parameters already set the options starts the ladder there.
    """
    if WHOLE_CIRCUIT not in text:
        return [None]
    chosen = SOLVER_CHOSEN.findall(text)
    return SOLVER_LEVELS[SOLVER_LEVELS.index(int(chosen[-1])):] if chosen else SOLVER_LEVELS


def ngspice(folder, text):
    """Runs the deck TEXT as FOLDER/run.sp on one thread; returns the exit code and the log.

    A whole-circuit deck that stops with too small a timestep is run again with the next
    solver options, and the log of each stopped run is kept beside it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    levels = solver_levels(text)
    for level in levels:
        deck_text = text
        if level is not None:
            deck_text = re.sub(r"\n\.end\s*$", f"\n.param solver={level}\n.end\n", text)
        (folder / "run.sp").write_text(deck_text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        stop = STOP.search(log)
        if not stop or level == levels[-1]:
            break
        (folder / f"run_solver{level}.log").write_text(log)
        print(f"note: the run in {folder.name} stopped at {float(stop.group(1)) * 1e6:.2f} us with "
              f"solver options {level} and was repeated with options {level + 1}")
    return result.returncode, log


def local_views(folder, text):
    """TEXT with each compiled view of sim_args reached through a link in FOLDER, which is made.

    ngspice lowercases the strings of sim_args, so a path that may hold capitals cannot stand there.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def local(match):
        target = Path(match.group(1))
        name = str(target.relative_to(ROOT)) if ROOT in target.parents else target.name
        name = name.replace("/", "_").lower()
        link = folder / name
        if link.is_symlink() and Path(os.readlink(link)) != target:
            link.unlink()
        if not link.is_symlink():
            link.symlink_to(target)
        return f'sim_args=["./{name}"]'

    return VIEW.sub(local, text)


def measure(folder, header, netlist, **parameters):
    """One whole-circuit measurement in FOLDER; returns its DS and DR."""
    code, log = ngspice(folder, local_views(folder, deck(header, netlist, parameters)))
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} in {folder}")
    values = figures(log, ["ds", "dr"])
    return int(values["ds"]), int(values["dr"])
