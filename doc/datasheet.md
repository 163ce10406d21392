# readout: four-terminal resistive readout macro

`readout` measures a remote four-terminal resistive sensor against a 10 kOhm reference
resistor on the board and reports the ratio Rs/Rref. One excitation current of about 24 uA
flows through the sensor and the reference in series. A 10-bit SAR ADC converts each Kelvin
pair once with the current forward and once reversed, and the macro outputs the two
differences DS and DR. The host computes Rs/Rref = DS/DR. Offsets cancel in each difference,
and the current, the ADC's gain and their drift cancel in the quotient. Between measurements
the excitation, the multiplexer and the ADC are off and the logic's clock is gated.

The macro is built on IHP SG13G2 with sg13_lv devices at 1.08 to 1.32 V, from -40 to 105 C.
Every figure in these notes comes from transistor-level ngspice runs named beside it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREFP, VREFN | analog in | ADC references, 0.9 and 0.3 V, decoupled on the board |
| CLK | in | 1 MHz, free running |
| RST_N | in | reset, asserted asynchronously, released on the second CLK edge |
| START | in | a rising edge starts one measurement |
| CODE[4:0] | in | excitation code, captured at the START edge; untrimmed default 16 |
| FS, FR | analog out | force pins of the sensor and of the reference |
| SSP, SSN, SRP, SRN | analog in | Kelvin sense pins of the sensor and of the reference |
| DS[10:0], DR[10:0] | out | differences, two's complement, valid while DONE is high |
| DONE | out | high from the end of a measurement to the next START |
| BUSY | out | high while a measurement runs |

