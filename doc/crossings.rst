Crossings
=========

The signoff corners pair slow transistors with low supply, cold and high-resistance passives,
and fast transistors with the opposite. The excitation blocks (``reference``, ``idac`` and
``hbridge``) were also run once at the crossings that the specification's ranges allow
outside those pairings: process tt, ss, ff, fs and sf, 1.08 to 1.32 V, -40 to 105 C, and
the kit's res and cap corners at bcs or wcs. The corners and rows are in
``benches/crossings/excitation.toml``, which CI does not run. Each crossing ran the two
testbenches of the blocks once, on the schematic:

.. code-block:: sh

   signoff sim benches/crossings/excitation.toml startup --corner NAME
   signoff sim benches/crossings/excitation.toml excitation --corner NAME

Every row holds at every crossing with the present netlists, including the trim's reach.

Trim reach
----------

The blocks have no trim of their own. The trim procedure steps CODE from 16 and must land
DR at 75 to 90% of full scale. The measure testbench at tt read DR = 853 at a code 16
current of 24.61 uA (the first cut), so DR is 34.7 LSB per uA. Code 0 gives 0.846 times the
code 16 current and code 31 gives 1.145 times it, so the landing can be reached when the code
16 current lies between 19.4 and 31.4 uA. The configuration holds this window as the row
``trim_reach`` on ``excitation.exc_code16_ua``.

The function row runs at code 16 without trim, so at fast_hot the untrimmed reading must
also stay clear of the end of the ADC's range. We keep the fast_hot current near 28.3 uA, as
in the first cut. With these blocks and the first cut's other blocks, the measure testbench
at fast_hot (``signoff sim signoff/readout.toml measure --corner fast_hot``) read DR = 992
(97% of full scale) and a ratio error of +0.30% FS. The first cut throughout read DR = 986
and +0.20% FS. One LSB of DS is 0.1% FS there.

Corners
-------

The passives are set against the transistors in the first group. The second group takes
the current to its extremes, because it rises as the rsil resistance falls and as the
temperature falls. The mixed process corners take the passives that push the current
furthest at each temperature. hbt follows res and has no device in these blocks.

===============  =======  =====  ========  ==========
Corner           Process  VDD    Temp (C)  res, cap
===============  =======  =====  ========  ==========
tt               tt       1.20   27        typical
slow_cold        ss       1.08   -40       wcs
fast_hot         ff       1.32   105       bcs
ss_hot_bcs       ss       1.08   105       bcs
ff_cold_wcs      ff       1.32   -40       wcs
ss_cold_bcs      ss       1.08   -40       bcs
ff_hot_wcs       ff       1.32   105       wcs
ff_cold_bcs      ff       1.32   -40       bcs
ss_hot_wcs       ss       1.08   105       wcs
fs_cold_low      fs       1.08   -40       bcs
fs_cold_high     fs       1.32   -40       bcs
fs_hot_low       fs       1.08   105       wcs
fs_hot_high      fs       1.32   105       wcs
sf_cold_low      sf       1.08   -40       bcs
sf_cold_high     sf       1.32   -40       bcs
sf_hot_low       sf       1.08   105       wcs
sf_hot_high      sf       1.32   105       wcs
===============  =======  =====  ========  ==========

Results
-------

