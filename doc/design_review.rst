Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported the faults below.
A second reading of the plan and the specification added cases R1 to R4, and
the leakage row of the multiplexer, once it carried the ADC's input, added R5,
the trim on mismatch samples at slow_cold added R6, and a reading of the
datasheet's network added R7.
The table keeps each failing case, its severity, what we did, and the run or
test that covers it now. Figures name the command and corner that made them, and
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
     - ``ratio`` at every corner; ``make model-ratio`` splits the error
       into its terms.
   * - 3
     - Kick-back of the arrays after a change of pair and 1 us of tracking
       left 0.1 to 0.2% FS at slow_cold.
     - erodes the ratio margin
     - Reference pair inverted onto the ADC, 2 us of tracking after each mux
       change, and the SB sample moved to cycle 45 (case R1).
     - ``measure`` prints ``disturbance_sa_mv`` to ``disturbance_sb_mv`` at every
       corner (row ``pair_disturbance``).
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
     - ``switches`` at slow_cold (``make switches``), row
       ``track_settling``.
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
     - ``make start-cases`` (three cases in Icarus) and the ``logic`` bench
       (START while BUSY, RST_N in every cycle); ``measure`` prints
       ``measurements`` with START held high (row ``start_held_high``).
   * - 9
     - Noise and CDAC mismatch of one reading reach no budget.
     - erodes the margin of one reading
     - At least 1.5 pF sampling capacitance per side; the comparator's
       share cut to 0.5 LSB.
     - ``model`` prints ``noise_lsb`` (row ``conversion_noise``);
       ``make model-mismatch`` and ``make model-averaging``.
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
     - The array is drawn and extracted; ``measure``, ``ratio``, ``zero`` and
       ``standby`` run the extracted array, and signoff/cdac.toml holds the
       project row ``systematic_inl`` (0.25 LSB).
     - ``signoff run signoff/cdac.toml``; ``make model-linearity``.
   * - R3
     - No run covers the timing from the comparator's ready edge through the
       routed SAR register to the DAC.
     - may give wrong bits in the routed logic
     - COMP is held by the comparator until the next strobe. READY is
       constrained as the SAR register's clock in the flow.
     - ``flow`` reports the path from READY through the register to the DAC
       bits at the slow and fast corners (doc/flow.rst).
   * - R4
     - The trim detected clipping from RA and RB, which the macro does not
       output.
     - fails the trim on a good part
     - The trim reads only DR and takes DR of 1000 or more as clipped.
     - The unit test of a clipped reading.
   * - R5
     - At fast_hot a selected pin at 0 V receives 16.5 nA from the ADC's input
       while it tracks: the VREFN and preset NMOS at Vgs = 0 into the sampled
       plates, and the bootstraps. At 0.65 V the bootstraps draw 6.9 nA, 0.31
       LSB through 26.3 kOhm.
     - row mux_leakage missed (1100 pA); 0.31 LSB on a high-side sample
     - LSB switches on plain phases and bits 7 to 5 at 0.3 of the switch
       width: 10.7 nA at 0 V and 3.0 nA at 0.65 V (0.14 LSB). The rest at
       0 V is out of reach with sg13_lv devices (note "ADC input leakage
       through the selected pins"), and flows into the grounded end of the
       network, 0.01 LSB.
     - ``switches`` at every corner (``leak_selected_high_pa`` and
       ``leak_selected_low_pa``); signoff/pending.
   * - R6
     - A mismatch sample's trim at slow_cold landed at 72.7% of full scale,
       because the excitation's mismatch (5.6% sigma) exceeded the code's reach.
     - row trim_landing missed at slow_cold
     - Longer NMOS mirror bottoms, a larger idac unit and a shorter rsil, 1.6% sigma.
     - ``make trim-corners``
   * - R7
     - The datasheet gave the lead capacitance only as the bench network's, so a
       user could cable the reference resistor like the sensor, which fails the
       ratio at Rs = Rref.
     - documentation
     - The condition of use is stated under the pin table and in the README.
     - Datasheet, section "Pins"

Review of the array presets
---------------------------

The presets of the CDAC arrays before each change of pair (see "Array presets") changed the
sampling scheme, so they were reviewed in the same way. One reviewer who had no part in them
got the specification and the description of the change, and worked the cases below with a
transient model of the bench network and the arrays of its own, per bit, at 0.5 ns steps.
The residue in the reviewer's figures is the sampled input against the pair's final DC
voltage. The project's row ``pair_disturbance`` measures it against an unloaded replica of the
network in the same run, which leaves out the excitation's own start-up.

.. list-table::
   :header-rows: 1
   :widths: 4 28 14 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The RA preset is a fixed code. Over the trim's window (DR 768 to 922) the RA residue
       spans -0.33 to +0.17 LSB, zero near DR 869; over the untrimmed range (DR 730 to 990)
       -0.45 to +0.40 LSB. The preset matches the differential charge, not the charge into
       INN, whose pin (SRP on the link node) is the slow one.
     - minor (0.03% FS trimmed, 0.05% untrimmed)
     - No fix kept. Against an unloaded network the transistor runs read -0.25 mV at RA at
       slow_cold (DR 711) and +0.52 mV at fast_hot (DR 987), see P7. Four and five
       microseconds of tracking after each change of pair were tried (note "Pair residues at
       the ADC input"). A preset from the previous measurement would help every measurement
       but the first after reset, which is the one the benches judge.
     - ``measure`` at every corner (row ``pair_disturbance``, pending).
   * - P2
     - Nothing in the description stops PRESET and tracking from being on together, for
       example when a conversion ends after the clock edge.
     - major if unguarded
     - PRESET is the AND of the armed flag and the conversion's done flag, and the done
       flag is held in reset from the clock edge that starts tracking, so a late decision
       cannot raise PRESET. RST_N clears the armed flag at once. The top-plate switches
       close about 2 ns after PRESET falls.
     - ``make start-cases``: PRESET and TRACK never high together, RST_N during a preset.
   * - P3
     - The SB preset 1560 - SA needs 11 bits before the clip; a 10-bit sum would wrap.
     - none found
     - The sum is 12 bits wide and clips to 1023.
     - ``make start-cases``: SA = 500 gives the SB preset 1023.
   * - P4
     - The claim that every residue stays below 0.25 LSB is false at SA and RA at
       Rs = 10 kOhm against the final DC voltage, because the excitation and cables are
       still settling at cycle 24.
     - minor (the ratio error is 0.02% FS)
     - The row measures the ADC's own disturbance against the replica, and the start-up
       is covered by the ratio rows. At fast_hot the transistor runs showed a separate term:
       the bootstraps leaked about 19 nA into the ADC inputs at 105 C, which moved the pins
       through the network and gave up to 0.34 LSB. With the bootstraps mended, an input near
       0 V still sources about 15 nA at fast_hot through the VREFN devices (P8).
     - ``measure`` at fast_hot; the multiplexer's leakage row.
   * - P5
     - Preset time at slow_cold, the multiplexer's output charge, the sign and the 536
       offset of both arrays, an open sensor, comparator offset up to 20 mV.
     - none found
     - The offset is 534 by the reviewer's estimate; a gap of 7 codes moves the residue by
       at most 0.05 LSB.
     - ``measure`` at every corner.
   * - P6
     - The row is read at the sense pins, outside the multiplexer. The ADC's charge and leakage
       drop across the multiplexer's on-resistance (5.6 kOhm at fast_hot) before they reach
       the sample, and the row never sees that drop. At fast_hot with Rs = 0.77 Rref and code
       9 the pins read 0.262 LSB (RA 0.153 mV, SB 0.128 mV), while the measure bench judges
       only Rs = 0.5 Rref and code 16.
     - major (the row's own limit is missed where it is not looked at)
     - The residue is read as INP - INN at the ADC input, against the network's pair mapped as
       the multiplexer maps it, and the pins' residues are printed beside it. At the ADC
       input the same circuit read 0.442 LSB at fast_hot and 0.415 LSB at Rs = 0.77 Rref and
       code 9 against the replica of that time.
     - ``signoff sim signoff/readout.toml measure --corner fast_hot --at rs=7.7k --at code=9``
       and ``measure`` at every corner.
   * - P7
     - The replica was driven by copies of both force currents. The grounded pin returns less
       current while the cables recharge from the ADC's kick, and the copy passed that
       shortfall through the replica's resistors, so the slow recovery of every kick upstream
       of the element being read cancelled out of the row.
     - major (the row read 0.045 LSB at slow_cold where the network was 0.42 LSB off)
     - The replica is simulated after the run, with the excitation's current at the pin that
       carries it and the real low side's resistance at the other (note "Replica of the
       network driven by both force currents"). The row now reads 0.104, 0.422 and 0.886 LSB
       at tt, slow_cold and fast_hot, and 0.690 LSB at Rs = 0.77 Rref and code 9.
     - ``measure`` at every corner; the replica's unit tests against a linear network with
       the ADC's charge and leakage at the pins.
   * - P8
     - With RA and SB an input near 0 V (SRN, SSP), every NMOS device from VREFN to an
       input-side plate has its source on the input and Vgs = 0. At fast_hot about 15 nA
       leaves INP.
     - major at fast_hot (about 0.15 mV at RA)
     - No fix kept. Drivers scaled with the bit weight cut the front end's leakage from 10.3
       to 6.0 nA, but the row moved only from 0.886 to 0.861 LSB and a run stopped (note
       "Pair residues at the ADC input").
     - ``measure`` at fast_hot (row ``pair_disturbance``, pending).

Review of the SAR register's timing
-----------------------------------

The SAR register's capture was found timed against a lead of COMP over READY that the
comparator does not give (note "SAR register timed against a lead that the comparator does
not give"). Its fix, the delay cells in front of the register's clock and the constraints
taken from the comparator and sar_timer benches, changed the ADC's timing, so it was reviewed
by one reviewer who had no part in it and got the specification and the changed design. The
reviewer ran the flow, the comparator and sar_timer benches at the three corners and at every
crossing, transistor decks of their own, and the planted fault. The case that started the
review is S0.

.. list-table::
   :header-rows: 1
   :widths: 4 28 14 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S0
     - COMP's input delay assumed 5 ns ahead of READY, while the comparator gives 115 to
       260 ps. Timed under the measured lead, the routed register missed setup by 0.329 ns
       (slow Liberty) to 0.117 ns (fast).
     - a wrong bit whenever a decision differs from the one before
     - Two kept ``sg13g2_dlygate4sd3_1`` cells in front of the register's clock; the
       constraints take the lead measured with the routed loads; rows on the lead, the
       READY period and high time, and the routed loads.
     - ``flow`` (``flow_slack``) and the fault ``sar_clock_bypassed``; ``comparator``,
       ``sar_timer``; ``measure`` with the routed logic at every corner.
   * - T1
     - The lead falls to 113 ps at the crossings ff_cold_bcs and ff_cold_wcs, below the
       120 ps that the constraints first took from fast_hot.
     - would fail ``comp_lead`` at those crossings
     - The constraints and the row take 100 ps.
     - ``signoff sim benches/crossings/adc.toml comparator --corner ff_cold_bcs``
   * - T2
     - At ff_cold_wcs the comparator decides wrong at 1 LSB after 0.15 V of the opposite
       sign, also on the comparator of the earlier design.
     - fails the decision at one crossing
     - None yet; listed in signoff/pending (``comparator_overload``).
     - ``signoff sim benches/crossings/adc.toml comparator --corner ff_cold_wcs``
   * - T3
     - The shortest READY period is 46.4 ns at fs_cold_high (46.25 ns with large inputs),
       against the 45 ns that the constraints first took from fast_hot.
     - erodes a margin
     - The ready clock is timed at 40 ns.
     - ``signoff sim benches/crossings/adc.toml sar_timer --corner fs_cold_high``
   * - T4
     - Nothing checked READY's pulse width, and OpenSTA reports none.
     - erodes a margin
     - Row ``ready_high`` at 0.4 ns or more; a transistor run of READY through the delay
       cells and clock buffers kept 0.51 ns at the flops (ff_cold_wcs).
     - ``sar_timer`` at every corner.
   * - T5
     - The flow's note gave the earlier constraints and slacks.
     - documentation
     - Rewritten from the present run.
     - doc/flow.rst
   * - T6
     - The failure note, the constraints and the rows gave different lead figures.
     - documentation
     - One set of figures, in the constraints and the note.
     - ``tests/test_flow.py`` checks the constraints against the rows.
   * - T7
     - The logic note gave receiver loads of an earlier routing.
     - documentation
     - Taken from the present routing.
     - ``make routed-view`` prints them.
   * - T8
     - The fault's header claimed negative setup slack at the fast corner, where it is
       +0.013 ns; only the slow corner fails.
     - documentation
     - Header corrected.
     - ``sar_clock_bypassed`` fails ``flow_slack`` through the slow corner.

The reviewer found no fault in setup and hold of COMP into every bit at both Liberties, the
lead against input size (125 ps at fast_hot from 0.1 LSB to 0.3 V), the clear against the
delayed clock at either end of a conversion, CONV's later fall, and the don't-touch with and
without the fault. Not checked: mismatch samples of the lead and the READY period, array
settling after a bit change, RC extraction corners and supply noise.
