import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from flow.__main__ import flow, folder as flow_folder
from flow.reports import ReportError
from power.netlist import NetlistError, convert, sources_digest
from power.simulation import SimulationError, deck, simulate

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "power" / "readout_ctrl_cells.sp"
LOGIC_DECK = ROOT / "benches" / "logic_power.sp"
WHOLE_CIRCUIT = {"measure": ROOT / "benches" / "measure.sp",
                 "standby": ROOT / "benches" / "standby.sp"}
CELL_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# Totals of the whole-circuit decks, printed under these names
ANALOG = {"measure": {"energy_nj": "energy_analog_nj", "idle_uw": "idle_analog_uw",
                      "power_uw": "power_analog_uw"},
          "standby": {"current_na": "current_analog_na"}}
SUMS = {"measure": {"energy_nj": ("energy_nj", "logic_energy_nj"),
                    "idle_uw": ("idle_uw", "logic_idle_uw"),
                    "power_uw": ("power_uw", "logic_power_uw")},
        "standby": {"current_na": ("current_na", "logic_idle_na")}}
# Parameters of the whole-circuit decks that a run may set (signoff sim --at)
PARAMETERS = ["rs", "rref", "code", "loose"]


def write_netlist(work, target):
    """Converts the routed netlist of the flow in WORK into TARGET."""
    results = flow_folder(work, "results")
    library = Path(os.environ["PDK_ROOT"]) / CELL_LIBRARY
    text, _ = convert((results / "6_final.v").read_text(), (results / "6_final.spef").read_text(),
                      library.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


def current(path):
    """Whether the netlist at PATH was made from the present sources."""
    if not path.is_file():
        return False
    with open(path) as netlist:
        return f"sources {sources_digest()}." in netlist.readline()


def logic_netlist(run_folder):
    """The routed logic as cells: the built one when it is current, else one routed afresh."""
    if current(NETLIST):
        return NETLIST
    print(f"power: {NETLIST.relative_to(ROOT)} is missing or older than its sources, "
          "so the flow runs afresh in the run folder")
    target = run_folder / "readout_ctrl_cells.sp"
    write_netlist(run_folder / "flow", target)
    return target


def signoff_run():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SystemExit(f"power: {missing.args[0]} is not set; run under signoff") from None


def bench(task):
    folder, header, cells = signoff_run()
    parameters = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in PARAMETERS
                  if f"SIGNOFF_{name.upper()}" in os.environ}
    netlist = logic_netlist(folder)

    # The whole circuit and the logic run side by side, one thread each.
    whole_text = deck(WHOLE_CIRCUIT[task], header, cells, parameters)
    logic_text = deck(LOGIC_DECK, header, cells, {"measure_run": int(task == "measure")},
                      dropped=["spice/inverter.sp"])
    logic_text = logic_text.replace(str(NETLIST), str(netlist))
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole_run = pool.submit(simulate, folder / "whole_circuit", whole_text,
                                ["t_second_enable"] if task == "measure" else [])
        logic_run = pool.submit(simulate, folder / "logic", logic_text)
        whole, logic = whole_run.result(), logic_run.result()

    # The whole-circuit decks print their own totals, which are the analog part here.
    analog = ANALOG[task]
    required = {"measure": ["logic_energy_nj", "logic_idle_uw", "logic_power_uw",
                            "logic_conversions", "logic_ds", "logic_dr"],
                "standby": ["logic_idle_na"]}[task]
    missing = [name for name in analog if name not in whole]
    missing += [name for name in required if name not in logic]
    if missing:
        raise SimulationError(f"no figure {', '.join(missing)} in the simulator output")
    if task == "measure" and (logic["logic_conversions"] != 4
                              or (logic["logic_ds"], logic["logic_dr"]) != (427, 853)):
        raise SimulationError("the logic deck did not run its four conversions to DS 427, DR 853")

    for name, value in whole.items():
        print(f"{analog.get(name, name)} = {value:g}")
    for name, value in logic.items():
        print(f"{name} = {value:g}")
    for name, (analog_name, logic_name) in SUMS[task].items():
        print(f"{name} = {whole[analog_name] + logic[logic_name]:g}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m power")
    parser.add_argument("task", choices=["netlist", "measure", "standby"],
                        help="netlist: route the logic in build/flow and convert it; "
                             "measure, standby: the whole circuit and the logic, under signoff")
    task = parser.parse_args().task
    try:
        if task == "netlist":
            work = ROOT / "build" / "flow"
            flow(work)
            write_netlist(work, NETLIST)
            print(f"power: wrote {NETLIST.relative_to(ROOT)}")
        else:
            bench(task)
    except (ReportError, NetlistError, SimulationError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
