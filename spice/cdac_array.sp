.subckt cdac_array TOP LSB B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 TERM VDD VSS
* Every unit is cap_cmim w=l=6u (55 fF), its own instance for its own mismatch draw.
* The top plate (PLUS) faces the comparator, and the bottom plate (MINUS) is driven.

* MSB BITS
XB9_01 TOP B9 cap_cmim w=6u l=6u
XB9_02 TOP B9 cap_cmim w=6u l=6u
XB9_03 TOP B9 cap_cmim w=6u l=6u
XB9_04 TOP B9 cap_cmim w=6u l=6u
XB9_05 TOP B9 cap_cmim w=6u l=6u
XB9_06 TOP B9 cap_cmim w=6u l=6u
XB9_07 TOP B9 cap_cmim w=6u l=6u
XB9_08 TOP B9 cap_cmim w=6u l=6u
XB9_09 TOP B9 cap_cmim w=6u l=6u
XB9_10 TOP B9 cap_cmim w=6u l=6u
XB9_11 TOP B9 cap_cmim w=6u l=6u
XB9_12 TOP B9 cap_cmim w=6u l=6u
XB9_13 TOP B9 cap_cmim w=6u l=6u
XB9_14 TOP B9 cap_cmim w=6u l=6u
XB9_15 TOP B9 cap_cmim w=6u l=6u
XB9_16 TOP B9 cap_cmim w=6u l=6u
XB8_01 TOP B8 cap_cmim w=6u l=6u
XB8_02 TOP B8 cap_cmim w=6u l=6u
XB8_03 TOP B8 cap_cmim w=6u l=6u
XB8_04 TOP B8 cap_cmim w=6u l=6u
XB8_05 TOP B8 cap_cmim w=6u l=6u
XB8_06 TOP B8 cap_cmim w=6u l=6u
XB8_07 TOP B8 cap_cmim w=6u l=6u
XB8_08 TOP B8 cap_cmim w=6u l=6u
XB7_01 TOP B7 cap_cmim w=6u l=6u
XB7_02 TOP B7 cap_cmim w=6u l=6u
XB7_03 TOP B7 cap_cmim w=6u l=6u
XB7_04 TOP B7 cap_cmim w=6u l=6u
XB6_01 TOP B6 cap_cmim w=6u l=6u
XB6_02 TOP B6 cap_cmim w=6u l=6u
XB5_01 TOP B5 cap_cmim w=6u l=6u

* LSB BITS
XB4_01 LSB B4 cap_cmim w=6u l=6u
XB4_02 LSB B4 cap_cmim w=6u l=6u
XB4_03 LSB B4 cap_cmim w=6u l=6u
XB4_04 LSB B4 cap_cmim w=6u l=6u
XB4_05 LSB B4 cap_cmim w=6u l=6u
XB4_06 LSB B4 cap_cmim w=6u l=6u
XB4_07 LSB B4 cap_cmim w=6u l=6u
XB4_08 LSB B4 cap_cmim w=6u l=6u
XB4_09 LSB B4 cap_cmim w=6u l=6u
XB4_10 LSB B4 cap_cmim w=6u l=6u
XB4_11 LSB B4 cap_cmim w=6u l=6u
XB4_12 LSB B4 cap_cmim w=6u l=6u
XB4_13 LSB B4 cap_cmim w=6u l=6u
XB4_14 LSB B4 cap_cmim w=6u l=6u
XB4_15 LSB B4 cap_cmim w=6u l=6u
XB4_16 LSB B4 cap_cmim w=6u l=6u
XB3_01 LSB B3 cap_cmim w=6u l=6u
XB3_02 LSB B3 cap_cmim w=6u l=6u
XB3_03 LSB B3 cap_cmim w=6u l=6u
XB3_04 LSB B3 cap_cmim w=6u l=6u
XB3_05 LSB B3 cap_cmim w=6u l=6u
XB3_06 LSB B3 cap_cmim w=6u l=6u
XB3_07 LSB B3 cap_cmim w=6u l=6u
XB3_08 LSB B3 cap_cmim w=6u l=6u
XB2_01 LSB B2 cap_cmim w=6u l=6u
XB2_02 LSB B2 cap_cmim w=6u l=6u
XB2_03 LSB B2 cap_cmim w=6u l=6u
XB2_04 LSB B2 cap_cmim w=6u l=6u
XB1_01 LSB B1 cap_cmim w=6u l=6u
XB1_02 LSB B1 cap_cmim w=6u l=6u
XB0_01 LSB B0 cap_cmim w=6u l=6u

