# lnta: design failures and open figures

## 1. Design

The preamp is a split-gate complementary inverter (Mn1, Mp1) with Rf (rsil) and Rft (rhigh) in series as the
feedback resistor. Two RC pairs of rppd and MOS capacitors, each followed by a PMOS source follower, give
four real poles near 600 MHz. The output transconductor has NMOS and PMOS cascodes, gates biased from a
1/4 replica, and a trim PMOS (Mpto) whose gate follows the output through Rfbo for its own DC level.

Every low-frequency path in the block is made fast, because the output is a high-gain node. The gate of Mp1
is held at the level of pre by an 8 kohm resistor (Rfb1, loop crossing near 25 MHz at ff_hot), the gate of Mn1 is
biased through 5.4 kohm, and the cascode gate branches run at twice their first-cut current. The follower gates
(Ccf1, Ccf2, 0.86 pF) and the output gates (Ccno, Ccpo, 1.9 pF) are coupled with larger capacitors than the
first cut, which wins back the transconductance that the hold switches and the faster loops cost.

## 2. Wake-up

hold and a delayed copy of it, late, precharge every node to the level it holds after the wake. Both are
made inside the block from hold. holdn and holdp drive the gate switches through 2.6 kohm and 1.2 pF of MOS
decoupling, so their release edge takes about 3 ns and is the same for the NMOS and the PMOS half of each
switch. late falls when an RC delay (Rdl, Mcdl) crosses mid-rail. The table lists what each node is tied to.

| node | in hold | released by | level it is tied to |
|------|---------|-------------|---------------------|
| gn1 | Sn1n, Sn1p | hold | vnp, the replica gate of Mn1 |
| gp1 | Sp1n, Sp1p | hold | pre, the level of the DC loop through Rfb1 |
| rf_in | Srn, Srp (60 um) | hold | pre, which charges the off-chip 100 pF |
| gf1, gf2 | Sgf1, Sgf2 with half-size dummies | hold | vss |
| gno, gpo | Snon, Snop, Spon, Spop | hold | vno, vpo from the replica |
| oi | Son, Sop | hold | vhold, a divider at 0.44 vdds that draws current only in hold |
| gto | Ston, Stop | late | oi, so the trim loop closes through a short |

While late is still high after hold falls, the output stage is its own diode through Mpto. The release
charge of the gate switches and the small steps that pre and the followers take when rf_in is let go then
move gto and oi together to the new balance, instead of driving the open output. The PMOS half of the
switches on gn1, gno and gpo has its well at the bias node it connects to, so it leaks no junction current
into the gate, and its NMOS half is 6.5 um against 8 um, which balances the channel charge that the two
halves leave on the gate. Sp1p and Srp keep their wells at vdds, so that no well capacitance hangs on pre.

The release edges were measured in the frontend_wake deck (direct ngspice runs with the nodes saved). The
table gives the time after hold falls at which each gate net crosses half the supply.

| net | tt | ss_cold | ss_hot | ff_hot |
|-----|----|---------|--------|--------|
| holdn | 1.6 ns | 1.6 ns | 1.9 ns | 2.0 ns |
| laten | 34 ns | 41 ns | 34 ns | 25 ns |

The frontend_wake figures in this document come from
signoff sim runs of the deck at each corner. The table gives the time after hold falls at which the output
node oi stays within 10 mV of its value at 2 us, and the largest step of oi after hold falls.

| frontend_wake | tt | ss_cold | ss_hot | ff_hot |
|---------------|----|---------|--------|--------|
| lnta_settle_ns, first cut | 260 | 424 | 306 | 143 |
| lnta_settle_ns, this revision | 11.8 | 20.5 | 19.5 | 4.7 |
| lnta_out_step_mv, first cut | 331 | 434 | 357 | 174 |
| lnta_out_step_mv, this revision | 21.1 | 39.1 | 21.2 | 23.8 |
| lnta_settle_ns, wider bias core (b4_wake) | 11.8 | 19.3 | 19.3 | 5.8 |
| lnta_out_step_mv, wider bias core (b4_wake) | 21.0 | 34.2 | 30.0 | 24.3 |

The first-cut figures come from direct ngspice runs of the same deck with the first-cut netlists.

## 3. Failures met and their fixes

