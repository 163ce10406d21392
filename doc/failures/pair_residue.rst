Pair residues at the ADC input
==============================

Read at the ADC input against an unloaded network, the row ``pair_disturbance`` reads 0.104,
0.422 and 0.886 LSB at tt, slow_cold and fast_hot, and 0.690 LSB at fast_hot with Rs = 0.77
Rref and code 9 (``signoff sim signoff/readout.toml measure --corner X``, the last with
``--at rs=7.7k --at code=9``). RA is the largest residue everywhere but tt. The row was met
before only because its replica followed the ADC's charge (note "Replica of the network
driven by both force currents").

Causes
------

- The preset before RA is a fixed code. The charge for the rest of the change comes from SRP,
  upstream of Rref, and the cables behind it recover through the excitation with a time
  constant of about 3 to 4 us. After the 2 us of tracking RA reads -0.25 mV at DR 711
  (slow_cold) and +0.52 mV at DR 987 (fast_hot).
- At fast_hot, INP near 0 V (SRN in RA, SSP in SB) sources about 15 nA, which drops across
  the multiplexer's on-resistance. A bench of the ADC's front end at fast_hot with INP at
  10.7 mV and INN at 292 mV read 10.3 nA out of INP: 5.6 nA from the five VREFN drivers of
  the MSB bottom plates, 1.5 nA from the top plate's preset and hold devices to VREFN, 1.6 nA
  from the bottom-plate bootstrap and the rest from the input switches' paths. Each of these
  NMOS devices has its gate at 0 V and its source on the input, and a 1 um device leaks
  1.15 nA at 105 C with 0.29 V across it, ten times more than at 0.1 V. INN drew 2.6 nA, most
  of it through the two bootstraps on it.

Attempts
--------

1. The VREFN and VREFP drivers of bits 8 to 5 were scaled with the bit's weight (0.5, 0.3,
   0.15 and 0.15 um for the NMOS) and the input switches of the LSB bits and the termination,
   which only pass VREFN, took the plain bottom phase instead of the bootstrapped gate. The
   front-end bench then read 6.0 nA out of INP. In the whole circuit the largest residue went
   from 0.422 to 0.392 LSB at slow_cold and from 0.886 to 0.861 LSB at fast_hot, and the run
   at Rs = 0.77 Rref and code 9 stopped with "timestep too small" at 27.9 us. The tt run was
   not made.
2. Four microseconds of tracking after each change of pair (SA 24, RA 29, reversal with the
   tracking at 30, RB 43, SB 48, DONE at 49, the last code 48.8 us after the enable at
   slow_cold). The row read 0.082, 0.261 and 0.657 LSB and 0.540 LSB at Rs = 0.77 Rref and
   code 9. The ratio error fell at every corner (+0.060, +0.140, +0.101 and -0.052% FS against
   +0.120, +0.211, +0.152 and +0.031% FS). The routed logic of this schedule, though, stopped
   the idle run of its cells at tt after 1.5 us, where the operating point had come only from
   source stepping, so average_power and the standby current could not be read. The power
   bench had read that idle current as 0 nA, because ngspice exits with 0 after such a stop,
   and it now fails instead.
3. Five microseconds (RA 30, reversal 31, RB 42, SB 48) read 0.211 LSB at slow_cold and
   0.483 LSB at Rs = 0.77 Rref and code 9. The runs at tt and fast_hot stopped with
   "timestep too small" in the SB conversion (51.9 and 51.7 us). With the former solver
   options (``--at former=1``) fast_hot read 0.565 LSB.

None of the three is kept. The logic bench, the START cases and the planted preset fault
passed with both schedules (``make logic``, ``make start-cases``).

What is open
------------

- fast_hot cannot meet 0.25 LSB by tracking time alone, because the leakage adds about
  0.15 mV at RA. The input would have to stay clear of 0 V, or the VREFN devices would need
  a gate below VSS while the input tracks.
- The blind preset before RA needs either more tracking or the reference voltage. The RA of
  the previous measurement would serve every measurement but the first after reset.
- The whole-circuit options (chgtol=1e-13, trtol of 7) stopped 7 of the 28 whole-circuit
  runs made for this row with "timestep too small", each after a change that should not
  matter to the solver (a replica in the deck, a bottom-plate driver, the schedule). The idle
  run of the routed cells depends on an operating point that source stepping can leave in a
  state from which the transient stops.