The figures below come from the two commands above on the present netlists. The code 16
current and the compliance error are from the excitation testbench, and the ratio is taken to
the tt figure of 24.38 uA. The compliance error is the fall of the code 31 current when FS
moves from 0.1 to 0.62 V. The dead time is the shortest time at any edge of EN or PHASE with
neither the low-side switch nor the steering of a force pin on. The kick is from the startup
testbench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 16 (uA)
     - Ratio to tt
     - reference_settling (%)
     - reference_startup (%)
     - hbridge_on_resistance (Ohm)
     - hbridge_break_before_make (ns)
     - Dead time (ns)
     - Compliance error (%)
     - Kick (ns)
   * - Limit
     - 19.4 to 31.4
     -
     - 1
     - 1
     - 500
     - 0
     -
     -
     -
   * - tt
     - 24.38
     - 1.000
     - 0.0043
     - 0.00000
     - 261
     - 0
     - 6.67
     - 0.059
     - 212
   * - slow_cold
     - 21.09
     - 0.865
     - 0.0300
     - 0.00009
     - 309
     - 0
     - 8.60
     - 0.075
     - 286
   * - fast_hot
     - 28.32
     - 1.162
     - 0.0010
     - 0.00004
     - 276
     - 0
     - 5.79
     - 0.068
     - 154
   * - ss_hot_bcs
     - 26.64
     - 1.093
     - 0.0000
     - 0.00023
     - 380
     - 0
     - 10.36
     - 0.145
     - 322
   * - ff_cold_wcs
     - 21.63
     - 0.887
     - 0.0050
     - 0.00005
     - 208
     - 0
     - 4.38
     - 0.047
     - 133
   * - ss_cold_bcs
     - 28.74
     - 1.179
     - 0.0146
     - 0.00010
     - 310
     - 0
     - 7.42
     - 0.079
     - 284
   * - ff_hot_wcs
     - 20.84
     - 0.855
     - 0.0132
     - 0.00005
     - 275
     - 0
     - 6.66
     - 0.073
     - 151
   * - ff_cold_bcs
     - 29.91
     - 1.227
     - 0.0051
     - 0.00003
     - 209
     - 0
     - 3.76
     - 0.045
     - 134
   * - ss_hot_wcs
     - 20.59
     - 0.845
     - 0.0066
     - 0.00005
     - 379
     - 0
     - 12.04
     - 0.115
     - 322
   * - fs_cold_low
     - 29.26
     - 1.200
     - 0.0150
     - 0.00010
     - 278
     - 0
     - 5.80
     - 0.079
     - 242
   * - fs_cold_high
     - 29.71
     - 1.219
     - 0.0146
     - 0.00000
     - 207
     - 0
     - 4.31
     - 0.042
     - 162
   * - fs_hot_low
     - 20.71
     - 0.850
     - 0.0085
     - 0.00005
     - 347
     - 0
     - 10.05
     - 0.117
     - 276
   * - fs_hot_high
     - 20.92
     - 0.858
     - 0.0138
     - 0.00005
     - 273
     - 0
     - 7.34
     - 0.062
     - 200
   * - sf_cold_low
     - 29.50
     - 1.210
     - 0.0033
     - 0.00007
     - 298
     - 0
     - 5.92
     - 0.081
     - 223
   * - sf_cold_high
     - 29.99
     - 1.230
     - 0.0056
     - 0.00000
     - 209
     - 0
     - 4.38
     - 0.044
     - 151
   * - sf_hot_low
     - 20.75
     - 0.851
     - 0.0070
     - 0.00010
     - 366
     - 0
     - 10.19
     - 0.117
     - 244
   * - sf_hot_high
     - 20.95
     - 0.859
     - 0.0117
     - 0.00010
     - 275
     - 0
     - 7.50
     - 0.063
     - 178

The code 16 current spans 20.59 uA (ss_hot_wcs) to 29.99 uA (sf_cold_high), 0.845 to 1.230
times its tt value, which leaves 6% below and 5% above the trim's window. The code law
error stays below 0.38% at every crossing.

We chose 0.62 V for the compliance test because it covers FS at Rs = 10 kOhm (20.4 kOhm with
Rref and the leads) for every untrimmed code 16 current above and for every trimmed current,
which is at most 26.6 uA at 90% of full scale.

First cut
---------

The first cut of the reference missed the trim's window at three crossings. The same two
commands on the first cut's netlists gave these code 16 currents:

==============  ================  ==========
Corner          First cut (uA)    Now (uA)
==============  ================  ==========
tt              24.61             24.38
slow_cold       21.32             21.09
fast_hot        28.18             28.32
ff_cold_bcs     32.59 (missed)    29.91
fs_cold_high    32.25 (missed)    29.71
sf_cold_high    32.58 (missed)    29.99
ss_hot_wcs      19.77             20.59
==============  ================  ==========

