Logic power
===========

Under d_cosim the logic draws nothing from the supply, so the whole-circuit decks leave out
its switching energy and its leakage. We add its share to the analog figures of the rows
standby_current and average_power. The idle current comes from the routed logic simulated as
the kit's standard cells at transistor level. The switching energy of one measurement is an
estimate from transistor-level cell energies and gate-level activity, because a
transistor-level transient of the whole logic over one measurement is out of reach (see
"Earlier attempt").

Netlist
-------

``python3 -m power netlist`` (``make power-netlist``) routes the logic in build/flow (see the
note "Logic flow") and converts the flow's final Verilog (6_final.v) into a SPICE subcircuit,
``readout_ctrl_cells`` in build/power/readout_ctrl_cells.sp. Each cell becomes an instance of
the kit's subcircuit from sg13g2_stdcell.spice, which the generated file carries, and each net
gets a capacitor to VSS of its total capacitance in the flow's parasitics (6_final.spef). The
parasitics carry wire capacitance only (``PIN_CAP NONE``). The generated file is never
committed. Its first line holds a digest of the RTL, the flow's configuration and constraints
and the converter. A bench that finds it missing or stale stops before its first simulation
and names ``make power-netlist``, which ``make measure`` and ``make test`` run first.

Every later step reads this one file, so the idle run, the gate-level run and the sums follow
the same instances, connections and wire loads.

Idle current
------------

benches/logic_power.sp drives the subcircuit as the whole-circuit decks drive the macro. CLK
runs at 1 MHz, RST_N is released at 0.3 us, and CODE (16) comes through 1 kOhm. Every output
drives one of the macro's inverters, on a supply of its own, so the logic is loaded by its next
stage. The run starts from an operating point with RST_N low. The idle current is the mean
over four CLK cycles (4 to 8 us), with CLK running and the sequencer's clock gated. The idle
power is that current times the supply.

Switching energy of one measurement
-----------------------------------

Activity. The subcircuit is written back as a Verilog module and simulated in Icarus on the
kit's Verilog cell models, with the sequence of the logic deck: CLK at 1 MHz, RST_N released at
0.3 us, START high from 1.2 us, CODE 16, and ten READY pulses of 30 ns every 70 ns for each
conversion, from 27.6, 30.6, 45.6 and 48.6 us. COMP carries the codes of a measurement at
Rs = 0.5 Rref (SA 725, RA 86, RB 939, SB 298), each bit 20 ns before its READY rise. We count
the transitions of every net after the rise of EN and through the rise of DONE. The run fails
unless DS reads 427 and DR 853 at DONE, and a net that is unknown at the launch or goes unknown
inside the window fails it too.

Cell energies. One ngspice deck (``Standard-cell energies per transition``) holds a test of
every input pin of every cell type in the netlist, at the run's corner, each on its own supply.
A combinational pin is toggled up and down with the other inputs at the first state in which
the function in the kit's typical Liberty lets it move the output. Each output carries 5 fF. Edges take 100 ps, and
each lies in a slot of 5 ns whose supply charge is integrated. The leakage of the settled
states before and after the slot is taken off, and so is the charge that the supply puts into
the output load on a rise. A register (``sg13g2_dfrbpq_1``, ``sg13g2_dllrq_1``) gets four tests,
each starting cleared:

==========  =====================================================================
Test        Energy per transition
==========  =====================================================================
clock       clock pin toggled with the data at the stored level
data        data pin toggled with the clock idle
capture     four clock edges that change the output, less four of the clock test,
            over the two output changes
clear       clear pin toggled with the output already clear
==========  =====================================================================

The capacitance of each pin is the mean charge through its source over its two edges, divided
by the supply, so it holds the Miller charge that the driver supplies. The same deck tests the
input of the macro's inverter, which loads every output of the logic.

Sum. The energy of one measurement is

* over every net, its transitions times C VDD^2 / 2, where C is its wire load, the input pins
  on it and, for an output of the logic, the inverter's input, plus
* over every cell, the transitions of each input times that pin's energy, and for a register
  the transitions of its output times the capture energy.

The input nets of the logic are counted too, because their drivers, the macro's receivers,
drive only d_cosim's bridges in the whole-circuit deck.

Power at 1 kS/s. The logic's power is its energy of one measurement times 1 kHz, plus its idle
power over the whole millisecond.

Benches
-------

``python3 -m power standby`` is the command bench ``standby`` and ``python3 -m power measure``
the bench ``measure``. Each runs its whole-circuit deck (benches/standby.sp or
benches/measure.sp) beside the logic's part, one thread each, through the run's header and
cells. The measure deck runs the routed logic with the delays of the run's corner (note
"Logic", section "Routed view"), and the standby deck the RTL. The bench prints every figure of the whole-circuit deck with its totals renamed as the
analog part, the logic's own figures, and the sums. ``measure`` prints a line that says the
logic's switching energy is an estimate.

