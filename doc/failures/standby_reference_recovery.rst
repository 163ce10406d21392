Standby current read from the board's reference capacitors
==========================================================

The standby bench read 6.7 uA of idle current at tt and 105 C, 6.5 uA of it from VREFP, and
the pending list blamed leakage into the ADC's references. A copy of the standby deck with a
zero-volt meter in series with the VREFP terminal of every ADC block read at most 32 pA in
each, 0.35 nA in all. The rest was the bench: the whole-circuit decks took the reference
current from the sources behind the 100 Ohm and 100 nF of the board, and those capacitors
recover from the power-up draw with a 10 us time constant. The source current read 22.7 uA at
2 us and 10.2 uA at 10 us, so the average over 10 to 20 us held no leakage at all.

The whole-circuit decks now meter the macro's reference pins (``Vpin_refp`` and ``Vpin_refn``
in benches/whole_circuit.sp), and the measure and standby readings take those currents. The
standby bench at tt and 105 C (``signoff sim signoff/readout.toml standby --corner tt``) then
read 170 nA, nearly all from VDD.

The same copy, with a meter on the supply of each instance, split the 170 nA as follows: the
44 output drivers of the logic's co-simulation view 55 nA, the ADC 59 nA (the eleven bottom
switches 20 nA, the four bootstraps 14 nA, the comparator 11 nA, the sampling phases 11 nA,
the bit clock 3 nA), the pin receivers about 30 nA, of which the CLK receiver draws 17 nA
because CLK keeps running, and the hbridge, the multiplexer and the idac 11, 10 and 6 nA.