* TERMINATION
* Two units that always take the code 0 level, so the comparator threshold of code 512
* lies half an LSB below zero input and zero input converts to 512.
XTERM_01 LSB TERM cap_cmim w=6u l=6u
XTERM_02 LSB TERM cap_cmim w=6u l=6u

* ATTENUATION
XATTENUATION LSB TOP cap_cmim w=6.21u l=6.21u    ; 33/31 of a unit plus the LSB node's 12 fF of parasitics over 31

* DUMMIES
* Seven spare sites of the 9 by 8 core and the 38 units of the ring around it.
XDUMMY01 VSS VSS cap_cmim w=6u l=6u
XDUMMY02 VSS VSS cap_cmim w=6u l=6u
XDUMMY03 VSS VSS cap_cmim w=6u l=6u
XDUMMY04 VSS VSS cap_cmim w=6u l=6u
XDUMMY05 VSS VSS cap_cmim w=6u l=6u
XDUMMY06 VSS VSS cap_cmim w=6u l=6u
XDUMMY07 VSS VSS cap_cmim w=6u l=6u
XDUMMY08 VSS VSS cap_cmim w=6u l=6u
XDUMMY09 VSS VSS cap_cmim w=6u l=6u
XDUMMY10 VSS VSS cap_cmim w=6u l=6u
XDUMMY11 VSS VSS cap_cmim w=6u l=6u
XDUMMY12 VSS VSS cap_cmim w=6u l=6u
XDUMMY13 VSS VSS cap_cmim w=6u l=6u
XDUMMY14 VSS VSS cap_cmim w=6u l=6u
XDUMMY15 VSS VSS cap_cmim w=6u l=6u
XDUMMY16 VSS VSS cap_cmim w=6u l=6u
XDUMMY17 VSS VSS cap_cmim w=6u l=6u
XDUMMY18 VSS VSS cap_cmim w=6u l=6u
XDUMMY19 VSS VSS cap_cmim w=6u l=6u
XDUMMY20 VSS VSS cap_cmim w=6u l=6u
XDUMMY21 VSS VSS cap_cmim w=6u l=6u
XDUMMY22 VSS VSS cap_cmim w=6u l=6u
XDUMMY23 VSS VSS cap_cmim w=6u l=6u
XDUMMY24 VSS VSS cap_cmim w=6u l=6u
XDUMMY25 VSS VSS cap_cmim w=6u l=6u
XDUMMY26 VSS VSS cap_cmim w=6u l=6u
XDUMMY27 VSS VSS cap_cmim w=6u l=6u
XDUMMY28 VSS VSS cap_cmim w=6u l=6u
XDUMMY29 VSS VSS cap_cmim w=6u l=6u
XDUMMY30 VSS VSS cap_cmim w=6u l=6u
XDUMMY31 VSS VSS cap_cmim w=6u l=6u
XDUMMY32 VSS VSS cap_cmim w=6u l=6u
XDUMMY33 VSS VSS cap_cmim w=6u l=6u
XDUMMY34 VSS VSS cap_cmim w=6u l=6u
XDUMMY35 VSS VSS cap_cmim w=6u l=6u
XDUMMY36 VSS VSS cap_cmim w=6u l=6u
XDUMMY37 VSS VSS cap_cmim w=6u l=6u
XDUMMY38 VSS VSS cap_cmim w=6u l=6u
XDUMMY39 VSS VSS cap_cmim w=6u l=6u
XDUMMY40 VSS VSS cap_cmim w=6u l=6u
XDUMMY41 VSS VSS cap_cmim w=6u l=6u
XDUMMY42 VSS VSS cap_cmim w=6u l=6u
XDUMMY43 VSS VSS cap_cmim w=6u l=6u
XDUMMY44 VSS VSS cap_cmim w=6u l=6u
XDUMMY45 VSS VSS cap_cmim w=6u l=6u

* PLATE AND WIRE LOAD
* The kit model has no plate parasitics, so they are estimated here in place of the
* wire-load rule: 1.0 fF a unit on a bottom plate (Metal5 plate to substrate and the bit
* routing) and 0.3 fF a unit on a top plate (its TopMetal1 feed).
CW_TOP TOP VSS 10.3f    ; 31 top plates and the attenuation bottom plate
CW_LSB LSB VSS 10.2f    ; 33 top plates and the attenuation top plate
CW_B9 B9 VSS 16f
CW_B8 B8 VSS 8f
CW_B7 B7 VSS 4f
CW_B6 B6 VSS 2f
CW_B5 B5 VSS 1f
CW_B4 B4 VSS 16f
CW_B3 B3 VSS 8f
CW_B2 B2 VSS 4f
CW_B1 B1 VSS 2f
CW_B0 B0 VSS 1f
CW_TERM TERM VSS 2f
.ends cdac_array
