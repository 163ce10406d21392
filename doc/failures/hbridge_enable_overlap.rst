Break before make at the enable edges
=====================================

The first cut of the hbridge sequenced PHASE through a delay chain, but EN
acted on the low-side gates and on the steering at once. On a falling EN the
low-side gate rose one inverter stage before the steering fell. The
excitation testbench measured 0.30 ns of overlap at tt.

A delayed copy of the enable (one more delay stage) is now combined with the
enable itself. The steering needs both to be high, and a low-side switch
stays off while either is high. The steering then turns on after the
low-side switch turns off when EN rises, and turns off before the switch
turns back on when EN falls. The overlap is now 0 ns at tt, slow_cold and
fast_hot.
