import math
import re
from pathlib import Path

from trim.measurement import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FAILURE = re.compile(r"^(error|fatal)\b|timestep too small|no such vector|simulation interrupted",
                     re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


def figures(log, names):
    """The figures NAMES printed as 'name = value' in an ngspice log, each once and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"unreadable figure: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is not finite: {text}")
        if name in found:
            raise SimulationError(f"figure {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)} in the simulator output")
    return found


def deck(name, header, netlist, parameters=None):
    """The deck benches/model/NAME.sp with the run's header, cells and parameters."""
    title, body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    if not body.rstrip().endswith(".end"):
        raise SimulationError(f"deck {name} has no .end")
    body = body.rstrip()[:-len(".end")]
    overrides = ""
    if parameters:
        values = " ".join(f"{key}={value}" for key, value in parameters.items())
        overrides = f".param {values}\n"
    return f"{title}\n.include {header}\n.include {netlist}\n{body}{overrides}.end\n"


def run(name, folder, header, netlist, names, parameters=None):
    """Runs deck NAME in FOLDER/NAME and returns its figures NAMES."""
    code, log = ngspice(Path(folder) / name, deck(name, header, netlist, parameters))
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} on deck {name}")
    failure = FAILURE.search(log)
    if failure:
        raise SimulationError(f"deck {name}: {failure.group(0)!r} in the simulator output")
    return figures(log, names)
