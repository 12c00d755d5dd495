* startup: bias start-up from supply ramps of 20 ns and 10 us
* ------------------------------------------------------------------------------
* startup.sp                supply ramps, reference and mirrored currents
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply ramp and hold as the sequencer drives it
* ------------------------------------------------------------------------------
* full starts the supply at vdd for the operating point; the ramps start at 0.
* hold falls 90 ns after the ramp ends, as run rises.
.param full=1 tramp=20n
vdd   vdd   0  pwl(0 {full*vdd} {tramp} {vdd})
vhold hold  0  pwl(0 0 {tramp} {(1-full)*vdd} {tramp+90n} {(1-full)*vdd} {tramp+91n} 0)

vbias vdd   vdds_b  0
vlnta vdd   vdds_l  0
vgm   vdd   vdds_g  0

xbias vdds_b 0 nbias pbias vcm bias

* ------------------------------------------------------------------------------
* lnta with its antenna port and sampler load
* ------------------------------------------------------------------------------
rsrc  0     ant    50
cext  ant   rf_in  100p
xlnta rf_in out hold nbias pbias vdds_l 0 lnta
rsw   out   ch1    100
cch1  ch1   0      2.2p

* ------------------------------------------------------------------------------
* gm_if between the history capacitors of both filters
* ------------------------------------------------------------------------------
ci1p  i1p 0 2.2p
ci1n  i1n 0 2.2p
cq1p  q1p 0 2.2p
cq1n  q1n 0 2.2p
xgm   i1p i1n q1p q1n i2p i2n q2p q2n hold nbias pbias vrest vdds_g 0 gm_if
ci2p  i2p 0 1.5p
ci2n  i2n 0 1.5p
cq2p  q2p 0 1.5p
cq2n  q2n 0 1.5p

* The history nodes float at DC in this bench, so each gets a leak to vss.
rl1   i1p 0 1g
rl2   i1n 0 1g
rl3   q1p 0 1g
rl4   q1n 0 1g
rl5   i2p 0 1g
rl6   i2n 0 1g
rl7   q2p 0 1g
rl8   q2n 0 1g
rl9   ch1 0 1g

.option method=gear reltol=1e-4
.save i(vbias) i(vlnta) i(vgm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at full supply, the converged values
op
let ibias = i(vbias)
let ilnta = i(vlnta)
let igm = i(vgm)
wrdata startup_op.dat ibias ilnta igm

* ramp of 20 ns
alterparam full=0
reset
tran 0.2n 1.12u
let ibias = i(vbias)
let ilnta = i(vlnta)
let igm = i(vgm)
wrdata startup_20ns.dat ibias ilnta igm

* ramp of 10 us
alterparam tramp=10u
reset
tran 2n 11.1u
let ibias = i(vbias)
let ilnta = i(vlnta)
let igm = i(vgm)
wrdata startup_10us.dat ibias ilnta igm
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
.endc
.end
