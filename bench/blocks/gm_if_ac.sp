* gm_if_ac: IF transconductance, output resistance and CH1 loading
* ------------------------------------------------------------------------------
* gm_if_ac.sp               gm_if small-signal figures at one corner
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vgm   vdd   vdds_g  0
xbias vdd 0 nbias pbias vcm bias
vhold hold  0  0

* ------------------------------------------------------------------------------
* Inputs: the I pair driven in antiphase, the Q pair on its history capacitors
* ------------------------------------------------------------------------------
* The strip drives each pair differentially, which the pair's common-mode loop
* does not see.
vin   i1p   0  dc 0 ac 1
vinn  i1n   0  dc 0 ac 1 180
cq1p  q1p   0  2.2p
cq1n  q1n   0  2.2p

xdut  i1p i1n q1p q1n i2p i2n q2p q2n hold nbias pbias vrest vdds_g 0 gm_if

* ------------------------------------------------------------------------------
* Outputs: the I pair at AC ground through vout and voutn, the Q pair on CH2
* ------------------------------------------------------------------------------
vout  i2p   0  dc 0 ac 0
voutn i2n   0  dc 0 ac 0 180
cq2p  q2p   0  1.5p
cq2n  q2n   0  1.5p

.control
set num_threads=1
op
let gm_if_mw = i(vgm) * v(vdd) * 1e3
print gm_if_mw

* transconductance i1p to i2p (inverting) and the load that the input puts on CH1
ac lin 1 27.12e6 27.12e6
let gm_if_gm_ms = mag(i(vout)) * 1e3
let yin = -i(vin)
let gm_if_input_lambda = 2.3046e-9 * real(yin) / 2.2e-12
let gm_if_cin_ff = imag(yin) / (2 * pi * 27.12e6) * 1e15
print gm_if_gm_ms gm_if_input_lambda gm_if_cin_ff

* output admittance at i2p through the coupling capacitor, the pair in antiphase
alter vin acmag=0
alter vinn acmag=0
alter vout acmag=1
alter voutn acmag=1
ac lin 1 27.12e6 27.12e6
let yout = -i(vout)
let gm_if_rout_kohm = 1 / real(yout) / 1e3
let gm_if_lambda = 2.3046e-9 / (gm_if_rout_kohm * 1e3 * 1.5e-12)
let gm_if_cout_ff = imag(yout) / (2 * pi * 27.12e6) * 1e15
print gm_if_rout_kohm gm_if_lambda gm_if_cout_ff
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
.endc
.end
