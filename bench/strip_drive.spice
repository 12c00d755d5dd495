* ------------------------------------------------------------------------------
* strip_drive.spice         supply, enable, clock, source and load of the strip
* ------------------------------------------------------------------------------
* Included by chain.sp and reference.sp, which set fclk and t_en and drive
* rf_src with their own tones. en rises at t_en and the 4fLO clock starts
* there; the antenna source is 50 ohm behind the off-chip 100 pF coupling.

vdd      vdd     0       {vdd}
ven      en_src  0       pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren      en_src  en      50
vclk     clk_src 0       pulse(0 {vdd} {t_en} 60p 60p {0.5/fclk-60p} {1/fclk})
rclk     clk_src clk4    50
rsource  rf_src  rf_5    50
cblock   rf_5    rf_in   100p

xstrip rf_in clk4 en ready if_ip if_in if_qp if_qn if_clk vdd 0 poplar_strip

* next ADC: 500 fF sampling capacitors and its clock input
.include adc_load.spice
xadc  if_ip if_in if_qp if_qn if_clk adc_load

.option reltol=1e-3 klu
