mux_leakage, attempt 2
======================

Change: the LSB bottom switches and the termination switched by the plain ``bottom_on``, and
the bottom switches of bits 7 to 5 at 0.3 of the full width (``scale``).

Run: ``signoff sim signoff/readout.toml switches sampling comparator sar_timer excitation
--corner tt,slow_cold,fast_hot``.

Result: 159, 88 and 10714 pA at tt, slow_cold and fast_hot against 1100 pA, every other block
row met. Kept, the best figure.
