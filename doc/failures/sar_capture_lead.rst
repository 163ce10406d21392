SAR register timed against a lead that the comparator does not give
===================================================================

The constraints gave COMP an input delay of 45 ns on the 50 ns ready clock, that is 5 ns
ahead of READY, and the flow met them with 0.117 ns of slack. The comparator raises READY
only once COMP agrees with the latch (note "READY ahead of a falling COMP"), so COMP leads
READY by the delay of two or three gates, not by 5 ns. Whole-circuit runs that saved both
nets showed at least 158 ps at tt, 260 ps at slow_cold and 115 ps at fast_hot.

The routed SAR register, timed as in the flow but with COMP's input delay set to the period
less those leads, missed setup at every corner: -0.329 ns with the slow Liberty, -0.214 ns
with the typical one and -0.117 ns with the fast one. At the slow corner COMP reached the D
pin of ``sar[0]`` through an input buffer, a NOR, a placement buffer and an AOI in 0.695 ns,
while READY reached its clock pin through two clock buffers in 0.313 ns, and the flop needs
0.208 ns of setup. On silicon a bit whose decision differs from the one before would keep
the old decision. No run could show it, because the whole-circuit benches ran the RTL with
no gate delay.

Fix:

- The SAR register is clocked from READY through two ``sg13g2_dlygate4sd3_1`` cells
  (``sar_clock_delay1`` and ``sar_clock_delay2``), about 1.1 ns at the slow Liberty and
  0.48 ns at the fast one. The sar_timer keeps the undelayed READY. The cells carry a keep
  attribute for synthesis, and the flow sets them don't-touch before the floorplan removes
  buffers (flow/dont_touch.tcl).
- The comparator bench measures the lead with COMP and READY loaded no more than the routed
  logic loads them, because a lighter load gives a shorter lead: 125 ps at least at
  fast_hot and 368 ps at most at slow_cold, and 113 ps at the crossings ff_cold_bcs and
  ff_cold_wcs. The constraints take 100 ps and 400 ps, and the rows ``comp_lead`` and
  ``comp_lead_max`` hold the comparator to them. The rows ``comp_load`` and ``ready_load``
  hold the routed loads at or above those of the bench.
- The ready clock is timed at 40 ns, below the shortest time between two READY rises that
  the sar_timer bench measures, 50.5 ns at fast_hot and 46.4 ns at the crossing
  fs_cold_high (row ``ready_period``). The row ``ready_high`` holds READY's high time at
  0.4 ns or more against the flops' minimum pulse width, which OpenSTA here does not check.

With the delay cells the flow meets setup on COMP with 0.823 ns of slack at the slow corner
and 0.426 ns at the fast one (flow bench of the clean-clone CI run). The planted fault ``sar_clock_bypassed``
clocks the register from READY again and must fail ``flow_slack``.
