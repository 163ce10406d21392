Simulation options
==================

Every whole-circuit run (``measure``, ``zero``, ``standby`` and the decks of the trim) takes
``method=gear reltol=1e-4`` with the trtol of 1 that ngspice sets when XSPICE devices are
present, and the logic's view paces the solver to steps of at most 0.5 ns while a
conversion runs (note "Solver stops at a strobe"). No ``rshunt``, ``gmin`` or ``abstol``
is set.

Looser tolerances were tried to meet the time budget of one measurement (3.5 CPU-minutes
at tt, 5 at slow_cold). Each was run on the measure bench at the three corners and on the
zero bench's mismatch samples at tt, with the pacing in place and the extracted array:

=======================  ==========  ===============================================
Options                  CPU-s, tt   Result
=======================  ==========  ===============================================
reltol=1e-3, trtol=7     183         measure ran at every corner with the first
                                     multiplexer; zero, seed 2 stopped at 43.9 us
reltol=1e-3, trtol=3     217         DS and DR equal to reltol=1e-4 at tt and
                                     fast_hot; measure at slow_cold stopped at 47.7 us
reltol=1e-3, trtol=1     not timed   zero, 2 of 10 seeds stopped (28.6 and 46.9 us)
reltol=3e-4, trtol=1     332         zero, 5 of 5 seeds ran; measure at slow_cold
                                     stopped at 26.7 us
reltol=1e-4, trtol=1     449         measure at every corner and zero on 10 seeds ran
                                     to the end
=======================  ==========  ===============================================

The CPU figures come from ``/usr/bin/time signoff sim signoff/readout.toml measure --corner
tt``, with two to five other simulations on the machine at the same time. Every stop had
the same form, a step in the regeneration of the comparator's latch that failed to converge
below 0.1 ns, after which no shorter step recovered.

``make options`` runs the measure bench at every corner with the chosen options and with
reltol=3e-4 (``--at loose=1``), and prints DS, DR and their difference. It ends with an
error where a run stops, as the slow_cold run did.

The time budget is missed, by a factor of about 2.1 at tt, and stays open in
signoff/pending. The pacing and the redesigned multiplexer (74 devices in place of 106)
made the runs finish, not faster.
