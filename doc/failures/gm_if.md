# gm_if: design failures and open figures

## 1. Design

Four cascoded split-gate inverters (L = 0.2 um) take the CH1 nodes through 0.66 pF and drive the CH2 nodes
through 1 pF. The pairs are inverting and alike for I and Q: i1p to i2p, i1n to i2n, q1p to q2p and q1n to
q2n. A 1/2 replica sets the PMOS gate voltage vp, and a trim PMOS in every inverter, filtered by Rfb and
Mct, holds its output at vcm (0.45 vdds). The replica and the diode that sets vn run at twice the current
of the first cut, because in hold they charge the four gate nodes of their kind.

The output is a high-gain node. A step of 1 mV on an NMOS gate moves the settled output by about 11 mV,
because the trim device (0.23 mS at tt) must make up a current that the NMOS (2.5 mS) changes. The gates
return to their bias only through 1.1 Mohm and 0.66 pF, in about 0.7 us, which the leak share of CH1 does
not allow to be shortened. Every gate must therefore leave hold within a fraction of a millivolt of its
final value.

## 2. Wake-up

hold and a delayed copy of it, late, precharge every node to the level it holds after the wake. Both are
made inside the block from hold. holdn and holdp drive the gate switches through 5.2 kohm and 0.8 pF of MOS
decoupling, so the NMOS and the PMOS half of each switch release together over about 4 ns. late falls when
an RC delay (Rdl, Mcdl) crosses mid-rail. The table lists what each node of one inverter is tied to.

| node | in hold | released by | level it is tied to |
|------|---------|-------------|---------------------|
| gnip | Snipn (5.5 um), Snipp (8 um), 1/5-size dummies | hold | vn, the replica NMOS gate |
| gpip | Spipn, Spipp (8 um), 1/5-size dummies | hold | vp, the replica PMOS gate |
| oip | Soipn, Soipp (4 um) | hold | vhold, a divider at 0.44 vdds that draws current only in hold |
| gtip | Stipn, Stipp (4 um), 1/5-size dummies | late | oip, so the trim loop closes through a short |

In hold the output and the trim gate sit at vhold, close to the trim level of the replica, so the output
is at its level before hold falls even though the bias starts only a few tens of nanoseconds earlier.
While late is still high, the inverter is its own diode through the trim device. It then finds its own trim
level, which differs from the replica's by its offset and, at 125 C, by the leakage drop in Rfb, and it
takes up the release charge of the gate switches. The PMOS half of every gate switch has its well at vn or
vp, so it leaks no junction current into the gate.

The release edges were measured in the frontend_wake deck (direct ngspice runs with the nodes saved). The
table gives the time after hold falls at which each gate net crosses half the supply.

| net | tt | ss_cold | ss_hot | ff_hot |
|-----|----|---------|--------|--------|
| holdn | 1.9 ns | 1.8 ns | 2.3 ns | 2.3 ns |
| laten | 19 ns | 22 ns | 19 ns | 15 ns |

The frontend_wake figures in this document come from
signoff sim runs of the deck at each corner, and the first-cut figures from direct ngspice runs of the same
deck with the first-cut netlists. The table gives the time after hold falls at which all four outputs stay
within 10 mV of their values at 2 us, and the largest step of an output after hold falls.

| frontend_wake | tt | ss_cold | ss_hot | ff_hot |
|---------------|----|---------|--------|--------|
| gm_if_settle_ns, first cut | 1152 | 768 | 1351 | 883 |
| gm_if_settle_ns, this revision | 1.6 | 1.8 | 1.0 | 0 |
| gm_if_out_step_mv, first cut | 333 | 491 | 376 | 308 |
| gm_if_out_step_mv, this revision | 13.0 | 9.8 | 6.4 | 9.8 |

## 3. Failures met and their fixes

The table lists each failure with its cause and the fix that is in the schematic. Figures come from direct
ngspice runs of the block with the real bias at the corner named.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | Rout could not reach 27 kohm with plain inverters | gm ro of the lv NMOS is about 25 at L = 0.5 um | NMOS and PMOS cascodes |
| 2 | outputs 0.15 to 0.2 V below vcm | replica devices had other finger widths | same finger widths, ng divisible by 4 |
| 3 | Rout 21 kohm and both cascodes at the edge at ff_hot | the cascode gate shifts grow with the reference current | smaller shifts (Rcnb, Rcpb) and L = 0.2 um signal devices |
| 4 | outputs stuck near vdds after hold at ss_cold, 13 % current error | 0.5 um transmission gates are off at mid-rail at ss_cold | 8 um transmission gates |
| 5 | vp and vn lagged the hold window | 7 to 15 uA bias branches into 1.3 pF decoupling | 29 to 58 uA branches, 0.44 pF decoupling |
| 6 | released from a settled hold at tt, gnip stepped by -5 mV and gpip by -6 mV, and the output ran 0.36 V away for 0.5 us | 8 um switches sized for ss_cold carry far more channel charge at tt, and the PMOS halves turned off later because holdb came from a 1 um inverter | both halves driven from holdn and holdp with the same slow edge, NMOS half 5.5 um against 8 um and 1/5-size dummies, after which the gates step by 0.4 and -0.6 mV (frontend_wake, tt) |
| 7 | half-size dummies on fast edges left +4 mV or -4 mV depending on which half released first, and 50 ps of skew between ideal complementary edges moved the steps by 2 to 5 mV | the dummies cancel only if the main switch splits its charge evenly and both halves switch at the same instant | slow symmetric edges (failure 6) with small dummies instead |
| 8 | at ss_hot the precharged gates sat 0.6 mV and gtip 11 mV from their final values | 0.45 nA of junction leakage from each 8 um PMOS switch, well at vdds, through the 1.1 Mohm bias resistors | wells of the gate switches at vn and vp |
| 9 | the outputs left hold at 0.85 V instead of 0.54 V (tt) and still 0.1 V high at ss_cold | the output was precharged only through gtip, and the bias came up late, so the output slewed down with the trim share of the current (15 uA at ss_cold) | bias start-up (bias.md), vhold divider on every output in hold |
| 10 | vp was still 3 mV high when hold fell at ss_cold, gpip stayed 1.5 mV high after the release, and the output settled 13 mV off | the replica drives the four PMOS gates (2.6 pF) in hold with 40 uA, and the vn diode the four NMOS gates with 40 uA | replica at 1/2 of an inverter instead of 1/4, vn branch (Mbb1, Mdb1) at twice the current |
| 11 | gm_if_gm_ms fell by 2 % at tt with the hold switches and dummies on the gate nodes | more capacitance beside the input coupling capacitors | Ccn and Ccp 21 um instead of 20 um |

