import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.records import mismatch_header
from power.simulation import SimulationError, deck, simulate

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "excitation_mismatch.sp"
SEEDS = 40
CODE = 31
GROUPS = {
    "pair": ["XMP1", "XMP2"],
    "pair_cascodes": ["XMPC1", "XMPC2"],
    "nmos_bottoms": ["XMN1", "XMN2"],
    "nmos_tops": ["XMC1", "XMC2"],
    "output": ["XMO1", "XMCO1"],
    "resistor": ["XR1"],
    "idac_input": ["XMSI", "XMMI", "XMCI", "XRB"],
    "idac_legs": ["XMSF", "XMMF", "XMCS"] + [f"XM{kind}{bit}" for kind in "SM" for bit in range(5)],
}
DEVICE = re.compile(r"^(X\w+) .*\b(sg13_lv_[np]mos|rsil|rppd|cap_cmim)\b")


def fixed(netlist_text, varied):
    """The cells with the kit's mismatch switched off on every device not in VARIED."""
    lines = []
    for line in netlist_text.splitlines():
        device = DEVICE.match(line)
        if device and device.group(1) not in varied:
            body, _, comment = line.partition(";")
            line = f"{body.rstrip()} mm_ok=0" + (f"    ;{comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        process = os.environ["SIGNOFF_PROCESS"]
    except KeyError as missing:
        raise SystemExit(f"excitation_mismatch: {missing.args[0]} is not set; run under signoff")

    # One header for each seed, and one netlist for each group
    header_text = Path(header).read_text()
    for seed in range(1, SEEDS + 1):
        (folder / f"header_seed{seed}.spice").write_text(mismatch_header(header_text, seed, process))
    netlist_text = Path(netlist).read_text()
    (folder / "cells_all.spice").write_text(netlist_text)
    for group, devices in GROUPS.items():
        (folder / f"cells_{group}.spice").write_text(fixed(netlist_text, devices))

    groups = ["all"] + list(GROUPS)
    jobs = [(group, seed) for group in groups for seed in range(1, SEEDS + 1)]

    def current(job):
        group, seed = job
        text = deck(DECK, folder / f"header_seed{seed}.spice", folder / f"cells_{group}.spice",
                    {"code": CODE})
        return simulate(folder / f"{group}_seed{seed}", text)["current_ua"]

    try:
        with ThreadPoolExecutor(os.cpu_count()) as pool:
            currents = list(pool.map(current, jobs))
    except (SimulationError, KeyError) as failure:
        print(f"excitation_mismatch: {failure}", file=sys.stderr)
        return 1

    # SPREAD
    print(f"excitation_mismatch: code {CODE}, seeds 1 to {SEEDS}")
    for group in groups:
        values = [value for (name, _), value in zip(jobs, currents) if name == group]
        mean = statistics.mean(values)
        print(f"{group}_mean_ua = {mean:.4f}")
        print(f"{group}_sigma_pct = {100 * statistics.pstdev(values) / mean:.3f}")
        print(f"{group}_range_ua = {max(values) - min(values):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
