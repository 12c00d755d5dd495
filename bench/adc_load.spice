* ------------------------------------------------------------------------------
* adc_load.spice            sampling capacitors of the next ADC
* ------------------------------------------------------------------------------

* 18.26 um square cap_cmim, 500 fF
.subckt adc_load ip in qp qn clk
xip ip  0 cap_cmim w=18.26u l=18.26u
xin in  0 cap_cmim w=18.26u l=18.26u
xqp qp  0 cap_cmim w=18.26u l=18.26u
xqn qn  0 cap_cmim w=18.26u l=18.26u
cclk clk 0 20f
.ends adc_load
