Error-and-noise model
=====================

The model in ``model/`` computes the four codes of one measurement (SA, RA, RB, SB), the
differences DS and DR and their ratio from a handful of block simulations at the corner being
judged. It is the command bench ``model`` of ``signoff/readout.toml``, which lists the leaf
cells, so every deck it writes includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and the
CDAC array is the extracted one. Any failed simulation, missing or unreadable figure, or a fit
that does not hold makes the command exit with 1 and print no figure.

Conversion transfer
-------------------

The transfer is taken from the circuit, not assumed:

- Each ``cdac_array`` is one side of the split DAC: five MSB bits (16, 8, 4, 2, 1 units) on the
  top plate, five LSB bits and a termination of two units on the LSB node, and the bridge
  between the two nodes (``spice/cdac_array.sp``).
- While tracking, the positive array's MSB bottom plates and the negative array's top plate
  take INP, the other two take INN, and both LSB nodes and LSB bottom plates sit at VREFN. In
  conversion a set bit takes the positive array's bottom plate to VREFP and the negative
  array's to VREFN, and the termination stays at the code 0 level (``spice/adc.sp``).
- The comparator's positive input is the negative array's top plate, and the SAR register
  keeps a trial bit when COMP is high, starting from 512 (``rtl/readout_ctrl.sv``).
- The sensor pair is mapped straight and the reference pair inverted, so SA and RB lie above
  512 and RA and SB below. DS = SA - SB and DR = RB - RA.
- Before RA the arrays are preset to code 621 (85 + 536), and before SB to 1560 - SA,
  clipped to 1023 (``rtl/readout_ctrl.sv``).
- The nominal LSB is VR/1025 with VR = VREFP - VREFN = 0.6 V (0.585 mV), the value that
  ``benches/readings.sp`` uses, so the full scale is +-0.3 V and code 512 spans -0.5 to
  +0.5 LSB. The model finds its own LSB from the extracted array and the fitted top-plate
  load (``lsb_uv``).

Equations
---------

The extracted array is read from the netlist as a capacitance network between its ports. With
TOP and LSB floating, the Maxwell matrix C of those two nodes and the couplings K to the driven
ports give the weight of each driven port on the top plate,

.. math::

   w = \left[C^{-1} K\right]_{\mathrm{TOP}}, \qquad G = \sum_{\mathrm{MSB}} w_b .

The load of the comparator input, the switches and the wiring (``top_load_ff``) is added to
C's TOP entry. The comparator then sees the top-plate difference

.. math::

   d = g\,V_{in} + a_2 (V_{P}^2 - V_{N}^2) + a_3 (V_{P}^3 - V_{N}^3)
       + (G_N - G_P)(V_{REFN} - V_{cm})
       + V_R \Big[\sum_b w_{N,b} (1 - D_b) + w_{N,T} - \sum_b w_{P,b} D_b\Big] + d_0

where V_P and V_N are INP and INN, V_cm their mean and D the trial code. The comparator's
input capacitance is nonlinear between the sampled level and the DAC mid-level, and the top
switches inject a charge that depends on the level they sample. Each top plate samples the
other input, so both effects enter as a function of INP less the same function of INN, which
the model takes as a cubic (g, a2, a3) plus a constant offset d0. The SAR loop keeps bit k
when d + offset + noise > 0 at the trial code, exactly as the register does. The transition
into code c is the input at which d = 0 at the trial code c.

The four inputs are the sense-pair voltages of a transistor run of the excitation at the four
sample instants, plus the preset residue of RA and SB. A preset leaves the top plates at VREFP
and VREFN and the bottom plates at the preset code. When tracking starts, each array draws the
charge

.. math::

   q_X = \sum_{a \in X} \sum_{m \notin X} C_{am} (\Delta V_a - \Delta V_m)

from the pin on which its node set X lands, the LSB node's level being set by the charge that
it kept since its last sample. The model relaxes these charges through the bench network
(``benches/network.sp``), with the arrays' tracking capacitance across and to ground and the
hbridge's low-side resistance, and reads INP - INN 2 us later. SA and RB follow 24 and 14 us
of tracking on the same pair and get no residue.

