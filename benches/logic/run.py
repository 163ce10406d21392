import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "readout_ctrl.sv"
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]

# bench file, top module, figures it must print
BENCHES = [
    ("logic_bench.sv", "logic_bench", ["checks", "failures"]),
    ("reset_test.sv", "reset_test", ["reset_samples", "reset_unknowns"]),
]

FIGURE = re.compile(r"^(\w+) = (\d+)$")


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        log.write_text(f"{error}\n")
        return None
    log.write_text(result.stdout + result.stderr)
    return result


def bench(folder, source, top, names):
    image = folder / f"{top}.vvp"
    # The RTL instantiates the kit's delay cells.
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    compiled = run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(RTL),
                    str(ROOT / "benches" / "logic" / source)]
                   + [str(models / name) for name in CELL_MODELS], folder / f"{top}.compile.log")
    if compiled is None or compiled.returncode != 0:
        return None, f"iverilog failed on {source}"

    simulated = run(["vvp", "-n", str(image)], folder / f"{top}.log")
    if simulated is None or simulated.returncode != 0:
        return None, f"vvp failed on {top}"

    figures = {}
    for line in simulated.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in figures:
                return None, f"{top} printed {match.group(1)} twice"
            figures[match.group(1)] = int(match.group(2))
        elif line.startswith(("FAIL", "case ")):
            print(line)
    missing = [name for name in names if name not in figures]
    if missing:
        return None, f"{top} printed no {', '.join(missing)}"
    return figures, None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # Figures are printed only once every bench has run in full.
    figures = {}
    for source, top, names in BENCHES:
        found, error = bench(folder, source, top, names)
        if error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
        figures.update(found)

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
