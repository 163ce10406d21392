Timer at the hot crossings
==========================

At the crossing sf_hot_low (sf, 1.08 V, 105 C, passives at wcs) the sar_timer bench gave nine
decisions within 900 ns, with a bit time of 93.8 ns, against ten needed before the clock edge
that ends the conversion cycle. The delay is set by an rppd, whose resistance is highest there
(wcs and its positive temperature coefficient), and slow NMOS devices lengthen the comparator's
reset. The three signoff corners do not pair hot with high resistance, so they did not show it.

The timer's resistor is now 246 um long (128 kOhm) in place of 280 um (145 kOhm). The bench
then gives ten decisions at sf_hot_low (82.9 ns a bit) and eleven at slow_cold, and 46.4 ns a
bit at fs_cold_high, where the reference switches settle in 18.7 ns (switches bench).
