Logic flow
==========

The logic of the macro (``readout_ctrl`` in rtl/readout_ctrl.sv) is placed and routed by the
kit's stock OpenROAD-flow-scripts on the platform ihp-sg13g2. The project keeps only the
design configuration, the constraints and a short runner under flow/. Nothing of the flow is
copied in, and every result, log, object and report lands under build/flow.

Running it
----------

``python3 -m flow`` (or ``make flow``) empties build/flow, runs the flow to its final stage,
runs the platform's KLayout deck (sg13g2_minimal, not the kit's full deck) on the GDS, times
the routed design at each corner and prints its figures. It exits non-zero and prints no figure
when a step fails or a report is missing or unreadable. Under signoff it is the command bench
``flow``.

======================  ====================================================================
Figure                  Taken from
======================  ====================================================================
``violations``          the detailed router's last count and its last antenna check
                        (5_2_route.log), and KLayout's DRC markers (6_drc.lyrdb) other than
                        the density rules
``worst_slack_ns``      the worst of setup and hold at both corners (report_worst_slack)
``derate_pct``          the early and late derates as the timer holds them (write_sdc)
``density_markers``     KLayout's markers of the global density and coverage rules
======================  ====================================================================

The global density and coverage rules of the kit's deck (Activ, GatPoly, Metal1 to Metal5,
TopMetal1 and TopMetal2) hold for a finished chip after its fill. A block of some
170 um on a side fails all of them before fill, so they are printed apart and are not counted
as violations. Every other rule of the deck is counted.

Floorplan
---------

The core is sized from the cells at 55% utilization, with the platform's default margin of
17.5 um for its supply ring on TopMetal1 and TopMetal2. Placement density is 0.7. The routing
tracks sit at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' own grid, and
the global router's layer adjustment is 0.3. Fill holds no decap cells.

Synthesis reads the SystemVerilog with the slang frontend built into Yosys. The clock gate of
the sequencer is a latch and an AND gate in the RTL, which map to ``sg13g2_dllrq_1`` and
``sg13g2_and2_1``, because the platform's don't-use list holds the kit's clock-gating cells.

Constraints
-----------

flow/readout_ctrl.sdc holds three clocks.

=========  =======  ==============================================================================
Clock      Period   Registers
=========  =======  ==============================================================================
``clk``    1000 ns  reset and START synchronisers, the clock-gate latch and, through the gate, the sequencer
``ready``  40 ns    the SAR register, through two delay cells; READY rises at least 46.4 ns apart
``start``  1000 ns  the START flag and the CODE register that it loads
=========  =======  ==============================================================================

Every input is driven by ``sg13g2_buf_4`` and every output carries 10 fF.

=====================================  ========================================================
Port                                   Constraint
=====================================  ========================================================
COMP                                   input on ``ready``, 39.9 ns late at most and 39.6 ns
                                       at least, that is 100 ps to 400 ps ahead of READY
DAC bits, CONV, PRESET                 output on ``ready``, 35 ns, which leaves 5 ns from READY
EN, PHASE, SEL, TRACK, CODE_Q, DS, DR  output on ``clk``, 500 ns
DONE, BUSY
CODE                                   input on ``start``, 500 ns late at most, held 10 ns
RST_N                                  false path; it asserts at any time and its release
                                       reaches the sequencer through a two-flop synchroniser
=====================================  ========================================================

The figures on ``ready`` and COMP are promises of the analog blocks, each measured at tt,
slow_cold and fast_hot and held by a row of the project's own:

==============================  =================================  ==============  ============
Figure                          Bench and figure                   Measured        Taken
==============================  =================================  ==============  ============
least lead of COMP over READY   comparator, ``comp_lead_ps``       125 ps          100 ps
largest lead                    comparator, ``comp_lead_max_ps``   368 ps          400 ps
shortest READY period           sar_timer, ``shortest_bit_ns``     50.5 ns         40 ns
shortest READY high time        sar_timer, ``ready_high_ns``       0.565 ns        row, 0.4 ns
==============================  =================================  ==============  ============

The measured figures are the least (or largest) over tt, slow_cold and fast_hot. At the
crossings of doc/crossings.rst the lead falls to 113 ps (ff_cold_bcs and ff_cold_wcs) and the
period to 46.4 ns (fs_cold_high), both inside what the constraints take. OpenSTA here reports
no pulse width check, so the row ``ready_high`` stands in for it. The flops need 0.21 ns at
most at a sharp clock edge (slow Liberty), and a transistor run of READY through the delay
cells and the clock buffers at ff_cold_wcs kept 0.51 ns at the flops (design review, T4).

