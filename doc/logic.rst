Logic
=====

``readout_ctrl`` (``rtl/readout_ctrl.sv``) holds the measurement sequencer and the
asynchronous SAR register in one SystemVerilog module. In the whole-circuit benches it runs
under ngspice's d_cosim with Icarus, between the transistor receivers and drivers of its
view, and the kit's OpenROAD flow takes the same file through Yosys with read_slang.

The module has four clocks:

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Clock
     - Registers
     - Runs
   * - CLK
     - reset synchroniser, START synchroniser, clock gate latch
     - always
   * - gated CLK
     - sequencer, code registers, DS, DR, DONE, BUSY
     - from the edge that launches a measurement through the edge that raises DONE
   * - START
     - START flag, CODE capture
     - on each rising edge of the host's START
   * - READY
     - SAR register
     - on each decision of the comparator

Clocking and gating
-------------------

The sequencer's clock is CLK through a latch-based gate. The enable is the synchronised
START or BUSY. A latch that is transparent while CLK is low holds it, and an AND of CLK and
the latched enable gives the gated clock. The enable changes only after a rising edge of
CLK, while the latch is closed, so the gated clock cannot glitch.

While idle, only the four synchroniser flops and the latch see CLK. The gated clock runs for
exactly 47 rising edges a measurement (cycles 0 to 46 of the schedule).

We write the gate as a behavioural latch and AND rather than an instance of the kit's
``sg13g2_lgcp_1``, for two reasons:

- The flow's platform for the kit lists ``sg13g2_lgcp_1`` among its don't-use cells, while
  its latch map takes an active-low latch to ``sg13g2_dllrq_1``, an ordinary cell.
- One source then serves Icarus, the generic Yosys check and the flow, with no define that
  each of them would have to set.

A generic Yosys synthesis (``make logic-synth``, which runs ``synth`` on the RTL and asserts
the result) gives 344 cells with one latch, ``$_DLATCH_N_``, whose output is the latched
enable of the gate. Every other register is an edge-triggered flop.

START capture and synchronisers
-------------------------------

A rising edge of START sets a flag that START itself clocks, so a pulse much shorter than a
CLK period is kept. The flag is held clear while RST_N is low and while BUSY is high, so an
edge during a measurement is dropped at once and cannot start another one after DONE. START
held high past DONE gives no second edge, and so exactly one measurement.

The flag passes through two flops on CLK, and the sequencer launches on the next edge of the
gated clock. EN and BUSY therefore rise on the third rising edge of CLK after START rises.

RST_N clears the synchronisers, the flag and the reset synchroniser at once. The sequencer's
own reset is asserted with RST_N and released on the second rising edge of CLK after RST_N
rises. Note that the START flag is cleared by RST_N itself and not by the synchronised
reset, so a START that follows the release within those two cycles is kept and launches
after the release is complete.

CODE is captured on the rising edge of START that sets the flag. Further START edges leave
it alone until the sequencer has taken it, and the sequencer copies it to ``code_q`` on the
launch edge. CODE can change or float once its hold time after START has passed.

Sequencer
---------

The schedule counts cycles of CLK from the enable and is the one of the README, section
"Measurement sequence". The table gives the outputs that each step sets. A blank keeps the
value above it.

.. list-table::
   :header-rows: 1
   :widths: 8 6 8 6 8 8 56

   * - Cycle
     - EN
     - PHASE
     - SEL
     - TRACK
     - CONV
     - Step
   * - 0
     - 1
     - 0
     - 0
     - 1
     - 0
     - reference and idac on, current into FS, sensor pair, ADC tracking, ``code_q`` loaded
   * - 24
     -
     -
     -
     - 0
     - 1
     - SA sampled and converted, then the preset before RA
   * - 25
     -
     -
     - 1
     - 1
     - 0
     - SA stored, reference pair
   * - 27
     -
     -
     -
     - 0
     - 1
     - RA sampled and converted
   * - 28
     -
     -
     -
     - 1
     - 0
     - RA stored
   * - 29
     -
     - 1
     -
     -
     -
     - current into FR
   * - 42
     -
     -
     -
     - 0
     - 1
     - RB sampled and converted, then the preset before SB
   * - 43
     -
     -
     - 0
     - 1
     - 0
     - RB stored, sensor pair
   * - 45
     -
     -
     -
     - 0
     - 1
     - SB sampled and converted
   * - 46
     - 0
     - 0
     -
     -
     - 0
     - DS = SA - SB and DR = RB - RA latched, DONE high, BUSY low

CONV falls on the tenth decision, not at a clock edge. With EN and PHASE low the excitation
is off and both force pins are grounded. RST_N takes every output to its reset value at
once (all low, DAC word 512), which stops a measurement in any cycle with the same result.

