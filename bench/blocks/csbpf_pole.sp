* csbpf_pole: free decay of the second charge-sharing filter
* ------------------------------------------------------------------------------
* csbpf_pole.sp              free decay of the second complex filter
* ------------------------------------------------------------------------------

.param fclk  = 1735.68e6
.param t4    = {1/fclk}
.param tedge = 60p
.param trun  = 8.37n
.param tkick = 24.1n

* supply, clock, run and hold
Vdds  vdds 0 {vdd}
Vclk  clk_src 0 PULSE(0 {vdd} 0.3n {tedge} {tedge} {t4/2-tedge} {t4})
Rclk  clk_src clk4 50
Vrun  run_src 0 PULSE(0 {vdd} {trun} 100p 100p 1 2)
Rrun  run_src run 1k
Vhold hold_src 0 PULSE({vdd} 0 {trun} 100p 100p 1 2)
Rhold hold_src hold 1k

* generator and both filters
xph   clk4 run p1 p2 p3 p4 r1 r2 r3 r4 clk_seq smp vdds 0 phases
xs    rf p1 p2 p3 p4 r1 r2 r3 r4 hold i1p i1n q1p q1n 0 sampler
xc    i2p i2n q2p q2n r1 r2 r3 r4 hold 0 csbpf
Csmp  smp 0 20f
Cseq  clk_seq 0 10f

* lnta output resistance through its coupling capacitor
Cout  rf rf_lnta 5p
Rout  rf_lnta 0 8.6k

* next ADC on each output
Xadc1 i2p 0 cap_cmim w=18.26u l=18.26u
Xadc2 i2n 0 cap_cmim w=18.26u l=18.26u
Xadc3 q2p 0 cap_cmim w=18.26u l=18.26u
Xadc4 q2n 0 cap_cmim w=18.26u l=18.26u

* gm_if output resistance on each history node, through a coupling capacitor
Cgip  i2p gip 5p
Rgip  gip 0 27k
Cgin  i2n gin 5p
Rgin  gin 0 27k
Cgqp  q2p gqp 5p
Rgqp  gqp 0 27k
Cgqn  q2n gqn 5p
Rgqn  gqn 0 27k

* Charge step into the I pair only (about 25 fC each way, through 1 kohm).
* Equal capacitors hang on the Q pair, so the four branches stay alike.
Vkp   kick_p 0 PULSE(0 {vdd} {tkick} 50p 50p 1 2)
Vkn   kick_n 0 PULSE({vdd} 0 {tkick} 50p 50p 1 2)
Rkp   kick_p kp 1k
Rkn   kick_n kn 1k
Rkq   kq 0 1k
Xkip  kp i2p cap_cmim w=3.65u l=3.65u
Xkin  kn i2n cap_cmim w=3.65u l=3.65u
Xkqp  kq q2p cap_cmim w=3.65u l=3.65u
Xkqn  kq q2n cap_cmim w=3.65u l=3.65u

.option reltol=1e-4 method=gear
.tran 5p 64n 0 20p
.save v(i2p) v(i2n) v(q2p) v(q2n) v(smp)

.control
set num_threads=1
run
let zi  = v(i2p) - v(i2n)
let zq  = v(q2p) - v(q2n)
let smp = v(smp)
set wr_singlescale
set wr_vecnames
wrdata pole.dat zi zq smp
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
quit
.endc
.end
