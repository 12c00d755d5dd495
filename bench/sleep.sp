* poplar-strip power-down current, from a cold start and after a wake
* ------------------------------------------------------------------------------
* sleep.sp                 supply current with en low and clk4 stopped
* ------------------------------------------------------------------------------

.include ../spice/poplar_strip.spice
.include ../build/flow/sequencer_routed.spice
.include adc_load.spice

.param fclk=1735.68e6
.param amp_wanted=2e-3
.param flo='fclk/4'
.param fif='fclk/64'
.param t_wake=10e-6
.param t_sleep=10.3e-6
.param t_stop_clock=10.35e-6

* ------------------------------------------------------------------------------
* Supplies, enable and clock
* ------------------------------------------------------------------------------
* The sequencer has a source of its own, so the always-on current reads apart
* from the total. en falls while clk4 still runs, then clk4 stops.

vdd      vdd     0       {vdd}
vdd_on   vdd_on  0       {vdd}
ven      en_src  0       pwl(0 0 {t_wake} 0 {t_wake+100p} {vdd} {t_sleep} {vdd} {t_sleep+100p} 0)
ren      en_src  en      50
vclk     clk_s   0       pulse(0 {vdd} {t_wake} 60p 60p {0.5/fclk-60p} {1/fclk} {(t_stop_clock-t_wake)*fclk})
rclk     clk_s   clk4    50

vwant    rf_1    0       sin(0 {amp_wanted} {flo+fif})
rs       rf_1    rf_2    50
cc       rf_2    rf_in   100p

xcore rf_in clk4 pwr hold run if_ip if_in if_qp if_qn if_clk clk_seq vdd 0 poplar_core
xseq  en clk_seq pwr hold run ready vdd_on 0 sequencer

xadc  if_ip if_in if_qp if_qn if_clk adc_load

.option reltol=1e-3 klu

* ------------------------------------------------------------------------------
* Currents
* ------------------------------------------------------------------------------
* cold: 8 to 9 us, before the wake at 10 us; after the wake: 108 to 110 us,
* with 58 to 60 us as a check that the current has stopped moving

.control
set num_threads=1
save vdd#branch vdd_on#branch xcore.vdds
tran 1n 110u 0 20n
meas tran cold_core avg i(vdd) from=8u to=9u
meas tran cold_on avg i(vdd_on) from=8u to=9u
meas tran wake_core avg i(vdd) from=108u to=110u
meas tran wake_on avg i(vdd_on) from=108u to=110u
meas tran half_core avg i(vdd) from=58u to=60u
meas tran half_on avg i(vdd_on) from=58u to=60u
meas tran vdds_end find v(xcore.vdds) at=109u
let idd_cold_ua = -(cold_core + cold_on) * 1e6
let idd_wake_ua = -(wake_core + wake_on) * 1e6
let idd_half_ua = -(half_core + half_on) * 1e6
let idd_on_cold_ua = -cold_on * 1e6
let idd_on_wake_ua = -wake_on * 1e6
let idd_ua = idd_cold_ua
if idd_wake_ua > idd_cold_ua
  let idd_ua = idd_wake_ua
end
print idd_ua idd_cold_ua idd_wake_ua idd_half_ua idd_on_cold_ua idd_on_wake_ua
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
.endc