## 4. Block figures

The table compares the gm_if_ac figures of the first cut (direct ngspice runs of the first-cut netlist)
with this revision (signoff sim at each corner).

| gm_if_ac | tt | ss_cold | ss_hot | ff_hot |
|----------|----|---------|--------|--------|
| gm_if_gm_ms, first cut | 3.19 | 2.63 | 2.41 | 3.50 |
| gm_if_gm_ms, this revision | 3.20 | 2.64 | 2.41 | 3.51 |
| gm_if_lambda, first cut | 0.0327 | 0.0246 | 0.0406 | 0.0565 |
| gm_if_lambda, this revision | 0.0324 | 0.0243 | 0.0396 | 0.0560 |
| gm_if_rout_kohm, this revision | 47.5 | 63.2 | 38.8 | 27.4 |
| gm_if_input_lambda, first cut | 0.0046 | 0.0031 | 0.0040 | 0.0091 |
| gm_if_input_lambda, this revision | 0.0046 | 0.0031 | 0.0040 | 0.0095 |
| gm_if_cin_ff, first cut | 148 | 147 | 146 | 158 |
| gm_if_cin_ff, this revision | 160 | 157 | 158 | 170 |
| gm_if_mw, first cut | 1.36 | 0.75 | 1.03 | 2.39 |
| gm_if_mw, this revision | 1.50 | 0.82 | 1.14 | 2.63 |

The extra 0.14 mW at tt is the replica and the vn branch at twice their former current. The hold-level divider draws about
0.6 mA, but only while hold is high.

## 5. Open figures

The transconductance at ss_hot misses the target of 1.5 dB from tt because the reference gm falls there
(bias.md, section 4). The figures are in the table.

| bench | tt | ss_cold | ss_hot | ff_hot |
|-------|----|---------|--------|--------|
| gm_if_ac, gm_if_gm_ms | 3.20 | 2.64 | 2.41 | 3.51 |
| difference from tt | | -1.7 dB | -2.5 dB | +0.8 dB |

The input capacitance seen from each CH1 node is 160 fF at tt, 7.3 % of CH1, against 148 fF in the first
cut. The dummies on the gate nodes add most of the difference. The capacitance adds to CH1 and lowers the
first filter's CR/CH by about the same share.

The wake figure was reached in steps. The table gives gm_if_settle_ns of each attempt (frontend_wake, direct
ngspice runs unless named) and why the rejected ones were dropped.

| attempt | tt | ss_cold | ss_hot | ff_hot | kept |
|---------|----|---------|--------|--------|------|
| first cut | 1152 | 768 | 1351 | 883 | |
| precharge as first planned, gates at vn and vp, gtip and oip at vcm from its divider, first-cut switches, released from a settled hold at tt | the output moved 0.35 V and was back only after 0.5 us | | | | no |
| slow symmetric gate switches, late release of gtip, no vhold | 0 | 267 | 254 | 62 | yes |
| with vhold | 4.1 | 50 | | 59 | yes |
| replica at 1/2 scale, vn and cascode branches at twice the current | 1.4 | 1.7 | 1.1 | 0 | yes except the cascode branches, 1.53 mW at tt |
| cascode branches back at their first-cut current, vn branch at its first-cut current, Ccn and Ccp 21 um | 1.6 | 7.3 | 11.8 | 0 | no, narrow window of the charge balance (below) |
| the same without dummies, NMOS half of the gate switch 5.4 um | 2.1 | 7.8 | 15.5 | 0 | no, bias_error_pct 0.92, 1.02, 0.81, 0.26 (startup, direct runs) |
| vn branch at twice the current again, the schematic | 1.6 | 1.8 | 1.0 | 0 | yes, frontend_wake by signoff sim |

The settling relies on the charge balance of the gate switches. With the NMOS half of the gn switches at
5 um, gm_if_settle_ns was 2.1, 2.1, 1.0 and 0 ns at tt, ss_cold, ss_hot and ff_hot, and at 6 um it was 1.3,
1.6, 0.9 and 57 ns (frontend_wake, direct runs of the schematic with that one width changed). With the vn
branch at its first-cut current the same widths gave 2.0, 27, 26 and 0 ns and 1.3, 212, 7.8 and 66 ns,
which is why the branch was kept at twice the current.