SAR register and presets
------------------------

The SAR register is clocked by the comparator's READY through two of the kit's delay cells
(``sg13g2_dlygate4sd3_1``, about 1.1 ns at the slow Liberty and 0.48 ns at the fast one) and
cleared to its first trial (512) while no conversion is requested. COMP leads READY by only
125 ps at least (comparator bench, fast_hot), less than COMP takes through the input buffer
and the register's input logic, so the register must take READY later than the comparator
gives it (note "SAR register timed against a lead that the comparator does not give"). The
sar_timer takes READY without the delay, which shortens the time left for the array to
settle by the delay cells and the register, 2.9 ns at most at the slow Liberty. Each decision keeps or drops the trial bit by COMP and sets
the next one. After the tenth, CONV falls and the register holds the code until the
sequencer stores it on the next edge.

After the SA and RB conversions PRESET rises with the last decision and the DAC word takes
the preset code until the clock edge that changes the pair. The codes are 621 before RA and
1560 - SA, clipped to 1023, before SB (doc "Array presets", section "Preset codes").

Host timing
-----------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Requirement
   * - CLK
     - 1 MHz, running while RST_N is released, because the release completes on its second
       rising edge
   * - RST_N
     - asserted asynchronously, low for at least 10 ns
   * - START high time, low time
     - at least 10 ns each
   * - START after RST_N rises
     - at least 10 ns; START must not be left floating once RST_N is high
   * - START during a measurement
     - ignored from the launch until BUSY falls; an edge within a few ns of the fall of
       BUSY may or may not be taken
   * - CODE setup and hold to the rising edge of START
     - 10 ns each
   * - START to EN and BUSY
     - third rising edge of CLK after START rises (2 to 3 us), one more if START rises
       within a flop's setup time of an edge
   * - DS, DR, DONE
     - valid from the edge that raises DONE until the launch of the next measurement

The 10 ns figures hold a margin over the kit's slow standard-cell library (1.08 V, 125 C),
whose flop has a setup under 0.9 ns, a hold under 0.4 ns and a minimum clock pulse under
4.2 ns over its whole range of input slews. They still have to be confirmed on the START and
CODE paths of the routed block.

Verification
------------

The command bench ``logic`` runs ``benches/logic/run.py``, which compiles and runs two Icarus
benches and prints their figures only when both have run to the end. It exits non-zero and
prints no figure when iverilog or vvp fails, a watchdog ends a bench, or a figure is
missing.

The self-checking bench (``benches/logic/logic_bench.sv``, fixed seed) holds a model of the
schedule and of the START capture, and an ideal comparator that answers each READY from the
trial code on the DAC and the input of the pair that SEL and PHASE select. Each
measurement draws four random codes for SA, RA, RB and SB (one in five at 0 or 1023).
Twice in every cycle, 10 ns and 950 ns after the rising edge of CLK, it compares EN, PHASE,
SEL, TRACK, CONV, PRESET, the DAC word, BUSY, DONE, ``code_q``, DS and DR with the model,
and it counts the edges of the gated clock in each cycle and the decisions of each
conversion. Each case also checks the number of measurements that it must give.

The figures below come from ``signoff sim signoff/readout.toml logic --out build/logic_sim``
(no corners apply) and match ``make logic``. The run takes 1.7 CPU seconds.

.. list-table::
   :header-rows: 1
   :widths: 22 54 12 12

   * - Case
     - Stimulus
     - Checks
     - Failures
   * - power-up
     - RST_N low from power-up, outputs in reset and idle
     - 187
     - 0
   * - random inputs
     - 60 measurements, START of random phase and width (3 ns to 30 us), random CODE
       changed or floated after its hold
     - 75373
     - 0
   * - short START pulses
     - pulses of 2, 6 and 10 ns at six phases of CLK, and one 2 ns before a rising edge
     - 23964
     - 0
   * - START held high
     - START high for four measurement lengths
     - 4967
     - 0
   * - START while BUSY
     - a second pulse in every cycle from the first synchroniser edge to 10 ns before DONE,
       with CODE changed before it
     - 65040
     - 0
   * - back-to-back
     - nine measurements, each START 2 to 400 ns after the edge that raises DONE
     - 11187
     - 0
   * - RST_N in every cycle
     - RST_N asserted at a random phase of every cycle from START to the cycle after DONE,
       and in each conversion and preset at fixed phases; outputs checked 1 ns later
     - 117861
     - 0
   * - START after RST_N
     - START 2 ns to 2 us after the release of RST_N
     - 13487
     - 0
   * - total
     -
     - 312066
     - 0

