pair_disturbance, attempt 2
===========================

Change: 4 us of tracking after each change of pair, in the sequencer's schedule.

Run: as attempt 1.

Result: 0.082, 0.261 and 0.657 LSB at tt, slow_cold and fast_hot, and 0.540 LSB at fast_hot
with Rs = 0.77 Rref and code 9, against 0.25 LSB. The routed logic of that schedule stopped
the idle run of its cells at tt at 1.5 us, so average_power could not be read. Not kept.