Noise of one conversion, referred to the input, is

.. math::

   \sigma^2 = \frac{\sigma_{pre}^2 + S_L / (2 T_L A^2)
              + kT \left[(C_P^{-1})_{TT} + (C_N^{-1})_{TT}\right]}{g^2}
              + \sigma_{sense}^2 + \frac{\mathrm{LSB}^2}{12} .

- The preamplifier term is the output noise of ``.noise`` over the preamplifier's own band,
  referred back by its gain A.
- The latch term takes the differential input-referred density S_L of the latch pair and its
  tail switch from ``.noise`` at their integration bias, over the noise bandwidth 1/(2 T_L) of
  an integration of length T_L, and divides by A. T_L runs from the latch clock's rise until
  the output common mode has fallen 0.3 V, where the cross-coupled PMOS pair starts to
  conduct. This replaces the 1 mV that the comparator bench assumes.
- The sampled term is kT times the inverse Maxwell matrix at the top plate, each array's top
  plate and LSB node sampled once.
- The sense network's resistors add kT (e)^T C^-1 (e) on the pair (equipartition over the
  bench network with the arrays' load), a few microvolts.
- Quantization is included, as in the plan's budget.

ngspice has no periodic noise analysis and its devices are silent in transient, so
``noise_lsb`` is an estimate from .noise, and the command says so in its output. The
excitation's own current noise is not simulated.

A noisy measurement draws the sampled and sense terms once for each conversion and the
comparator term once for each decision. N measurements are averaged as the mean of DS over
the mean of DR.

Parameters and their simulations
--------------------------------

Every parameter comes from a deck in ``benches/model/`` that the command runs at the same
corner, one ngspice thread each:

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - Parameter
     - Simulation
     - Deck
   * - MIM area and perimeter coefficients
     - AC current of two cap_cmim shapes
     - ``capacitors.sp``
   * - capacitances of both arrays
     - none: the extracted ``cdac_array`` of ``$SIGNOFF_NETLIST``, read by the model
     -
   * - top-plate load, g, a2, a3, d0
     - transient of ``adc``: five samples, two codes beside each threshold, comparator in
       reset; fitted by least squares
     - ``conversion.sp``
   * - preamplifier noise and gain
     - ``.noise`` at the operating point
     - ``comparator_noise.sp``
   * - latch density S_L, integration time T_L
     - ``.noise`` of a replica of the latch pair and its tail switch, short transient of the
       comparator
     - ``comparator_noise.sp``
   * - sense pairs, their common modes, currents, low-side resistance
     - reference, idac and hbridge into the bench network, current reversed at cycle 29
     - ``excitation.sp``
   * - comparator balance point (mismatch record only)
     - DC balance of the preamplifier at 0.55 and 0.65 V
     - ``comparator_offset.sp``
   * - DS of the transistors (tt only)
     - ``trim.measurement.measure``: the whole circuit at Rs = 0.5 Rref, code 16
     - ``benches/measure_rtl.sp``

The conversion deck holds each sample for 1 us after it, as long as a conversion and its
preset. An earlier form of it, with 300 ns between samples, lost every second sample at
slow_cold, because the bootstraps had not recharged. A form that strobed the comparator on a
constant decision read a kick-back of 3 to 4 uV per decision at tt (0.004 LSB at the input) in
the three samples that it finished before ngspice stopped on a time step, so the model leaves
kick-back out.

Figures
-------

From ``signoff sim signoff/readout.toml model --corner CORNER`` on the schematic with the
extracted array (Rs = 0.5 Rref, code 16, one noiseless measurement):

========================  ========  =========  ========
Figure                    tt        slow_cold  fast_hot
========================  ========  =========  ========
``noise_lsb``             0.313     0.303      0.330
comparator, uV rms        61.8      45.5       84.2
of it the latch, uV rms   26.2      14.2       43.0
sampled and sense, uV     31.3      26.8       36.4
DS, DR                    418, 833  356, 712   498, 990
ratio error, % FS         +0.180    0.000      +0.303
RA, SB residue, LSB       -0.40,    -0.81,     +0.04,
                          -0.26     -0.27      -0.34
