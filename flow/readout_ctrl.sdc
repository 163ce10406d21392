# CLOCKS
# READY paces the SAR register. The sar_timer bench measures its shortest period as
# 50.5 ns at fast_hot and 46.4 ns at the crossing fs_cold_high, and it is timed at 40 ns.
# START clocks its own flag and the CODE register.
create_clock -name clk -period 1000 [get_ports clk]
create_clock -name ready -period 40 [get_ports ready]
create_clock -name start -period 1000 [get_ports start]

# OCV
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR
# COMP changes a lead ahead of each READY rise and holds until the next decision. The
# comparator bench measures the lead, with the least routed loads, at 125 ps at least at
# fast_hot and 113 ps at the crossings ff_cold_bcs and ff_cold_wcs, and 368 ps at most
# (slow_cold, 386 ps with 8 fF on COMP). It is taken here as 100 and 400 ps.
set_input_delay -clock ready -max 39.9 [get_ports comp]
set_input_delay -clock ready -min 39.6 [get_ports comp]

# DAC BITS
# The array must settle before the next strobe, which follows READY by 45.4 ns at
# least (fs_cold_high). The register and the preset mux get 5 ns of that.
set_output_delay -clock ready 35 [get_ports {dac[*] conv preset}]

# SEQUENCER OUTPUTS
set_output_delay -clock clk 500 [get_ports {en phase sel track code_q[*] ds[*] dr[*] done busy}]

# CODE
# The host sets CODE before the rising edge of START and holds it past the edge.
set_input_delay -clock start -max 500 [get_ports {code[*]}]
set_input_delay -clock start -min 10 [get_ports {code[*]}]

# RESET
# RST_N asserts at any time and its release reaches the sequencer through a
# two-flop synchroniser on CLK, so no path from the port is timed.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# CROSSINGS
# The sequencer reads the SAR code a cycle after its conversion ends and clears
# the register while READY is still. START's flag crosses through a two-flop
# synchroniser, and its CODE register holds still until the launch takes it. Only
# the delay across each crossing is bounded.
set_max_delay -ignore_clock_latency 40 -from [get_clocks clk] -to [get_clocks ready]
set_max_delay -ignore_clock_latency 40 -from [get_clocks ready] -to [get_clocks clk]
set_max_delay -ignore_clock_latency 500 -from [get_clocks start] -to [get_clocks clk]
set_max_delay -ignore_clock_latency 500 -from [get_clocks clk] -to [get_clocks start]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {ready start}]
set_false_path -hold -from [get_clocks {ready start}] -to [get_clocks clk]
