# Sequencer constraints

current_design sar_sequencer

# clock
set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]

# Cover the bench source's jitter and the pad buffer's slow edges
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Drive every input, clk too, from a 4x buffer, the pad buffer's core side
# at its weakest
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Load every output with one stdcell buffer input and about 50 um of wire
set_load 0.010 [all_outputs]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator is clocked by cmp_clk, which is clk inverted and gated by
# cmp_enable. The generated clock sits on the output pin, so that cmp counts
# from the edge that the comparator sees. It is combinational, so that its
# latency follows clk through the gate and not through cmp_enable's register.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert [get_ports cmp_clk]

# cmp settles within the comparator's 60 ns decision budget after cmp_clk
# rises, and can change as soon as it rises
set_input_delay -clock cmp_clk -max 60.0 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0.0 [get_ports cmp]

# en and mode come from logic on clk outside the block and settle within a
# fifth of the period. No clock-to-output delay is credited for hold.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {en mode[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {en mode[*]}]

# rst_n asserts at any time, but the block has no synchroniser, so its release
# must come from one on clk outside. Time it like en, so that recovery and
# removal are checked.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# The analog blocks use the last 80 ns before each clock edge to settle (the
# bottom plates' budget at slow_cold), and share changes on both edges. Check
# every output against both edges, which leaves it 45 ns after its own.
# cmp_clk is a clock at the comparator and carries no output delay.
set outputs [get_ports {track[*] share eq dac_pa[*] dac_pb[*] dac_na[*] dac_nb[*] dac_p0 dac_n0 code[*] valid}]
set_output_delay -clock clk -max 80.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -clock_fall -max 80.0 -add_delay $outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $outputs
