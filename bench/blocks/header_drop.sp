header drop, wake and off-current
* ------------------------------------------------------------------------------
* header_drop.sp            header drop, wake time and off-current
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Drop at 10 mA
* ------------------------------------------------------------------------------

Vsupply_drop vdd_drop 0 {vdd}
Vpwr_drop  pwr_source_drop 0 {vdd}
Rpwr_drop  pwr_source_drop pwr_drop 1k
Xdrop      vdd_drop vdds_drop pwr_drop 0 header
Iload_drop vdds_drop 0 10m

* ------------------------------------------------------------------------------
* Wake into 30 pF and 10 mA
* ------------------------------------------------------------------------------
* The load resistor draws 10 mA at vdd and nothing while vdds is down.

Vsupply_wake vdd_wake 0 {vdd}
Vpwr_wake  pwr_source_wake 0 PWL(0 0 10n 0 10.05n {vdd})
Rpwr_wake  pwr_source_wake pwr_wake 1k
Xwake      vdd_wake vdds_wake pwr_wake 0 header
Cstrip_wake vdds_wake 0 30p
Rload_wake  vdds_wake 0 {vdd/10m}

* ------------------------------------------------------------------------------
* Off after sleep entry
* ------------------------------------------------------------------------------
* On from the start, off at 10 ns. 1 kohm keeps vdds near 0 V, which is the
* worst case for the switch's drain bias.

Vsupply_off  vdd_off  0 {vdd}
Vpwr_off   pwr_source_off 0 PWL(0 {vdd} 10n {vdd} 10.05n 0)
Rpwr_off   pwr_source_off pwr_off 1k
Xoff       vdd_off vdds_off pwr_off 0 header
Cstrip_off vdds_off 0 30p
Rleak_off  vdds_off 0 1k

.csparam supply = {vdd}
.save v(vdd_drop) v(vdds_drop) v(pwr_wake) v(vdds_wake) i(Vsupply_wake) i(Vsupply_off)

.control
set num_threads=1
option method=gear reltol=1e-4

tran 10p 400n 0 50p

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Each result starts negative, so a measure that finds nothing is caught.

let half     = supply / 2
let window   = supply - 0.015
let drop     = -1
let pwr_rise = -1
let settled  = -1
let vdds_end = -1
let iwake    = 1
let ioff     = 1
let drop_trace = v(vdd_drop) - v(vdds_drop)
meas tran drop     find drop_trace at=400n > /dev/null
meas tran pwr_rise when v(pwr_wake)=$&half rise=1 > /dev/null
meas tran settled  when v(vdds_wake)=$&window rise=last > /dev/null
meas tran vdds_end find v(vdds_wake) at=400n > /dev/null
meas tran iwake    min i(Vsupply_wake) from=10n to=100n > /dev/null
meas tran ioff     avg i(Vsupply_off) from=300n to=400n > /dev/null

if drop < 0 or pwr_rise < 0 or settled < 0 or vdds_end < 0 or iwake > 0 or ioff > 0
  echo "header_drop: a measure found nothing"
  quit 1
end
if vdds_end < window
  echo "header_drop: vdds ends more than 15 mV below vdd"
  quit 1
end

let header_drop_mv     = drop * 1e3
let header_wake_ns     = (settled - pwr_rise) * 1e9
let header_off_ua      = -ioff * 1e6
let header_inrush_ma   = -iwake * 1e3
print header_drop_mv header_wake_ns header_off_ua header_inrush_ma
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
.endc

.end