drift, %                  -0.098    -0.102     -0.097
LSB, uV                   576.6     580.7      573.5
top-plate load, fF        234       266        212
fit misfit, LSB rms       0.55      0.15       0.46
DS of the transistors     417       not run    not run
``agreement_lsb``         +1        not run    not run
CPU seconds               731       60         64
========================  ========  =========  ========

The agreement row is judged at tt alone, and at the other corners the command runs no
whole-circuit measurement and says so. Three runs at tt took 672 to 760 CPU seconds with the
same figures, and the whole-circuit run takes all but about 50 of them. Both locked rows,
``conversion_noise`` (at most 1 LSB rms) and ``model_agreement`` (-2 to 2 LSB), are met at
every corner where they are judged.

Records
-------

The records run the model outside CI from ``benches/model/records.toml``, one corner a run,
through ``make model-records``. The plots come from ``python3 -m model.plots
build/model_records doc`` (``make model-plots``), which generates ``doc/model_inl.png`` and
``doc/model_ratio_error.png`` from the records.

Linearity of the extracted array (``make model-linearity``, tt, 41 CPU seconds):

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - INL of the arrays alone, end-point line
     - +0.121 LSB at code 736
   * - DNL of the arrays alone
     - -0.113 LSB at code 767
   * - INL of the converter with the fitted a2 and a3
     - -0.459 LSB

The arrays' INL lies within the bound of the project row ``systematic_inl`` (0.25 LSB) of the
weights bench. The converter's INL adds the cubic of the sampled levels, which the fit takes
from five samples, so it is no better than the fit's misfit (0.55 LSB rms at tt).

.. image:: model_inl.png

Ratio error over Rs at code 16 (``make model-ratio``, one noiseless measurement at each Rs,
no trim; CPU seconds 90 at tt, 106 at slow_cold and 92 at fast_hot):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Rs
     - tt, % FS (DS, DR)
     - slow_cold
     - fast_hot
   * - 1 kOhm
     - +0.108 (84, 831)
     - +0.141 (72, 710)
     - +0.142 (100, 986)
   * - 2 kOhm
     - +0.072 (167, 832)
     - -0.028 (142, 711)
     - +0.081 (198, 986)
   * - 3 kOhm
     - +0.048 (250, 832)
     - +0.099 (214, 711)
     - +0.294 (299, 987)
   * - 4 kOhm
     - +0.024 (333, 832)
     - +0.028 (285, 712)
     - +0.283 (398, 988)
   * - 5 kOhm
     - +0.180 (418, 833)
     - 0.000 (356, 712)
     - +0.303 (498, 990)
   * - 6 kOhm
     - +0.072 (501, 834)
     - -0.028 (427, 712)
     - +0.282 (598, 992)
   * - 7 kOhm
     - +0.144 (585, 834)
     - -0.014 (499, 713)
     - +0.322 (699, 994)
   * - 8 kOhm
     - +0.120 (669, 835)
     - +0.112 (572, 714)
     - +0.241 (800, 997)
   * - 9 kOhm
     - -0.036 (753, 837)
     - +0.056 (643, 714)
     - +0.100 (901, 1000)
   * - 10 kOhm
     - 0.000 (837, 837)
     - -0.140 (715, 716)
     - +0.300 (1003, 1000)
   * - worst
     - +0.180
     - +0.141
     - +0.322

.. image:: model_ratio_error.png

The record also splits each error. The pins alone, with the excitation's settling and drift
between the sample instants, give at most 0.010% FS, and the preset residues move the ratio by
up to 0.077% FS. The converter's own transfer, without quantization, adds -0.05 to +0.08% FS
at tt, -0.05 to +0.11% at slow_cold and +0.07 to +0.31% at fast_hot. At fast_hot RB (about
+0.29 V) lies beyond the conversion deck's largest sample (0.25 V), so the fitted cubic is
extrapolated there. Quantization of DS and DR makes the rest, up to about 0.12% FS each. At
code 16 DR reaches 1000 at fast_hot, where the trim would step the code down.

