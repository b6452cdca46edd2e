# ---------------------------------------------------------------------------
# constraint.sdc  timing constraints of mt_cal
# ---------------------------------------------------------------------------
current_design mt_cal

# clock
set clk_period 31.25
create_clock -name CLK_REF -period $clk_period [get_ports CLK_REF]
set_clock_uncertainty -setup 0.2 [get_clocks CLK_REF]
set_clock_uncertainty -hold  0.1 [get_clocks CLK_REF]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drivers and loads
# Outputs drive the analog gates of the DAC switches and the replica's bias
# gates through a short wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# inputs
set_input_delay 2.0 -clock CLK_REF [all_inputs -no_clocks]

# OSC_CLK is the comparator's output, asynchronous to CLK_REF. Its only load
# is the first flop of the two-flop synchroniser osc_sync, and the second
# flop gives the first a whole period to resolve, so the path into the first
# stage is false.
set_false_path -from [get_ports OSC_CLK]

# EN is the asynchronous reset: it clears every flop at once, and its rising
# edge is asynchronous to CLK_REF. The first edge after release moves only
# state[0] and OSC_EN, and either outcome is a valid sequence, so removal is
# not checked. Release stays bounded to one period, so that every flop
# leaves reset within one edge of the others.
set_max_delay $clk_period -from [get_ports EN] -ignore_clock_latency
set_false_path -hold -from [get_ports EN]

# TARGET is a static setting: the host sets it before EN rises and holds it
# through the search, so no path from it is timed.
set_false_path -from [get_ports {TARGET[*]}]

# outputs
# CODE, OSC_EN, KICK, DONE and CAL_ERR drive analog switches that sample
# nothing; the delay bounds clock-to-output within the period.
set_output_delay -max 2.0 -clock CLK_REF [all_outputs]
set_output_delay -min 0.0 -clock CLK_REF [all_outputs]
