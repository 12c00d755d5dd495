// ------------------------------------------------------------------------------
// sequencer_reset_tb.f      sources of the sequencer reset test
// ------------------------------------------------------------------------------

rtl/sequencer.sv
tb/sequencer_reset_tb.sv
