pair_disturbance, attempt 3
===========================

Change: 5 us of tracking after each change of pair, in the sequencer's schedule.

Run: as attempt 1.

Result: 0.211 LSB at slow_cold and 0.483 LSB at fast_hot with Rs = 0.77 Rref and code 9,
against 0.25 LSB. The runs at tt and fast_hot stopped in the SB conversion, and fast_hot with
the former options read 0.565 LSB. Not kept.
