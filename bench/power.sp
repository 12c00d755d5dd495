* poplar-strip active power: wanted tone, sequencer at transistor level
* ------------------------------------------------------------------------------
* power.sp                 supply power of the whole macro while receiving
* ------------------------------------------------------------------------------

.include ../spice/poplar_strip.spice
.include ../build/flow/sequencer_routed.spice
.include adc_load.spice

.param fclk=1735.68e6
.param amp_wanted=2e-3
.param t_en=20e-9
.param flo='fclk/4'
.param fif='fclk/64'

vdd      vdd     0       {vdd}
ven      en_src  0       pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren      en_src  en      50
vclk     clk_s   0       pulse(0 {vdd} {t_en} 60p 60p {0.5/fclk-60p} {1/fclk})
rclk     clk_s   clk4    50

vwant    rf_1    0       sin(0 {amp_wanted} {flo+fif})
rs       rf_1    rf_2    50
cc       rf_2    rf_in   100p

xstrip rf_in clk4 en ready if_ip if_in if_qp if_qn if_clk vdd 0 poplar_strip

xadc  if_ip if_in if_qp if_qn if_clk adc_load

.option reltol=1e-3 klu

* mean power over the last four IF periods, 302.5 ns to 450 ns: supply, and
* what the bench's 50 ohm clock source delivers into the clk4 pin
.control
set num_threads=1
save vdd vdd#branch clk4 clk_s
tran 20p 400n 0 100p
let supply = -v(vdd) * i(vdd)
let clock = v(clk4) * (v(clk_s) - v(clk4)) / 50
meas tran supply_w avg supply from=252.5n to=400n
meas tran clock_w avg clock from=252.5n to=400n
let active_mw = (supply_w + clock_w) * 1e3
let clock_mw = clock_w * 1e3
print active_mw clock_mw
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
.endc
