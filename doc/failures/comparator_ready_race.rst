READY ahead of a falling COMP
=============================

The first whole-circuit run converted the sensor to 768 where about 729 was
due. The second decision of the conversion kept bit 8 although the top plates
were 260 mV the other way. READY rose 41 ps before COMP fell, and the SAR
register, which samples COMP on the rising edge of READY, took the old
decision. A rising COMP led READY by 120 ps, so only a change from 1 to 0 was
lost. The holding latch sets COMP low through one more stage than it sets it
high, and READY was a fixed chain of inverters after the latch outputs.

READY is now a completion detector. It rises only when COMP agrees with the
decision of the latch (WINP with COMP high, or WINN with COMP low through an
inverter), so it can never lead COMP, whatever the corner. The whole-circuit
run at tt then converted SA to 729.
