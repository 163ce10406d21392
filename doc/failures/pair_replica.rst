Replica of the network driven by both force currents
====================================================

The row ``pair_disturbance`` compares each sense pair at its sample instant with an unloaded
replica of the bench network. The replica was a second ``sensor_network`` in the whole-circuit
deck, driven by copies of the currents at FS and FR. It read 0.047, 0.045 and 0.246 LSB at tt,
slow_cold and fast_hot, while the error-and-noise model put the residue at RA near 0.4 LSB.

The grounded force pin returns the excitation less whatever the ADC takes from the sense
pins. When the arrays draw charge from a pin upstream of the element being read (SRP in phase
A, SSN in phase B), the cable capacitance behind it recharges from the excitation, and for
some microseconds less current reaches the grounded pin. A current copy of that pin passed
the same shortfall through the replica's own resistors, so the replica followed the network
and the residue disappeared from the row. In a linear deck of the bench network with 1.7 pC
drawn from SRP, the true residue was 3.0 mV after 1 us and 1.6 mV after 3 us, while the
replica with both currents read -0.26 mV and 0 mV. A leakage current of the ADC that returns
through the grounded pin went the other way: with 15 nA leaving INP into SRN at fast_hot it
added about 85 uV that the network does not have.

We first drove the replica with the excitation's current at the force pin that carries it and
with the voltage of the grounded pin at the other. That replica matched a network without pin
currents in a linear deck, but three of the five whole-circuit runs made with it stopped with
"timestep too small" (fast_hot at Rs = 0.77 Rref and code 9 at 28.5 us, with a follower of
1 Ohm and of 100 Ohm, and slow_cold at 49.7 us). The 100 Ohm follower also moved the
start-up transient by 10 uV in the linear deck.

Fix:

- The readings write the force pins' currents and voltages, PHASE, TRACK, INP, INN and the
  sense pins for every time point, and the measure bench simulates the replica after the run
  from them (trapezoidal steps on the simulator's own times). The pin that carries the
  excitation takes its current, and the other returns it through the resistance of the real
  low side, read from that pin's voltage and current (275 Ohm at fast_hot).
- The residue is read at the ADC input, INP - INN, against the replica's pair mapped as the
  multiplexer maps it, and the sense pins' residues are printed beside it.

Against the in-circuit replica with the voltage of the grounded pin, the offline replica
agreed within 0.5 uV at the four sample instants. The unit tests check it against a linear
deck with the ADC's charge and leakage at the pins. On the same circuit, the row now reads
0.104, 0.422 and 0.886 LSB at tt, slow_cold and fast_hot, and 0.690 LSB at fast_hot with
Rs = 0.77 Rref and code 9 (``signoff sim signoff/readout.toml measure``, with
``--at rs=7.7k --at code=9`` for the last), see note "Pair residues at the ADC input".