The reset test (``benches/logic/reset_test.sv``) starts with every input unknown, asserts
RST_N with CLK not running, then runs CLK under reset, releases it with CODE, COMP and READY
still unknown, and asserts RST_N again during the SA conversion and in phase B with every
other input dropping to unknown. It checks all 45 output bits with ``===`` at 53 instants
and gives ``reset_unknowns = 0`` (same run).

A bench must let RST_N fall after time 0. A reset that is already low at time 0 gives
Icarus no edge, so the START flag stays unknown until the first START, and CODE is then not
captured. The first run of the logic bench showed exactly this, with ``code_q`` unknown in
its first measurement, and its RST_N now falls at 1 ns.

``benches/logic/start_cases.sv`` (``make start-cases``) is kept as it was, with its waits
lengthened by the two cycles of the START synchroniser, and passes with
``start_case_failures = 0``. The logic bench covers each of its cases.

The planted fault ``logic_sensor_preset_off`` moves the preset before SB one code low.
Applied to a copy of the project, the ``logic`` bench gives ``failures = 69`` (row
``logic_bench`` missed), and the reset test is unchanged. A fault that skips a stage of the
START synchroniser was tried first and rejected, because the clock gate's enable comes from
the second stage, so the sequencer still launches on the third edge and no output changes.

Whole circuit
-------------

The whole-circuit benches zero, standby, ratio, trim and model run this RTL under d_cosim, in
the view that ``benches/cosim/view.py`` writes and ``make cosim`` compiles. The measure bench
runs the routed logic instead (next section).

With the RTL, ``signoff sim signoff/readout.toml measure --corner tt --out
build/logic_measure`` ran the whole circuit before the measure bench took the routed view. EN
rose at 3.50 us and DONE at 49.50 us, two cycles later than before the synchronisers, and the
run printed ``measurements = 1`` with START held high, DS = 417, DR = 832 and a ratio error of
+0.120% FS, equal to the figures of this bench with the logic before the synchronisers. It
took 625 CPU seconds.

Routed view
-----------

The measure bench runs the whole circuit with the flow's routed netlist (6_final.v, see the
note "Logic flow") in place of the RTL, with the gate and wire delays of the run's corner.
``make routed-view`` (``python3 -m routed``) builds one view for each corner from the flow's
results in build/flow, which ``make power-netlist`` routes, and writes into build/routed:

- the SDF of the routed design, written by OpenSTA (flow/sdf.tcl) with only the corner's
  Liberty, the constraints and the flow's parasitics, every clock propagated,
- the copies of that SDF and of the kit's cell models that Icarus reads (below),
- the image of the shell ``benches/cosim/readout_ctrl_cosim.sv`` compiled with the routed
  netlist, whose ``$sdf_annotate`` reads the SDF at time 0,
- the view's subcircuit, which is that of the RTL with a capacitor on each input port,
- port_loads.txt, the loads of every input port at each corner.

=========  ==================================
Corner     Liberty
=========  ==================================
tt         sg13g2_stdcell_typ_1p20V_25C
slow_cold  sg13g2_stdcell_slow_1p08V_125C
fast_hot   sg13g2_stdcell_fast_1p32V_m40C
=========  ==================================

The first line of each subcircuit holds a digest of the RTL, the flow's configuration, the
SDF script, the shell and the generators. The measure bench stops before its first
simulation when the view of its corner is missing or stale, and names the make target that
builds it.

Delays in Icarus
~~~~~~~~~~~~~~~~

Icarus 13 compiles the view with ``-gspecify -ginterconnect -Tmax``. It takes from the SDF:

- The rise and fall delays of every IOPATH, the larger of OpenSTA's min::max pair, on each
  specify path of that arc in the cell model, whatever the path's condition.
- Every INTERCONNECT delay, as a delay at the receiving pin. Without ``-ginterconnect`` each
  of them gives an SDF error and is lost.
- The clear arcs from RESET_B to Q. OpenSTA leaves them out of its timing graph by default
  and then writes them with zero delay, so flow/sdf.tcl sets
  ``sta_preset_clear_arcs_enabled``.

It drops:

- The COND entries. Our copy of the SDF removes them (578 at each corner), and the
  unconditioned IOPATH of the same arc, which OpenSTA writes from the arc without a ``when``,
  holds for every state of the other inputs. A removed entry was at most 45.6 ps slower than
  the one kept at tt (B to X of ``sg13g2_xor2_1``), 71.7 ps at slow_cold and 29.2 ps at
  fast_hot (``make routed-view`` prints both figures). Icarus passes over a COND written with ``&&``, but one with a single ``&`` stops
  its reader, and every delay after it is then lost.
