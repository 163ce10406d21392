Leakage through the selected pins
=================================

The leakage row of the multiplexer read only the off pins (93.6 pA at fast_hot). The current
that makes an error is the one that a selected pin carries, because it flows through the on
switch and the sensor network. With a source on each pin, the switches bench
(``signoff sim signoff/readout.toml switches --corner fast_hot``) read 3.7 nA for the
five-device stacks (``leak_selected_max_pa``). Through 14.9 kOhm of switch and 20.7 kOhm of
network that is 0.22 LSB.

The boosted gate leaks into VSS through its discharge device, which has Vgs = 0 and about 1 V
across it, and into VDD through the ceiling device. The boost capacitor hands the charge that
the gate loses on to its bottom plate, and the selected pin supplies it. The off pair's input
stack added its own leakage into INP and INN.

Fixes:

- The ceiling PMOS is 0.15 um by 1 um, which leaks 0.1 nA at fast_hot against 1.8 nA for the
  0.3 um by 0.13 um device it replaces. NMOS devices cannot do the same, because at fast_hot a
  0.5 um channel leaks eleven times more than a 0.13 um one, so every NMOS device on a leakage
  path stays at minimum length.
- The gate discharge goes through the lower floor device, so that both leak through one stack.
- Two devices in series face the ADC input, and the node between them floats while the pin is
  off. They pass a third of the off leakage of one device into INP or INN.

The bench then read 951 pA at fast_hot, with INP and INN unloaded. The largest current is
returned by a pin at 0 V 3 us after its pair turns on, while the ceiling still tops up the
capacitor. The bench now carries the ADC's input on both instances, and the row misses (note
"ADC input leakage through the selected pins").

Budget
------

One LSB is 0.586 mV, and we give the multiplexer's leakage 0.05 LSB (29.3 uV) of each sample.
The current of a selected pin flows through the on switch (5.6 kOhm at fast_hot) and the
network to ground. The largest network resistance is 20.7 kOhm, seen from SSP in phase A or
from SRN in phase B at Rs = Rref = 10 kOhm: the sense lead, Rs, the return and link leads,
Rref, the force lead and the hbridge switch (at most 309 Ohm). The current must stay under
29.3 uV / 26.3 kOhm = 1.11 nA, so the limit is 1100 pA at fast_hot.

The two samples of a difference can err in opposite directions, so DS and DR each take at
most 0.1 LSB, and the ratio at most 0.026% FS at DR = 768. This fits the plan's 0.04% FS for
drift and leakage. The bound is conservative, because a pin near 0 V, where the current
leaves the pin, sees only about 0.5 kOhm, and a leakage equal on all four pins cancels in the
ratio like a change of the excitation current.

The off pins now leak 1.1 nA each at fast_hot (``leak_mux_max_pa``, 82 pA for the stacks),
because the outer device has Vgs = 0 toward a node held at VSS. That current never reaches the
ADC input. In RA and SB the two off pins draw it from upstream of the element being measured,
at most 2.2 nA through 10 kOhm (0.04 LSB), which lowers DS and DR by the same share and
cancels in the ratio.
