.subckt cdac_array TOP LSB B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 TERM VDD VSS
* Every unit is cap_cmim w=l=7u (74.6 fF), its own instance for its own mismatch draw.
* The top plates (PLUS) are on TOP and LSB, and the bottom plates (MINUS) are driven.

* MSB BITS
XB9_01 TOP B9 cap_cmim w=7u l=7u
XB9_02 TOP B9 cap_cmim w=7u l=7u
XB9_03 TOP B9 cap_cmim w=7u l=7u
XB9_04 TOP B9 cap_cmim w=7u l=7u
XB9_05 TOP B9 cap_cmim w=7u l=7u
XB9_06 TOP B9 cap_cmim w=7u l=7u
XB9_07 TOP B9 cap_cmim w=7u l=7u
XB9_08 TOP B9 cap_cmim w=7u l=7u
XB9_09 TOP B9 cap_cmim w=7u l=7u
XB9_10 TOP B9 cap_cmim w=7u l=7u
XB9_11 TOP B9 cap_cmim w=7u l=7u
XB9_12 TOP B9 cap_cmim w=7u l=7u
XB9_13 TOP B9 cap_cmim w=7u l=7u
XB9_14 TOP B9 cap_cmim w=7u l=7u
XB9_15 TOP B9 cap_cmim w=7u l=7u
XB9_16 TOP B9 cap_cmim w=7u l=7u
XB8_01 TOP B8 cap_cmim w=7u l=7u
XB8_02 TOP B8 cap_cmim w=7u l=7u
XB8_03 TOP B8 cap_cmim w=7u l=7u
XB8_04 TOP B8 cap_cmim w=7u l=7u
XB8_05 TOP B8 cap_cmim w=7u l=7u
XB8_06 TOP B8 cap_cmim w=7u l=7u
XB8_07 TOP B8 cap_cmim w=7u l=7u
XB8_08 TOP B8 cap_cmim w=7u l=7u
XB7_01 TOP B7 cap_cmim w=7u l=7u
XB7_02 TOP B7 cap_cmim w=7u l=7u
XB7_03 TOP B7 cap_cmim w=7u l=7u
XB7_04 TOP B7 cap_cmim w=7u l=7u
XB6_01 TOP B6 cap_cmim w=7u l=7u
XB6_02 TOP B6 cap_cmim w=7u l=7u
XB5_01 TOP B5 cap_cmim w=7u l=7u

* LSB BITS
XB4_01 LSB B4 cap_cmim w=7u l=7u
XB4_02 LSB B4 cap_cmim w=7u l=7u
XB4_03 LSB B4 cap_cmim w=7u l=7u
XB4_04 LSB B4 cap_cmim w=7u l=7u
XB4_05 LSB B4 cap_cmim w=7u l=7u
XB4_06 LSB B4 cap_cmim w=7u l=7u
XB4_07 LSB B4 cap_cmim w=7u l=7u
XB4_08 LSB B4 cap_cmim w=7u l=7u
XB4_09 LSB B4 cap_cmim w=7u l=7u
XB4_10 LSB B4 cap_cmim w=7u l=7u
XB4_11 LSB B4 cap_cmim w=7u l=7u
XB4_12 LSB B4 cap_cmim w=7u l=7u
XB4_13 LSB B4 cap_cmim w=7u l=7u
XB4_14 LSB B4 cap_cmim w=7u l=7u
XB4_15 LSB B4 cap_cmim w=7u l=7u
XB4_16 LSB B4 cap_cmim w=7u l=7u
XB3_01 LSB B3 cap_cmim w=7u l=7u
XB3_02 LSB B3 cap_cmim w=7u l=7u
XB3_03 LSB B3 cap_cmim w=7u l=7u
XB3_04 LSB B3 cap_cmim w=7u l=7u
XB3_05 LSB B3 cap_cmim w=7u l=7u
XB3_06 LSB B3 cap_cmim w=7u l=7u
XB3_07 LSB B3 cap_cmim w=7u l=7u
XB3_08 LSB B3 cap_cmim w=7u l=7u
XB2_01 LSB B2 cap_cmim w=7u l=7u
XB2_02 LSB B2 cap_cmim w=7u l=7u
XB2_03 LSB B2 cap_cmim w=7u l=7u
XB2_04 LSB B2 cap_cmim w=7u l=7u
XB1_01 LSB B1 cap_cmim w=7u l=7u
XB1_02 LSB B1 cap_cmim w=7u l=7u
XB0_01 LSB B0 cap_cmim w=7u l=7u

* TERMINATION
* Two units that always take the code 0 level, so the comparator threshold of code 512
* lies half an LSB below zero input and zero input converts to 512.
XTERM_01 LSB TERM cap_cmim w=7u l=7u
XTERM_02 LSB TERM cap_cmim w=7u l=7u

