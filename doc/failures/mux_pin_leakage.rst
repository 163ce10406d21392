Multiplexer pin leakage
=======================

At fast_hot an off pin at 0.65 V drew 1.19 nA, against 100 pA allowed. The five-device switch
stack was not the path (81 pA). The bootstrap's input device, a single 0.5 um NMOS from the
pin to the boost capacitor, leaked into the plate that the off phase holds at VSS.

We tried a stack of five in its place: minimum devices gave 156 pA for the pin, while 0.5 um
channels and 0.15 um widths both leaked more than minimum devices. The stack of five minimum
devices now takes the boost capacitor from the switch output (INP or INN) instead of the pin,
so the off pin sees only the switch stack. The switch bench reads 93 pA at fast_hot after
1.7 us (81 pA once settled). The off pair's bootstrap now leaks into INP or INN instead, which
the selected pin drives through the on switch.