The cause and the fix are in the failure note "Excitation beyond the trim's reach at cold
corners with low rsil". Every other row of the first cut held at every crossing.

Capacitors
----------

The start-up capacitor of the reference and the four delay capacitors of the hbridge were
5 um squares of cap_cmim, below the 7 um that the kit's model gives as its valid range.

- The start-up capacitor is now 7 um square. XMD, which charges it once the core runs, is
  0.3 of the pair's unit and has a series switch that cuts its leakage while off. The kick
  column above is the time from EN to kick_n at 70% of the supply. The startup testbench on
  the first cut's reference gave 60, 110 and 40 ns at tt, slow_cold and fast_hot, against 212,
  286 and 154 ns now. The kick lasts longer because the long bottoms of the NMOS mirror, sized
  for matching, load gate_n.
- The delay capacitors of the hbridge are now 7.3 um squares, and the weak pair of each slow
  stage is twice as wide. On the excitation testbench the shortest dead time is 6.67, 8.60,
  5.79 and 3.76 ns at tt, slow_cold, fast_hot and ff_cold_bcs. The first cut's hbridge with
  the present reference gave 6.42, 8.80, 5.31 and 3.84 ns on the same testbench.

Not run
-------

- Mismatch at the crossings. At the signoff corners the code 31 current's mismatch is 1.1 to
  1.6% (one sigma, ``make excitation-mismatch``), and the trim lands ten samples at each of
  them (note "Trim on mismatch samples"). At the crossings that mismatch uses part of the 6
  and 5% left in the trim's window, which no run has checked.
- The whole circuit at the crossings, and the comparator with the bias current that the
  reference gives at each crossing.

ADC blocks
----------

The multiplexer, the sampling front end with the extracted CDAC array, the comparator and the
sar_timer ran their shortest benches once at the same corners, from
``benches/crossings/adc.toml`` (``make crossings`` runs both configurations):

.. code-block:: sh

   signoff sim benches/crossings/adc.toml switches sampling comparator sar_timer --corner NAME

The rows are track_settling (at most 2000 ns), sampling_offset and sampling_common_mode (each
within 0.5 LSB), the comparator's decision at 1 LSB after 0.15 V of the opposite sign (at most
20 ns, a bound of this table only) and conversion_strobes (at least 10 within 900 ns). The
figures below are from the netlists after the ADC's input was added to the leakage row of the
multiplexer (note "ADC input leakage through the selected pins"). The last column is the
largest current of a selected pin at 0.65 V and at 0 V, against the 1100 pA of mux_leakage,
which this configuration does not judge.

===============  ========  ========  ========  ========  =======  ==================
Corner           Settling  Offset    CM shift  Decision  Strobes  Leakage (pA)
                 (ns)      (LSB)     (LSB)     (ns)               0.65 V / 0 V
===============  ========  ========  ========  ========  =======  ==================
tt                    738    -0.046    +0.053      1.24       14       159 / 63
slow_cold            1239    -0.020    -0.058      2.76       11        88 / 84
fast_hot              602    -0.080    +0.041      0.85       17      3035 / 10714
ss_hot_bcs           1195    -0.079    +0.021      2.08       16       135 / 421
ff_cold_wcs           574    -0.020    +0.127     wrong       12       126 / 55
ss_cold_bcs          1036    -0.079    -0.056      2.20       16        88 / 83
ff_hot_wcs            724    -0.022    +0.252      0.92       12      3052 / 10433
ff_cold_bcs           484    -0.079    +0.115      0.75       18       123 / 65
ss_hot_wcs           1541    -0.020    +0.033      2.43       11       135 / 567
fs_cold_low           807    -0.079    -0.052      1.59       18       120 / 94
fs_cold_high          499    -0.079    +0.046      0.90       19       115 / 61
fs_hot_low           1171    -0.020    -0.032      1.86       12      1154 / 3606
fs_hot_high           742    -0.020    +0.070      1.08       13      1138 / 3452
sf_cold_low           950    -0.079    +0.050      1.66       16        96 / 83
sf_cold_high          538    -0.079    +0.062      0.92       17        95 / 69
sf_hot_low           1299    -0.022    -0.304      1.93       10       206 / 2427
sf_hot_high           784    -0.020    +0.121      1.11       11       242 / 1844
===============  ========  ========  ========  ========  =======  ==================

