# readout

`readout` is a hard macro for an industrial pressure-transmitter chip on IHP SG13G2. It
measures a remote four-terminal resistive sensor against a 10 kOhm reference resistor on
the board and reports Rs/Rref by ratiometric measurement with current-reversal correlated
double sampling. One excitation current flows through the sensor and the reference in
series. A 10-bit SAR ADC converts each Kelvin pair with the current forward and reversed,
and the macro outputs the two differences DS and DR. The host computes Rs/Rref = DS/DR.
Offsets cancel in each difference, and the current, the ADC gain and their drift cancel in
the quotient. Between measurements every block is off.

```
            VDD                                      sensor (remote, cabled)
             |                                FS --[100R]--+--[100R]-- SSP
   +---------+--------+    +-----------+                   |
   | reference        |--->| idac      |--+                Rs
   | beta multiplier, |    | 24.4 uA   |  |  +---------+   |
   | fast start-up    |    | CODE[4:0] |  +->| hbridge |   +--[100R]-- SSN
   +------------------+    +-----------+     +---------+   |
                                               FS   FR     +--[100R]-- link --[100R]--+--[100R]-- SRP
                                                                                      Rref (board)
                                                                   FR --[100R]--------+--[100R]-- SRN

   SSP SSN SRP SRN --> sense_mux --> adc (sampling switches, 2 x cdac_array, comparator, sar_timer)
                                      |  ^
                                      v  |
   CLK RST_N START CODE --------> readout_ctrl (sequencer and SAR register) --> DS, DR, DONE, BUSY
```

The sensor is remote, on 100 pF cables. The reference resistor must sit on the board beside
the macro, with at most 10 pF on each of its four leads, the link to the sensor included. With
100 pF cables on the reference leads, as on the sensor's, the ratio error at Rs = Rref fails
the specification's 0.5% FS.

## Results

The datasheet (doc/datasheet.md) describes the macro for its user. Every row of the
specification at each corner comes from `signoff run signoff/readout.toml` in the clean-clone
`.ci/run` on commit 84c28d4 (SIGNOFF OPEN, with mux_leakage and pair_disturbance out of reach
in signoff/pending). The measure bench runs the routed logic with the gate delays of its
corner, and the other whole-circuit benches the RTL.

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

"Extracted array" is every analog block as its schematic with the CDAC array extracted from
its layout; "model" is the error-and-noise model (doc/model.rst); "logic" is the RTL in
Icarus or the routed cells, and "routed logic" the routed netlist with the SDF of its corner
under d_cosim (doc/logic.rst, doc/flow.rst, doc/power.rst). flow_slack is a hold slack of the
reset synchroniser; setup on COMP, timed against the lead that the comparator gives, has
0.823 ns at the slow corner and 0.426 ns at the fast one.

The project's own rows hold budgets of the design, from the same run:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| start_held_high, measurements with START held high | exactly 1 | 1 | 1 | 1 |
| pair_disturbance, largest residue of a pair at its sample instant, at the ADC input | 0.25 LSB | 0.124 | 0.395, unmet | 0.841, unmet |
| hbridge_on_resistance, low-side switch | 500 Ohm | 261 | 309 | 275 |
| hbridge_break_before_make, overlap | 0 ns | +0.00 | +0.00 | +0.00 |
| track_settling, estimate, to 0.1 LSB | 2000 ns | 738 | 1239 | 602 |
| mux_leakage, selected pin with the ADC's input | 1100 pA | 159 | 88 | 10714, unmet |
| sampling_offset, mid-scale | +-0.5 LSB | -0.046 | -0.020 | -0.080 |
| sampling_common_mode, 0.47 against 0.13 V | +-0.5 LSB | +0.053 | -0.058 | +0.041 |
| comp_lead, least lead of COMP over READY | 100 ps or more | 173 | 286 | 125 |
| comp_lead_max, largest lead | 400 ps | 219 | 368 | 153 |
| ready_period, shortest time between READY rises | 40 ns or more | 61.5 | 77.0 | 50.5 |
| ready_high, shortest high time of READY | 0.4 ns or more | 0.85 | 1.40 | 0.56 |
| conversion_strobes, decisions within 900 ns | at least 10 | 14 | 11 | 17 |
| comp_load, routed load on COMP (flow) | 3 fF or more | 4.55 | | |
| ready_load, routed load on READY (flow) | 2.5 fF or more | 2.83 | | |
| comparator_offset, absolute, ten samples at tt | 5 mV | 0.211 to 3.06 | | |
| comparator_offset_change, 0.55 against 0.65 V, ten samples at tt | 0.5 LSB | 0.0013 to 0.086 | | |

