CDAC bridge parasitics
======================

The bridge was 7.24 um square, sized for an estimated 12 fF of parasitics on the LSB node.
On the first extracted array with the MSB and LSB blocks apart, the weights bench at tt
(``signoff sim signoff/cdac.toml weights --corner tt``) read an error of 0.395 LSB at the major
transitions and an INL of 0.344 LSB, over the 0.25 LSB of the project's row. The LSB array
weighed 1.19% less than one MSB unit.

The extracted LSB node (``signoff extract signoff/cdac.toml cdac_array``) carries 60.2 fF
besides the bridge: 20.1 fF from its pads to the bottom plates of its own units, 4.9 fF to the
MSB bit lines, 17.7 fF to VSS and 17.4 fF to the substrate. The bridge is now 7.28 um square
(80.7 fF at tt), which is the 33 units and 60.2 fF over 31, less the 0.64 fF that couples TOP
to LSB beside it.

The same bench now reads 0.125 LSB of error and 0.112 LSB of INL at tt, and the worst corners
are 0.156 LSB of error at slow_cold and 0.161 LSB of INL at fast_hot. The bridge's share moves
with the capacitance corner because the wiring does not scale with the MIM, from -0.15% at tt
to -0.33% at fast_hot.
