Logic transient at transistor level
===================================

The row average_power must hold the logic's switching energy, which d_cosim leaves out. The
first way was a transient of the routed logic as the kit's standard cells at transistor level
(720 cells, about 7000 sg13_lv transistors, benches/logic_power.sp with ``measure_run=1``)
over one measurement. At tt, with trapezoidal integration at reltol=1e-3 from the operating
point, it stopped with "timestep too small" at 15.5 us, on the node ``preset_armed`` at a CLK
edge, after about 11 CPU-minutes. Gear integration at reltol=1e-4 ran, but took 502
CPU-seconds for the first 5 us, so the 56 us of the deck would take about 40 CPU-minutes at
each of the three corners that CI runs.

The cause of the stop at 15.5 us was not traced. The run time follows from the size of the
circuit. Every CLK edge moves some hundred cells at once, and a run of PSP devices through
OSDI spends nearly all of its time in device evaluation, as the whole-circuit decks do.

The fix is to leave the transient out of the bench. The bench ``measure`` estimates the energy
from the transitions of every net in a gate-level run of the same netlist and from the energy
per transition of each cell type, which one short ngspice deck measures at the run's corner
(note "Logic power"). The idle current still comes from a transistor-level run of the whole
logic over four CLK cycles.
