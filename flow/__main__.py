import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow.reports import (ReportError, antenna_violations, derate_pct, drc_markers,
                          net_load_ff, route_violations, worst_slack)

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "readout_ctrl"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def folder(work, kind):
    return work / kind / PLATFORM / DESIGN / "base"


def run(command, work, log, environment):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"{' '.join(command[:2])} failed, see {log}")


def flow(work):
    """Runs the flow afresh in WORK and returns its violations, slacks, derates and density markers."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")

    # Results left from an earlier run would let make skip the flow.
    if ROOT / "build" not in work.parents:
        raise ReportError(f"the flow's folder must lie under build/, not {work}")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    # Yosys's abc hangs with a long TMPDIR.
    environment = dict(os.environ, PROJECT_ROOT=str(ROOT), WORK_HOME=str(work), TMPDIR="/tmp",
                       RESULTS_DIR=str(folder(work, "results")),
                       REPORTS_DIR=str(folder(work, "reports")))
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
            f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}",
            f"NUM_CORES={os.environ.get('FLOW_CORES', '2')}"]

    run(make + ["finish"], work, work / "flow.log", environment)
    run(make + ["drc"], work, work / "drc.log", environment)
    for corner, liberty in CORNERS.items():
        environment_corner = dict(environment, CORNER=corner,
                                  CORNER_LIB=f"{flow_home}/platforms/{PLATFORM}/lib/{liberty}")
        run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
            work, work / f"sta_{corner}.log", environment_corner)

    reports = folder(work, "reports")
    route_log = folder(work, "logs") / "5_2_route.log"
    rules, density = drc_markers(reports / "6_drc.lyrdb")
    violations = route_violations(route_log) + antenna_violations(route_log) + rules
    slacks = [worst_slack(reports / f"sta_{corner}.{check}.rpt", kind)
              for corner in CORNERS for check, kind in (("setup", "max"), ("hold", "min"))]
    derates = [derate_pct(reports / f"sta_{corner}.sdc") for corner in CORNERS]
    # The comparator's lead is least with the lightest COMP and READY.
    comp = min(net_load_ff(reports / f"sta_{corner}.comp_load.rpt")[0] for corner in CORNERS)
    ready = min(net_load_ff(reports / f"sta_{corner}.ready_load.rpt")[0] for corner in CORNERS)
    return violations, min(slacks), min(derates), density, comp, ready


def main():
    parser = argparse.ArgumentParser(prog="python3 -m flow")
    parser.add_argument("work", nargs="?", type=Path, default=ROOT / "build" / "flow",
                        help="folder of the flow's results, logs, objects and reports")
    work = parser.parse_args().work.resolve()

    start, cpu_start = time.time(), os.times()
    try:
        violations, slack, derate, density, comp, ready = flow(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    cpu = os.times()
    cpu_seconds = (cpu.children_user + cpu.children_system
                   - cpu_start.children_user - cpu_start.children_system)
    print(f"violations = {violations}")
    print(f"worst_slack_ns = {slack:.4f}")
    print(f"derate_pct = {derate:g}")
    print(f"density_markers = {density}")
    print(f"comp_load_ff = {comp:.3f}")
    print(f"ready_load_ff = {ready:.3f}")
    print(f"flow wall {time.time() - start:.0f} s, CPU {cpu_seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
