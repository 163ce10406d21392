Comparator noise: preamplifier from .noise, latch pair from .noise at its integration bias
.param common=0.6 strobe_period=80n
.csparam supply={vdd}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k
Ibias ibias 0 1u

* STROBE
* Low at the operating point, so the latch is in reset and the preamplifier is biased as it is
* between decisions. Three strobes follow in the transient.
Vclk clk_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 15n {strobe_period} 3)
Rclk clk_source clkc 1k

* TOP PLATES
* Each input sees 1.5 pF through a reference switch, as in the comparator bench. The resistors
* are noiseless, because the sampled kT/C of the arrays is taken apart. Vnoise is the input of
* the noise analysis, and Vstep gives the transient a 1 mV input.
Vcommon common_source 0 {common}
Vnoise pos_drive common_source dc 0 ac 1
Vstep neg_drive common_source dc -1m
Rpos pos_drive inp 2k noisy=0
Rneg neg_drive inn 2k noisy=0
Cpos inp 0 1.5p
Cneg inn 0 1.5p

Ccomp comp 0 5f
Cready ready 0 5f
XDUT en clkc inp inn comp ready ibias vdd 0 comparator

* LATCH PAIR REPLICA
* The latch input pair and its tail switch at the start of integration: gates at the
* preamplifier's output level (set from the operating point), drains still at the precharged
* supply. The drain resistors are noiseless and only give the noise analysis an output.
Vlatch_gate latch_gate 0 0.6 ac 1
Vlatch_gate_other latch_gate_other 0 0.6
Vlatch_supply latch_supply 0 {vdd}
Rlatch_a latch_supply latch_a 1k noisy=0
Rlatch_b latch_supply latch_b 1k noisy=0
XMLATCH_A latch_a latch_gate latch_tail 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLATCH_B latch_b latch_gate_other latch_tail 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLATCH_TAIL latch_tail latch_supply 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options method=gear reltol=1e-4
.control
set num_threads=1

* OPERATING POINT
op
let preamp_level = (v(xdut.prep) + v(xdut.pren))/2
echo "preamp_level_v = $&preamp_level"
alter vlatch_gate dc = $&preamp_level
alter vlatch_gate_other dc = $&preamp_level

* PREAMPLIFIER
* Output noise over the preamplifier's own band, referred to the input by its low-frequency gain.
noise v(xdut.prep, xdut.pren) vnoise dec 20 10k 10g
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let preamp_noise = onoise_total / noise1.gain
echo "preamp_gain = $&noise1.gain"
echo "preamp_noise_v = $&preamp_noise"

* LATCH PAIR
* Differential input-referred density of the pair at 1 GHz, far above its flicker corner.
noise v(latch_a, latch_b) vlatch_gate dec 10 1meg 10g
setplot noise3
let at_1g = length(frequency) - 1 - 10
let latch_density = inoise_spectrum[at_1g]^2
echo "latch_density_v2_hz = $&latch_density"

* INTEGRATION TIME
* From the rise of the latch clock until the output common mode has fallen by 0.3 V, where the
* cross-coupled PMOS pair starts to conduct and regeneration takes over.
save v(xdut.clkl) v(xdut.outa) v(xdut.outb)
tran 0.02n 260n
let half = supply/2
let regenerating = supply - 0.3
let outputs = (v(xdut.outa) + v(xdut.outb))/2
let clock_edge = -1
let integrated = -1
meas tran clock_edge when v(xdut.clkl)=half rise=2 > measures.txt
meas tran integrated when outputs=regenerating fall=2 > measures.txt
let integration_s = integrated - clock_edge
echo "integration_s = $&integration_s"
.endc

.end
