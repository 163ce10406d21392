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
------------

The measure bench prints the residue of each pair at its sample instant against an
unloaded replica of the bench network, driven by copies of both force currents, and the row
``pair_disturbance`` holds the largest of the four below 0.25 LSB at every corner; the README
gives the figures of the last signoff run. The preset before RA is blind to the actual
reference voltage, so its error grows with the distance of DR from 854, and the untrimmed
reading at code 16 is the worst case. At fast_hot the residue also carries the leakage of
the ADC input at 105 C, which the replica does not see (note "Bootstrap leakage into the
input").
