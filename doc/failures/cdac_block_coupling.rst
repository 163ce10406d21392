CDAC block coupling
===================

The first drawn array had the MSB block in rows 2 to 5 of the core, with two LSB rows above it
and two below. Its extraction (``signoff extract signoff/cdac.toml cdac_array``) gave 10.1 fF
between TOP and LSB, most of it between the TopMetal1 pads of the rows where the two blocks
meet, and 0.60, 0.41 and 0.16 fF from TOP straight to B4, B3 and B2.

Both were too much. Any TOP to LSB capacitance acts as part of the bridge, and with 10.1 fF of
it the bridge itself would have had to be about 71 fF, less than one unit and so below the 7 um
side that the kit's model allows. The direct coupling to the LSB bits lands on TOP at full MSB
weight, where one LSB is only 2.3 fF, so the 1.2 fF of it would add about 0.5 LSB to the DNL
into code 32. The weights bench did not exist yet and was not run on this layout.

The LSB block now takes rows 0 to 3 and the MSB block rows 5 to 8, with a row of dummies
between them, so no LSB pad or LSB bit line lies next to a TOP pad. The same extraction now
gives 0.64 fF between TOP and LSB, almost all of it beside the bridge itself, and no coupling
from TOP to any LSB bit. The core grew from 9 by 8 to 9 by 9 sites.
