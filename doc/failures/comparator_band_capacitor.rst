Comparator band capacitor
=========================

The 14 fF cap_cmim across the preamplifier's outputs (3 um square) lies below the 7 um that
the kit's model covers. Three replacements were run on the comparator bench
(``signoff sim signoff/readout.toml comparator``):

- One 7 um unit (75 fF): the decision at 1 LSB after 0.15 V of the opposite sign came out
  wrong at tt, slow_cold and fast_hot, because the preamplifier no longer recovers within
  the strobe period.
- Two 7 um units in series (37 fF): the same wrong decisions at tt, on all ten mismatch
  samples.
- The gate capacitance of a 1.5 um square NMOS on each output: decisions right and noise
  0.156 mV rms at tt, but the bench stopped with "timestep too small" at 0.26 us on the first
  mismatch sample at tt, in the CI run.

The 3 um capacitor stays, and the device outside the model's range is listed in
signoff/pending.
