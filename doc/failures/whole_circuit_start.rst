Start of the whole-circuit run
==============================

The whole-circuit deck found no operating point: gmin and source stepping
failed and the transient operating point stopped with "timestep too small". A
bootstrap that is on holds its capacitor between two high-impedance nodes, so
the macro has no unique DC solution.

The deck now skips the operating point (``uic``) and ramps VDD from zero in
0.2 us, with RST_N low until 0.3 us, as on a board. The first run in this form
read 78.6 nJ a measurement and 46 uW idle. The bench's 100 nF reference
capacitors started empty and charged through their 100 Ohm resistors with a
time constant of 10 us during the measurement, which is 81 nJ from VREFP
alone, and the references were still moving at the sampling instants. They
now start charged (``.ic``), as a board's references would be, and the run
reads 2.1 nJ a measurement.

Two settings that promised a faster run stopped with "timestep too small"
during a conversion, and were dropped: ``set xtrtol=7`` (ngspice otherwise
lowers trtol to 1 when XSPICE devices are present) and ``reltol=1e-3``. The
benches keep ``method=gear reltol=1e-4`` and use a print step of 100 ns, which
also lets the time step grow to 100 ns between events.

At slow_cold the run still stops with "timestep too small" in the RA
conversion, at 29.3 us. A run to 31 us with ``rshunt=1e12`` (1 pA at 1 V on
every node) passed that conversion, while ``gmin=1e-10`` did not. The option
is not in the benches yet, because no whole measurement at slow_cold has been
made with it.

The stops had a common cause, a step across a strobe of the comparator, which the note
"Solver stops at a strobe" describes. With the solver paced through the conversions, the
runs finish at every corner with ``reltol=1e-4`` and need no ``rshunt``.
