Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported the faults below.
A second reading of the plan and the specification added cases R1 to R4. The
table keeps each failing case, its severity, what we did, and the run or test
that covers it now. Figures name the command and corner that made them, and
all of them come from the schematic.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 28 14 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With bottom-plate sampling the comparator common mode follows the
       sense pins, 0.47 to 0.90 V, and DS at Rs = 0 takes the offset change
       between the SA and SB common modes.
     - blocks function, ratio and zero rows
     - Each array samples differentially (bottom plates on one input, top
       plate on the other), so the comparator sits at the DAC mid-level.
     - ``measure`` prints ``cm_sa_v`` to ``cm_sb_v``; ``comparator`` prints
       ``offset_change_lsb`` on ten seeds (row ``comparator_offset_change``).
   * - 2
     - Quantization of DS and DR was missing from the ratio budget.
     - blocks ratio rows in the worst case
     - Budget line of 0.23% FS; the trim takes the highest code at or below
       90% of full scale.
     - ``ratio`` at every corner; the model is not built yet.
   * - 3
     - Kick-back of the arrays after a change of pair and 1 us of tracking
       left 0.1 to 0.2% FS at slow_cold.
     - erodes the ratio margin
     - Reference pair inverted onto the ADC, 2 us of tracking after each mux
       change, and the SB sample moved to cycle 45 (case R1).
     - ``measure`` prints ``disturbance_sa_mv`` to ``disturbance_sb_mv``;
       ``make slow-cold`` runs it at slow_cold.
   * - 4
     - The settling budget assumed a current step; a real start-up left
       0.13 to 0.33% FS.
     - erodes the ratio margin
     - Symmetric sample instants, now 24 + 45 = 27 + 42.
     - ``startup`` prints ``error_10us_pct`` and ``error_24us_pct``.
   * - 5
     - The untrimmed excitation spread of a beta multiplier on rppd clips
       the reading at fast_hot, beyond the trim range.
     - blocks ratio and function rows at fast_hot
     - Beta multiplier on rsil, unit current centred at 24.5 uA, and a trim
       that steps down from a clipped reading before it measures the gain.
     - ``startup`` prints ``exc_ua`` at every corner; ``trim`` on five
       seeds; the unit test of a clipped reading.
   * - 6
     - CMOS sense and sampling switches are in weak inversion at 0.45 to
       0.6 V at slow_cold.
     - may block ratio_error_1p0 at slow_cold
     - Gate-boosted multiplexer and sampling switches.
     - ``switches`` at slow_cold (``make switches``), rows
       ``switch_settling``.
   * - 7
     - Under d_cosim the logic has neither leakage nor switching energy, so
       power and standby read low.
     - makes a printed figure false
     - Both rows stay pending until the logic runs as standard cells at
       transistor level.
     - ``measure`` and ``standby`` print the figures; signoff/pending.
   * - 8
     - START taken as a level restarts every 47 cycles; no behaviour was
       defined while BUSY or under reset.
     - can break average_power, hazard for the host
     - START is taken on a rising edge while idle and ignored while BUSY;
       RST_N returns to idle with the excitation off and both force pins
       grounded; DS, DR and DONE hold until the next START.
     - ``make start-cases`` (three cases in Icarus); ``measure`` prints
       ``measurements`` with START held high (row ``start_held_high``).
   * - 9
     - Noise and CDAC mismatch of one reading reach no budget.
     - erodes the margin of one reading
     - At least 1.5 pF sampling capacitance per side; the comparator's
       share cut to 0.5 LSB.
     - ``comparator`` prints ``noise_mv_rms``; the model is not built yet.
   * - 10
     - Fifty whole-circuit runs of 4 CPU-minutes miss the 30-minute aim of
       CI.
     - erodes the 30-minute aim
     - 2.5 CPU-minutes per whole-circuit run at slow_cold.
     - The README records the CPU time of each bench.
   * - R1
     - The arrays carry 2 pC from one pair to the next; in phase B 3.6 mV of
       the kick is left at cycle 44, so DS reads 0.7% low.
     - erodes the ratio margin
     - SB is sampled at cycle 45 and RB at cycle 42, so the sample instants
       stay symmetric and the residues of both phases nearly cancel.
     - ``measure`` (disturbance figures); ``ratio``.
   * - R2
     - The drawn CDAC array is never simulated in the ADC, and its own row
       allows twice the INL that the budget needs.
     - erodes the ratio margin
     - The array is not drawn yet; the extracted array must run in
       ``measure``, ``ratio``, ``zero`` and the model, with a project row of
       0.25 LSB INL.
     - Not built yet, listed in signoff/pending.
   * - R3
     - No run covers the timing from the comparator's ready edge through the
       routed SAR register to the DAC.
     - may give wrong bits in the routed logic
     - COMP is held by the comparator until the next strobe. The routed
       logic and its constraints are not built yet.
     - Not built yet, listed in signoff/pending.
   * - R4
     - The trim detected clipping from RA and RB, which the macro does not
       output.
     - fails the trim on a good part
     - The trim reads only DR and takes DR of 1000 or more as clipped.
     - The unit test of a clipped reading.
