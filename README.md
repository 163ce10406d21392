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
   | beta multiplier, |    | 24.5 uA   |  |  +---------+   |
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

All figures come from the schematic (transistor-level SPICE of every analog block, the logic
under d_cosim), from `signoff run signoff/readout.toml` at the corners named, unless the run
column says otherwise. Rows with no figure are explained in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| function_typical, ratio error at Rs = 0.5 Rref, CODE 16 | +-0.5% FS | +0.059 | | | signoff run |
| function | +-0.5% FS | +0.059 | no figure | +0.203 | signoff run |
| measurement_time | 50 us | 45.69 | no figure | 45.57 | signoff run |
| average_power at 1 kS/s (logic left out) | 4.5 uW | 2.34 | | | signoff run |
| reference_settling, 10 us after EN | 1% | 0.0043 | 0.0177 | 0.0024 | signoff run |
| reference_startup, after a 100 us supply ramp | 1% | 0.00004 | 0.00009 | 0 | signoff run |
| zero_offset, Rs = 0, ten mismatch samples | +-2 LSB | 0 in every sample | | | signoff run, read from each run log |
| ratio_error_0p1 (trimmed code) | +-0.5% FS | +0.120 | no figure | +0.098 | `make test` on a clean clone |
| ratio_error_0p5 (trimmed code) | +-0.5% FS | +0.109 | no figure | +0.271 | `make test` on a clean clone |
| ratio_error_1p0 (trimmed code) | +-0.5% FS | -0.326 | no figure | -0.217 | `make test` on a clean clone |
| trim_landing, five mismatch samples | 75 to 90% FS | 89.16 to 89.84 | | | `make test` on a clean clone |
| standby_current at 105 C (stretch) | 20 nA | 6473 | | | signoff run |
| conversion_noise, model_agreement | 1 LSB; +-2 LSB | model not built | | | |
| logic_bench, logic_reset, flow rows | | not built | | | |

Figures of the whole circuit at tt (`make measure`): DS = 427, DR = 853, ratio 0.50059 for
Rs/Rref = 0.5, last code 45.69 us after EN, 2.10 nJ a measurement and 0.25 uW idle. The
comparator common mode at the four decisions is 0.553 to 0.580 V. With START held high past
DONE the macro makes one measurement. A run with the sensor open (DS = 1023, DR = 116) and
one with it shorted (DS = 0, DR = 853) both end in DONE at 47.5 us (`make open-short`, tt).

The project's own rows hold budgets of the design:

| Row | Limit | Worst figure | Corner |
|---|---|---|---|
| start_held_high | exactly 1 measurement | 1 | tt |
| hbridge_on_resistance | 500 Ohm | 309 | slow_cold |
| hbridge_break_before_make | 0 ns | 0 | all |
| track_settling (estimate) | 2000 ns | 2017 | slow_cold |
| mux_leakage | 100 pA | 93.6 | fast_hot |
| comparator_offset, ten samples | 5 mV | 3.06 | tt |
| comparator_offset_change, ten samples | 0.5 LSB | 0.097 | tt |
| conversion_strobes within 900 ns | at least 10 | 10 | slow_cold |
| sampling_offset, sampling_common_mode | +-0.5 LSB | -0.012, -0.026 | tt (`signoff sim signoff/readout.toml sampling --corner tt`) |

## Running it

Two commands on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make measure` | the main job: one measurement of the whole circuit at the typical corner, printing DS, DR and the ratio |
| `make test` | builds the logic view, runs the unit tests and the START cases, runs `signoff run signoff/readout.toml` and prints signoff/pending |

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
| `sense_mux` | bootstrapped switches, sensor pair straight and reference pair inverted onto the ADC |
| `sampling_phases`, `bootstrap`, `top_switch`, `bottom_switch` | sampling phases, gate boost, top-plate and bottom-plate switches with the reference drivers |
| `cdac_array` | one side of the split cap_cmim DAC, 5 + 5 bits with a unit bridge, a two-unit termination and dummies |
| `comparator` | static preamplifier, StrongARM latch, holding latch and ready |
| `sar_timer` | asynchronous bit clock with an RC delay for DAC settling |
| `inverter` | pin receivers and the drivers of the logic's outputs |
| `readout_ctrl` | `rtl/readout_ctrl.sv`: sequencer and asynchronous SAR register; runs under d_cosim with Icarus in the benches |

### Measurement sequence

Every step counts 1 us cycles of CLK from the enable.

| Cycle | Step |
|---|---|
| 0 | reference and idac on, current into FS, mux on the sensor pair, ADC tracking |
| 24 | sample and convert the sensor (SA), mux to the reference pair |
| 27 | sample and convert the reference (RA) |
| 29 | current reversed into FR, break before make |
| 42 | sample and convert the reference (RB), mux to the sensor pair |
| 45 | sample and convert the sensor (SB) |
| 46 | excitation off, both force pins grounded, DS = SA - SB and DR = RB - RA latched, DONE |

The sample instants are symmetric (24 + 45 = 27 + 42), so a linear drift of the excitation
cancels in the ratio. START is taken on a rising edge while idle and is ignored while BUSY.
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
| CODE[4:0] | in | excitation code, sampled at START; untrimmed default 16 |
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
| `measure` | the whole circuit with the bench network at Rs = 0.5 Rref, CODE = 16, START held high |
| `zero` | the same at Rs = 0 |
| `standby` | the whole macro idle |
| `ratio` | the trim search, then Rs = 0.1, 0.5 and 1.0 Rref (command bench) |
| `trim` | the trim search alone, on mismatch samples (command bench) |
| `excitation`, `switches`, `comparator`, `sar_timer` | block benches with the project's own rows |

The logic runs under ngspice's d_cosim with Icarus between transistor drivers; its view is
generated by `benches/cosim/view.py` and compiled by `make cosim`.

### CPU time

CPU time of one run of each bench at tt, from `/usr/bin/time signoff sim signoff/readout.toml BENCH --corner tt`
on this machine (user time, one thread):

| Bench | CPU seconds |
|---|---|
| measure (one whole-circuit measurement) | 733 |
| zero | about 730 a sample (a whole-circuit measurement) |
| ratio | about 730 for each of 4 to 5 whole-circuit measurements |
| trim | about 730 for each of 2 to 3 whole-circuit measurements a sample |
| standby | 81 |
| sampling | 84 |
| startup | 50 |
| excitation | 49 |
| switches | 42 |
| sar_timer | 17 |
| comparator | 15 a sample |

The budget of the plan is 2.5 CPU-minutes for one whole-circuit measurement at slow_cold. It
is missed: one measurement takes 12.2 CPU-minutes at tt. Most of the time goes into the
evaluation of about 800 PSP transistors at each Newton iteration, and a whole
`signoff run` takes about an hour on 8 cores.

## Known gaps

What is not met or not built yet is listed, with its reason, in signoff/pending, which CI
prints. The design review and the runs that cover each finding are in
doc/design_review.rst, and each design failure met so far has a note in doc/failures/.
