Multiplexer on at power-up
==========================

In the first whole-circuit run both ADC inputs sat at 0.438 V while the sense
pins were at 0.380 and 0.258 V, so every sample was zero. The multiplexer had
only SEL, which is low from reset, so the sensor pair was selected while the
supply ramped. Its bootstraps had never been in their off phase, their boost
capacitors were never charged, and the switches stayed off.

The multiplexer now has an EN input. Both pairs are off while EN is low, which
precharges every bootstrap while the macro is idle, and a pair turns on only
within a measurement. The pins are also isolated from the ADC between
measurements. The whole-circuit run then tracked the pins to within 0.1 mV.
