import re
from pathlib import Path

from trim.measurement import local_views, ngspice

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FAILED_MEASURE = re.compile(r"^\s*(?:Error: measure\s+(\S+)\s|meas\s+\w+\s+(\S+)\s.*failed)", re.I)
# A transient that stops early leaves ngspice's exit code at 0, and a measure over the rest
# of the run can still print a value.
ABORTED = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)


class SimulationError(Exception):
    pass


def figures(log):
    """Every 'name = value' line of an ngspice log, in order."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable figure: {line.strip()!r}") from None
    return found


def failed_measures(log):
    names = set()
    for match in map(FAILED_MEASURE.match, log.splitlines()):
        if match:
            names.add((match.group(1) or match.group(2)).lower())
    return sorted(names)


def deck(path, header, netlist, parameters, dropped=(), corner=None):
    """A bench deck with the run's header and cells ahead of its body, and PARAMETERS last.

    Lines that include one of DROPPED are left out, because the run's cells replace them.
    CORNER stands for $CORNER, which a deck of one corner's logic view holds.
    """
    title, body = Path(path).read_text().split("\n", 1)
    if "$CORNER" in body:
        if not corner:
            raise SimulationError(f"{Path(path).name} needs the run's corner")
        body = body.replace("$CORNER", corner)
    body = "\n".join(line for line in body.splitlines()
                     if not any(line.startswith(".include") and name in line for name in dropped))
    body = body.replace("$ROOT", str(ROOT))
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)
    lines = [title, f".include {header}", f".include {netlist}", body]
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    return "\n".join(lines) + "\n.end\n"


def run(folder, text, may_fail=()):
    """Runs one deck in FOLDER and returns its log; any failure raises SimulationError."""
    code, log = ngspice(folder, local_views(folder, text))
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} in {folder}")
    # A failed annotation leaves the routed logic without its delays and stops nothing.
    annotation = [line for line in log.splitlines() if line.startswith("SDF ERROR")]
    if annotation:
        raise SimulationError(f"{annotation[0]} in {folder}")
    if ABORTED.search(log):
        raise SimulationError(f"the transient stopped before its end in {folder}")
    unexpected = [name for name in failed_measures(log) if name not in may_fail]
    if unexpected:
        raise SimulationError(f"failed measures {', '.join(unexpected)} in {folder}")
    return log


def simulate(folder, text, may_fail=()):
    """Runs one deck in FOLDER and returns its figures."""
    return figures(run(folder, text, may_fail))
