import sys

INPUTS = ["CLK", "RST_N", "START", "CODE0", "CODE1", "CODE2", "CODE3", "CODE4", "COMP", "READY"]
CONTROLS = (["EN", "PHASE", "SEL", "TRACK", "CONV"] + [f"D{i}" for i in range(10)]
            + [f"CQ{i}" for i in range(5)] + ["PRESET"])
RESULTS = [f"DS{i}" for i in range(11)] + [f"DR{i}" for i in range(11)] + ["DONE", "BUSY"]
OUTPUTS = CONTROLS + RESULTS
PORTS = (["CLK", "RST_N", "START"] + [f"CODE{i}" for i in range(4, -1, -1)] + ["COMP", "READY"]
         + ["EN", "PHASE", "SEL", "TRACK", "CONV"]
         + [f"D{i}" for i in range(9, -1, -1)]
         + [f"CQ{i}" for i in range(4, -1, -1)]
         + ["PRESET"]
         + [f"DS{i}" for i in range(10, -1, -1)]
         + [f"DR{i}" for i in range(10, -1, -1)]
         + ["DONE", "BUSY", "VDD", "VSS"])


def wrapped(prefix, items, end=""):
    lines, line = [], prefix
    for item in items:
        if len(line) + len(item) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + item
    lines.append(line + end)
    return lines


def view(title="* d_cosim view of readout_ctrl, written by benches/cosim/view.py", loads=None):
    """The view's subcircuit; LOADS holds a capacitance in farads for each input port, or None."""
    digital_in = [name.lower() + "_d" for name in INPUTS]
    digital_out = [name.lower() + "_nd" for name in OUTPUTS]
    lines = [title]
    lines += wrapped(".subckt readout_ctrl", PORTS)
    if loads is not None:
        lines += ["", "* RECEIVER LOADS"]
        lines.append("* Generated from the routed logic: the input pins on each port's net and the net's wire")
        lines.append("* capacitance in the flow's parasitics.")
        lines += [f"Cload_{name.lower()} {name} VSS {loads[name] * 1e15:.4f}f" for name in INPUTS]
    lines += ["", "* RECEIVERS"]
    lines += wrapped("Areceive [", INPUTS, " ]")
    lines += wrapped("+ [", digital_in, " ] receiver")
    lines.append(".model receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p")
    lines += ["", "* LOGIC"]
    lines.append("* d_cosim takes the ports in order, each from its most significant bit, and")
    lines.append("* mishandles ports wider than 32 bits, so the outputs come in two vectors.")
    controls = [name.lower() + "_nd" for name in CONTROLS]
    results = [name.lower() + "_nd" for name in RESULTS]
    lines += wrapped("Alogic [", digital_in[::-1], " ]")
    lines += wrapped("+ [", controls[::-1] + results[::-1], " ] readout_ctrl_vvp")
    lines += ["", "* DRIVERS"]
    lines.append("* The logic puts out complements, which the transistor inverters restore.")
    lines += wrapped("Adrive [", digital_out, " ]")
    lines += wrapped("+ [", [name.lower() + "_n" for name in OUTPUTS], " ] driver")
    lines.append(".model driver dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p")
    for name in OUTPUTS:
        lines.append(f"Xdrive_{name.lower()} {name.lower()}_n {name} VDD VSS inverter")
    lines += ["", "* SOLVER PACING"]
    lines.append("* A step across a strobe of the comparator fails to converge, and ngspice then restarts")
    lines.append("* Newton from the failed iterate, where no shorter step converges either. While CONV is")
    lines.append("* high this square wave puts a corner every 0.5 ns, so no step of a conversion is longer.")
    lines.append("* It senses CONV without loading it, and its output drives nothing.")
    lines.append("Apace %v(CONV) %v(pace) pacer")
    lines.append(".model pacer square(cntl_array=[0 {0.4*vdd} {0.6*vdd} {vdd}] freq_array=[1k 1k 500meg 500meg]")
    lines.append("+ out_low=0 out_high=1 duty_cycle=0.5 rise_time=0.5n fall_time=0.5n)")
    lines.append(".ends readout_ctrl")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    with open(sys.argv[1], "w") as out:
        out.write(view())
