# bias: design failures and open figures

## 1. Design

bias is a beta multiplier. M1 and M2 (K = 8 units of M1) are sg13_lv_nmos at L = 0.13 um, the length and
current density of the signal NMOS in lnta and gm_if, and Rs (rppd, 2 kohm) sets 58 uA per branch at tt.
M3 and M4 mirror at L = 1 um. Ms1 to Ms3 form the start-up, and Rv1 and Rv2 give vcm = vdds/2.

## 2. Failures met and their fixes

The table lists each failure with its cause and the fix that is in the schematic.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | the operating point sat in the zero-current state at every corner (1e-11 A) | a beta multiplier has two stable states | start-up Ms1 to Ms3: Ms1 pulls pbias down while nbias is below a threshold, Ms2 turns it off |
| 2 | gm of the L = 0.13 um signal NMOS in lnta and gm_if fell 1.3 dB more than the reference at ss_cold | the first reference used L = 0.5 um, whose gm tracks another inversion level | M1 and M2 at L = 0.13 um and the same current density as the signal devices |
| 3 | the reference took about 150 ns to settle after a 20 ns ramp | about 3.5 pF of follower current-source gates in lnta hung on pbias | the followers take their current from a local diode (Mdf in lnta); the reference now settles about 50 ns after the ramp |

## 3. Open figures

The reference gm is not constant enough for the block targets of lnta and gm_if. A direct ngspice run of
bias with a mirrored L = 0.13 um NMOS at the reference density gave the gm shown below against tt.

| variant | ss_cold | ss_hot | ff_hot |
|---------|---------|--------|--------|
| K = 8, W = 4 um, L = 0.13 um, Rs rppd (the schematic) | -1.9 dB | -1.8 dB | +1.6 dB |
| the same with an ideal 2 kohm resistor | -0.5 dB | -1.2 dB | +0.4 dB |
| PMOS pair, bulk at source, Rs rppd | -3.1 dB | -2.5 dB | +2.0 dB |

A scan of 54 variants (W 2 to 8 um, K 4 and 8, L 0.13 to 0.3 um, Rs 1 to 4 kohm) stayed between -1.6 and
-3.6 dB at ss_cold and +1.1 and +3.2 dB at ff_hot. The rppd spread (+10 %, -8 %) and the body effect of M2
account for the remainder, and no other kit resistor moves the other way at the slow corners.

The startup row (bias_error_pct, at most 2 %) is missed at every corner, but not by the reference. In the
startup bench at ff_hot, the bias supply current and the lnta supply current are within 0.05 % of the
operating point from 230 ns after the ramp; the gm_if supply current is off by 3.7 % there and by 1.1 % at
800 ns (see gm_if.md, section 3). The printed figures are in the table.

| bench, corner | tt | ss_cold | ss_hot | ff_hot |
|---------------|----|---------|--------|--------|
| startup, bias_error_pct | 3.42 | 2.72 | 2.60 | 3.68 |
