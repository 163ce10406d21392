Simulation options
==================

Every whole-circuit run (``measure``, ``zero``, ``standby``, the decks of the trim and the
model's agreement run) takes ``method=gear reltol=1e-4`` from the configuration and, in
benches/readings.sp, ``chgtol=1e-13`` and ``set xtrtol=7``. The logic's view paces the solver
to steps of at most 0.5 ns while a conversion runs (note "Solver stops at a strobe"). No
``rshunt``, ``gmin`` or ``abstol`` is set.

Where the time goes
-------------------

A run costs about 20 ms of CPU a time point, nearly all of it in the evaluation of some 900
PSP devices through OSDI (``perf record`` on a run at tt: 61% in psp103's own code and 14% in
its calls to libm, 21% in ngspice itself, Icarus below 1%). The cost of a run is therefore the
number of Newton iterations, which the time points and their rejections set.

With the former options (trtol=1, default chgtol) a run at tt took 30,181 accepted and 8,824
rejected points, 71% of them in the four conversions. We saved every point of the first
conversion at tt and read them decision by decision. A decision of some 61 ns took about 390
accepted points:

- about 160 in the 3 ns from the strobe, with steps of 10 to 30 ps: the latch's
  regeneration, COMP, READY, the reset of the strobe through ARM_N, the reset of the latch and
  the switching of the DAC bits, a chain of ten edges of 100 to 200 ps each,
- about 50 in the next 9 ns while the array settles,
- about 100 in the rest, one for each corner of the 0.5 ns pacing,
- some 20 before the next strobe.

Two settings, not the circuit, held the steps in the first two groups that short:

- ngspice lowers trtol from 7 to 1 for the whole circuit once any XSPICE device is present,
  which makes the truncation error tolerance seven times tighter. ``set xtrtol=7`` keeps 7.
- The truncation error of a charge is held to reltol times the larger of the charge and
  chgtol. With reltol=1e-4 and the default chgtol of 1e-14 that floor is 1e-18 C, a few
  electrons, so every node of a few fF is integrated as if its charge were large. The default
  reltol of 1e-3 gives 1e-17 C, which ``chgtol=1e-13`` restores while Newton keeps 1e-4.

Tried and not taken:

- Edges of 1 ns in place of 100 ps on the bridges that drive the logic's outputs gave 4% more
  points.
- Pacing at 1 ns and 2 ns cut the points of a conversion by 12% and 18% but the CPU by at
  most 4%, and 2 ns stopped at the first conversion with ``chgtol=1e-13``.
- itl4 of 5 and 30 changed nothing: the rejected points are rejections of the truncation
  error, not failures of Newton.
- Stopping the run at the reading of DS and DR in place of 58 us would save 2.6% of the
  iterations; the idle window after it serves the power row.

Runs
----

Each run is the measure deck at Rs = 0.5 Rref, code 16, with the RTL of the logic, run by
hand with one ngspice thread and four to seven other simulations on the 8-core machine, so the
CPU figures carry some 10% of load. Zero seeds are the zero bench's mismatch samples at tt.

=====================================  ======  ===========  ==========  =====================
Options                                CPU-s   Points       DS, DR      Stops
=====================================  ======  ===========  ==========  =====================
former (trtol=1, chgtol=1e-14)         545     30,181       417, 832    none at tt, slow_cold,
                                                                        fast_hot, 10 seeds
xtrtol=7                               375     17,975       417, 832    none on seeds 1, 5
xtrtol=7, chgtol=3e-14                 262     14,431       417, 832    none on seeds 1, 5
xtrtol=7, chgtol=5e-14                 230                  417, 832    1 of 10 seeds (10)
xtrtol=7, chgtol=1e-13                 174     11,401       417, 832    2 of 10 seeds (1, 5)
xtrtol=7, chgtol=1e-13, pacing 0.25    258                  417, 832    seeds 1, 10 stopped
=====================================  ======  ===========  ==========  =====================

With ``xtrtol=7, chgtol=1e-13`` slow_cold read DS 357 and DR 711 in 190 CPU-s, and fast_hot
496 and 986 in 174 CPU-s (the former options: 357, 711 and 496, 987). The stops come at the
first strobe of a conversion, where a step of about 250 ps spans the start of the strobe and
Newton fails in the latch's regeneration (note "Solver stops at a strobe"), and once in the
supply ramp at 73 ns. Which seed stops moves with every change of the options, so no single
set ran every seed.

The runner (``trim.measurement.ngspice``, which every whole-circuit bench uses) therefore runs
a ladder. A run that stops with too small a timestep is repeated with ``xtrtol=7`` alone and,
if that stops too, with the former options (``--at solver=1`` and ``solver=2`` select them by
hand). It prints a note for each repeat and keeps the log of each stopped run beside the run,
and the run prints ``solver_options``, the set that finished. A run that stops with all three
fails. In the first clean-clone CI run with the ladder, ``chgtol=5e-14`` stood in the middle
and stopped in three of the eight runs that reached it, all of them at slow_cold, so it was
replaced by ``xtrtol=7`` alone.

``make options`` runs the measure bench, with the routed logic, at every corner with the
chosen options and with the former ones (``--at solver=2``), and prints DS, DR and their
difference, which must be 1 LSB at most. It ends with an error where a run gives no reading.
On commit 2234c65 its six runs read the same codes with both sets: DS 417 and DR 832 at tt,
357 and 711 at slow_cold, 496 and 987 at fast_hot, in 2,847 CPU-seconds and 700 s. The
target first stopped before its comparison, because a run with parameters lies in a folder
named after them (tt_solver_2.0); the comparison above was read from those runs once the
reader took such folders.
