d_cosim port order and width
============================

The first views of ``readout_ctrl`` under d_cosim and Icarus put wrong values
on the outputs. Two assumptions of the view were wrong.

- d_cosim takes the module's ports in declaration order and each port's nodes
  from its most significant bit. The view had listed them from bit 0.
- A port wider than 32 bits reaches ngspice split and shifted. The single
  46-bit output vector came out wrong from bit 32 on.

The fix is a shell module (``benches/cosim/readout_ctrl_cosim.sv``) with one
10-bit input vector and two output vectors of 20 and 24 bits, and a generator
(``benches/cosim/view.py``) that writes the node lists in the order that
d_cosim expects. The shell drives complements, which the transistor inverters
of the view restore, so every output of the logic reaches the analog blocks
through a real CMOS driver. A smoke run with the sequencer alone then gave
EN, the first conversion and DONE at the cycles of the schedule.
