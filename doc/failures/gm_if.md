# gm_if: design failures and open figures

## 1. Design

Four cascoded split-gate inverters (L = 0.2 um) take the CH1 nodes through 0.66 pF and drive the CH2 nodes
through 2 pF. The pairs are inverting and alike for I and Q: i1p to i2p, i1n to i2n, q1p to q2p and q1n to
q2n. A 1/2 replica sets the PMOS gate voltage vp. The trim of every inverter is split in two. One
(Mpt, 10 um) follows its own output through Rfb and Cf (0.11 pF), the DC loop of the first cut made faster.
The other (Mtc, 5 um) follows the common mode of its pair, sensed on cmi or cmq by Rs (1 Mohm) and Cs
(80 fF), and Cf has its foot on that node too, so the common mode of a pair is held by a loop of a few tens of nanoseconds
while the differential signal sees only the slow loop. The replica and the diode that sets vn run at
twice the current of the first cut, because in hold they charge the four gate nodes of their kind. The
hold-level divider has a tap, vrest, at about 0.27 vdds, on which the second filter rests in hold.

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

## 4. Common mode of the outputs after the wake

In the first cut the common mode of each output pair was set by the slow trim loops alone. A run of the
chain at ss_cold with the internal nodes saved (`signoff sim`, schematic, 2026-12-20) showed the cause of
the slow second-stage settling. After hold the LNTA output oi drifted up by about 31 mV over 150 ns, which
Cout carries into rf and every CH1 node (2.5 mV of common mode). The gm_if gates followed it through their
coupling capacitors and returned only over the 0.7 us of the gate bias, and the outputs of all four
inverters fell together by 0.18 V before the trim loops brought them back over 400 ns. With the outputs
near 0.3 V the NMOS cascodes left saturation, so the gain of the second stage climbed through the
reference window (gain_drift_db 0.22 dB). The second filter rested on vss and followed the output common
mode through Coip, so its nodes went 80 mV below vss in the same run.

The table gives the chain at ss_cold for the variants that were tried (`signoff sim`, schematic sampler
without wire loads unless named, passband tones 1 mV in the first three rows).

| variant | gain_db | settle_ns | gain_drift_db | kept |
|---------|---------|-----------|---------------|------|
| first cut | 31.83 | 252.7 | 0.219 | no |
| A: a common-mode trim of 8 um per inverter on the sensed pair common mode, own trim 2 um | 31.71 | 151.3 | 0.035 | no, 0.13 V of differential offset between oip and oin |
| B: Cf on the common-mode node in place of Mct, Rs 500 kohm | 31.50 | 149.0 | 0.038 | no, Rs loaded the output |
| C: B without Rs, extracted sampler | 31.03 | 149.0 | 0.039 | no, the loops deck found no DC level for cmi |
| C, the second filter resting at 0.27 vdds, 2 mV tones, reference window ending at 410 ns | not printed | | 0.101 | no, the output common mode still crept with the slow trim loop, and chain.py refused the reference |
| D: C with a 5 um common-mode trim (Mtc) beside a 5 um own trim and Rs of 1 Mohm | 32.25 | 146.7 | 0.059 | yes |
| D with Coip 2 pF and the filter sizes of the schematic | 32.68 | 146.7 | 0.052 | yes, but one tt mismatch sample drifted by 0.148 dB |
| D with vhold at 0.46 vdds | 32.65 | 146.7 | 0.050 | yes, the same sample drifted by 0.139 dB |
| E: D with the own trim Mpt at 10 um and Cf at 8.5 um, the schematic | 32.77 | 146.7 | 0.077 | yes, all six tt samples within 0.079 dB |

In the drifting sample the outputs of one pair split by 0.23 V of mismatch offset when the late switch
released the trim gates, and the own trim loops took it back with a time constant of about 340 ns. E
doubles the loop gain of each own trim and shortens its time constant; chain.md (section 4.1) gives the
parameter edits that were compared on that sample.

## 5. Block figures

