Solver stops at a strobe
========================

The whole-circuit run stopped with "timestep too small" in a conversion: at slow_cold in
the RA conversion (29.3 us), at tt in the SA conversion as soon as reltol went to 1e-3 or
trtol back to 7, and the stop moved to another conversion with any change of options or
of the circuit (abstol, rshunt, chgtol, itl4, KLU, an ideal resistor in the timer). The
shortest case that shows it is the comparator and the sar_timer alone, with the bench's
fixed input and a conversion request every microsecond, run with reltol=1e-3 and a print
step of 100 ns. It stops at the first strobes after 10 CPU-seconds, with no logic, bridge,
multiplexer or array in the deck.

The cause is the step across a strobe:

- The timer fires a strobe when its RC node, a nearly linear ramp, crosses an inverter
  threshold. A linear ramp has no truncation error, so ngspice grows its step to 10 to
  20 ns on it.
- The next step then holds the whole strobe: the rise of CLKC, the latch's regeneration
  (a few tens of picoseconds), READY, and the reset of the strobe through ARM_N. Newton
  does not converge across it.
- After a failed Newton step ngspice cuts the step by 8 and restarts from the last
  iterate, not from the last accepted point. The kit's PSP and r3_cmc devices, run through
  OSDI, are evaluated from that iterate with no voltage limiting, and no shorter step
  converges either. The run ends at the smallest step with "cause unrecorded" or with an
  arbitrary node named.

With the same two-block deck, a maximum step of 2 ns or 1 ns still stopped (at 24.8 us
and 4.5 us), and 0.5 ns ran 30 us of conversions at reltol=1e-3 and 1e-4.

The comparator and timer are not changed for this. The logic's view carries a square-wave
source of XSPICE that senses CONV and, while a conversion runs, puts a corner every 0.5 ns,
so no step spans a strobe. It loads no node and drives nothing, and between conversions it
adds no time points. A first try paced the solver from the logic itself, with an output of
the co-simulation that toggled every 0.5 ns. It bounded the steps, but Icarus then ran ahead
of steps that ngspice later rejected, and the runs ended with "time reversal" errors.

With the pacing, looser tolerances still stopped now and then, in the latch's regeneration
with steps below 0.1 ns. Later, with ``xtrtol=7`` and ``chgtol=1e-13`` (note "Simulation
options"), two of the zero bench's ten seeds stopped at the first strobe of a conversion,
where a step of about 250 ps spans the start of the strobe, and a different seed stopped with
each other set. The whole-circuit runner now repeats a stopped run with ``xtrtol=7`` alone and
then with the former options (reltol=1e-4, trtol=1), which have run to the end at every corner
and seed so far.
