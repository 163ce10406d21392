Reference leakage and off-state convergence
===========================================

When we removed the footer of the reference and tied its NMOS gates to VSS
while off, the reference drew 9.3 nA at 105 C (tt). The 2 nA limit was
exceeded. Most of it was leakage of the wide PMOS pair into the grounded gate
node and of three NMOS stacks.

The stacked footer is back, and while off a small PMOS pulls the NMOS gate
node to VDD, next to the one on the PMOS gate node. Every leakage path of the
core and its two outputs then ends in the footer. The reference now draws
0.24 nA at 105 C (tt) and 1.2 nA at fast_hot.

With this off state, the operating point at slow_cold (EN low) fails with
'timestep too small' after gmin and source stepping. The first cut's off state
showed the same failure, and there a change of the rsil length from 133u to
132.5u made it pass, so we read it as marginal convergence of nodes that float
between two off devices, not as a wrong circuit. The startup and excitation testbenches set
``rshunt=1e12``, which makes every node converge and adds at most about 1 pA
per node. Any deck that holds these blocks with EN low at t = 0 may need the
same option until the floating nodes of the off state are tied.
