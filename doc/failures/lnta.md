# lnta: design failures and open figures

## 1. Design

The preamp is a split-gate complementary inverter (Mn1, Mp1) with Rf (rsil) and Rft (rhigh) in series as the
feedback resistor. Two RC pairs of rppd and MOS capacitors, each followed by a PMOS source follower, give
four real poles near 600 MHz. The output transconductor has NMOS and PMOS cascodes, gates biased from a
1/4 replica, and a trim PMOS (Mpto) whose gate follows the output through Rfbo for its own DC level. hold
precharges every gate, the trim loop and the off-chip 100 pF at rf_in.

## 2. Failures met and their fixes

The table lists each failure with its cause and the fix that is in the schematic. Figures come from direct
ngspice runs of the block with the real bias at the corner named.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | a four-section RC ladder gave 15.7 dB of ratio for 7.7 dB of loss | the sections load each other and the poles spread | two pairs of two sections, each pair driven by a low impedance (preamp, follower 1) |
| 2 | poles with cap_cmim moved by about 20 % over corners | rppd and cmim both go high at wcs | MOS capacitors, whose Cox moves about 3 % the other way |
| 3 | the second pair lost its capacitance at ss_cold | PMOS MOS capacitors at about 0.6 V had only 0.45 V of gate drive | NMOS MOS capacitors (Mkc, Mkd) on the follower side |
| 4 | an estimated 1.6 pF at the preamp output turned the input inductive (S11 about -4 dB) | a capacitive load on a shunt-feedback stage | no capacitor at pre; the first pole is Ra with Mka |
| 5 | preamp gain moved with temperature | rsil rises 31 % at 125 C | Rft (rhigh, -2300 ppm/K) in series, 57 % of the feedback resistance |
| 6 | Rout 3.1 kohm at 461.04 MHz, tt | NMOS ro and gm Cgd/C through the resistive gate drive | NMOS and PMOS cascodes, both cascode gates decoupled (4.9 kohm without, 23 kohm with 2.2 pF) |
| 7 | MPo or MPco left saturation at one corner or another (Rout 3.4 kohm at ff_hot) | the PMOS cascode gate came from a long diode or a constant-gm IR drop | vbpo is a fixed drop below a diode at the MPo density |
| 8 | output DC at the PMOS gate voltage left the cascodes no room | replica diode through the cascode | the replica trim device sits at vcm (0.45 vdds), so the output settles there |
| 9 | 18 % current error between signal stage and replica | finger widths differed | every replica device keeps the finger width of the signal device |
| 10 | the output railed for microseconds after hold | slow bias nodes, a slow vcm divider, mid-rail hold switches that are off at ss_cold, and the off-chip 100 pF still charging | faster bias branches, stiff vcm, 8 um transmission gates, hold switch Srn/Srp across Rf, faster trim loop (crossing near 8 MHz) |

## 3. Open figures

The transconductance misses the target of 1.5 dB from tt at the slow corners. The attempts and the figures
they gave are in the table (ss_cold, ss_hot, ff_hot against tt).

| attempt | lnta gm, tt | ss_cold | ss_hot | ff_hot | run |
|---------|-------------|---------|--------|--------|-----|
| rsil feedback alone, L = 0.5 um reference | 2.95 mS | -3.0 dB | -1.2 dB | +2.6 dB | direct ngspice |
| rsil and rhigh feedback, TC cancelled | 3.09 mS | -0.7 dB | -2.7 dB | +0.3 dB | direct ngspice |
| the schematic | 4.00 mS | -2.6 dB | -3.0 dB | +1.8 dB | lnta_ac |

The output stage follows the reference gm (bias.md, section 3); the remaining loss is the shaping, whose
poles fall 5 to 9 % at the slow corners.

The RF-node capacitance seen through the output coupling capacitor is 65 fF at tt (lnta_ac, lnta_cout_ff),
about 3 % of CH1 against a share of 1.5 % for the whole node. Most of it is the two cascode drains and the
trim resistor. The shaping loss at 461.04 MHz is 11.0 dB at tt (lnta_loss_db), against about 8 dB planned;
the preamp gives 13.8 dB instead of 12 dB, which covers most of the difference.

After hold falls, the output level of the stage still swings, in a direct transient of the startup circuit
with a 20 ns ramp: from 0.55 V to 0.76 V and 0.45 V at tt, settled about 140 ns after hold falls, and from
0.48 V to 0.79 V and 0.27 V at ss_cold, settled about 190 ns after hold falls. The cascodes leave
saturation during the swing, so the chain's settle figure carries this time.
