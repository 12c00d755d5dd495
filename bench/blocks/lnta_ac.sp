* lnta_ac: lnta transconductance, shaping, match and output resistance
* ------------------------------------------------------------------------------
* lnta_ac.sp                lnta small-signal figures at one corner
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vlnta vdd   vdds_l  0
xbias vdd 0 nbias pbias vcm bias

* ------------------------------------------------------------------------------
* Antenna port: 50 ohm source, off-chip 100 pF coupling
* ------------------------------------------------------------------------------
vsrc  src   0  dc 0 ac 1
rsrc  src   ant  50
cext  ant   rf_in  100p
vhold hold  0  0

xdut  rf_in out hold nbias pbias vdds_l 0 lnta

* out is held at AC ground; vout also injects for the output admittance
vout  out   0  dc 0 ac 0

.control
set num_threads=1
op
let lnta_mw = i(vlnta) * v(vdd) * 1e3
let rf_in_dc_v = v(rf_in)
print lnta_mw rf_in_dc_v

* shaping path from pre to sf2 a decade below the wanted tone, the loss reference
ac lin 1 46.104e6 46.104e6
let hlow = mag(v(xdut.sf2) / v(xdut.pre))

ac lin 1 1328.88e6 1328.88e6
let gimage = mag(i(vout))

ac lin 1 461.04e6 461.04e6
let lnta_gm_ms = mag(i(vout)) * 1e3
let lnta_ratio_db = 20 * log10(mag(i(vout)) / ac2.gimage)

* loss: drop of v(sf2)/v(pre) at 461.04 MHz against 46.104 MHz (both RC pairs and both followers)
let lnta_loss_db = 20 * log10(ac1.hlow / mag(v(xdut.sf2) / v(xdut.pre)))
let zin = v(ant) / (-i(vsrc))
let lnta_s11_db = 20 * log10(mag((zin - 50) / (zin + 50)))
print lnta_gm_ms lnta_ratio_db lnta_loss_db lnta_s11_db

* output admittance through the coupling capacitor at 461.04 MHz
alter vsrc acmag=0
alter vout acmag=1
ac lin 1 461.04e6 461.04e6
let lnta_rout_kohm = 1 / real(-i(vout)) / 1e3
let lnta_cout_ff = imag(-i(vout)) / (2 * pi * 461.04e6) * 1e15
print lnta_rout_kohm lnta_cout_ff
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
.endc
.end