Noise against averaging (``make model-averaging``, tt, 2000 trials of N measurements each):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Measurements averaged
     - DS noise, LSB rms
     - ratio noise, % FS rms
   * - 1
     - 0.620
     - 0.0743
   * - 2
     - 0.453
     - 0.0545
   * - 4
     - 0.315
     - 0.0379
   * - 8
     - 0.228
     - 0.0274
   * - 16
     - 0.158
     - 0.0190
   * - 32
     - 0.110
     - 0.0132
   * - 64
     - 0.076
     - 0.0091

The run took 47 CPU seconds. One DS reads more noise (0.62 LSB) than twice the thermal noise
of one conversion, because the SA input at tt lies close to a code transition, so the noise
toggles the code. Beyond two measurements the noise falls as the square root of N.

Mismatch (``make model-mismatch``, tt, 100 seeds, Rs = 0.5 Rref, code 16): the arrays take the
kit's cap_cmim mismatch (1% over the square root of the area in um2) from a fixed seed in
Python, and the comparator's balance point comes from ``comparator_offset.sp`` with the kit's
mismatch sections and ngspice seeds 1 to 100. The other blocks keep their nominal runs.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure over 100 seeds
     - Value
   * - ratio error, % FS
     - -0.060 to +0.180, mean +0.074, sigma 0.054
   * - DS, DR
     - 416 to 418, 832 to 834
   * - preamplifier balance point at 0.55 V
     - sigma 0.90 mV, largest 2.47 mV
   * - its change from 0.55 to 0.65 V
     - at most 8 uV

The run took 250 CPU seconds. The conversion fit is made on the nominal arrays, and each seed's
arrays then replace them with the fitted terms kept. The offset cancels in each difference, and
the top plates' common mode moves by only some millivolts between the four conversions, so the
comparator's mismatch leaves DS and DR within a code. The spread is that of the arrays'
mismatch and of quantization. The nominal run at the same corner reads DS = 418, and 70 of the
seeds read 417 with DR = 833.

Known limits
------------

- The preset residues disagree with the whole circuit. The model gives -0.40 LSB at RA and
  -0.26 LSB at SB at tt, while the transistor runs of the measure bench read about 0.01 LSB at
  RA at tt and slow_cold (Design review, Review of the array presets, P1). The cause is not
  found yet. The model charges the comparator's top-plate load from the preset level to the
  new pin with the load that the DAC sees in conversion, which is one suspect. DS moves by at
  most one code from the residues at tt.
- The fit of the sampled levels leaves 0.15 to 0.55 LSB rms, and its residue does not follow
  a smooth function of INP and INN. The command fails above 1 LSB rms.
- The excitation's current noise, the comparator's kick-back and the reference drivers' noise
  are left out.
- Records of the mismatch keep the excitation, the conversion fit and the noise of the nominal
  run.

Planted fault
-------------

``tests/faults/comparator_load_undersized.patch`` draws both preamplifier loads of the
comparator 1.95 um long instead of 195 um (about 1 kOhm instead of 100 kOhm). It is the
[[fault]] ``comparator_load_undersized`` with ``fails = "spec:conversion_noise"``. On a copy
of the tree (``make model-fault`` at slow_cold, and the same bench in the copy at tt and
fast_hot) the model read:

========================  =========  ========  ========
Figure                    slow_cold  tt        fast_hot
========================  =========  ========  ========
preamplifier gain         0.21       0.16      0.13
comparator, uV rms        1144       1873      3094
``noise_lsb``             1.98       3.23      5.34
row conversion_noise      missed     missed    missed
CPU seconds               45         697       48
========================  =========  ========  ========

In transient the comparator is silent, so the whole circuit still converts with the faulty
loads: at tt it read DS = 412 against the model's 413.

A load of 19.5 um (10 kOhm) raised ``noise_lsb`` only to 0.41 at slow_cold, which the row does
not catch, so the planted slip is the 1.95 um one.