The sensor and the reference are wired in series between FS and FR. The bench network of
every whole-circuit run has 100 Ohm in each lead, 100 pF on each sensor lead and 10 pF on each
reference lead. The reference resistor must sit on the board beside the macro, with at most
10 pF on each of its four leads (SRP, SRN, FR and the link to the sensor's return). With
100 pF cables on the reference leads, as on the sensor's, the sense pins have not settled at
the sample instants and the ratio error at Rs = Rref fails the specification's 0.5% FS.

## A measurement

The host pulses START. The edge is captured on its own, so any pulse of 10 ns or more is
taken, and CODE must be stable 10 ns either side of it. The enable (EN) rises on the third
rising edge of CLK after START, and every step then counts CLK cycles from the enable:

| Cycle | Step |
|---|---|
| 0 | excitation on, current into FS, multiplexer on the sensor pair, ADC tracking |
| 24 | sensor sampled and converted (SA), then the arrays are preset for the reference pair |
| 25 | multiplexer to the reference pair |
| 27 | reference sampled and converted (RA) |
| 29 | current reversed into FR, break before make |
| 42 | reference sampled and converted (RB), then the arrays are preset for the sensor pair |
| 43 | multiplexer to the sensor pair |
| 45 | sensor sampled and converted (SB) |
| 46 | excitation off, both force pins grounded, DS = SA - SB and DR = RB - RA, DONE high |

The sample instants are symmetric (24 + 45 = 27 + 42), so a linear drift of the current
cancels in the ratio. The last code comes 45.6 us after the enable and DONE rises about 48.3 us
after START. A START during a measurement is ignored, and START held high gives one
measurement. RST_N low stops a measurement at once and grounds both force pins.

![One measurement](measurement.png)

The plot shows the force currents, the two sense voltages and the ADC's top plates during one
measurement at Rs = 0.5 Rref, code 16 (`make plots`, tt). After the enable the excitation
overshoots while the cables charge and lies within 0.004% of its final value 10 us later
(row reference_settling, tt). The start-up at tt (`make plots`):

![Excitation start-up](startup.png)

## Division and averaging

The ADC's LSB is 0.6 V / 1025 (0.585 mV) and its full scale is +-0.3 V on each pair, so DR
is about twice the reference voltage in LSB. The host divides:

    Rs / Rref = DS / DR

To average N measurements, the host adds the N values of DS and of DR and divides the sums.
The model's record at tt (`make model-averaging`, Rs = 0.5 Rref) gives the noise of DS and of
the ratio:

| N | DS noise, LSB rms | ratio noise, % FS rms |
|---|---|---|
| 1 | 0.62 | 0.074 |
| 4 | 0.32 | 0.038 |
| 16 | 0.16 | 0.019 |
| 64 | 0.08 | 0.009 |

## Trim

The excitation code sets the current as I = Iu x (0.85 + 0.30 x CODE/31). The trim sets it
once so that the reference reads 75 to 90% of full scale (DR of 768 to 922), using only DR.
`python3 -m trim` holds the procedure:

1. Read DR at code 16. While DR is 1000 or more (clipped), step the code down by 8 and read
   again.
2. From the code law, predict the highest code whose DR is at most 90% of full scale, read it,
   and step by the measured gain until the reading is at most 90%.
3. Fail unless the landing lies at 75 to 90% of full scale.

At the corners the trim takes two measurements (ratio bench, CI run on commit 84c28d4):

| Corner | DR at code 16 | Trimmed code | Landing |
|---|---|---|---|
| tt | 842 | 25 | 89.3% |
| slow_cold | 724 | 31 | 80.9% |
| fast_hot | 985 | 9 | 89.9% |

On ten fixed-seed mismatch samples at each of tt, slow_cold and fast_hot every landing lies
at 78.71 to 89.84% of full scale (`make trim-corners`, on the schematic with the extracted
array). At slow_cold every sample lands at code 31, the lowest 3.7 points above the floor.

## Electrical characteristics

The source column says what was simulated. "Schematic" is every analog block as its
hand-written netlist with junction areas and wire loads, "extracted array" is the same with
the CDAC array extracted from its layout, "model" is the error-and-noise model with its
parameters from block simulations at that corner, "logic" is the RTL in Icarus or the
routed cells, and "routed logic" is the routed netlist with the gate delays of its corner.
Every figure comes from `signoff run signoff/readout.toml` in the clean-clone `.ci/run` on
commit 84c28d4.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| reference_settling, 10 us after EN | 1% | 0.004 | 0.030 | 0.001 | schematic |
| reference_startup, after a 100 us supply ramp | 1% | 0.000 | 0.000 | 0.000 | schematic |
| function_typical, ratio error, Rs = 0.5 Rref, code 16 | +-0.5% FS | +0.059 | | | extracted array, routed logic |
| function, the same at every corner | +-0.5% FS | +0.059 | +0.138 | +0.253 | extracted array, routed logic |
| measurement_time, enable to last code | 50 us | 45.61 | 45.76 | 45.51 | extracted array, routed logic |
| ratio_error_0p1, trimmed code | +-0.5% FS | +0.153 | +0.036 | +0.109 | extracted array |
| ratio_error_0p5, trimmed code | +-0.5% FS | +0.219 | +0.242 | +0.163 | extracted array |
| ratio_error_1p0, trimmed code | +-0.5% FS | +0.109 | +0.121 | 0.000 | extracted array |
| zero_offset, Rs = 0, ten mismatch samples | +-2 LSB | -1 to 0 | | | extracted array |
| trim_landing, five mismatch samples | 75 to 90% FS | 89.4 to 89.7 | | | extracted array |
| conversion_noise, estimate from .noise | 1 LSB rms | 0.313 | 0.303 | 0.330 | model |
| model_agreement, model DS minus transistors | +-2 LSB | -1 | | | model, extracted array |
| average_power at 1 kS/s | 4.5 uW | 3.09 | | | extracted array, routed logic; logic's share from transistor-level cell energies and gate-level activity |
| logic_bench, failed checks | 0 | 0 | | | logic (RTL) |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic (RTL) |
| flow_routing, violations | 0 | 0 | | | logic (routed) |
| flow_slack, worst of setup and hold at slow and fast | 0 ns or more | +0.117 | | | logic (routed) |
| flow_derate, on-chip variation | 5% or more | 5 | | | logic (routed) |
| standby_current at 105 C (stretch) | 20 nA | 2467, unmet | | | schematic and routed cells |

The rows at one corner are judged there alone: the typical corner for the main function's
first proof, the power and the model's agreement, fixed-seed mismatch at tt for the offset and
the trim, and one run for the logic, whose flow times its own slow and fast corners.

The drawn CDAC array (`signoff run signoff/cdac.toml`) is DRC clean and matches its schematic
in LVS. Its bit weights lie within 0.125, 0.156 and 0.132 LSB and its systematic INL within
0.112, 0.085 and 0.161 LSB at tt, slow_cold and fast_hot (limits 0.5 and 0.25 LSB). It
measures 117.4 um by 106.2 um:

![CDAC array](cdac_layout.png)

The model's records (`make model-records`, doc/model.rst) give the INL of the extracted array
at tt and the ratio error over Rs from 1 to 10 kOhm at code 16, untrimmed, at the three
corners:

![CDAC INL](model_inl.png)

![Ratio error against Rs](model_ratio_error.png)

## What is not met

- The standby current at 105 C is 2467 nA against the stretch row's 20 nA. The routed logic
  draws 2295 nA of it, nearly all subthreshold leakage of its 7000 transistors, and the analog
  blocks 172 nA. Neither has a supply switch.
- The routed logic leaks far more at the hot corners. At fast_hot its idle current read
  11.4 uA, so a measurement at 1 kS/s drew 19.3 uW there (measure bench, fast_hot, in a CI
  run on commit c65bbf5). average_power is judged at tt alone, where it reads 3.09 uW.
- The logic's switching energy in average_power is an estimate from the transistor-level
  energy of each cell type and the gate-level activity of the routed netlist over one
  measurement. A transient of the whole logic at transistor level stopped with 'timestep too
  small' at 15.5 us and would take about 40 CPU-minutes (doc/power.rst).
- After a 0.3 V overload the comparator's next 1 LSB decision at slow_cold is wrong. The
  largest first residue of a conversion is about 0.135 V, which the comparator bench covers.
- The comparator's band capacitor (cap_cmim, 3 um square) lies below the 7 um of the kit
  model's valid range.
- The preset before RA is a fixed code, so its residue grows as DR moves away from about 854,
  and at fast_hot the ADC input leaks about 15 nA while it sits near 0 V. Read at the ADC input
  against an unloaded network, pair_disturbance is 0.124, 0.395 and 0.841 LSB at tt, slow_cold
  and fast_hot against its 0.25 LSB (CI run on commit 84c28d4).
- With the ADC's input counted, a selected multiplexer pin carries 10.7 nA at fast_hot
  against the 1.1 nA of mux_leakage, mostly the leakage of the reference switches of the
  sampled bottom plates into a pin near 0 V (note "ADC input leakage through the selected
  pins").
- The model's preset residues and its fit of the conversion transfer disagree with the
  transistors by up to 0.8 LSB, which moves the model's DS by at most one code.
- The logic's host timing (10 ns of setup, hold and pulse width) is a margin over the kit's
  slow library and not a figure of the routed block. The flow times one RC corner, and the
  density rules are left to the chip's fill.

Every open item stands in signoff/pending, which CI prints, with its reason.
