* poplar-strip in-band two-tone: IM3 on the passband centre
* ------------------------------------------------------------------------------
* twotone.sp               third-order intercept of the whole strip
* ------------------------------------------------------------------------------

.include ../spice/poplar_strip.spice
.include ../spice/sequencer_cosim.spice
.include adc_load.spice

.param fclk=1735.68e6
.param amp_pilot=2e-3
.param amp_tone=3.5e-3
.param t_en=20e-9
.param t_tones=410e-9
.param flo='fclk/4'
.param fif='fclk/64'
.param pilot_turns='(flo+fif)*t_tones'
.param cancel_deg='180+360*(pilot_turns-floor(pilot_turns))'

vdd      vdd     0       {vdd}
ven      en_src  0       pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren      en_src  en      50
vclk     clk_src 0       pulse(0 {vdd} {t_en} 60p 60p {0.5/fclk-60p} {1/fclk})
rclk     clk_src clk4    50

* ------------------------------------------------------------------------------
* Antenna port
* ------------------------------------------------------------------------------
* A small pilot at fLO + fIF gives the gain at fIF until t_tones. There a
* second source cancels it, and tones at fLO + 5/4 fIF and fLO + 6/4 fIF start,
* whose lower IM3 lands on fIF. The cancelling source holds a constant level
* before t_tones, which the coupling capacitor blocks.

vpilot   rf_1    0       sin(0 {amp_pilot} {flo+fif})
vcancel  rf_2    rf_1    sin(0 {amp_pilot} {flo+fif} {t_tones} 0 {cancel_deg})
vone     rf_3    rf_2    sin(0 {amp_tone} {flo+1.25*fif} {t_tones})
vtwo     rf_4    rf_3    sin(0 {amp_tone} {flo+1.5*fif} {t_tones})
rsource  rf_4    rf_5    50
cblock   rf_5    rf_in   100p

xstrip rf_in clk4 en ready if_ip if_in if_qp if_qn if_clk vdd 0 poplar_strip

xadc  if_ip if_in if_qp if_qn if_clk adc_load

.option reltol=1e-3 klu

* The run starts from zero (uic). After an operating point that needed gmin
* stepping, the Icarus run behind d_cosim never answered en, so the strip
* powers up from cold here and en waits 20 ns for the always-on side.

.control
set num_threads=1
* trtol back at its default, as in the chain deck
set xtrtol=7
set wr_singlescale
set wr_vecnames
save if_ip if_in if_qp if_qn if_clk
tran 20p 620n 0 100p uic

let smp = v(if_clk)
let zi = v(if_ip) - v(if_in)
let zq = v(if_qp) - v(if_qn)
wrdata twotone.dat smp zi zq
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
.endc
