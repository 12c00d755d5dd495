* phases_timing: gaps, edges, clocks and power of the phase generator
* ------------------------------------------------------------------------------
* phases_timing.sp         gaps, edges, clocks and power of phases
* ------------------------------------------------------------------------------

.param fclk  = 1735.68e6
.param t4    = {1/fclk}
.param tedge = 60p
.param trun  = 12.37n

* supply, clock, run and hold
Vdds  vdds 0 PWL(0 0 1n {vdd})
Vclk  clk_src 0 PULSE(0 {vdd} 0.3n {tedge} {tedge} {t4/2-tedge} {t4})
Rclk  clk_src clk4 50
Vrun  run_src 0 PULSE(0 {vdd} {trun} 100p 100p 1 2)
Rrun  run_src run 1k
Vhold hold_src 0 PULSE({vdd} 0 {trun} 100p 100p 1 2)
Rhold hold_src hold 1k

* generator and its loads
xph   clk4 run p1 p2 p3 p4 r1 r2 r3 r4 clk_seq smp vdds 0 phases
xs    rf p1 p2 p3 p4 r1 r2 r3 r4 hold i1p i1n q1p q1n 0 sampler
xc    i2p i2n q2p q2n r1 r2 r3 r4 hold vrest 0 csbpf
Cout  rf rf_lnta 5p
Rout  rf_lnta 0 8.6k
.include ../adc_load.spice
xadc  i2p i2n q2p q2n smp adc_load
Cseq  clk_seq 0 10f

.option reltol=1e-4 method=gear
.tran 5p 48n 0 20p
.save v(p1) v(p2) v(p3) v(p4) v(r1) v(r2) v(r3) v(r4) v(smp) v(clk_seq) v(vdds) i(Vdds)

.control
set num_threads=1
run

* ------------------------------------------------------------------------------
* Levels and window
* ------------------------------------------------------------------------------
* two rotation cycles, starting well after run

let tlo    = 4/1735.68e6
let trun   = 12.37n
let tstart = 20n
let tstop  = tstart + 8*tlo
let span   = 0.125*tlo
meas tran vsup avg v(vdds) from=$&tstart to=$&tstop > /dev/null
let vh  = 0.5*vsup
let v20 = 0.2*vsup
let v80 = 0.8*vsup

* ------------------------------------------------------------------------------
* Start-up order
* ------------------------------------------------------------------------------

foreach sig p1 p2 p3 p4 r1 r2 r3 r4 smp
  let peak = vsup
  meas tran peak max v($sig) from=1.5n to=$&trun > /dev/null
  if peak > vh
    echo "error: phases_timing: $sig pulses while run is low"
    quit 1
  end
end

foreach group p r
  foreach k 1 2 3 4
    let first$k = -1
    meas tran first$k when v($group$k)=$&vh rise=1 td=$&trun > /dev/null
    if first$k < 0
      echo "error: phases_timing: $group$k never rises after run"
      quit 1
    end
  end
  if (first1 > first2) | (first1 > first3) | (first1 > first4)
    echo "error: phases_timing: phase 1 of group $group does not come first after run"
    quit 1
  end
end

* ------------------------------------------------------------------------------
* Gaps
* ------------------------------------------------------------------------------
* A rise of another phase of the group within half a clk4 period of a fall
* marks consecutive phases; every fall must find exactly one.

let gap = 1
foreach group p r
  let falls = 8
  strcmp rotation $group r
  if $rotation = 0
    let falls = 2
  end
  foreach k 1 2 3 4
    let n = 1
    while n <= falls
      let tf = -1
      meas tran tf when v($group$k)=$&vh fall=$&n td=$&tstart > /dev/null
      if tf < 0
        echo "error: phases_timing: $group$k has too few falls in the window"
        quit 1
      end
      let found = 0
      foreach j 1 2 3 4
        if $j <> $k
          let tr = -1
          let from = tf - span
          meas tran tr when v($group$j)=$&vh rise=1 td=$&from > /dev/null
          if (tr > 0) & (abs(tr - tf) < span)
            let found = found + 1
            let gap = min(gap, tr - tf)
          end
        end
      end
      if found <> 1
        echo "error: phases_timing: a fall of $group$k has no single partner rise"
        quit 1
      end
      let n = n + 1
    end
  end
end

* ------------------------------------------------------------------------------
* Edges of p1 and r1
* ------------------------------------------------------------------------------

let slowest = 0
foreach sig p1 r1
  let n = 1
  while n <= 2
    let ta = -1
    let tb = -1
    meas tran ta when v($sig)=$&v20 rise=$&n td=$&tstart > /dev/null
    meas tran tb when v($sig)=$&v80 rise=1 td=$&ta > /dev/null
    if (ta < 0) | (tb < 0)
      echo "error: phases_timing: no rising edge of $sig"
      quit 1
    end
    let slowest = max(slowest, tb - ta)
    let ta = -1
    let tb = -1
    meas tran ta when v($sig)=$&v80 fall=$&n td=$&tstart > /dev/null
    meas tran tb when v($sig)=$&v20 fall=1 td=$&ta > /dev/null
    if (ta < 0) | (tb < 0)
      echo "error: phases_timing: no falling edge of $sig"
      quit 1
    end
    let slowest = max(slowest, tb - ta)
    let n = n + 1
  end
end

* ------------------------------------------------------------------------------
* clk_seq, sample clock and power
* ------------------------------------------------------------------------------
* The first clk_seq period after tstart can still carry the start of the
* rotation outputs, so the period is read between the second and third rises.

let ta = -1
let tb = -1
meas tran ta when v(clk_seq)=$&vh rise=2 td=$&tstart > /dev/null
meas tran tb when v(clk_seq)=$&vh rise=3 td=$&tstart > /dev/null
if (ta < 0) | (tb < 0)
  echo "error: phases_timing: clk_seq does not toggle"
  quit 1
end
let clk_seq_mhz = 1e-6/(tb - ta)

* distance from each smp rise to the nearest r edge, before or after
let smp_to_r = 1
let n = 1
while n <= 8
  let ts = -1
  meas tran ts when v(smp)=$&vh rise=$&n td=$&tstart > /dev/null
  if ts < 0
    echo "error: phases_timing: too few smp edges"
    quit 1
  end
  foreach k 1 2 3 4
    foreach from 0 1
      let te = -1
      let after = ts - $from*tlo
      meas tran te when v(r$k)=$&vh cross=1 td=$&after > /dev/null
      if te > 0
        let smp_to_r = min(smp_to_r, abs(te - ts))
      end
    end
  end
  let n = n + 1
end

meas tran idd avg i(Vdds) from=$&tstart to=$&tstop > /dev/null
let phases_mw = -1e3*idd*vsup

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let phases_gap_ps  = 1e12*gap
let phases_rise_ps = 1e12*slowest
let smp_to_r_ps    = 1e12*smp_to_r
echo "phases_gap_ps = $&phases_gap_ps"
echo "phases_rise_ps = $&phases_rise_ps"
echo "clk_seq_mhz = $&clk_seq_mhz"
echo "smp_to_r_ps = $&smp_to_r_ps"
echo "phases_mw = $&phases_mw"
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
quit
.endc
.end
