Array presets
=============

The two CDAC arrays sit between the ADC inputs INP and INN while they track, so each
array holds the differential voltage of the last pair that it sampled. When the
multiplexer changes pair, the arrays must move to the new pair's voltage, and the charge
for that comes from the sense pins. With 2 x 2.3 pF between INP and INN and a change of
about 0.37 V, about 1.7 pC leaves the new pair, most of it through the pin on the link side
(SRP in phase A, SSN in phase B), where 110 to 320 pF of cable and board capacitance
recover through Rref or Rs with time constants of 1 to 3 us. Two microseconds of tracking
then left up to 1.6 LSB at RA and 0.8 LSB at SB in the first cut (``measure`` at tt).

We now charge the arrays from the ADC references before each change of pair, to the code
that the new pair is expected to read. The sense pins then supply only the difference
between the expected and the true voltage.

Sequence
--------

The schedule and the sample instants are unchanged (SA at cycle 24, RA at 27, RB at 42, SB
at 45, counted from the enable in cycles of the 1 MHz clock). Two conversions are followed
by a change of pair: SA (the multiplexer moves to the reference pair at cycle 25) and RB (it
moves back to the sensor pair at cycle 43).

- When one of these two conversions has made its last decision, the SAR register keeps its
  result, and the DAC bits take the preset code instead.
- PRESET is asserted at the same time. It connects the top plate of the positive array to
  VREFP and that of the negative array to VREFN, while the bottom plates stay on the
  reference levels that the DAC bits select and the LSB node keeps the charge of the last
  tracking phase.
- At the next clock edge the sequencer reads the SAR register, PRESET falls, the
  multiplexer moves to the new pair, and the arrays start to track. The sampling phases
  close the top-plate switches about 2 ns after TRACK rises, after PRESET has fallen.

The preset runs in the time left in the conversion cycle, 100 ns or more at slow_cold where
the tenth decision comes at most 900 ns after the sample (row ``conversion_strobes``).
The top plates settle to VREFP or VREFN through 3 kOhm in about 10 ns.

Preset codes
------------

Both pairs that follow a preset are negative at the ADC input: the reference pair is mapped
inverted and reads about -Vr in phase A, and the sensor pair reads -Vs in phase B. Holding
the positive array's top plate at VREFP and the negative array's at VREFN stores a negative
input on both arrays. With the top plates 0.3 V from the DAC mid-level at which a
conversion ends, a preset code p stores the input that code p - 536 would convert to, 536
being 16 times the top plate's capacitance in units.

- Before RA the code is 85 + 536 = 621, a reference reading of 83% of full scale (DR of
  about 854), the middle of the trim's window.
- Before SB the code is 1024 - SA + 536, the complement of SA about mid-scale, clipped to
  1023. SB is the same sensor voltage with the current reversed.

The logic holds both constants as localparams (PRESET_OFFSET and REFERENCE_TARGET).

What it gives
-------------

The row ``pair_disturbance`` holds the largest residue of the four pairs at their sample
instants (the fall of TRACK) below 0.25 LSB at every corner, 1 LSB being 0.6 V/1025. The
residue is read where the ADC samples, as INP - INN, against an unloaded copy of the bench
network mapped as the multiplexer maps it (the sensor pair straight, the reference pair
inverted). The measure bench simulates that copy after the run from the force pins' currents
and voltages (note "Replica of the network driven by both force currents"), and prints the
residues at the sense pins beside those at the ADC input.

With the presets as described above, on one measurement after reset:

==========================  ==========  ==========  ==========  ==========  ===========
Run                         SA (mV)     RA (mV)     RB (mV)     SB (mV)     Largest
==========================  ==========  ==========  ==========  ==========  ===========
tt                          -0.017      +0.061      -0.002      +0.007      0.104 LSB
slow_cold                   -0.018      -0.247      -0.000      -0.056      0.422 LSB
fast_hot                    -0.041      +0.519      -0.056      +0.149      0.886 LSB
fast_hot, 7.7 kOhm, code 9  -0.082      +0.404      -0.054      +0.186      0.690 LSB
==========================  ==========  ==========  ==========  ==========  ===========

The runs are ``signoff sim signoff/readout.toml measure --corner X`` (Rs = 0.5 Rref, code
16), and the last adds ``--at rs=7.7k --at code=9``, the trimmed code at fast_hot. DR reads
832, 711, 987 and 923. The row is met at tt alone, and it stands open in the pending list.

Two effects set these figures:

- The preset before RA is blind to the reference voltage. The charge for the difference
  between the preset and the true voltage comes through SRP, which sits upstream of Rref.
  The cables behind it can only be refilled from the excitation, so for some microseconds
  less current reaches Rref. That recovery has a time constant of about 3 to 4 us, so
  2 us of tracking leaves about 60% of the kick. RA follows the distance of DR from the
  preset (-0.25 mV at DR 711, +0.52 mV at DR 987). The SB preset comes from SA and leaves
  little.
- At fast_hot the ADC input leaks. With INP near 0 V, as in RA (SRN) and SB (SSP), the
  NMOS devices that tie the MSB bottom plates and the top plate to VREFN have their source on
  the input and Vgs = 0, and about 15 nA leaves INP through the multiplexer's 5.6 kOhm. The
  bootstraps on INN draw about 4 nA from SRP. Together they give about 0.1 to 0.2 mV at RA
  and SB.

Attempts
--------

Each attempt was run on the measure bench with the readings above, and none of them is kept
in the design (note "Pair residues at the ADC input"):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Change
     - tt
     - slow_cold
     - fast_hot
     - fast_hot, 7.7 kOhm, code 9
   * - Reference drivers of the MSB bits scaled by weight, input switches of the LSB bits on
       the plain phase
     - not run
     - 0.392
     - 0.861
     - stopped at 27.9 us
   * - Four microseconds of tracking after each change of pair (SA 24, RA 29, RB 43, SB 48)
     - 0.082
     - 0.261
     - 0.657
     - 0.540
   * - Five microseconds of tracking after each change of pair (SA 24, RA 30, RB 42, SB 48)
     - stopped at 51.9 us
     - 0.211
     - stopped at 51.7 us
     - 0.483

Figures are the largest residue in LSB. A run that stopped ended with "timestep too small"
in a conversion.

With five microseconds and the former solver options (``--at former=1``) fast_hot read
0.565 LSB. Longer tracking cuts the RA residue as the recovery predicts, and it lowered the
ratio error at every corner, but it cannot meet fast_hot, where the leakage stays. It also
changes the routed logic, and the idle run of the routed cells at tt stopped at 1.5 us with
the netlist of the four-microsecond schedule. A preset from the previous measurement would
remove the blind kick from every measurement but the first after reset, which is the one the
measure bench judges.