* ATTENUATION
* Its top plate is on TOP, so that TOP is TopMetal only and passes over no bit line.
* 7.28 um (80.7 fF) is the LSB node's 33 units and 60.2 fF of extracted wiring over 31,
* less the 0.6 fF that the wiring couples from TOP to LSB.
XATTENUATION TOP LSB cap_cmim w=7.28u l=7.28u

* DUMMIES
* Sixteen spare sites of the 9 by 9 core (a whole row of them between the MSB and LSB
* blocks) and the 40 units of the ring around it, both plates on VSS.
XDUMMY01 VSS VSS cap_cmim w=7u l=7u
XDUMMY02 VSS VSS cap_cmim w=7u l=7u
XDUMMY03 VSS VSS cap_cmim w=7u l=7u
XDUMMY04 VSS VSS cap_cmim w=7u l=7u
XDUMMY05 VSS VSS cap_cmim w=7u l=7u
XDUMMY06 VSS VSS cap_cmim w=7u l=7u
XDUMMY07 VSS VSS cap_cmim w=7u l=7u
XDUMMY08 VSS VSS cap_cmim w=7u l=7u
XDUMMY09 VSS VSS cap_cmim w=7u l=7u
XDUMMY10 VSS VSS cap_cmim w=7u l=7u
XDUMMY11 VSS VSS cap_cmim w=7u l=7u
XDUMMY12 VSS VSS cap_cmim w=7u l=7u
XDUMMY13 VSS VSS cap_cmim w=7u l=7u
XDUMMY14 VSS VSS cap_cmim w=7u l=7u
XDUMMY15 VSS VSS cap_cmim w=7u l=7u
XDUMMY16 VSS VSS cap_cmim w=7u l=7u
XDUMMY17 VSS VSS cap_cmim w=7u l=7u
XDUMMY18 VSS VSS cap_cmim w=7u l=7u
XDUMMY19 VSS VSS cap_cmim w=7u l=7u
XDUMMY20 VSS VSS cap_cmim w=7u l=7u
XDUMMY21 VSS VSS cap_cmim w=7u l=7u
XDUMMY22 VSS VSS cap_cmim w=7u l=7u
XDUMMY23 VSS VSS cap_cmim w=7u l=7u
XDUMMY24 VSS VSS cap_cmim w=7u l=7u
XDUMMY25 VSS VSS cap_cmim w=7u l=7u
XDUMMY26 VSS VSS cap_cmim w=7u l=7u
XDUMMY27 VSS VSS cap_cmim w=7u l=7u
XDUMMY28 VSS VSS cap_cmim w=7u l=7u
XDUMMY29 VSS VSS cap_cmim w=7u l=7u
XDUMMY30 VSS VSS cap_cmim w=7u l=7u
XDUMMY31 VSS VSS cap_cmim w=7u l=7u
XDUMMY32 VSS VSS cap_cmim w=7u l=7u
XDUMMY33 VSS VSS cap_cmim w=7u l=7u
XDUMMY34 VSS VSS cap_cmim w=7u l=7u
XDUMMY35 VSS VSS cap_cmim w=7u l=7u
XDUMMY36 VSS VSS cap_cmim w=7u l=7u
XDUMMY37 VSS VSS cap_cmim w=7u l=7u
XDUMMY38 VSS VSS cap_cmim w=7u l=7u
XDUMMY39 VSS VSS cap_cmim w=7u l=7u
XDUMMY40 VSS VSS cap_cmim w=7u l=7u
XDUMMY41 VSS VSS cap_cmim w=7u l=7u
XDUMMY42 VSS VSS cap_cmim w=7u l=7u
XDUMMY43 VSS VSS cap_cmim w=7u l=7u
XDUMMY44 VSS VSS cap_cmim w=7u l=7u
XDUMMY45 VSS VSS cap_cmim w=7u l=7u
XDUMMY46 VSS VSS cap_cmim w=7u l=7u
XDUMMY47 VSS VSS cap_cmim w=7u l=7u
XDUMMY48 VSS VSS cap_cmim w=7u l=7u
XDUMMY49 VSS VSS cap_cmim w=7u l=7u
XDUMMY50 VSS VSS cap_cmim w=7u l=7u
XDUMMY51 VSS VSS cap_cmim w=7u l=7u
XDUMMY52 VSS VSS cap_cmim w=7u l=7u
XDUMMY53 VSS VSS cap_cmim w=7u l=7u
XDUMMY54 VSS VSS cap_cmim w=7u l=7u
XDUMMY55 VSS VSS cap_cmim w=7u l=7u
XDUMMY56 VSS VSS cap_cmim w=7u l=7u
.ends cdac_array
