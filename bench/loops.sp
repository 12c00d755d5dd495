* loops: loop gain of every feedback loop in bias, lnta and gm_if
* ------------------------------------------------------------------------------
* loops.sp                  double-injection loop gains, written as loop_*.dat
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Unbroken strip front end, for its operating point
* ------------------------------------------------------------------------------
vdd   vdd  0  {vdd}
xbias vdd 0 nbias pbias vcm bias
rsrc  0    ant  50
cext  ant  rf_in  100p
xlnta rf_in out 0 nbias pbias vdd 0 lnta
rsw   out  ch1  100
cch1  ch1  0  2.2p
rch1  ch1  0  1g
ci1p  i1p  0  2.2p
ci1n  i1n  0  2.2p
cq1p  q1p  0  2.2p
cq1n  q1n  0  2.2p
xgm   i1p i1n q1p q1n i2p i2n q2p q2n 0 nbias pbias vrest vdd 0 gm_if
ci2p  i2p  0  1.5p
ci2n  i2n  0  1.5p
cq2p  q2p  0  1.5p
cq2n  q2n  0  1.5p
rl1   i1p  0  1g
rl2   i1n  0  1g
rl3   q1p  0  1g
rl4   q1n  0  1g
rl5   i2p  0  1g
rl6   i2n  0  1g
rl7   q2p  0  1g
rl8   q2n  0  1g

* ------------------------------------------------------------------------------
* Breaks, read by bench/loop_break.py
* ------------------------------------------------------------------------------
* Each loop is broken at one wire on the side of a high-impedance node and
* measured by double injection, so the operating point and both loadings stay.
*@break b     bias  XM4   2 bias_ref         l
*@break l50   lnta  XRft  2 lnta_rsil_50     d
*@break l50   lnta  XRfb1 2 lnta_preamp_dc   d
*@break l50   lnta  XRfbo 2 lnta_output_dc   d
*@break lopen lnta  XRft  2 lnta_rsil_open   d
*@break g     gm_if XRfbip 2 gm_if_ip_dc     d
*@break g     gm_if XRfbin 2 gm_if_in_dc     d
*@break g     gm_if XRfbqp 2 gm_if_qp_dc     d
*@break g     gm_if XRfbqn 2 gm_if_qn_dc     d
*@break g     gm_if XCfip  2 gm_if_i_cm      d
*@break g     gm_if XCfin  2 gm_if_i_cm      d
*@break g     gm_if XCfqp  2 gm_if_q_cm      d
*@break g     gm_if XCfqn  2 gm_if_q_cm      d

* ------------------------------------------------------------------------------
* Broken circuit, the same front end with a second lnta whose port is open
* ------------------------------------------------------------------------------
*@ vdd   vdd  0  {vdd}
*@ xb    vdd 0 nbias d_bias_ref vcm @b
*@ rsrc  0    ant  50
*@ cext  ant  l_lnta_rsil_50  100p
*@ xl50  l_lnta_rsil_50 out50 0 nbias d_bias_ref vdd 0 @l50
*@ rsw50 out50 ch50 100
*@ cch50 ch50  0  2.2p
*@ rch50 ch50  0  1g
*@ xlo   l_lnta_rsil_open outo 0 nbias d_bias_ref vdd 0 @lopen
*@ rswo  outo  cho  100
*@ ccho  cho   0  2.2p
*@ rcho  cho   0  1g
*@ ci1p  i1p  0  2.2p
*@ ci1n  i1n  0  2.2p
*@ cq1p  q1p  0  2.2p
*@ cq1n  q1n  0  2.2p
*@ xg    i1p i1n q1p q1n i2p i2n q2p q2n 0 nbias d_bias_ref vrest vdd 0 @g
*@ ci2p  i2p  0  1.5p
*@ ci2n  i2n  0  1.5p
*@ cq2p  q2p  0  1.5p
*@ cq2n  q2n  0  1.5p
*@ rl1   i1p  0  1g
*@ rl2   i1n  0  1g
*@ rl3   q1p  0  1g
*@ rl4   q1n  0  1g
*@ rl5   i2p  0  1g
*@ rl6   i2n  0  1g
*@ rl7   q2p  0  1g
*@ rl8   q2n  0  1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(pbias) v(nbias) v(rf_in)

* The broken copies replace the circuit; t is defined so that the closed
* loop is 1/(1+t).
shell python3 $ROOT/bench/loop_break.py $ROOT/bench/loops.sp
source loops_broken.cir
op

foreach loop bias_ref lnta_rsil_50 lnta_rsil_open lnta_preamp_dc lnta_output_dc gm_if_ip_dc gm_if_in_dc gm_if_qp_dc gm_if_qn_dc gm_if_i_cm gm_if_q_cm
  alter vx_$loop acmag=1
  ac dec 20 100 1e11
  set voltage_plot = $curplot
  let vd = v(d_$loop)
  let vl = v(l_$loop)
  alter vx_$loop acmag=0
  alter ii_$loop acmag=1
  ac dec 20 100 1e11
  let il = -i(vx_$loop)
  let tv = -{$voltage_plot}.vd / {$voltage_plot}.vl
  let ti = (1 - il) / il
  let t = (tv * ti - 1) / (tv + ti + 2)
  wrdata loop_{$loop}.dat t
  alter ii_$loop acmag=0
end
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
.endc
.end
