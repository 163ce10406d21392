Trim at fast_hot
================

At fast_hot the untrimmed excitation (code 16) puts DR close to the end of the ADC's range,
and on some mismatch samples past the trim's clipping threshold of 1000. ``make
trim-fast-hot`` runs the trim bench there on five fixed-seed samples (``signoff sim
signoff/readout.toml trim --corner fast_hot --samples 5``), on the schematic with the
extracted CDAC array:

======  =======================  ================================  ======  =========
Seed    DR at code 16            Readings (code: DR)               Code    Landing
======  =======================  ================================  ======  =========
1       934                      16: 934, 14: 916                  14      89.45%
2       983                      16: 983, 9: 917                   9       89.55%
3       987                      16: 987, 9: 922, 8: 912           8       89.06%
4       1008 (clipped)           16: 1008, 8: 933, 6: 914          6       89.26%
5       1003 (clipped)           16: 1003, 8: 925, 7: 915          7       89.36%
======  =======================  ================================  ======  =========

Seeds 4 and 5 start clipped. The trim steps down by 8 codes, predicts the landing from the
code law and takes one more step, and every sample lands at 89.06 to 89.55% of full scale,
inside 75 to 90%. Each sample takes two or three whole-circuit measurements.