=============================  ================================================================
Figure                         Meaning
=============================  ================================================================
``logic_transitions``          transitions of every net from the launch to DONE
``logic_active_us``            time from the rise of EN to the rise of DONE, gate level
``logic_ds``, ``logic_dr``     DS and DR of the gate-level run (427 and 853, or the bench fails)
``logic_net_energy_nj``        the net loads' share of the switching energy
``logic_internal_energy_nj``   the cells' internal share
``logic_energy_nj``            switching energy of one measurement, the sum of the two
``logic_idle_na``              idle current from the transistor-level run
``logic_idle_uw``              idle power
``logic_power_uw``             ``logic_energy_nj`` x 1 kHz + ``logic_idle_uw``
``energy_nj``                  ``energy_analog_nj`` + ``logic_energy_nj``
``idle_uw``                    ``idle_analog_uw`` + ``logic_idle_uw``
``power_uw``                   ``power_analog_uw`` + ``logic_power_uw``
``current_na`` (standby)       ``current_analog_na`` + ``logic_idle_na``
=============================  ================================================================

A bench exits non-zero and prints no figure when a simulation fails, when a measure fails
other than the whole-circuit deck's expected ``t_second_enable``, when a figure is missing, or
when the gate-level words are wrong. The logic's activity is always that of CODE 16 and
Rs = 0.5 Rref, also when ``--at`` sets other parameters of the whole-circuit deck.

Results
-------

Average power at tt, from ``signoff sim signoff/readout.toml measure --corner tt --out
build/energy_measure`` (461 s of wall time and 666 s of CPU time, user, for both threads):

=============================  ==========  =============================  ==========
Figure                         Value       Figure                         Value
=============================  ==========  =============================  ==========
``energy_analog_nj``           2.057       ``logic_transitions``          7398
``idle_analog_uw``             0.028       ``logic_active_us``            46
``power_analog_uw``            2.083       ``logic_net_energy_nj``        0.078
``logic_energy_nj``            0.251       ``logic_internal_energy_nj``   0.172
``logic_idle_na``              590.7       ``logic_idle_uw``              0.709
``logic_power_uw``             0.960       ``power_uw``                   3.043
``energy_nj``                  2.308       ``idle_uw``                    0.736
=============================  ==========  =============================  ==========

The row average_power (4.5 uW) is met with 3.04 uW. The same run read DS 417, DR 832, a ratio
error of +0.120% FS, 45.61 us to the last code and one measurement with START held high.
That run had the RTL in the whole circuit. With the routed logic (``signoff sim
signoff/readout.toml measure --corner tt --out build/measure_routed_tt``) the bench reads
``power_analog_uw`` 2.120, of it ``idle_analog_uw`` 0.064, and ``power_uw`` 3.080, with the
logic's figures unchanged. The analog idle power grows by the macro's CLK receiver driving the
24.8 fF of the routed clock input. The
gate-level run read DS 427 and DR 853 from the codes on COMP. The idle logic draws three
quarters of the logic's power. The clock pins of the 112 flops see 9500 transitions in the
measurement, which at the 9.6 fJ of the clock test at tt are 0.09 nJ of the 0.17 nJ inside the
cells.

The logic's part of a run at tt took 277 CPU-seconds when run by hand on the same netlist:
about 1 s in Icarus, 58 s for the cell deck and the rest for the idle run. The cell deck alone,
run by hand with the header of each corner, took 52 CPU-seconds at slow_cold and at fast_hot.

In a CI run on commit c65bbf5, which was stopped before its end, the measure bench at
fast_hot read an idle logic current of 11.4 uA and a power of 19.3 uW (logic 15.3 uW), while
the logic's idle run at slow_cold had taken more than 15 CPU-minutes and not finished. The
measure bench now adds the logic at tt alone, where average_power is judged, and prints the
analog part alone at the other corners.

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

Earlier attempt
---------------

The logic deck also holds a transient of one whole measurement at transistor level
(``measure_run=1``), which no bench runs. Started through ``python3 -m power measure`` at tt,
with trapezoidal integration at reltol=1e-3 from the operating point, it stopped at 15.5 us
with "timestep too small" on the node ``preset_armed`` at a CLK edge, after about 11
CPU-minutes. Gear integration at reltol=1e-4 took 502 CPU-seconds for the first 5 us. At that
pace the 56 us of the deck take about 40 CPU-minutes at each corner, against the few minutes
that the estimate takes.

What it leaves out
------------------

- The switching energy is not a transistor-level transient of the whole logic. The gate-level
  run has zero delays, so it counts no glitches, and the energy of a glitch is left out.
- Every input transition of a combinational cell is charged the energy of a sensitised one.
  A transition that another input masks costs less, so this part errs high.
- Each cell energy is taken at one load (5 fF) and one input edge (100 ps), not at the load and
  slew of each instance. The data pin of a flop is taken with the clock low only.
- The idle power is counted over the whole millisecond, so the ungated clock network's
  switching during the 46 us of a measurement is counted twice, once in the idle current and
  once in the activity. That part errs high by less than 5% of the idle power.
- The wire loads are lumped to VSS. Coupling between nets is counted as capacitance to ground,
  and wire resistance is left out.
- The logic and the analog blocks run apart. The logic's supply current does not disturb the
  analog blocks, and the analog blocks see the co-simulated logic.
- COMP and READY come from a fixed schedule, not from the comparator and the sar_timer. The
  codes are those of one measurement, so the switching of the SAR register and of the DS and
  DR registers follows that measurement only.
