* frontend_wake: bias, lnta and gm_if wake from a supply ramp and a hold pulse
* ------------------------------------------------------------------------------
* frontend_wake.sp          output settling of lnta and gm_if after hold
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and hold
* ------------------------------------------------------------------------------
* vdds ramps in 10 ns from the moment hold rises. hold comes from the always-on
* domain, so it is at full level while vdds is still coming up.
.param ten=10n tramp=10n thold=80n tedge=0.1n
vdds  vdds  0  pwl(0 0 {ten} 0 {ten+tramp} {vdd})
vhold hsrc  0  pwl(0 0 {ten} 0 {ten+tedge} {vdd} {ten+thold} {vdd} {ten+thold+tedge} 0)
rhold hsrc  hold  100

xbias vdds 0 nbias pbias vcm bias

* ------------------------------------------------------------------------------
* lnta: antenna port and sampler load
* ------------------------------------------------------------------------------
rsrc  0     ant    50
cext  ant   rf_in  100p
xlnta rf_in out hold nbias pbias vdds 0 lnta
rsw   out   ch1    100
cch1  ch1   0      2.2p
rch1  ch1   0      1g

* ------------------------------------------------------------------------------
* gm_if between the history capacitors of both filters
* ------------------------------------------------------------------------------
ci1p  i1p   0  2.2p
ci1n  i1n   0  2.2p
cq1p  q1p   0  2.2p
cq1n  q1n   0  2.2p
xgm   i1p i1n q1p q1n i2p i2n q2p q2n hold nbias pbias vrest vdds 0 gm_if
ci2p  i2p   0  1.5p
ci2n  i2n   0  1.5p
cq2p  q2p   0  1.5p
cq2n  q2n   0  1.5p

* The history nodes float at DC here, so each gets a leak to vss.
rl1   i1p   0  1g
rl2   i1n   0  1g
rl3   q1p   0  1g
rl4   q1n   0  1g
rl5   i2p   0  1g
rl6   i2n   0  1g
rl7   q2p   0  1g
rl8   q2n   0  1g

.option method=gear reltol=1e-4
.save v(vdds) v(xlnta.oi) v(xgm.oip) v(xgm.oin) v(xgm.oqp) v(xgm.oqn)

.control
set num_threads=1
tran 0.1n 2u 0 0.5n

* ------------------------------------------------------------------------------
* Settling against the value at the end of the run
* ------------------------------------------------------------------------------
* hold falls at ten + thold.
let release = 90n
let band    = 10m
let last    = length(time) - 1
let after   = time gt release
let before  = (time gt release - 1n) * (time le release)
if time[last] < 1.999e-6 or mean(before) = 0
  echo "frontend_wake: the run did not reach 2 us"
  quit 1
end

* An output far from mid-rail means a block that never biased, which must not pass as settled.
let supply = v(vdds)[last]
foreach node xlnta.oi xgm.oip xgm.oin xgm.oqp xgm.oqn
  let level = v($node)[last] / supply
  if level < 0.25 or level > 0.75
    echo "frontend_wake: $node ends at $&level of vdds"
    quit 1
  end
end

let wave = v(xlnta.oi)
let held = mean(wave * before) / mean(before)
let off  = abs(wave - wave[last]) * after
let lnta_settle_ns   = vecmax((off gt band) * (time - release)) * 1e9
let lnta_out_step_mv = vecmax(abs(wave - held) * after) * 1e3

let gm_if_settle_ns   = 0
let gm_if_out_step_mv = 0
foreach node xgm.oip xgm.oin xgm.oqp xgm.oqn
  let wave = v($node)
  let held = mean(wave * before) / mean(before)
  let off  = abs(wave - wave[last]) * after
  let gm_if_settle_ns   = max(gm_if_settle_ns, vecmax((off gt band) * (time - release)) * 1e9)
  let gm_if_out_step_mv = max(gm_if_out_step_mv, vecmax(abs(wave - held) * after) * 1e3)
end

let frontend_settle_ns = max(lnta_settle_ns, gm_if_settle_ns)
print frontend_settle_ns lnta_settle_ns gm_if_settle_ns lnta_out_step_mv gm_if_out_step_mv
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
.endc
.end
