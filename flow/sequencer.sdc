# ------------------------------------------------------------------------------
# sequencer.sdc             sequencer timing at 108.48 MHz
# ------------------------------------------------------------------------------

current_design sequencer

set period 9.218

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# The flops take clk through the isolation AND. No generated clock is put on
# isolation/X, because OpenSTA then infers no clock-gating check on the AND
# and the report could not list it.

create_clock -name clk -period $period [get_ports clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# hold reaches the precharge switches of every block over a long wire
set_load 0.02 [all_outputs]
set_load 0.1  [get_ports hold]
set_max_fanout 8 [current_design]

set_input_delay 0 -clock clk [get_ports en]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------
# en is asynchronous to clk. It enables the clock at isolation/B, resets every
# flop and drives pwr and hold, so the clock-gating checks at the AND and the
# recovery and removal checks at RESET_B do not apply, and no path from en is
# timed. Two flops retime the reset release on the gated clock. The flow
# report lists the checks that this exception removes.

set_false_path -from [get_ports en]
