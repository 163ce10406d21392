Trim on mismatch samples
========================

The trim must land every part, so its proof runs on fixed-seed mismatch samples at each
signoff corner, where the excitation's process shift and its mismatch add. ``make
trim-corners`` runs the trim bench on ten samples at tt, slow_cold and fast_hot (``signoff
sim benches/trim/corners.toml trim --corner tt,slow_cold,fast_hot --samples 10``), on the
schematic with the extracted CDAC array and the RTL of the logic, on commit 84c28d4. Its
configuration judges every landing against 75 to 90% of full scale in the row
``trim_landing``.

==========  =====  ==============  ========================  =====  ========
Corner      Seed   DR at code 16   Readings (code: DR)       Code   Landing
==========  =====  ==============  ========================  =====  ========
tt          1      825             16: 825, 28: 918          28     89.65%
tt          2      833             16: 833, 27: 919          27     89.75%
tt          3      852             16: 852, 24: 917          24     89.55%
tt          4      851             16: 851, 24: 915          24     89.36%
tt          5      854             16: 854, 24: 919          24     89.75%
tt          6      844             16: 844, 25: 917          25     89.55%
tt          7      840             16: 840, 26: 920          26     89.84%
tt          8      847             16: 847, 25: 919          25     89.75%
tt          9      851             16: 851, 24: 915          24     89.36%
tt          10     849             16: 849, 24: 914          24     89.26%
slow_cold   1      705             16: 705, 31: 806          31     78.71%
slow_cold   2      714             16: 714, 31: 817          31     79.78%
slow_cold   3      733             16: 733, 31: 838          31     81.84%
slow_cold   4      732             16: 732, 31: 837          31     81.74%
slow_cold   5      735             16: 735, 31: 841          31     82.13%
slow_cold   6      726             16: 726, 31: 831          31     81.15%
slow_cold   7      722             16: 722, 31: 826          31     80.66%
slow_cold   8      727             16: 727, 31: 832          31     81.25%
slow_cold   9      731             16: 731, 31: 836          31     81.64%
slow_cold   10     730             16: 730, 31: 833          31     81.35%
fast_hot    1      967             16: 967, 11: 922, 10: 913  10     89.16%
fast_hot    2      972             16: 972, 10: 917          10     89.55%
fast_hot    3      996             16: 996, 8: 920           8      89.84%
fast_hot    4      993             16: 993, 8: 918           8      89.65%
fast_hot    5      999             16: 999, 7: 912           7      89.06%
fast_hot    6      985             16: 985, 9: 920           9      89.84%
fast_hot    7      984             16: 984, 9: 919           9      89.75%
fast_hot    8      990             16: 990, 8: 915           8      89.36%
fast_hot    9      994             16: 994, 8: 918           8      89.65%
fast_hot    10     994             16: 994, 8: 918           8      89.65%
==========  =====  ==============  ========================  =====  ========

Every sample lands, at 78.71 to 89.84% of full scale. At slow_cold the top code is the
landing on every sample, and the lowest reading is 3.7 points above the floor. At fast_hot no
sample starts clipped, and the highest reading at code 16 is 999. Each sample takes two or
three whole-circuit measurements, and the run took 53 minutes and 19,718 CPU-seconds on
8 cores.

The code 31 current has a mismatch of 1.63% (one sigma) at slow_cold, 1.36% at tt and 1.11%
at fast_hot (``make excitation-mismatch``).
