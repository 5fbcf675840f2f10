# Timing constraints of the wake-up sequencer: CLK at 4 MHz, PD asynchronous.
current_design wake_seq

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5 % on-chip variation, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from the chip's digital buffers.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# PD is asynchronous (the specification's pins). It resets every flop at once; at its release each
# flop but the synchroniser's first stage (sync_q[0]) has its D at its reset value, so a
# release near a CLK edge cannot move it; sync_q[0] may go metastable and sync_q[1] resolves it.
# No recovery or removal path from PD is timed.
set_false_path -from [get_ports pd]

# rst feeds the clock generator's enable latches, which must see it fall before the first p1
# starts, and p1 starts two delay cells and the non-overlap after CLK's edge. The budget takes the
# non-overlap alone (2 ns at least) less the latch's setup (0.5 ns): 1.5 ns from CLK's edge at the
# pin to rst, clock tree and output buffer included. Load: the rst wire (~100 um, 12 fF) and the
# gates of scnet, the CMFB and the clock generator (~20 fF).
set_output_delay -max [expr $clk_period - 1.5] -clock clk [get_ports rst]
set_output_delay -min 0 -clock clk [get_ports rst]
set_load 0.032 [get_ports rst]

# READY is a pin of the macro, read by the chip's logic: a fifth of the period.
set_output_delay -max [expr $clk_period * 0.2] -clock clk [get_ports ready]
set_output_delay -min 0 -clock clk [get_ports ready]
set_load 0.020 [get_ports ready]
