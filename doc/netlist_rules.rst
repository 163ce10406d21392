Netlist rules
=============

Every leaf block is one hand-written subcircuit in ``spice/<cell>.sp`` on the
kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices, with the kit's ``rsil``,
``rppd``, ``rhigh`` and ``cap_cmim`` for resistors and capacitors. The levels
``adc`` and ``readout`` only instantiate leaves. The port list ends with
``VDD VSS``, and every control input is a CMOS level, active high unless its
name ends in ``_N``.

Junction areas
--------------

Every MOS device carries ``as``, ``ad``, ``ps`` and ``pd``, computed by hand
from the kit's own layout rule (0.34 um of diffusion beyond an outer gate
edge, 0.38 um between two gates). With the finger width ``wf = w/ng``:

=========  ==========================================  =========================================
fingers    source                                      drain
=========  ==========================================  =========================================
1          as = 0.34u*wf, ps = 2*(wf + 0.34u)           ad = as, pd = ps
2          as = 0.68u*wf, ps = 2*(2*wf + 0.68u)         ad = 0.38u*wf, pd = 2*(wf + 0.38u)
=========  ==========================================  =========================================

Larger finger counts follow the same rule, with the shared diffusions
counted once.

Wire load
---------

We estimate the wiring of a schematic by one rule: every signal net of a
leaf, its ports included, gets a capacitor to VSS of 0.5 fF for each device
terminal (gate, drain, source, resistor or capacitor end) that it reaches in
that leaf, and at least 1 fF. The capacitors are named ``CW_<net>`` and
grouped at the end of the subcircuit. A port's net thus gets a share from
every leaf it enters. The supply rails get none. The plates of the MIM
capacitors carry their own estimate, which ``cdac_array`` states beside the
devices.

Multiplicity
------------

No instance of one of our own subcircuits carries ``m=``, because ngspice can
drop it silently. Devices that must match are repeated as separate instances,
because copies made with ``m`` share one mismatch draw.

``bottom_switch`` takes a parameter ``scale`` for the widths of its input and
reference switches, and their junction areas follow it by the rule above.
