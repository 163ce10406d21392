mux_leakage, attempt 3
======================

Change: attempt 2 with the bottom switch of bit 8 at half width, two hold devices in series
in the top switches and half-width discharge in the top-plate bootstraps.

Run: ``signoff sim signoff/readout.toml switches sampling --corner tt,slow_cold,fast_hot``.

Result: 141, 71 and 9551 pA at tt, slow_cold and fast_hot against 1100 pA, and
sampling_common_mode missed at every corner (-3.29, -2.38 and -7.86 LSB), from the half-width
discharge. Not kept.
