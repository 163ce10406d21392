ADC input leakage through the selected pins
============================================

The leakage row of the multiplexer left INP and INN unloaded, so it missed whatever the ADC
leaks into its input while it tracks. The switches bench now loads both leakage instances
with the ADC's input as the adc level builds it: the four bootstraps, the top-plate switches
with their presets off, the eleven bottom switches and both arrays. With the circuits as they
were, ``signoff sim signoff/readout.toml switches --corner tt,slow_cold,fast_hot`` read

===========  ==========  ================  ================
Corner       Largest     Pins at 0.65 V    Pins at 0 V
===========  ==========  ================  ================
tt                  700               700                78
slow_cold           141               141                83
fast_hot          16500              6934             16500
===========  ==========  ================  ================

in pA, against the row's 1100 pA at every corner.

Cause
-----

We measured the current of each block into an input held at 0 and at 0.65 V at fast_hot, in a
copy of the bench with a 0 V source in each connection, and read the devices' own currents.

With the input at 0 V, nearly all of it comes from the references:

- Each of the five MSB bottom switches has its VREFN device (1 um NMOS, gate at 0 V) between
  VREFN and a bottom plate that tracks the input. Its source is the input, so it sits at
  Vgs = 0 with 0.3 V across it and leaks 1.5 nA, 7.5 nA for the five. The VREFP devices add
  about 0.1 nA each.
- The preset NMOS of the top switch does the same from LEVEL, 1.5 nA to VREFN on the negative
  array and 2.9 nA to VREFP on the positive one, and the top-plate hold 0.5 nA.
- The bootstraps top up their capacitors from VDD after the boost, about 2 nA 3 us after
  turn-on, which the capacitor passes on into the input.

With the input at 0.65 V, the bootstraps draw 4.3 nA (bottom plates) and 2.6 nA (top plate)
from it. Their gates sit 1.32 V above the input, and the same gate drives the input switches
of bits 4 to 0, the termination and the LSB-node switches, whose channels sit at VREFN. The
oxide current of those twelve devices (0.33 nA for a 1 um device at 1.32 V, more at the
1.67 V that they see) and the leakage of
each bootstrap's discharge stack (0.8 nA), floor (0.35 nA) and ceiling (0.1 nA) are charge lost
from the boosted plate, which the input supplies.

Fix
---

- The LSB bottom switches and the termination take the plain phase bottom_on, and the LSB-node
  switches of top_switch a new port ON on top_on. Their channels sit at VREFN, so they need no
  boost.
- bottom_switch takes a parameter scale for its switch widths. Bits 7 to 5 (4 units and less)
  use 0.3, which settles them as fast as bit 9 and leaks 0.5 nA in place of 1.5 nA.

The same command now reads 159, 88 and 10714 pA at tt, slow_cold and fast_hot, 3035 pA at
fast_hot for the pins at 0.65 V and 10714 pA for those at 0 V. Every other row of the block
benches holds at the three corners.

Attempts
--------

Each attempt ran ``signoff sim signoff/readout.toml switches sampling comparator sar_timer
excitation --corner tt,slow_cold,fast_hot``. Figures are mux_leakage in pA.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - slow_cold
     - fast_hot
     - Other rows
   * - 1: plain gates over VREFN, three devices in each discharge stack, floors at 0.3 um
     - 180
     - 112
     - 15360 (2053 at 0.65 V)
     - sampling_common_mode 1.257 LSB at fast_hot, missed
   * - 2: plain gates over VREFN, bits 7 to 5 at scale 0.3 (kept)
     - 159
     - 88
     - 10714 (3035 at 0.65 V)
     - all met
   * - 3: as 2, with bit 8 at scale 0.5, a hold of two devices in series and the top-plate
       bootstraps at half discharge width
     - 141
     - 71
     - 9551 (2671 at 0.65 V)
     - sampling_common_mode -3.29, -2.38 and -7.86 LSB, missed

The missed common-mode shifts are in the note "Bootstrap discharge and the common-mode shift".

Why the row stays out of reach
------------------------------

An sg13_lv NMOS with its gate at 0 V leaks 1.5 nA per um at fast_hot into a node at 0 V with
0.3 V across it, and 0.5 nA at the 0.3 um where narrower devices stop leaking less. The VREFN
switches of the sampled bits and the negative array's preset need their widths for the
conversion and the preset, so an input at 0 V receives at least about 4 nA. A stack of two in
series cuts the leakage only by 2.5 for twice the resistance, and a longer channel leaks more
(nine times at 0.5 um). The sg13_hv NMOS leaks 22 pA per um but has 102 kOhm um at slow_cold
with its gate at 1.08 V and its source at VREFN, 33 times an sg13_lv device, and the
specification puts the circuits on sg13_lv devices.

A pin near 0 V is the grounded end of the network in its phase (SRN in phase A, SSP in phase
B), behind about 0.5 kOhm, where 10 nA gives 5 uV (0.01 LSB). The pins that see up to 26.3 kOhm
are the high ends, at about 0.2 to 0.6 V, where the reference switches have a negative Vgs.
Their current is close to the one at 0.65 V, 3.0 nA or 0.14 LSB at fast_hot.