mux_leakage and pair_disturbance stand in signoff/pending, each with three recorded attempts
(doc/attempts/). At fast_hot with Rs = 0.77 Rref and the trimmed code 9 pair_disturbance reads
0.669 LSB (`signoff sim signoff/readout.toml measure --corner fast_hot --at rs=7.7k --at
code=9`, on commit 2234c65).

The drawn CDAC array (`signoff run signoff/cdac.toml`, extracted): DRC clean, LVS match,
bit_weights 0.125 / 0.156 / 0.132 LSB and systematic_inl 0.112 / 0.085 / 0.161 LSB at tt /
slow_cold / fast_hot (limits 0.5 and 0.25 LSB), 117.4 um by 106.2 um. See doc/cdac_layout.rst.

## Running it

Two commands on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make measure` | the main job: routes the logic and builds its views, then one measurement of the whole circuit at the typical corner, printing DS, DR and the ratio |
| `make test` | builds the logic's views (RTL and routed) and the CDAC array's GDS, runs the unit tests and the START cases, runs `signoff run` on signoff/cdac.toml and signoff/readout.toml, and prints signoff/pending |

The project needs `signoff`, the sign-off command of this machine, with ngspice 45,
Icarus Verilog 13 and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending, with its reason.

## Design

Each leaf block is one hand-written subcircuit under `spice/`, on the kit's sg13_lv devices,
resistors and MIM capacitors. The levels `adc` and `readout` only instantiate leaves. The
netlist rules (junction areas, wire loads) are in doc/netlist_rules.rst.

| Cell | Function |
|---|---|
| `reference` | beta multiplier on rsil with start-up and precharged-capacitor fast start-up, gated by EN |
| `idac` | cascoded PMOS mirror, fixed leg and five binary legs, I = Iu x (0.85 + 0.30 x CODE/31); the cascodes steer to FS or FR |
| `hbridge` | low-side switches of FS and FR, break before make with the steering |
| `sense_mux` | bootstrapped T-switches, sensor pair straight and reference pair inverted onto the ADC |
| `sampling_phases`, `bootstrap`, `top_switch`, `bottom_switch` | sampling phases, gate boost, top-plate switches with the preset switches, bottom-plate switches with the reference drivers |
| `cdac_array` | one side of the split cap_cmim DAC, 5 + 5 bits of 7 um units with a unit bridge, a two-unit termination and dummies; drawn by `layout/cdac_array.py` (doc/cdac_layout.rst) |
| `comparator` | static preamplifier, StrongARM latch, holding latch and ready |
| `sar_timer` | asynchronous bit clock with an RC delay for DAC settling |
| `inverter` | pin receivers and the drivers of the logic's outputs |
| `readout_ctrl` | `rtl/readout_ctrl.sv`: sequencer with its own clock gate, START capture and synchronisers, and the asynchronous SAR register, clocked from READY through two of the kit's delay cells because COMP leads READY by only 113 ps at the least; runs under d_cosim with Icarus in the whole-circuit benches and is routed by the kit's OpenROAD flow (doc/logic.rst, doc/flow.rst) |

### Measurement sequence

Every step counts 1 us cycles of CLK from the enable.

| Cycle | Step |
|---|---|
| 0 | reference and idac on, current into FS, mux on the sensor pair, ADC tracking |
| 24 | sample and convert the sensor (SA); after its last decision the arrays are preset for RA |
| 25 | mux to the reference pair, ADC tracking |
| 27 | sample and convert the reference (RA) |
| 29 | current reversed into FR, break before make |
| 42 | sample and convert the reference (RB); after its last decision the arrays are preset for SB |
| 43 | mux to the sensor pair, ADC tracking |
| 45 | sample and convert the sensor (SB) |
| 46 | excitation off, both force pins grounded, DS = SA - SB and DR = RB - RA latched, DONE |

The sample instants are symmetric (24 + 45 = 27 + 42), so a linear drift of the excitation
cancels in the ratio. Before each change of pair the arrays are charged from the ADC references
to the code that the new pair is expected to read, so that they draw little charge from the
sense pins (doc/array_presets.rst). START is captured by its own rising edge while idle and is ignored while BUSY,
and the enable follows on the third rising edge of CLK (doc/logic.rst).
RST_N low stops a measurement at once, turns the excitation off and grounds both force pins.
DS, DR and DONE hold until the next START.

### Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREFP, VREFN | analog in | ADC references, nominally 0.9 and 0.3 V |
| CLK | in | 1 MHz |
| RST_N | in | asynchronous reset, active low |
| START | in | a rising edge starts one measurement |
| CODE[4:0] | in | excitation code, captured at the START edge; untrimmed default 16 |
| FS, FR | analog out | force pins of the sensor and of the reference |
| SSP, SSN, SRP, SRN | analog in | Kelvin sense pins |
| DS[10:0], DR[10:0] | out | differences, two's complement, valid while DONE is high |
| DONE, BUSY | out | end of a measurement, measurement running |

### Trim

`python3 -m trim` holds the trim procedure. It reads DR at the default code, steps down by
8 codes while DR is 1000 or more (clipped), predicts the highest code whose reading is at
most 90% of full scale from the code law, steps by the measured gain, and fails unless the
landing lies at 75 to 90% of full scale. It uses only DR, which the macro outputs.

## Verification

`signoff/readout.toml` is of kind models and includes the locked limits
(`signoff/readout.limits.toml`). Its benches are plain ngspice decks under `benches/`:

| Bench | What it runs |
|---|---|
| `startup` | reference, idac and hbridge into the bench network, from EN and from a slow supply ramp |
| `measure` | the whole circuit with the routed logic and its gate delays at the run's corner, the bench network at Rs = 0.5 Rref, CODE = 16, START held high, and at tt the logic's energy of the same measurement from its routed cells (command bench, doc/power.rst) |
| `zero` | the same at Rs = 0 with the RTL of the logic, through the runner of the trim (command bench) |
| `standby` | the whole macro idle, with the routed logic as the kit's cells at transistor level beside it (command bench, doc/power.rst) |
| `ratio` | the trim search, then Rs = 0.1, 0.5 and 1.0 Rref (command bench) |
| `trim` | the trim search alone, on mismatch samples (command bench) |
| `excitation`, `switches`, `sampling`, `comparator`, `sar_timer` | block benches with the project's own rows |
| `model` | the error-and-noise model from its own block runs, and at tt one whole-circuit measurement for the agreement (command bench, doc/model.rst) |
| `logic` | the logic's self-checking testbench and reset test in Icarus (command bench, one run) |
| `flow` | the logic through the kit's OpenROAD flow, timed at the slow and fast corners with a 5% derate (command bench, one run) |

signoff/cdac.toml, of kind analog, judges the drawn array with its own bench `weights`. The
measure bench also prints the residue of each sense pair at its sample instant, read at the
ADC input (INP - INN) against an unloaded copy of the bench network (row `pair_disturbance`).
The readings write the force pins' currents and voltages, and the bench simulates that copy
after the run, driven by the excitation's current and the real low side's resistance.

Longer runs outside CI, whose results are recorded in doc/:

| Target | What it runs | Recorded in |
|---|---|---|
| `make crossings` | each block's shortest bench at 17 crossings of process, supply, temperature and passives, with the lead of COMP and the pace of READY | doc/crossings.rst |
| `make options` | the measure bench at every corner with the chosen solver options and with the former ones (`--at solver=2`) | doc/simulation_options.rst |
| `make trim-corners` | the trim on ten mismatch samples at tt, slow_cold and fast_hot, judged by its own row (benches/trim/corners.toml) | doc/trim.rst |
| `make excitation-mismatch` | the spread of the excitation current from the mismatch of each group of devices, at tt, slow_cold and fast_hot (bench `excitation_mismatch` of benches/trim/corners.toml) | doc/failures/excitation_mismatch.rst |
| `make model-records` | the model's linearity, ratio over Rs, averaging and mismatch records, and their plots | doc/model.rst |
| `make plots` | the waveforms of the datasheet (needs matplotlib) | doc/datasheet.md |
| `make logic-synth` | a generic Yosys synthesis that allows no latch but the clock gate's | doc/logic.rst |
| `make open-short` | the whole circuit with the sensor open and shorted | below, and in its own output |

With the sensor open (Rs = 1 GOhm) a measurement reads DS = 1023, clipped, and DR = 133,
because the current has no path through the sensor. With it shorted (1 mOhm) it reads DS = 0
and DR = 831. Both give one measurement with the last code 45.6 us after the enable
(`make open-short`, tt, run with the RTL before the measure bench took the routed logic). The
target exits with an error because the open sensor misses the rows function_typical, function
and pair_disturbance, which hold at Rs = 0.5 Rref.

The logic runs under ngspice's d_cosim with Icarus between transistor drivers; its view is
generated by `benches/cosim/view.py` and compiled by `make cosim`. The measure bench runs the
routed netlist instead, with the SDF and the pin loads of its corner, built by `make routed-view`
(doc/logic.rst, section "Routed view"); the other whole-circuit benches run the RTL.

### CPU time

The unit of cost is one whole-circuit measurement. The measure bench's whole-circuit deck of
the CI run on commit 84c28d4, run again by hand with `/usr/bin/time`, the two corners side by
side on the otherwise quiet 8-core machine, took 292 CPU-seconds at tt and 316 at slow_cold
with the routed logic, against 280 and 277 with the former excitation (commit 7177242). The
same deck with the RTL of the logic, which the zero, trim, ratio and model benches run, took
174 CPU-seconds at tt beside other simulations (commit 7177242). The former options took
545. The target of 200 CPU-seconds at tt is met with the RTL and missed with the routed logic,
whose DAC bits switch 2.4 ns after READY and add a second burst of steps to every decision
(doc/simulation_options.rst, doc/logic.rst). At tt the measure bench also estimates the
logic's energy beside the whole-circuit run, which brings `signoff sim` to about 460
CPU-seconds.

The whole `.ci/run` on a clean clone of commit 84c28d4 with an empty HOME took 34 min 30 s on
8 cores and 13,214 CPU-seconds (user 13,103 and system 111, `/usr/bin/time -v bash .ci/run`).
The runs on commits b1ad477 and 2234c65, with the former excitation, took 31 min 7 s with
11,648 CPU-seconds and 35 min 34 s with 13,024 CPU-seconds. All three miss the targets of
30 minutes and 10,000 CPU-seconds (pending row cpu_budget). The cost moves from run to run
with the whole-circuit runs that stop with the fast options and are repeated (6 on 84c28d4,
13 on b1ad477, doc/simulation_options.rst). On a 2-core machine the same work would take
about 100 minutes.

`make measure` on a fresh clone with an empty HOME, which routes the logic and builds its
views before the measurement, took 453 s and 659 CPU-seconds (commit 2234c65).

## Known gaps

What is not met or not built yet is listed, with its reason, in signoff/pending, which CI
prints. The design review and the runs that cover each finding are in
doc/design_review.rst, and each design failure met so far has a note in doc/failures/.
