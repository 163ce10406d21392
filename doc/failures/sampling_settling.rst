Sampling settling at slow_cold
==============================

The first sampling bench passed at tt but read an offset of -7.7 LSB at slow_cold, and the
offset moved by 8.4 LSB between the two pairs. After a 0.25 V differential step, INP - INN was
still 4.4 mV short at the end of the 2 us of tracking, with a time constant of 490 ns.

Both arrays lie between INP and INN, and the top switch sampled the LSB node as well as the
top plate, so the input charged all 64 units of each array (about 7 pF between INP and INN)
through two multiplexer switches of 30 kOhm. The multiplexer's boost capacitor (150 fF) also
lifted the switch gates by only 88% of VDD.

Fixes:

- The LSB bits, the termination and the LSB node track VREFN, and only the MSB array and the
  bridge sample the input. This halves the load on the input, and it takes 3% of signal weight
  away, which offsets most of the gain that the comparator's input capacitance on the top
  plates adds (the gain error went from 2.9% to 1.3% at tt).
- The multiplexer boost capacitors are 16 um by 16 um (384 fF), and the worst on-resistance at
  slow_cold fell from 34 kOhm to 24.7 kOhm.

The sampling bench now reads an offset of -0.01 LSB and a common-mode shift of 0.03 LSB at
slow_cold. The plan had every bottom plate sample the input.