The lead is the time from COMP's mid-supply crossing to READY's, in the decisions of the
comparator bench that change COMP, rising and falling, with inputs of 1 LSB and 0.15 V. A
lighter load on either output shortens it, so the bench loads COMP with 3 fF and READY with
2.5 fF and the 1.3 fF of the bit clock's inverter, at or below the routed loads. The flow
prints the routed loads (``comp_load_ff``, ``ready_load_ff``, the least over its corners from
``report_net``) and the rows ``comp_load`` and ``ready_load`` hold them at or above the bench's.

COMP leads READY by less than the path from the COMP port through the input buffer and the
register's input logic. The register is therefore clocked from READY through two
``sg13g2_dlygate4sd3_1`` cells in the RTL (``sar_clock_delay1`` and ``sar_clock_delay2``),
which the flow keeps with a don't-touch on the net between them (flow/dont_touch.tcl, run
before the floorplan removes buffers). The sar_timer takes READY without the delay.

The crossings between the clocks carry no hold check and a bound on their delay, set with
``set_max_delay -ignore_clock_latency``: 40 ns between ``clk`` and ``ready`` both ways, and
500 ns between ``clk`` and ``start`` both ways. The sequencer reads the SAR code a cycle after
its conversion ends and clears the SAR register while READY is still. The START flag enters
``clk`` through the two-flop synchroniser, and the CODE register holds still until the launch
takes it.

Corners and derate
------------------

The flow repairs the slow and fast corners together (``CORNERS = slow fast``) with setup and
hold margins of 0.1 ns. Sign-off timing is a session of its own for each corner
(flow/timing.tcl), with only that corner's Liberty loaded, on the routed database and the
flow's parasitics (6_final.spef), with every clock propagated.

======  ===================================  =========================================
Corner  Liberty                              Parasitics
======  ===================================  =========================================
slow    sg13g2_stdcell_slow_1p08V_125C       OpenRCX with the platform's rules, nominal
fast    sg13g2_stdcell_fast_1p32V_m40C       the same extraction
======  ===================================  =========================================

The SDC derates every cell and net delay by 5%, early and late (``set_timing_derate -early
0.95`` and ``-late 1.05``), so the flow repairs against the same derate that the timing reads.
The extraction has one RC corner, so the slow corner is not timed with maximum RC nor the fast
one with minimum RC.

flow/sdf.tcl writes the SDF of the routed design in the same way at each corner of the
whole-circuit benches, for the routed view of the logic (note "Logic", section "Routed view").

Results
-------

The figures below come from the flow bench of the clean-clone CI run on commit b1ad477
(``signoff run signoff/readout.toml``), which ran the flow afresh on the RTL with the SAR
register's delay cells. The bench took 180 s of wall time and 198 s of CPU time.

=======================================  ==================================================
Item                                     Result
=======================================  ==================================================
cell area                                11456 um2, 61% of the core
routing violations                       0 (the router's last count)
antenna violations                       0
KLayout DRC, rules                       0
KLayout DRC, density and coverage        15 (printed as ``density_markers``)
``violations``                           0
``derate_pct``                           5
``comp_load_ff``, ``ready_load_ff``      4.55 fF and 2.83 fF
=======================================  ==================================================

======  ===========  =====================================  ==========  ==============================
Corner  Setup slack  Worst setup path                       Hold slack  Worst hold path
======  ===========  =====================================  ==========  ==============================
slow    0.823 ns     COMP to ``sar[2]`` (READY)             0.277 ns    ``reset_sync[0]`` to ``[1]``
fast    0.426 ns     COMP to the SAR register (READY)       0.117 ns    ``reset_sync[0]`` to ``[1]``
======  ===========  =====================================  ==========  ==============================

``worst_slack_ns`` is therefore 0.117 ns. COMP is timed against its least measured lead, and
its paths into the SAR register are now the tightest setup paths of the block. The path from
READY through the delay cells and the SAR register to the DAC bits, reported in
sta_slow.ready_dac.rpt and sta_fast.ready_dac.rpt, arrives 2.874 ns after READY at the slow
corner and 1.224 ns at the fast one, against the 5 ns that the constraints allow. check_setup
reports no unclocked register and no unconstrained endpoint at either corner.
