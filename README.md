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
   | beta multiplier, |    | 24.1 uA   |  |  +---------+   |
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

## Results

The datasheet (doc/datasheet.md) describes the macro for its user. Every row of the
specification at each corner, with the source of its figure and the run that made it:

- CI: `signoff run signoff/readout.toml` in the clean-clone `.ci/run` on commit 1bc8669.
- Model: `signoff sim signoff/readout.toml model --corner X`.
- Logic: `signoff sim signoff/readout.toml logic`; flow: `signoff sim signoff/readout.toml flow`.
- Measure: `signoff sim signoff/readout.toml measure --corner tt`.
- Routed: `signoff sim signoff/readout.toml measure --corner X --out build/measure_routed_X`, the
  measure bench with the routed logic and its gate delays at each corner (doc/logic.rst).
- Standby: `signoff sim signoff/readout.toml standby --corner tt` (at 105 C).

| Row | Limit | tt | slow_cold | fast_hot | Source | Run |
|---|---|---|---|---|---|---|
| reference_settling, 10 us after EN | 1% | 0.004 | 0.013 | 0.002 | schematic | CI |
| reference_startup, after a 100 us supply ramp | 1% | 0.000 | 0.000 | 0.000 | schematic | CI |
| function_typical, ratio error, Rs = 0.5 Rref, code 16 | +-0.5% FS | +0.120 | | | extracted array, routed logic | Routed |
| function, the same at every corner | +-0.5% FS | +0.120 | +0.211 | +0.253 | extracted array, routed logic | Routed |
| measurement_time, enable to last code | 50 us | 45.62 | 45.77 | 45.51 | extracted array, routed logic | Routed |
| ratio_error_0p1, trimmed code | +-0.5% FS | +0.120 | +0.086 | -0.022 | extracted array | CI |
| ratio_error_0p5, trimmed code | +-0.5% FS | +0.218 | +0.123 | +0.219 | extracted array | CI |
| ratio_error_1p0, trimmed code | +-0.5% FS | 0.000 | -0.123 | -0.109 | extracted array | CI |
| zero_offset, Rs = 0, ten mismatch samples | +-2 LSB | -1 to 0 | | | extracted array | CI |
| trim_landing, five mismatch samples | 75 to 90% FS | 86.5 to 89.9 | | | extracted array | CI |
| conversion_noise, estimate from .noise | 1 LSB rms | 0.313 | 0.303 | 0.330 | model | Model |
| model_agreement, model DS minus transistors | +-2 LSB | +1 | | | model, extracted array | Model |
| average_power at 1 kS/s, analog 2.12 and logic 0.96 | 4.5 uW | 3.08 | | | extracted array, routed logic; logic's share from transistor-level cell energies and gate-level activity | Routed |
| logic_bench, failed checks | 0 | 0 of 312066 | | | logic (RTL) | Logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic (RTL) | Logic |
| flow_routing, violations | 0 | 0 | | | logic (routed) | Flow |
| flow_slack, worst of setup and hold at slow and fast | 0 ns or more | +0.117 | | | logic (routed) | Flow |
| flow_derate, on-chip variation | 5% or more | 5 | | | logic (routed) | Flow |
| standby_current at 105 C (stretch) | 20 nA | 2452, unmet | | | schematic and routed cells | Standby |

"Extracted array" is every analog block as its schematic with the CDAC array extracted from
its layout; "model" is the error-and-noise model (doc/model.rst); "logic" is the RTL in
Icarus or the routed cells, and "routed logic" the routed netlist with the SDF of its corner
under d_cosim (doc/logic.rst, doc/flow.rst, doc/power.rst).

