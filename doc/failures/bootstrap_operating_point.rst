Bootstrap operating point
=========================

The first switch bench stopped before its first time step with "Transient op failed,
timestep too small" at slow_cold. The multiplexer always has one pair on, and a bootstrap
that is on leaves its boost capacitor floating between two high-impedance nodes, so the
circuit has no well-defined operating point and gmin and source stepping both fail.

The switch and sampling benches now skip the operating point (``uic``), ramp VDD from zero
in 20 ns and turn each multiplexer pair on only after the ramp, so that its capacitor has been
precharged. The reference capacitors of the sampling bench start charged through ``.ic``.
Every bench that contains ``sense_mux`` needs the same start, the whole-circuit bench included.
