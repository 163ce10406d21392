import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from power.simulation import SimulationError as RunError, deck, run

from .measurement import ROOT, SimulationError, figures, measure
from .procedure import TrimError, fraction, search

ZERO_DECK = ROOT / "benches" / "zero.sp"
RREF = 10e3
RATIO_POINTS = {"0p1": 0.1, "0p5": 0.5, "1p0": 1.0}
TRIM_SHARE = 0.5


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SystemExit(f"trim: {missing.args[0]} is not set; run under signoff") from None


def trimmed(folder, header, netlist):
    """The trimmed code and its reading (DS, DR) at Rs = TRIM_SHARE x Rref."""
    taken = {}

    def read(code):
        taken[code] = measure(folder / f"trim_code{code}", header, netlist,
                              code=code, rs=TRIM_SHARE * RREF, rref=RREF)
        print(f"trim reading: code {code} gives DS {taken[code][0]}, DR {taken[code][1]}")
        return taken[code][1]

    code, dr, readings = search(read)
    print(f"trim_code = {code}")
    print(f"reference_fs_pct = {100 * fraction(dr):.3f}")
    return code, taken[code]


def ratio(folder, header, netlist, code, trim_reading):
    # The last trim reading is already the point at TRIM_SHARE.
    def point(item):
        name, share = item
        if share == TRIM_SHARE:
            return name, share, trim_reading
        return name, share, measure(folder / f"ratio_{name}", header, netlist,
                                    code=code, rs=share * RREF, rref=RREF)

    with ThreadPoolExecutor(max_workers=len(RATIO_POINTS) - 1) as pool:
        results = list(pool.map(point, RATIO_POINTS.items()))
    for name, share, (ds, dr) in results:
        print(f"ratio point {name}: DS {ds}, DR {dr}")
        print(f"error_{name}_pct = {100 * (ds / dr - share):.4f}")


def zero(folder, header, netlist):
    """The sensor difference at Rs = 0 before trim, from benches/zero.sp."""
    log = run(folder / "zero", deck(ZERO_DECK, header, netlist, {}), may_fail=["t_second_enable"])
    values = figures(log, ["ds", "dr", "sensor_difference_lsb", "solver_options"])
    for name, value in values.items():
        print(f"{name} = {int(value)}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m trim")
    parser.add_argument("task", choices=["landing", "ratio", "zero"],
                        help="landing: the trim alone; ratio: the trim, then the ratio points; "
                             "zero: one measurement at Rs = 0 before trim")
    task = parser.parse_args().task
    folder, header, netlist = environment()
    try:
        if task == "zero":
            zero(folder, header, netlist)
            return 0
        code, reading = trimmed(folder, header, netlist)
        if task == "ratio":
            ratio(folder, header, netlist, code, reading)
    except (TrimError, SimulationError, RunError) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