The project's own rows hold budgets of the design (CI, on commit 1bc8669, except the rows
marked Block):

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| start_held_high, measurements with START held high | exactly 1 | 1 | 1 | 1 |
| pair_disturbance, largest residue of a pair at its sample instant, at the ADC input | 0.25 LSB | 0.104 | 0.422, unmet | 0.886, unmet |
| hbridge_on_resistance, low-side switch | 500 Ohm | 261 | 309 | 275 |
| hbridge_break_before_make, overlap | 0 ns | +0.00 | +0.00 | +0.00 |
| track_settling, estimate, to 0.1 LSB (Block) | 2000 ns | 738 | 1239 | 602 |
| mux_leakage, selected pin with the ADC's input (Block) | 1100 pA | 159 | 88 | 10714, unmet |
| sampling_offset, mid-scale (Block) | +-0.5 LSB | -0.046 | -0.020 | -0.080 |
| sampling_common_mode, 0.47 against 0.13 V (Block) | +-0.5 LSB | +0.053 | -0.058 | +0.041 |
| conversion_strobes, decisions within 900 ns | at least 10 | 14 | 11 | 17 |
| comparator_offset, absolute, ten samples at tt | 5 mV | 0.213 to 3.06 | | |
| comparator_offset_change, 0.55 against 0.65 V, ten samples at tt | 0.5 LSB | 0.00842 to 0.097 | | |

Block: `signoff sim signoff/readout.toml switches sampling comparator sar_timer excitation
--corner tt,slow_cold,fast_hot` on the schematic, after the ADC's input was added to the leakage
row and the LSB switches and small bits of the ADC were changed (note "ADC input leakage
through the selected pins"). The whole-circuit figures in both tables have not been rerun since
that change. mux_leakage misses at fast_hot
and is listed in signoff/pending.
The pair_disturbance figures come from `signoff sim signoff/readout.toml measure --corner X`
on commit f5d63ee, not from that CI run, which read the pins against a replica that followed
the ADC's charge. At fast_hot with Rs = 0.77 Rref and the trimmed code 9 (`--at rs=7.7k --at
code=9`) it reads 0.690 LSB. The row stands open in signoff/pending with three attempts.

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
| `readout_ctrl` | `rtl/readout_ctrl.sv`: sequencer with its own clock gate, START capture and synchronisers, and the asynchronous SAR register; runs under d_cosim with Icarus in the whole-circuit benches and is routed by the kit's OpenROAD flow (doc/logic.rst, doc/flow.rst) |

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
| `zero` | the same at Rs = 0 |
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
| `make crossings` | each block's shortest bench at 17 crossings of process, supply, temperature and passives | doc/crossings.rst |
| `make options` | the measure bench at every corner with the chosen solver options and with reltol=3e-4 | doc/simulation_options.rst |
| `make trim-fast-hot` | the trim at fast_hot on five mismatch samples | doc/trim.rst |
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

The unit of cost is one whole-circuit measurement. Run as
`/usr/bin/time signoff sim signoff/readout.toml measure --corner X`, two at a time on the
otherwise idle 8-core machine, one took 533 CPU-seconds at tt and 575 at slow_cold. Both
miss the targets of 210 and 300 CPU-seconds (pending row cpu_budget): the solver needs
reltol=1e-4, trtol=1 and 0.5 ns steps through every conversion to finish on every corner and
mismatch sample (doc/simulation_options.rst, doc/failures/solver_strobe_step.rst).

At tt, where average_power is judged, the measure bench also estimates the logic's energy
from its routed cells beside the whole-circuit run, which adds about 280 CPU-seconds (666 in
all). At slow_cold the logic's idle run took more than 15 CPU-minutes, so the other corners
print the analog part alone. The benches
added beside it cost, in CPU-seconds of one `signoff sim` run: model 731 at tt (all but about
50 of it the whole-circuit measurement of the agreement row) and about 60 at slow_cold and
fast_hot, flow 284, standby with the routed logic 318, logic 2.

The whole `.ci/run` on a clean clone with an empty HOME took 3888 s (65 min) on 8 cores, on
commit 4abcab5, with no other work on the machine: SIGNOFF PASS on signoff/cdac.toml and
signoff/readout.toml. It misses the target of 60 minutes (and the aim of 30), mostly through
the cost of one whole-circuit measurement (pending row cpu_budget).

## Known gaps

What is not met or not built yet is listed, with its reason, in signoff/pending, which CI
prints. The design review and the runs that cover each finding are in
doc/design_review.rst, and each design failure met so far has a note in doc/failures/.
