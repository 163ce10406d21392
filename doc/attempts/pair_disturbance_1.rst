pair_disturbance, attempt 1
===========================

Change: the reference drivers of the MSB bottom switches scaled by the bit's weight, and the
LSB input switches on the plain sampling phase.

Run: ``signoff sim signoff/readout.toml measure --corner X``, and at fast_hot with
``--at rs=7.7k --at code=9``, residues read at the ADC input against the replica with the real
low side, on the circuits before the ADC input leakage was cut (note "ADC input leakage
through the selected pins").

Result: 0.392 LSB at slow_cold and 0.861 LSB at fast_hot against 0.25 LSB; the run at
Rs = 0.77 Rref stopped at 27.9 us; tt not run. Not kept.
