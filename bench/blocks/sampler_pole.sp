* sampler_pole: free decay of the first charge-sharing filter, loaded as in the strip
* ------------------------------------------------------------------------------
* sampler_pole.sp           own pole of the first filter
* ------------------------------------------------------------------------------

.param fclk   = 1735.68e6
.param t4     = {1/fclk}
.param tedge  = 60e-12
.param trun   = 2.37e-9
.param tkick  = 52.1e-9
.param tstop  = 82e-9
.param kick   = 1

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
csmp  smp 0 20f
cseq  clk_seq 0 10f

* next ADC on each output
xadc1 i2p 0 cap_cmim w=18.26u l=18.26u
xadc2 i2n 0 cap_cmim w=18.26u l=18.26u
xadc3 q2p 0 cap_cmim w=18.26u l=18.26u
xadc4 q2n 0 cap_cmim w=18.26u l=18.26u

* ------------------------------------------------------------------------------
* Charge step
* ------------------------------------------------------------------------------
* 100 fC out of one node of the I pair and into the other, by current pulses
* that do not load the filter. The step waits until lnta and gm_if have
* released their late precharge, about 45 ns after hold at ss_cold.

ikp   i1p 0 pulse(0 {kick*100u} {tkick} 50p 50p 0.95n 1)
ikn   0 i1n pulse(0 {kick*100u} {tkick} 50p 50p 0.95n 1)

.option reltol=1e-4
.save v(i1p) v(i1n) v(q1p) v(q1n) v(smp)

.control
* The operating point of the strip in hold needs a pseudo-transient: with
* ngspice's default of 100 ns steps over 10 us it stopped on a step too small
* at ss_cold, and 20 ns left the gm_if outputs 0.1 V off their rest.
optran 1 1 1 1n 2u 0
set num_threads=1
set wr_singlescale
set wr_vecnames

* The same run without the step gives the settling of the blocks around the
* filter, which pole.py subtracts.
foreach record pole base
  tran 5p 82n 0 50p
  let zi1 = v(i1p) - v(i1n)
  let zq1 = v(q1p) - v(q1n)
  let smp = v(smp)
  wrdata {$record}.dat zi1 zq1 smp
  rusage tranpoints
  rusage traniter
  alterparam kick = 0
  reset
end
* ngspice time of both runs, read by measure/cputime.py
rusage totalcputime
quit
.endc
.end
