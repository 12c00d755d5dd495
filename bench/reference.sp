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
* Supply, enable, clock and antenna port
* ------------------------------------------------------------------------------

vdd      vdd     0       {vdd}
ven      en_src  0       pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren      en_src  en      50
vclk     clk_src 0       pulse(0 {vdd} {t_en} 60p 60p {0.5/fclk-60p} {1/fclk})
rclk     clk_src clk4    50
vwant    rf_1    0       sin(0 {amp_wanted} {flo+fif})
rsource  rf_1    rf_2    50
cblock   rf_2    rf_in   100p

* ------------------------------------------------------------------------------
* Strip and its load
* ------------------------------------------------------------------------------

xstrip rf_in clk4 en ready if_ip if_in if_qp if_qn if_clk vdd 0 poplar_strip
xload1 if_ip 0 cap_cmim w=18.26u l=18.26u
xload2 if_in 0 cap_cmim w=18.26u l=18.26u
xload3 if_qp 0 cap_cmim w=18.26u l=18.26u
xload4 if_qn 0 cap_cmim w=18.26u l=18.26u
cclock   if_clk  0       20f

.option reltol=1e-3 klu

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
