CDAC array layout
=================

The cell ``cdac_array`` is drawn by ``layout/cdac_array.py``, a klayout.db script that places
the kit's cap_cmim PCell (library SG13_dev) and draws every wire as a straight rectangle.
``make cdac-layout`` writes build/gds/cdac_array.gds, which is never committed.

.. image:: cdac_layout.png

The picture is made by ``make doc/cdac_layout.png``, which renders the GDS with the kit's layer
properties.

Units and placement
-------------------

The unit is cap_cmim 7 um by 7 um (74.6 fF at tt), the smallest square in the 7 to 75 um range
in which the kit's model is valid. Units sit on a 9.2 um pitch in a core of 9 by 9 sites inside
a ring of 40 dummies, 121 units in all.

- The MSB block (B9 to B5 and the bridge) fills rows 5 to 8 of columns 1 to 8. B9 takes every
  other site, and the block is point-symmetric about its centre, so each bit of two or more
  units has its centroid there.
- The LSB block (B4 to B1 and the two termination units) fills rows 0 to 3 of columns 1 to 8
  in the same pattern. B0 sits in column 0 of row 0.
- Row 4 and the rest of column 0 are dummies. The row keeps every TOP pad away from the LSB
  node and the LSB bit lines.

Every dummy has both plates on VSS, through ties to a Metal5 and TopMetal1 frame around the
ring. The schematic lists the 56 dummies too.

Wiring
------

- Each bottom plate drops through Via4 onto its own bit's Metal4 line, which runs down under
  its column in a fixed slot for that bit. The lines end on a Metal3 bus under the bottom ring
  row, and the bus carries the bits to their pins at the right.
- The top plates join TopMetal2 straps through TopVia2. The MSB rows end on the TOP spine at
  the right, and the LSB rows on the LSB spine at the left.
- The bridge's top plate is on TOP, so TOP is TopMetal only and passes over no bit line. Its
  bottom plate reaches the LSB spine on a Metal3 feed under the units.

The bridge is 7.28 um square (80.7 fF at tt). It is the LSB node's 33 units and its 60.2 fF of
extracted wiring over 31, less the 0.64 fF that couples TOP to LSB. The failure notes "CDAC
block coupling" and "CDAC bridge parasitics" tell how the placement and this size were reached.

Ports
-----

=======================  ==========  ==============================
Port                     Layer       Place
=======================  ==========  ==============================
TOP                      TopMetal2   spine at the right
LSB                      TopMetal2   spine at the left
B9 to B0, TERM           Metal3      bus ends at the right, bottom
VDD                      Metal3      unconnected stub by the bus
VSS                      TopMetal1   frame, lower left corner
=======================  ==========  ==============================

The array has no use for VDD, which stays in the port list of the subcircuit.

Results
-------

All figures come from ``signoff run signoff/cdac.toml`` on the extracted array. The weights
bench drives each bit alone with AC and reads the top plate. Its error is the largest DNL at
the ten major transitions, and its INL is the largest over all 1024 codes, both against the
end-point line.

=====================================  ======  =========  =========  =========
Figure                                 Limit   tt         slow_cold  fast_hot
=====================================  ======  =========  =========  =========
bit_weights, error_lsb (LSB)           0.5     0.125      0.156      0.132
systematic_inl, inl_lsb (LSB)          0.25    0.112      0.085      0.161
=====================================  ======  =========  =========  =========

The kit's DRC decks find no violation, and LVS matches 121 devices and 15 ports. The cell is
117.4 um by 106.2 um (12468 um2), with 691 fF of extracted wiring. Mismatch is not simulated.

Two planted faults in tests/faults are caught by the same run. One draws a B9 unit on B8 and
fails LVS. The other draws the bridge at 7.24 um, which LVS accepts within its 1%, and fails the
INL row with 0.30 to 0.40 LSB.
