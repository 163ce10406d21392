CDAC mid-scale
==============

With 31 LSB units, no termination and a unit bridge, the array is linear but its weights sum
to 1023 LSB, and the threshold of the first trial (code 512) lies half an LSB above zero
input, so zero input converts to 511 rather than 512.

The LSB side now has a termination of two units that always takes the code 0 level (VREFN in
the positive array, VREFP in the negative one), driven by an eleventh bottom switch with its D
input tied to VSS. The weights then sum to 1025 LSB, the threshold of code 512 lies half an LSB
below zero input, and code 512 spans -0.5 to +0.5 LSB. The bridge is 6.21 um square (58.9 fF),
which is 33/31 of a unit plus the LSB node's estimated 12 fF of parasitics over 31, so each LSB
bit keeps its binary weight.

One LSB is VR/1025 (0.585 mV for VR = 0.6 V). Each array now has 65 active units, so the
common-centroid core grows from 8 by 8 to 9 by 8 sites.
