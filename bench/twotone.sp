* poplar-strip in-band two-tone: IM3 on the passband centre
* ------------------------------------------------------------------------------
* twotone.sp               third-order intercept of the whole strip
* ------------------------------------------------------------------------------

.include ../spice/poplar_strip.spice
.include ../spice/sequencer_cosim.spice

.param fclk=1735.68e6
.param amp_pilot=2e-3
.param amp_tone=3.5e-3
.param t_en=20e-9
.param flo='fclk/4'
.param fif='fclk/64'

* ------------------------------------------------------------------------------
* Supply, enable and clock
* ------------------------------------------------------------------------------
* Strip a takes a small pilot at fLO + fIF for the gain there. Strip b takes
* tones at fLO + 5/4 fIF and fLO + 6/4 fIF, whose lower IM3 lands on fIF.

vdd      vdd     0       {vdd}
ven      en_src  0       pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren      en_src  en      50
vclk_a   clk_a_s 0       pulse(0 {vdd} {t_en} 60p 60p {0.5/fclk-60p} {1/fclk})
rclk_a   clk_a_s clk_a   50
vclk_b   clk_b_s 0       pulse(0 {vdd} {t_en} 60p 60p {0.5/fclk-60p} {1/fclk})
rclk_b   clk_b_s clk_b   50

vpilot_a rf_a_1  0       sin(0 {amp_pilot} {flo+fif})
rs_a     rf_a_1  rf_a_2  50
cc_a     rf_a_2  rf_a    100p

vone_b   rf_b_1  0       sin(0 {amp_tone} {flo+1.25*fif})
vtwo_b   rf_b_2  rf_b_1  sin(0 {amp_tone} {flo+1.5*fif})
rs_b     rf_b_2  rf_b_3  50
cc_b     rf_b_3  rf_b    100p

xa   rf_a clk_a pwr hold run a_ip a_in a_qp a_qn a_clk clk_seq   vdd 0 poplar_core
xb   rf_b clk_b pwr hold run b_ip b_in b_qp b_qn b_clk clk_seq_b vdd 0 poplar_core
xseq en clk_seq pwr hold run ready vdd 0 sequencer

xload_a1 a_ip 0 cap_cmim w=18.26u l=18.26u
xload_a2 a_in 0 cap_cmim w=18.26u l=18.26u
xload_a3 a_qp 0 cap_cmim w=18.26u l=18.26u
xload_a4 a_qn 0 cap_cmim w=18.26u l=18.26u
xload_b1 b_ip 0 cap_cmim w=18.26u l=18.26u
xload_b2 b_in 0 cap_cmim w=18.26u l=18.26u
xload_b3 b_qp 0 cap_cmim w=18.26u l=18.26u
xload_b4 b_qn 0 cap_cmim w=18.26u l=18.26u

.option method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save a_ip a_in a_qp a_qn a_clk b_ip b_in b_qp b_qn b_clk
tran 20p 450n 0 20p

let smp = v(a_clk)
let zi = v(a_ip) - v(a_in)
let zq = v(a_qp) - v(a_qn)
wrdata twotone_pilot.dat smp zi zq

let smp = v(b_clk)
let zi = v(b_ip) - v(b_in)
let zq = v(b_qp) - v(b_qn)
wrdata twotone_tones.dat smp zi zq
.endc
