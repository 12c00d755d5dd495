* poplar-strip power-down current, from a cold start and after a wake
* ------------------------------------------------------------------------------
* sleep.sp                 supply current with en low and clk4 stopped
* ------------------------------------------------------------------------------

.include ../spice/poplar_strip.spice
.include ../build/rtl/sequencer_cells.spice

.param fclk=1735.68e6
.param amp_wanted=2e-3
.param flo='fclk/4'
.param fif='fclk/64'
.param t_wake=10e-6
.param t_sleep=10.3e-6
.param t_stop_clock=10.35e-6
.param t_end=110e-6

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

xload1 if_ip 0 cap_cmim w=18.26u l=18.26u
xload2 if_in 0 cap_cmim w=18.26u l=18.26u
xload3 if_qp 0 cap_cmim w=18.26u l=18.26u
xload4 if_qn 0 cap_cmim w=18.26u l=18.26u
cclock if_clk 0 20f

.option reltol=1e-3 klu
.tran 1n {t_end} 0 20n

* ------------------------------------------------------------------------------
* Currents
* ------------------------------------------------------------------------------

.meas tran cold_core   avg i(vdd) from={t_wake-2u} to={t_wake-1u}
.meas tran cold_on     avg i(vdd_on) from={t_wake-2u} to={t_wake-1u}
.meas tran wake_core   avg i(vdd) from={t_end-2u}  to={t_end}
.meas tran wake_on     avg i(vdd_on) from={t_end-2u}  to={t_end}
.meas tran half_core   avg i(vdd) from={t_end-52u} to={t_end-50u}
.meas tran half_on     avg i(vdd_on) from={t_end-52u} to={t_end-50u}
.meas tran vdds_end    find v(xcore.vdds) at={t_end}
.meas tran idd_cold_ua param='-(cold_core+cold_on)*1e6'
.meas tran idd_wake_ua param='-(wake_core+wake_on)*1e6'
.meas tran idd_ua      param='max(idd_cold_ua, idd_wake_ua)'
.meas tran idd_on_ua   param='-min(cold_on, wake_on)*1e6'
.meas tran idd_half_ua param='-(half_core+half_on)*1e6'

.control
set num_threads=1
save vdd#branch vdd_on#branch xcore.vdds
run
.endc