The table lists each failure with its cause and the fix that is in the schematic. Figures come from direct
ngspice runs of the block with the real bias at the corner named.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | a four-section RC ladder gave 15.7 dB of ratio for 7.7 dB of loss | the sections load each other and the poles spread | two pairs of two sections, each pair driven by a low impedance (preamp, follower 1) |
| 2 | poles with cap_cmim moved by about 20 % over corners | rppd and cmim both go high at wcs | MOS capacitors, whose Cox moves about 3 % the other way |
| 3 | the second pair lost its capacitance at ss_cold | PMOS MOS capacitors at about 0.6 V had only 0.45 V of gate drive | NMOS MOS capacitors (Mkc, Mkd) on the follower side |
| 4 | an estimated 1.6 pF at the preamp output turned the input inductive (S11 about -4 dB) | a capacitive load on a shunt-feedback stage | no capacitor at pre, the first pole is Ra with Mka |
| 5 | preamp gain moved with temperature | rsil rises 31 % at 125 C | Rft (rhigh, -2300 ppm/K) in series, 57 % of the feedback resistance |
| 6 | Rout 3.1 kohm at 461.04 MHz, tt | NMOS ro and gm Cgd/C through the resistive gate drive | NMOS and PMOS cascodes, both cascode gates decoupled (4.9 kohm without, 23 kohm with 2.2 pF) |
| 7 | MPo or MPco left saturation at one corner or another (Rout 3.4 kohm at ff_hot) | the PMOS cascode gate came from a long diode or a constant-gm IR drop | vbpo is a fixed drop below a diode at the MPo density |
| 8 | output DC at the PMOS gate voltage left the cascodes no room | replica diode through the cascode | the replica trim device sits at vcm (0.45 vdds), so the output settles there |
| 9 | 18 % current error between signal stage and replica | finger widths differed | every replica device keeps the finger width of the signal device |
| 10 | the output railed for microseconds after hold | slow bias nodes, a slow vcm divider, mid-rail hold switches that are off at ss_cold, and the off-chip 100 pF still charging | faster bias branches, 8 um transmission gates, rf_in tied to pre in hold, faster trim loop (crossing near 8 MHz) |
| 11 | oi swung 0.2 to 0.3 V after hold fell and settled in 140 ns at tt (frontend_wake, first cut) | gto was tied to oi only until hold fell, so every gate step after the release drove the open output, and 1 mV on both output gates moves oi by about 19 mV through the trim loop | late release of gto (section 2) |
| 12 | vbno was 17 mV low when hold fell at tt | 58 uA into the 1.7 pF decoupling through a 5.2 kohm shift | Mbo2, Mdo2 and Mbo4, Mdo3 at twice the current with half the shift resistors (Rcno, Rcpo), which leaves vbno within 0.6 mV when hold falls |
| 13 | Mbo2 at 32 um in one finger gave 20 uA where 16 um gave 37 uA (ss_cold) | the PSP card gives a single PMOS finger wider than about 16 um less current per width (at L = 1 um and tt, 6.6 uA/um at 16 um, 3.8 uA/um at 28 um, 1.8 uA/um at 50 um) | every new or resized PMOS keeps fingers of 16 um or less |
| 14 | lnta_ratio_db fell from 23.2 dB to 18.2 dB at tt once the switch gates were driven through resistors | the off switches couple pre, gno, gpo and the follower gates through their overlap into the shared resistive gate nets | MOS decoupling on every switch gate net (Mcsi, Mcsb, Mcs2i, Mcs2b) |
| 15 | after the late release oi moved by 28 mV for 100 ns at tt | rf_in was 5 mV short of pre when hold fell, and the recharge through Rf pulled pre down by 1.6 mV, which reached gno through the shaping | Srn and Srp at 60 um, and Rfb1 at 8 kohm instead of 270 kohm so that the loop of gp1 holds pre |
| 16 | the follower gates stepped 2 mV at the release and returned through Rgf1 in 60 ns (lnta_settle_ns 84 at tt without the dummies) | channel charge of Sgf1 and Sgf2 | half-size dummies Dgf1, Dgf2 |

## 4. Block figures

The table compares the lnta_ac figures of the first cut (direct ngspice runs of the first-cut netlist) with
this revision (signoff sim at each corner).

