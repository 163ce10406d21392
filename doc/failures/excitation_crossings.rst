Excitation beyond the trim's reach at cold corners with low rsil
================================================================

The trim can land DR at 75 to 90% of full scale only when the code 16 current lies between
19.4 and 31.4 uA. At the crossings of process, supply, temperature and passives, the first
cut of the reference gave 32.6 uA at ff, -40 C, 1.32 V with the passives at bcs, and 32.3
and 32.6 uA at fs and sf with the same temperature, supply and passives. The lowest figure
was 19.8 uA (ss, 105 C, 1.08 V, passives at wcs), so the whole spread of 1.65 was wider than
the trim's window of 1.62.

The PMOS pair of the beta multiplier sat in moderate inversion. Between the crossings that
differ only in the res corner (ss, -40 C, 1.08 V), the current went as the 1.22th power of
the rsil sheet resistance, and between those that differ only in temperature it fell by
0.07 to 0.08%/K. The signoff corners hid this, because they pair cold with high rsil and hot
with low rsil, and there the two effects partly cancel. The supply added a further 4 to 5%
from 1.08 to 1.32 V at the cold fs and sf crossings, through the short top devices of the
self-cascodes.

Fixes:

- The pair is four times as wide (w=20u and 120u, l=1u), close to weak inversion.
- The top devices of the self-cascodes are longer (PMOS l=0.6u, NMOS l=1u, with the same
  W/L or more).
- The rsil is 110.5u long per segment instead of 132.5u, for 24.1 uA at tt. The fast_hot
  current stays at 28.3 uA, near its first-cut figure, so the untrimmed reading there is
  about 96% of full scale.

The current now goes as the 1.14th power of the sheet resistance and falls by 0.015 to
0.027%/K, and the supply adds 1.4 to 1.5% at the same crossings. The spread over the
crossings is 20.4 to 29.5 uA, within the trim's window at every crossing. The figures are in
Excitation crossings, section Results.
