Multiplexer on-resistance
=========================

With the CDAC unit at 7 um each array samples 2.6 pF at slow_cold, and the switches bench
(``signoff sim signoff/readout.toml switches --corner slow_cold``) estimated 2739 ns of
tracking settling against the 2 us of tracking. The multiplexer read 24.7 kOhm. Each pin had
five minimum devices in series, which kept the off leakage of the pin under 100 pA, and a
bootstrap of its own that lifted the bottom plate of its capacitor from INP or INN through a
second stack of five.

Each pin is now a T-switch of three 0.5 um devices. The bottom plate of the boost capacitor
sits on the node between the first and the second device, which the floor devices hold at VSS
while the pin is off. The bootstrap thus needs no input devices, and the multiplexer went from
106 to 74 devices. The same bench reads 9.5 kOhm and 1269 ns at slow_cold.