The table compares the gm_if_ac figures of the first cut (direct ngspice runs of the first-cut netlist)
with the present circuit (`signoff sim signoff/strip.toml gm_if_ac --corner C --samples 0`, run folder
build/signoff/b4_ac, 2026-12-21, with the wider bias core). The present bench drives the I pair differentially and reads both
outputs in antiphase, so its output resistance and capacitance are those of one output with the common-mode
loop holding.

| gm_if_ac | tt | ss_cold | ss_hot | ff_hot |
|----------|----|---------|--------|--------|
| gm_if_gm_ms, first cut | 3.19 | 2.63 | 2.41 | 3.50 |
| gm_if_gm_ms, present | 3.25 | 2.64 | 2.44 | 3.66 |
| gm_if_rout_kohm, present | 52.5 | 77.5 | 43.5 | 21.0 |
| gm_if_lambda, first cut | 0.0327 | 0.0246 | 0.0406 | 0.0565 |
| gm_if_lambda, present | 0.0293 | 0.0198 | 0.0353 | 0.0731 |
| gm_if_input_lambda, first cut | 0.0046 | 0.0031 | 0.0040 | 0.0091 |
| gm_if_input_lambda, present | 0.0029 | 0.0018 | 0.0026 | 0.0081 |
| gm_if_cin_ff, first cut | 148 | 147 | 146 | 158 |
| gm_if_cin_ff, present | 154 | 154 | 153 | 159 |
| gm_if_cout_ff, present | 149 | 161 | 168 | 188 |
| gm_if_mw, first cut | 1.36 | 0.75 | 1.03 | 2.39 |
| gm_if_mw, present | 1.47 | 0.81 | 1.14 | 2.62 |

The extra 0.14 mW at tt is the replica and the vn branch at twice their former current. The trim device
Mpt at 10 um (section 4) lifts each output's DC level from 0.545 to 0.598 V at tt and from 0.624 to 0.700 V at
ff_hot (gm_if_ac with the node voltages printed, build/signoff/m7_gmac2), which costs output resistance at
ff_hot (26.9 to 20.6 kohm) and raises the leak share there; rejection at ff_hot stays at 47.81 dB (chain.md,
section 4.4). The hold-level
divider draws about 0.6 mA, but only while hold is high.

## 6. Open figures

The transconductance at ss_hot misses the target of 1.5 dB from tt because the reference gm falls there
(bias.md, section 4). The figures are in the table.

| bench | tt | ss_cold | ss_hot | ff_hot |
|-------|----|---------|--------|--------|
| gm_if_ac, gm_if_gm_ms | 3.25 | 2.64 | 2.44 | 3.66 |
| difference from tt | | -1.8 dB | -2.5 dB | +1.0 dB |

The input capacitance seen from each CH1 node is 154 fF at tt, about 9 % of CH1 (20 units of 7.05 um), and
the first filter's unit counts are set with it (sampler.md, section 1).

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

With the faster own trim of section 4 (Mpt 10 um, Cf 0.11 pF) and the wider bias core, frontend_wake gives
gm_if_settle_ns of 1.97, 76.5, 3.56 and 2.37 ns at tt, ss_cold, ss_hot and ff_hot (build/signoff/b4_wake,
2026-12-21). A direct run of the same ss_cold deck with the first bias core gave 72.0 ns, so the slower
ss_cold settling did not come with the bias. Which of the gm_if changes since the table below (the
common-mode trim, the faster own trim) brought it was not looked into, because the strip's wake at ss_cold
is 146.7 ns (chain.md, section 4.4).

The settling relies on the charge balance of the gate switches. With the NMOS half of the gn switches at
5 um, gm_if_settle_ns was 2.1, 2.1, 1.0 and 0 ns at tt, ss_cold, ss_hot and ff_hot, and at 6 um it was 1.3,
1.6, 0.9 and 57 ns (frontend_wake, direct runs of the schematic with that one width changed). With the vn
branch at its first-cut current the same widths gave 2.0, 27, 26 and 0 ns and 1.3, 212, 7.8 and 66 ns,
which is why the branch was kept at twice the current.