Every row holds at every crossing but one. At ff_cold_wcs the comparator bench gives wrong
decisions at +1 and -1 LSB after the overload. The same bench on the comparator of the
previous commit, run from a clean copy, fails in the same way, so it does not come from the
ADC changes, and it is left open here. The earlier version of this table read 0.80 ns there,
before the comparator's band capacitor became the 3 um cap_cmim (note "Comparator band
capacitor").

The sampling bench first stopped with "timestep too small" on VREFP at ff_cold_wcs and
sf_cold_low, 78 ns and 8.4 us into the run, once bits 7 to 5 had narrower switches. Either
change alone ran, and a run with the same netlist and a 5 ns step limit passed both. The bench
now limits the step to 5 ns, which moves no figure at tt, slow_cold or fast_hot by more than
0.001 LSB.

The common-mode shift is nearest its limit at sf_hot_low (-0.30 LSB, against -0.43 LSB before
the change). The timer gives ten decisions within 900 ns at sf_hot_low with its 128 kOhm
resistor, and gave nine with the first 145 kOhm (note "Timer at the hot crossings").

The leakage of the selected pins misses 1100 pA at every crossing at 105 C but ss_hot_bcs and
ss_hot_wcs for the pins at 0 V, and at fast_hot, ff_hot_wcs, fs_hot_low and fs_hot_high also
for the pins at 0.65 V.

SAR register timing
-------------------

The logic's constraints take COMP's lead over READY and READY's period from the comparator
and sar_timer benches (note "Logic flow", section "Constraints"). Both benches ran once at
every crossing with the rows ``comp_lead`` (at least 100 ps), ``ready_period`` (at least
40 ns) and ``ready_high`` (at least 0.4 ns) of ``benches/crossings/adc.toml``:

.. code-block:: sh

   signoff sim benches/crossings/adc.toml comparator sar_timer --corner NAME --samples 0

===============  ==============  ==============  =========  =========
Corner           Least lead      Largest lead    Shortest   READY high
                 (ps)            (ps)            bit (ns)   (ns)
===============  ==============  ==============  =========  =========
tt                          173             219       61.5      0.848
slow_cold                   286             368       77.0      1.403
fast_hot                    125             153       50.5      0.565
ss_hot_bcs                  289             361       54.1      1.383
ff_cold_wcs      wrong decision  wrong decision       71.5      0.531
ss_cold_bcs                 286             367       54.2      1.410
ff_hot_wcs                  125             153       73.7      0.558
ff_cold_bcs                 113             142       49.0      0.537
ss_hot_wcs                  287             361       77.5      1.374
fs_cold_low                 217             288       48.2      1.138
fs_cold_high                134             175       46.4      0.694
fs_hot_low                  220             286       70.6      1.097
fs_hot_high                 148             192       68.7      0.722
sf_cold_low                 236             284       55.8      1.056
sf_cold_high                140             171       52.5      0.654
sf_hot_low                  233             276       82.9      1.021
sf_hot_high                 153             183       78.9      0.685
===============  ==============  ==============  =========  =========

The least lead, 113 ps at ff_cold_bcs, and the shortest period, 46.4 ns at fs_cold_high, lie
inside what the constraints take. At ff_cold_wcs the comparator decides 1 LSB wrong after
0.15 V of the opposite sign, so no lead is printed there. The comparator of the earlier design
did the same, and the case stands in signoff/pending (``comparator_overload``).
