// ------------------------------------------------------------------------------
// sequencer_tb.f            sources of the sequencer testbench
// ------------------------------------------------------------------------------

rtl/sequencer.sv
model/strip_model.sv
tb/sequencer_tb.sv