- The ifnone paths from an edge, which Icarus refuses to compile. Our copy of the cell models
  leaves out these 68 paths. The conditioned paths of the same arcs remain and take the SDF's
  delay.
- Every timing check. Icarus checks no setup, hold, recovery, removal or pulse width, warns
  once for each TIMINGCHECK entry, and makes the delayed clock and data of the flop models
  plain copies of their pins. A capture that misses its setup time still succeeds, so the
  run is optimistic by the flop's setup time, and the proof of each capture is the timing in
  the note "Logic flow".
- The derate. The SDF holds the delays of the Liberty and the parasitics without the 5% of
  the constraints.

Our copy of the cell models also sets their precision to 1 ps in place of the kit's 10 ps,
because Icarus rounds each annotated delay to the precision of the cell's module.

``make routed-view`` runs each image once on its own, so that the annotation reads the whole
SDF, and fails on any message but the warnings of the timing checks, of which there must be
one for every TIMINGCHECK entry. The measure bench fails on an ``SDF ERROR`` in its log,
because a failed annotation leaves the logic without delays and stops nothing.

Receiver loads
~~~~~~~~~~~~~~

Each input port of the view carries a capacitor to VSS of the load that the routed logic
presents there: the input pins on the port's net, with the ``capacitance`` of the corner's
Liberty, and the net's wire capacitance in the flow's parasitics. The sums lie within the
ranges that OpenSTA's ``report_net`` gives for the same nets. In fF, from ``make
routed-view``:

=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner     CLK    RST_N  START  CODE0  CODE1  CODE2  CODE3  CODE4  COMP   READY
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt         18.07  7.43   7.35   5.61   7.30   4.60   7.08   4.93   4.73   2.93
slow_cold  17.59  7.28   7.11   5.46   7.15   4.45   6.93   4.78   4.58   2.85
fast_hot   18.65  7.61   7.64   5.80   7.48   4.78   7.26   5.11   4.91   3.03
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

COMP and READY are driven by the comparator. Its bench loads them with 3 fF and 2.5 fF (plus
the bit clock's inverter), at or below these, because a lighter load gives a shorter lead, and
the rows ``comp_load`` and ``ready_load`` hold the routed loads at or above them. The loads
move by some 1.5 fF from one routing to the next (COMP read 5.9 fF before the delay cells were
added).

Results
~~~~~~~

The routed runs below are ``signoff sim signoff/readout.toml measure --corner X`` on the
circuits with the ADC input leakage cut (note "ADC input leakage through the selected pins")
and the solver options of the note "Simulation options". The CPU seconds are those of the
whole-circuit deck of the tt and slow_cold runs, run again by hand with ``/usr/bin/time`` on a
quiet machine, and of the fast_hot run as it ran beside other simulations. The RTL figures
come from the same deck with the RTL of the logic (note "Simulation options").

=========  ======  ========  ========  ===========  =======  ==========  ============
Corner     Logic   DS        DR        Error, % FS  Time us  DAC bits    CPU seconds
                                                             after READY
=========  ======  ========  ========  ===========  =======  ==========  ============
tt         RTL     417       832       +0.120       45.61                174
tt         routed  417       832       +0.120       45.61    2.63 ns     280
slow_cold  RTL     357       711       +0.211       45.76                190
slow_cold  routed  357       711       +0.211       45.76    3.51 ns     277
fast_hot   RTL     496       986       +0.304       45.51                174
fast_hot   routed  496       987       +0.253       45.51    2.13 ns     235
=========  ======  ========  ========  ===========  =======  ==========  ============

The routed logic reads the same codes as the RTL but for one LSB of DR at fast_hot, and the
time to the last code is the same. The DAC bits reach the ADC 2.1 to 3.5 ns after READY
(``dac_delay_ns``), through the delay cells, the register, the preset mux and the view's
drivers, and the next strobe follows them by 71.2 ns at slow_cold and 47.8 ns at fast_hot at
least (``dac_margin_ns``, over the first conversion), which is what the array has left to
settle. A run with the routed logic costs about 100 CPU-seconds more than one with the RTL,
because the DAC bits now switch 2.4 ns after READY, apart from the comparator's reset, and
the solver takes a second burst of short steps in every decision.

Open items
----------

- The setup, hold and pulse widths of the host timing are not yet confirmed on the routed
  block, and the constraints of its START, READY and gated clocks belong to the flow.
- The logic adds two cycles between START and EN, so the measure bench ends at 58 us, with
  the idle window of the readings at 52 to 58 us. The other whole-circuit runs end at 52 us,
  after DS and DR are read.
