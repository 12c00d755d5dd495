* csbpf_pole: passband of the second filter stage, loaded as in the strip
* ------------------------------------------------------------------------------
* csbpf_pole.sp             centre of the second filter stage
* ------------------------------------------------------------------------------

.param fclk   = 1735.68e6
.param t4     = {1/fclk}
.param tedge  = 60e-12
.param trun   = 8.37e-9
.param ttones = 12e-9
.param tstop  = 210e-9
.param amp    = 2e-6
.param flo    = {fclk/4}
.param fif    = {fclk/64}

.include strip_core.spice

* ------------------------------------------------------------------------------
* Tones into the first filter
* ------------------------------------------------------------------------------
* Complex currents at 0.75, 1 and 1.25 fIF, on the wanted side, by current
* sources that do not load the filter. The stage from CH1 to CH2 is the gm-cell
* and the second filter as the strip has them.

ilowip 0 i1p sin(0 {amp} {0.75*fif} {ttones} 0 90)
ilowqp 0 q1p sin(0 {amp} {0.75*fif} {ttones} 0 0)
ilowin 0 i1n sin(0 {amp} {0.75*fif} {ttones} 0 -90)
ilowqn 0 q1n sin(0 {amp} {0.75*fif} {ttones} 0 180)
imidip 0 i1p sin(0 {amp} {1.0*fif} {ttones} 0 90)
imidqp 0 q1p sin(0 {amp} {1.0*fif} {ttones} 0 0)
imidin 0 i1n sin(0 {amp} {1.0*fif} {ttones} 0 -90)
imidqn 0 q1n sin(0 {amp} {1.0*fif} {ttones} 0 180)
ihighip 0 i1p sin(0 {amp} {1.25*fif} {ttones} 0 90)
ihighqp 0 q1p sin(0 {amp} {1.25*fif} {ttones} 0 0)
ihighin 0 i1n sin(0 {amp} {1.25*fif} {ttones} 0 -90)
ihighqn 0 q1n sin(0 {amp} {1.25*fif} {ttones} 0 180)

.option reltol=1e-3
.save v(i1p) v(i1n) v(q1p) v(q1n) v(i2p) v(i2n) v(q2p) v(q2n) v(smp)

.control
* The operating point of the strip in hold needs a pseudo-transient: with
* ngspice's default of 100 ns steps over 10 us it stopped on a step too small
* at ss_cold, and 20 ns left the gm_if outputs 0.1 V off their rest.
optran 1 1 1 1n 2u 0
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 210n 0 100p
let zi1 = v(i1p) - v(i1n)
let zq1 = v(q1p) - v(q1n)
let zi2 = v(i2p) - v(i2n)
let zq2 = v(q2p) - v(q2n)
let smp = v(smp)
wrdata stage.dat zi1 zq1 zi2 zq2 smp
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
quit
.endc
.end
