* poplar-strip chain: wanted tone alone, then passband tones and the 3fLO + fIF image
* ------------------------------------------------------------------------------
* chain.sp                 whole strip on transistors, woken by its sequencer
* ------------------------------------------------------------------------------

.include ../spice/poplar_strip.spice
.include ../spice/sequencer_cosim.spice

.param fclk=1735.68e6
.param amp_wanted=2e-3
.param amp_tone=2e-3
.param amp_image=20e-3
.param t_en=20e-9
.param t_tones=410e-9
.param t_stop=620e-9
.param flo='fclk/4'
.param fif='fclk/64'

* ------------------------------------------------------------------------------
* Antenna port
* ------------------------------------------------------------------------------
* The wanted tone runs alone until t_tones. A second transient from the
* same start can't be run, because the Icarus run behind d_cosim can't be
* reset, so the passband tones and the image join the same run there and are
* read once the filters have settled on them.

vwant    rf_1    0       sin(0 {amp_wanted} {flo+fif})
vlow     rf_2    rf_1    sin(0 {amp_tone} {flo+0.75*fif} {t_tones})
vhigh    rf_3    rf_2    sin(0 {amp_tone} {flo+1.25*fif} {t_tones})
vimage   rf_src  rf_3    sin(0 {amp_image} {3*flo+fif} {t_tones})

.include strip_drive.spice

* The run starts from zero (uic). After an operating point that needed gmin
* stepping, the Icarus run behind d_cosim never answered en, so the strip
* powers up from cold here and en waits 20 ns for the always-on side.

.control
set num_threads=1
* XSPICE devices set trtol to 1; the default of 7 with a 100 ps ceiling gave
* the same figures in half the time points (doc/failures/benches.md).
set xtrtol=7
set wr_singlescale
set wr_vecnames
save en ready if_ip if_in if_qp if_qn if_clk xstrip.clk_seq xstrip.run xstrip.xcore.vdds
+ xstrip.xcore.r1 xstrip.xcore.r2 xstrip.xcore.r3 xstrip.xcore.r4
+ xstrip.xcore.i1p xstrip.xcore.i1n xstrip.xcore.q1p xstrip.xcore.q1n
tran 20p 620n 0 100p uic

let clk_seq = v(xstrip.clk_seq)
let run = v(xstrip.run)
let vdds = v(xstrip.xcore.vdds)
let smp = v(if_clk)
let zi = v(if_ip) - v(if_in)
let zq = v(if_qp) - v(if_qn)
let r1 = v(xstrip.xcore.r1)
let r2 = v(xstrip.xcore.r2)
let r3 = v(xstrip.xcore.r3)
let r4 = v(xstrip.xcore.r4)
let zi1 = v(xstrip.xcore.i1p) - v(xstrip.xcore.i1n)
let zq1 = v(xstrip.xcore.q1p) - v(xstrip.xcore.q1n)
let out_ip = v(if_ip)
let out_in = v(if_in)
let out_qp = v(if_qp)
let out_qn = v(if_qn)
wrdata chain.dat en clk_seq run ready vdds smp zi zq r1 r2 r3 r4 zi1 zq1 out_ip out_in out_qp out_qn
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
.endc
