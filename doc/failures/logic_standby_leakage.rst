Idle logic leakage at 105 C
===========================

Once the routed logic ran as the kit's standard cells at transistor level, the standby bench at
tt and 105 C (``signoff sim signoff/readout.toml standby --corner tt --at temp=105``) read 2452
nA against the 20 nA of the stretch row. The analog part draws 170 nA of it and the idle logic
2281 nA. The logic has 720 cells with about 7000 sg13_lv transistors. The same bench at tt and
27 C read 591 nA of idle logic current, and a copy of the logic deck at 27 C, under reset with
CLK stopped, drew 110 nA at its operating point. If the share of the running CLK stays near the
481 nA between those two, about 1800 nA of the current at 105 C is the subthreshold leakage of
the logic's transistors, which gating the sequencer's clock does nothing for.

It is not fixed. The ways open are to cut the logic's supply while idle (a header switch, with
the synchronisers and the START flag kept on), or to shrink the logic: the 30 bits of the SA,
RA and RB codes and the 22 of DS and DR are nearly half of the 113 registers. The row stays
open in signoff/pending with this reason.
