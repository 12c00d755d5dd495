* ------------------------------------------------------------------------------
* sequencer_cosim.spice     sequencer RTL in Icarus through d_cosim
* ------------------------------------------------------------------------------

.subckt sequencer en clk pwr hold run ready vdd vss

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* One threshold at vdd/2, so a slow clk edge never passes through x and is
* never counted twice. Bridge levels are referred to ground, so vss must be 0.

Ainputs [en clk] [en_logic clk_logic] sequencer_inputs
.model sequencer_inputs adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                                  rise_delay=1p fall_delay=1p)

* ------------------------------------------------------------------------------
* RTL
* ------------------------------------------------------------------------------
* Icarus maps the module's ports in declaration order, inputs (en clk) first.
* Signoff replaces $ROOT with the project's root.

* The output delay is 100 ps, about a kit flip-flop's clock to output. With 1 ps
* the pwr event after en was lost at ss_hot whenever ngspice rejected the next
* analog step, and vdds never rose.

Artl [en_logic clk_logic] [pwr_logic hold_logic run_logic ready_logic] sequencer_rtl
.model sequencer_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
+                            delay=100p)

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* An unknown output is driven to vdd/2, where the kit buffer shows it.

Aoutputs [pwr_logic hold_logic run_logic ready_logic]
+        [pwr_drive hold_drive run_drive ready_drive] sequencer_outputs
.model sequencer_outputs dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                                   t_rise=50p t_fall=50p)

* kit buffers at transistor level
Xpwr_buffer   pwr   pwr_drive   vdd vss sg13g2_buf_1
Xhold_buffer  hold  hold_drive  vdd vss sg13g2_buf_1
Xrun_buffer   run   run_drive   vdd vss sg13g2_buf_1
Xready_buffer ready ready_drive vdd vss sg13g2_buf_1

.ends sequencer
