Logic power
===========

Under d_cosim the logic draws nothing from the supply, so the whole-circuit decks leave out
its switching energy and its leakage. We therefore simulate the routed logic on its own, as
the kit's standard cells at transistor level, and add its share to the analog figure of the
row standby_current. The same is written for average_power but does not run yet (see Results).

Method
------

``python3 -m power netlist`` (``make power-netlist``) routes the logic in build/flow (see the
note "Logic flow") and converts the flow's final Verilog (6_final.v) into a SPICE subcircuit,
``readout_ctrl_cells`` in build/power/readout_ctrl_cells.sp. Each cell becomes an instance of
the kit's subcircuit from sg13g2_stdcell.spice, which the generated file carries, and each net
gets a capacitor to VSS of its total capacitance in the flow's parasitics (6_final.spef). The
generated file is never committed. Its first line holds a digest of the RTL, the flow's
configuration and constraints and the converter, and a bench that finds it missing or stale
routes the logic afresh in its own run folder.

benches/logic_power.sp drives the subcircuit as the whole-circuit decks drive the macro. CLK
runs at 1 MHz, and RST_N, START and CODE (16) come through 1 kOhm. The logic launches on the
third CLK edge after START and requests its conversions 24, 27, 42 and 45 cycles later. Each
conversion gets ten READY pulses at the sar_timer's pace of 70 ns, and COMP carries the codes
of a measurement at Rs = 0.5 Rref (SA 725, RA 86, RB 939 and SB 298, so DS 427 and DR 853).
Every output drives one of the macro's inverters, on a supply of its own, so the logic is
loaded by its next stage. The run starts from an operating point with RST_N low. The deck
checks that all four conversions end and that DS and DR read 427 and 853, and the bench fails
when they do not.

The logic's energy of one measurement is the charge from its supply between the rise of EN
and the rise of DONE. Its idle current is the mean over four CLK cycles, with CLK running and
the sequencer's clock gated. Its power at 1 kS/s is the energy plus the idle power over the
rest of the millisecond, as in the whole-circuit readings.

``python3 -m power standby`` is the command bench ``standby`` and ``python3 -m power measure``
is written for the bench ``measure``. Each runs the whole-circuit deck and the logic deck side
by side through the run's header and cells, prints every figure of both with the
whole-circuit deck's totals renamed as the analog part, and prints the sums.

==================  =====================================================================
Figure              Sum
==================  =====================================================================
``energy_nj``       ``energy_analog_nj`` + ``logic_energy_nj``
``idle_uw``         ``idle_analog_uw`` + ``logic_idle_uw``
``power_uw``        ``power_analog_uw`` + ``logic_power_uw``
``current_na``      ``current_analog_na`` + ``logic_idle_na``
==================  =====================================================================

A bench exits non-zero and prints no figure when either simulation fails, when a measure
fails other than the whole-circuit deck's expected ``t_second_enable``, or when the logic
deck's conversions or words are wrong.

Results
-------

Standby, from ``signoff sim signoff/readout.toml standby --corner tt --at temp=105 --out
build/power_standby`` and the same with ``--at temp=27``:

=====  ==================  ===============  =============  =============================
Temp   current_analog_na   logic_idle_na    current_na     Run, wall and CPU (user)
=====  ==================  ===============  =============  =============================
105 C  170.2               2281.5           2451.6         237 s, 317 s
27 C   23.0                590.7            613.6          230 s, 294 s
=====  ==================  ===============  =============  =============================

The stretch row standby_current (20 nA at 105 C) is missed by the logic alone (note "Idle
logic leakage at 105 C"). A copy of the logic deck run by hand at tt and 27 C, from its
operating point under reset with CLK stopped, drew 110 nA. The 481 nA between that and the
idle current with CLK running has not been split between the ungated clock network (the CLK
buffers, the hold-repair delay cells, the two synchronisers and the clock-gate latch) and the
leakage of the cells that the clock leaves in other states.

Average power is not yet summed. The bench ``measure`` still runs the whole-circuit deck
alone, so average_power still leaves the logic out. The logic deck's measurement run at tt,
started through ``python3 -m power measure`` (``signoff sim signoff/readout.toml measure
--corner tt --out build/power_measure`` with the bench pointed at the command), stopped at
15.5 us with "timestep too small" on the node ``preset_armed`` at a CLK edge, after about 11
CPU-minutes. The whole-circuit deck beside it finished (DS 417, DR 832). At that pace the
56 us of the logic deck take about 40 CPU-minutes, so the deck needs a cheaper and sturdier
solver setting before the bench can carry it.

What it leaves out
------------------

- The wire loads are lumped to VSS. Coupling between nets is counted as capacitance to ground,
  and wire resistance is left out.
- The logic and the analog blocks run in separate decks. The logic's supply current does not
  disturb the analog blocks, and the analog blocks see the co-simulated logic.
- COMP and READY come from sources at a fixed schedule, not from the comparator and the
  sar_timer. The codes are those of one measurement, so the switching of the SAR register
  and of the DS and DR registers follows that measurement only.
- The logic deck runs with trapezoidal integration at reltol=1e-3, against gear at 1e-4 in the
  analog decks. The effect on the energy has not been checked.
- The logic is simulated at tt only, at 27 C and at 105 C.
