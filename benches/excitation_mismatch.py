import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "excitation_mismatch"
CELLS = [ROOT / "spice" / "reference.sp", ROOT / "spice" / "idac.sp"]
# The signoff corners, as in signoff/readout.limits.toml
CORNERS = {"tt": ("tt", 1.20, 27, "typ"),
           "slow_cold": ("ss", 1.08, -40, "wcs"),
           "fast_hot": ("ff", 1.32, 105, "bcs")}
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


def cells(varied):
    """The two subcircuits with the kit's mismatch switched off on every device not in VARIED."""
    lines = []
    for path in CELLS:
        for line in path.read_text().splitlines():
            device = DEVICE.match(line)
            if device and varied is not None and device.group(1) not in varied:
                body, _, comment = line.partition(";")
                line = f"{body.rstrip()} mm_ok=0" + (f"    ;{comment}" if comment else "")
            lines.append(line)
    return "\n".join(lines)


def deck(corner, seed, varied, code):
    process, vdd, temp, passives = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    codes = "\n".join(f"Vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))
    return f"""Excitation current with mismatch on one group of devices
.lib {models}/cornerMOSlv.lib mos_{process}_mismatch
.lib {models}/cornerRES.lib res_{passives}_mismatch
.lib {models}/cornerCAP.lib cap_{passives}_mismatch
.option seed={seed} method=gear reltol=1e-4
.temp {temp}
{cells(varied)}
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 0.1u 0 0.101u {vdd})
Vsteer_s sts 0 {vdd}
Vsteer_r str 0 0
{codes}
Xreference en iexc ibcmp vdd 0 reference
Xidac en sts str code4 code3 code2 code1 code0 iexc fs fr vdd 0 idac
XMcomparator_bias ibcmp ibcmp vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0
Vforce fs 0 0.4
Vreturn fr 0 0
.control
set num_threads=1
save i(vforce)
tran 20n 10u
meas tran current find i(vforce) at=9.9u
echo "current_ua = $&current"
.endc
.end
"""


def run(corner, group, seed, code):
    """The code's current in uA with mismatch on GROUP alone, or on every device for 'all'."""
    folder = FOLDER / corner / f"{group}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(corner, seed, None if group == "all" else GROUPS[group], code))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(FOLDER), PDK="ihp-sg13g2",
                       OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    found = re.search(r"^current_ua = (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not found:
        raise RuntimeError(f"no current in {folder / 'run.sp'}")
    return abs(float(found.group(1))) * 1e6


def main():
    parser = argparse.ArgumentParser(prog="python3 benches/excitation_mismatch.py")
    parser.add_argument("--corner", default="slow_cold", choices=sorted(CORNERS))
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--code", type=int, default=31)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    options = parser.parse_args()

    # The kit's start-up file loads the OSDI models.
    FOLDER.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                FOLDER / ".spiceinit")

    groups = ["all"] + list(GROUPS)
    jobs = [(group, seed) for group in groups for seed in range(1, options.seeds + 1)]
    with ThreadPoolExecutor(options.jobs) as pool:
        currents = list(pool.map(lambda job: run(options.corner, *job, options.code), jobs))

    print(f"corner = {options.corner}, code = {options.code}, seeds 1 to {options.seeds}")
    for group in groups:
        values = [current for (name, _), current in zip(jobs, currents) if name == group]
        mean = statistics.mean(values)
        sigma = statistics.pstdev(values)
        print(f"{group:14s} mean {mean:7.3f} uA  sigma {sigma:6.3f} uA  {100 * sigma / mean:5.2f}%  "
              f"range {min(values):.3f} to {max(values):.3f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
