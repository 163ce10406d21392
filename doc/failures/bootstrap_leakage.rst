Bootstrap leakage into the input
================================

At fast_hot the measure bench read residues of 0.20 mV at RA and -0.14 mV at RB against the
unloaded replica of the network, 0.34 LSB, while tt and slow_cold read under 0.05 LSB. The
residue at RB stayed flat over the 14 us of tracking, so it was a current, not a kick. The
currents into the sense pins, taken from the drops across their 100 Ohm leads, were 20 to
40 nA at 105 C.

A bench of one ADC bootstrap with the gate load of its switches, its input held at 0.3 V
(``signoff sim`` of a scratch configuration at fast_hot), read 15 nA drawn from the input,
rising to 19 nA. While the bootstrap is on, its boosted gate leaks through the ceiling device
(0.5 um by 0.13 um) and through the single discharge device, and the boost capacitor passes
that charge on to its bottom plate, which the input device ties to the input.

The ceiling device is now 0.15 um by 1 um, as in the multiplexer, and the discharge is a stack
of two. The same bench reads 1.0 nA, about what the eleven bottom switches that share the
input draw by themselves, and the largest residue at fast_hot fell to about 0.25 LSB.
