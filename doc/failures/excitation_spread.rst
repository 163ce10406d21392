Unit current spread and the idac input
======================================

The first cut of the reference and idac gave a code 16 current of 25.8 uA at
tt, 21.0 uA at slow_cold (-18.6%) and 29.8 uA at fast_hot (+15.6%), so the
unit current missed both its centre of 24.5 uA and its lower spread limit of
-14%. We found three causes.

- The reference output that sinks the idac input current had a narrow,
  long bottom device in strong inversion and needed about 0.3 V of drain
  voltage. At slow_cold the idac input sat at 0.19 V, so the unit current fell
  7% below the copy that biases the comparator.
- The PMOS pair of the beta multiplier sits in moderate inversion, which
  raises the sensitivity of the current to the rsil sheet resistance above
  1/R. A version in weak inversion (four times the width) removed that, but it
  also turned the temperature coefficient positive and made the spread worse
  (-16% and +19%), so it was dropped.
- The idac mirror ran close to the edge of saturation, because the bias
  resistor set the cascode gate only 0.15 V below the mirror gate. The
  per-finger current then fell with the code, a law error of 1%.

Fixes:

- Each NMOS of the beta multiplier and of its outputs is now a self-cascode
  pair with a bottom device of w=2u l=4u and a top device of w=20u l=0.5u.
- Each PMOS of the pair has a short, wide top device (self-cascode), and the
  ratio is 6 (w=30u against w=5u) instead of 8. The rsil is now
  w=0.5u l=132.5u b=39.
- The idac bias resistor is rppd w=0.5u l=560u instead of rhigh. Its drop is
  about 0.3 V, and it no longer grows at cold as the rhigh drop did. The
  mirror devices are l=2u instead of l=4u, which raises the mirror gate.

The unit current of the reference stays near 0.95 uA, and the idac ratio
(25.9 at code 16) is unchanged. With these fixes, code 16 gives 24.6 uA at tt,
21.3 uA at slow_cold (-13.4%) and 28.2 uA at fast_hot (+14.5%). The current now
falls by about 0.1%/K with temperature. This does not matter to the ratio,
and it helps the spread, because the cold corner is also the one with high
rsil resistance.
