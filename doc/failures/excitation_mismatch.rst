Excitation mismatch beyond the trim's reach at slow_cold
========================================================

The trim must land DR at 75 to 90% of full scale on every part, so the excitation's process
shift and its mismatch must both fit in the reach of the code. At slow_cold the former
netlists put the nominal part only about 5 points above the floor at code 31, and the
mismatch of the excitation was larger than that.

``make trim-corners`` on the former netlists (commit 83b59c3, ten fixed-seed samples at
slow_cold and at fast_hot, extracted array, RTL of the logic) showed the fault. Sample 1 at slow_cold read
DR 652 at code 16 and 744 at code 31, a landing of 72.7%, and the search failed. The other
nine samples at slow_cold landed at 76.07 to 82.23%, and the ten at fast_hot at 89.26 to
89.94%.

Cause
-----

``make excitation-mismatch`` simulates one reference and idac at code 31 on 40 seeds, once
with the kit's mismatch on every device and once for each group of devices with it switched
off everywhere else (``mm_ok=0``). At slow_cold, on the former netlists (commit 83b59c3):

==============================  =====================
Mismatch on                     Code 31 sigma (%)
==============================  =====================
every device                    5.61
NMOS bottoms of the loop        4.77
output to the idac              2.36
idac input                      1.67
PMOS pair cascodes              0.90
PMOS pair                       0.67
idac legs                       0.34
==============================  =====================

- The NMOS bottoms (w=2u l=4u) sat close to weak inversion at 0.95 uA, so their threshold
  mismatch turned into current at nearly the full gm/Id. The pair is in moderate inversion,
  where the loop passes an error of the 1:1 NMOS ratio to the current with a gain of about
  1.2, not the 1/ln 6 of weak inversion.
- The output bottom, of the same size, copied that current to the idac with its own error.
- The idac input was four fingers of 0.3u by 2u.

Fix
---

- The four NMOS bottoms (both sides of the loop and both outputs) are w=4u l=32u. That is
  eight times the area at a quarter of the W/L, so they sit nearer strong inversion. gate_n
  rises by about 35 mV, and the output's top device keeps 0.11 V across it (operating point
  at slow_cold).
- The idac's unit is 0.6u by 4u instead of 0.3u by 2u, in the input and in every leg, and
  the enable switches are twice as wide. The current density, and with it the compliance,
  stay as they were. In a scratch run with the input alone enlarged, the code 31 current went
  from 0.82 of its tt value at slow_cold to 1.23 at fast_hot, because the input no longer
  matched the legs.
- The rsil is 108.5u long per segment instead of 110.5u, which centres the corners in the
  reach of the code while the untrimmed fast_hot current stays at 28.3 uA.

With the fix (commit 84c28d4), ``make excitation-mismatch`` gives a code 31 sigma of 1.63%
at slow_cold (1.36% at tt and 1.11% at fast_hot). The largest groups left are the PMOS
pair cascodes (0.89%) and the idac input (0.80%). The code 16 current is 0.865 and 1.162 of
its tt value at slow_cold and fast_hot, against 0.862 and 1.177 before. The kick of the
start-up lasts 130 to 330 ns over the crossings instead of 40 to 130 ns, because the long
bottoms load gate_n, and the reference still settles to 0.03% within 10 us at slow_cold.

``make trim-corners`` with the fix (commit 84c28d4) lands every one of ten samples at each of
tt, slow_cold and fast_hot, at 78.71 to 89.84% of full scale (note "Trim on mismatch
samples"). Sample 1 at slow_cold now reads DR 705 at code 16 and 806 at code 31, a landing of
78.71%.
