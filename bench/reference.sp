* poplar-strip reference run: the wanted tone alone for 2 us after enable
* ------------------------------------------------------------------------------
* reference.sp             settled gain against the chain's reference window
* ------------------------------------------------------------------------------

.include ../spice/poplar_strip.spice
.include ../spice/sequencer_cosim.spice

.param fclk=1735.68e6
.param amp_wanted=2e-3
.param t_en=20e-9
.param t_chain=410e-9
.param t_stop=2100e-9
.param flo='fclk/4'
.param fif='fclk/64'

* ------------------------------------------------------------------------------
* Antenna port
* ------------------------------------------------------------------------------

vwant    rf_src  0       sin(0 {amp_wanted} {flo+fif})

.include strip_drive.spice

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save if_ip if_in if_qp if_qn if_clk
tran 20p 2100n 0 100p uic
let smp = v(if_clk)
let zi = v(if_ip) - v(if_in)
let zq = v(if_qp) - v(if_qn)
wrdata reference.dat smp zi zq
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
.endc
.end
