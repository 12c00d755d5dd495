* ------------------------------------------------------------------------------
* strip_core.spice          the strip without header and sequencer, for block benches
* ------------------------------------------------------------------------------
* Included by sampler_pole.sp and csbpf_pole.sp, which set fclk, t4, tedge and
* trun (the instant that run rises and hold falls) and read the filters' nodes.
* vdds is driven directly; run and hold come from sources through 1 kohm.

* ------------------------------------------------------------------------------
* Supply, clock, run and hold
* ------------------------------------------------------------------------------

vdds  vdds     0  {vdd}
vclk  clk_src  0  pulse(0 {vdd} 0.3n {tedge} {tedge} {t4/2-tedge} {t4})
rclk  clk_src  clk4  50
vrun  run_src  0  pulse(0 {vdd} {trun} 100p 100p 1 2)
rrun  run_src  run  1k
vhold hold_src 0  pulse({vdd} 0 {trun} 100p 100p 1 2)
rhold hold_src hold 1k

* ------------------------------------------------------------------------------
* Strip without its header and sequencer
* ------------------------------------------------------------------------------

rsrc  0    ant    50
cext  ant  rf_in  100p
xbias vdds 0 nbias pbias vcm bias
xlnta rf_in rf hold nbias pbias vdds 0 lnta
xph   clk4 run p1 p2 p3 p4 r1 r2 r3 r4 clk_seq smp vdds 0 phases
xs    rf p1 p2 p3 p4 r1 r2 r3 r4 hold i1p i1n q1p q1n 0 sampler
xgm   i1p i1n q1p q1n i2p i2n q2p q2n hold nbias pbias vrest vdds 0 gm_if
xc    i2p i2n q2p q2n r1 r2 r3 r4 hold vrest 0 csbpf
cseq  clk_seq 0 10f

* next ADC on each output
.include ../adc_load.spice
xadc  i2p i2n q2p q2n smp adc_load
