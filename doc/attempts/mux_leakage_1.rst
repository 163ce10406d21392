mux_leakage, attempt 1
======================

Change: the LSB bottom switches and the termination switched by the plain ``bottom_on`` in
place of a boosted gate, a third device in each bootstrap's discharge stack and its floors
narrowed to 0.3 um.

Run: ``signoff sim signoff/readout.toml switches sampling --corner tt,slow_cold,fast_hot``.

Result: 180, 112 and 15360 pA at tt, slow_cold and fast_hot against 1100 pA, and
sampling_common_mode missed at fast_hot (1.257 LSB). Not kept.
