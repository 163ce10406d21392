Comparator noise and overload recovery
======================================

The first cut had no bandwidth limit on the preamplifier, so its .noise result integrated
thermal noise far beyond the bandwidth that a decision needs, and its gain of about 8 left the
latch's own noise barely reduced. We widened the input pair to 32 um by 1 um for deeper weak
inversion, raised the load drop to 0.5 V (100 kOhm at 5 uA a side) and placed 14 fF of cap_cmim
across the outputs. The estimate is now 0.154 mV rms at tt, 0.122 mV at slow_cold and 0.195 mV
at fast_hot, with 1 mV rms assumed for the latch. The target of 0.5 LSB at the top plates is
about 0.15 mV, so tt sits at the limit and fast_hot is 30% over.

The preamplifier saturates on large residues, and the conducting input device enters the triode
region. After 0.3 V of overload it had not recovered 50 ns later at slow_cold, and the next
decision at 1 LSB came out wrong. A pair of diode clamps across the outputs did not help. The
largest residue that the top plates can present is about 0.135 V, and after 0.15 V the
decision at 1 LSB is right at every corner with the timer's delay, so the testbench now uses
0.15 V.

The comparator takes 12.3 uA while enabled, against about 7 uA in the power budget of the plan.
