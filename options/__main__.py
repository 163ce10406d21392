import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from trim.measurement import SimulationError

from .comparison import LIMIT_LSB, differences, readings, run_log

CORNERS = ["tt", "slow_cold", "fast_hot"]
SETTINGS = {"chosen": [], "reference": ["--at", "former=1"]}


def simulate(corner, setting):
    folder = f"build/options/{corner}/{setting}"
    command = ["signoff", "sim", "signoff/readout.toml", "measure", "--corner", corner,
               "--out", folder] + SETTINGS[setting]
    subprocess.run(command, capture_output=True, text=True)
    return readings(run_log(folder, corner))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m options")
    parser.add_argument("--corners", default=",".join(CORNERS))
    corners = parser.parse_args().corners.split(",")
    jobs = [(corner, setting) for corner in corners for setting in SETTINGS]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = dict(zip(jobs, pool.map(lambda job: attempt(*job), jobs)))

    worst = 0
    failed = False
    print(f"{'corner':10s} {'chosen DS':>10s} {'DR':>5s} {'reference DS':>12s} {'DR':>5s} {'LSB':>4s}")
    for corner in corners:
        chosen, reference = results[(corner, "chosen")], results[(corner, "reference")]
        if isinstance(chosen, str) or isinstance(reference, str):
            print(f"{corner:10s} {chosen if isinstance(chosen, str) else ''} "
                  f"{reference if isinstance(reference, str) else ''}")
            failed = True
            continue
        change = differences(chosen, reference)
        worst = max(worst, change)
        print(f"{corner:10s} {chosen[0]:10d} {chosen[1]:5d} {reference[0]:12d} {reference[1]:5d} "
              f"{change:4d}")
    if failed:
        print("options: a run gave no DS or DR", file=sys.stderr)
        return 1
    print(f"options_difference_lsb = {worst}")
    return 0 if worst <= LIMIT_LSB else 1


def attempt(corner, setting):
    try:
        return simulate(corner, setting)
    except SimulationError as failure:
        return f"{setting}: {failure}"


if __name__ == "__main__":
    sys.exit(main())
