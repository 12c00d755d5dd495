* ------------------------------------------------------------------------------
* poplar_strip.spice       receive strip macro and its analog core
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------
* Everything on the switched supply vdds, with the header that makes it.
* The sequencer outputs pwr, hold and run come in from the always-on domain.

.subckt poplar_core rf_in clk4 pwr hold run if_ip if_in if_qp if_qn if_clk clk_seq vdd vss

xheader  vdd vdds pwr vss                                       header
xbias    vdds vss nbias pbias vcm                               bias
xlnta    rf_in rf hold nbias pbias vdds vss                     lnta
xphases  clk4 run p1 p2 p3 p4 r1 r2 r3 r4 clk_seq if_clk vdds vss phases
xsampler rf p1 p2 p3 p4 r1 r2 r3 r4 hold i1p i1n q1p q1n vss  sampler
xgm_if   i1p i1n q1p q1n if_ip if_in if_qp if_qn hold nbias pbias vrest vdds vss gm_if
xcsbpf   if_ip if_in if_qp if_qn r1 r2 r3 r4 hold vrest vss   csbpf

* estimated wire loads between blocks
xw_rf    rf    vss cparasitic c=3f
xw_p1    p1    vss cparasitic c=15f
xw_p2    p2    vss cparasitic c=15f
xw_p3    p3    vss cparasitic c=15f
xw_p4    p4    vss cparasitic c=15f
xw_r1    r1    vss cparasitic c=40f
xw_r2    r2    vss cparasitic c=40f
xw_r3    r3    vss cparasitic c=40f
xw_r4    r4    vss cparasitic c=40f
xw_i1p   i1p   vss cparasitic c=8f
xw_i1n   i1n   vss cparasitic c=8f
xw_q1p   q1p   vss cparasitic c=8f
xw_q1n   q1n   vss cparasitic c=8f
xw_hold  hold  vss cparasitic c=60f
xw_run   run   vss cparasitic c=10f
xw_nbias nbias vss cparasitic c=20f
xw_pbias pbias vss cparasitic c=20f

.ends poplar_core

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

.subckt poplar_strip rf_in clk4 en ready if_ip if_in if_qp if_qn if_clk vdd vss

xcore    rf_in clk4 pwr hold run if_ip if_in if_qp if_qn if_clk clk_seq vdd vss poplar_core
xseq     en clk_seq pwr hold run ready vdd vss                  sequencer

.ends poplar_strip
