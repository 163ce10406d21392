Comparator tail mirror
======================

The preamplifier drew 12.4 uA at tt instead of the 8 uA that its 8:1 tail mirror was drawn for,
and at slow_cold its outputs sat at 0.19 V, which left the input pair in the triode region and
gave wrong decisions. The unit and the tail were drawn with different finger widths, and in weak
inversion the small threshold shift between them multiplies the current exponentially. The tail
is now ten fingers exactly as wide and as long as the unit (2 um by 4 um), and it carries
10.2 uA at tt and 10.4 uA at slow_cold.
