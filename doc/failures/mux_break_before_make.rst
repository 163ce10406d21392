Multiplexer break before make at fast_hot
=========================================

The switches bench now changes pair between two precharged pairs and prints ``mux_break_ns``,
the time from the outgoing gate falling below 0.2 V over its pin to the incoming gate rising
above it. With the five-device stacks it read -0.96 ns at fast_hot
(``signoff sim signoff/readout.toml switches --corner fast_hot``) and 1.60 ns at slow_cold,
so at fast_hot the incoming pair turned on before the outgoing one was off. The T-switch with
the same two 1 um delay inverters read -0.33 ns at fast_hot.

Turning a pair off drains most of its boost capacitor through the pass device, because the
follower holds the pass device on until the gate is nearly down. At fast_hot that takes longer
than two 1 um inverters.

The delay inverters now have 2 um channels. The bench reads 2.25 ns at slow_cold, 1.60 ns at
tt and 1.03 ns at fast_hot.