| lnta_ac | tt | ss_cold | ss_hot | ff_hot |
|---------|----|---------|--------|--------|
| lnta_gm_ms, first cut | 4.00 | 2.96 | 2.83 | 4.91 |
| lnta_gm_ms, this revision | 4.06 | 3.00 | 2.84 | 4.94 |
| lnta_ratio_db, first cut | 23.15 | 24.29 | 24.04 | 21.94 |
| lnta_ratio_db, this revision | 23.41 | 24.74 | 24.55 | 22.11 |
| lnta_rout_kohm, first cut | 16.0 | 20.9 | 14.1 | 8.77 |
| lnta_rout_kohm, this revision | 16.3 | 21.2 | 14.3 | 8.98 |
| lnta_loss_db, this revision | 11.01 | 12.39 | 11.87 | 9.62 |
| lnta_s11_db, this revision | -14.6 | -11.1 | -10.7 | -18.3 |
| lnta_cout_ff, this revision | 65.0 | 64.1 | 67.7 | 74.2 |
| lnta_mw, first cut | 5.25 | 2.82 | 3.85 | 9.50 |
| lnta_mw, this revision | 5.37 | 2.89 | 3.93 | 9.71 |
| lnta_gm_ms, wider bias core (b4_ac) | 4.01 | 2.96 | 2.81 | 4.90 |
| lnta_rout_kohm, wider bias core (b4_ac) | 16.5 | 21.3 | 14.5 | 9.15 |
| lnta_mw, wider bias core (b4_ac) | 5.32 | 2.86 | 3.90 | 9.63 |

The extra 0.12 mW at tt is the cascode gate branches at twice the current. The hold-level divider draws
about 0.6 mA, but only while hold is high.

## 5. Open figures

The transconductance misses the target of 1.5 dB from tt at the slow corners. The attempts and the figures
they gave are in the table (ss_cold, ss_hot, ff_hot against tt).

| attempt | lnta gm, tt | ss_cold | ss_hot | ff_hot | run |
|---------|-------------|---------|--------|--------|-----|
| rsil feedback alone, L = 0.5 um reference | 2.95 mS | -3.0 dB | -1.2 dB | +2.6 dB | direct ngspice |
| rsil and rhigh feedback, TC cancelled | 3.09 mS | -0.7 dB | -2.7 dB | +0.3 dB | direct ngspice |
| first cut | 4.00 mS | -2.6 dB | -3.0 dB | +1.8 dB | lnta_ac |
| this revision | 4.06 mS | -2.6 dB | -3.1 dB | +1.7 dB | lnta_ac |

The output stage follows the reference gm (bias.md, section 4), and the remaining loss is the shaping, whose
poles fall 5 to 9 % at the slow corners. No cheap way to narrow the spread was found in this revision, and
the shaping loss (11.0 dB at tt against about 8 dB planned) was not reworked, because lnta_ratio_db has no
margin left at ff_hot (22.1 dB).

The RF-node capacitance seen through the output coupling capacitor is 65 fF at tt (lnta_ac, lnta_cout_ff),
about 3 % of CH1 against a share of 1.5 % for the whole node. Most of it is the two cascode drains and the
trim resistor. The output hold switches were kept at 4 um so that they add nothing to it.

The wake figure was reached in steps. The table gives lnta_settle_ns of each attempt (frontend_wake, direct
ngspice runs) and why the rejected ones were dropped.

| attempt | tt | ss_cold | ss_hot | ff_hot | kept |
|---------|----|---------|--------|--------|------|
| late release of gto, Srn and Srp 16 um, Rfb1 270 kohm | 190 | 310 | | | yes |
| Rbn1 5.4 kohm, Rbno 10 kohm, Srn and Srp 40 um, Rfb1 22 kohm | 82 | 21 | | | yes |
| cascode gate branches at twice the current | 84 | 19 | 17 | 8 | yes |
| Rfb1 8 kohm, Srn and Srp 60 um | 7.7 | 12 | 10 | 3.3 | yes, lnta_gm_ms fell to 3.81 at tt |
| an NMOS trim device beside Mno (5 um, L = 1 um) to halve the gain from a gate step to oi | 5.3 | 9.2 | 6.1 | 0.2 | no, lnta_rout_kohm 7.6 at ff_hot |
| Rfb1 split into a T with a 0.5 pF MOS capacitor, so that it loads the preamp less at RF | 14 | 91 | 20 | 6.4 | no, only 1.3 % more gm |
| late release after about 20 ns instead of 35 ns | 42 | 87 | 71 | 5.0 | no |
| Ccf1, Ccf2 and Ccno, Ccpo larger, the schematic | 11.8 | 20.5 | 19.5 | 4.7 | yes, frontend_wake by signoff sim |

The settling relies on the charge balance of the gate switches. With the NMOS half of Sn1n, Snon and Spon
at 5 um, lnta_settle_ns was 15, 118, 36 and 24 ns at tt, ss_cold, ss_hot and ff_hot, and at 8 um it was
79, 15, 15 and 53 ns (frontend_wake, direct runs). Between 6 and 7 um every corner stays under 22 ns.
