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

.include strip_core.spice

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
