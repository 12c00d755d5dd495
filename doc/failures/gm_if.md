# gm_if: design failures and open figures

## 1. Design

Four cascoded split-gate inverters (L = 0.2 um) take the CH1 nodes through 0.6 pF and drive the CH2 nodes
through 1 pF. The pairs are inverting and alike for I and Q: i1p to i2p, i1n to i2n, q1p to q2p and q1n to
q2n. A 1/4 replica sets the PMOS gate voltage vp, and a trim PMOS in every inverter, filtered by Rfb and
Mct, holds its output at vcm (0.45 vdds).

## 2. Failures met and their fixes

The table lists each failure with its cause and the fix that is in the schematic. Figures come from direct
ngspice runs of the block with the real bias at the corner named.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | Rout could not reach 27 kohm with plain inverters | gm ro of the lv NMOS is about 25 at L = 0.5 um | NMOS and PMOS cascodes |
| 2 | outputs 0.15 to 0.2 V below vcm | replica devices had other finger widths | same finger widths, ng divisible by 4 |
| 3 | Rout 21 kohm and both cascodes at the edge at ff_hot | the cascode gate shifts grow with the reference current | smaller shifts (Rcnb, Rcpb) and L = 0.2 um signal devices |
| 4 | outputs stuck near vdds after hold at ss_cold, 13 % current error | 0.5 um transmission gates are off at mid-rail at ss_cold | 8 um transmission gates |
| 5 | vp and vn lagged the hold window | 7 to 15 uA bias branches into 1.3 pF decoupling | 29 to 58 uA branches, 0.44 pF decoupling |

## 3. Open figures

The transconductance at ss_hot misses the target of 1.5 dB from tt because the reference gm falls there
(bias.md, section 3). The figures are in the table.

| bench | tt | ss_cold | ss_hot | ff_hot |
|-------|----|---------|--------|--------|
| gm_if_ac, gm_if_gm_ms | 3.19 | 2.63 | 2.41 | 3.50 |
| difference from tt | | -1.7 dB | -2.5 dB | +0.8 dB |

After hold falls, the DC loops take longer than the wake budget allows. In the startup bench at ff_hot the
gm_if supply current is 3.7 % from its operating point 230 ns after the 20 ns ramp and 1.1 % at 800 ns,
which misses the startup row. A direct transient at ss_cold shows an output that leaves hold near 0.6 V,
falls to 0.17 V and is back to 0.3 V only after 600 ns. The trim loop crosses unity near 1.6 MHz, and a
faster loop costs output resistance at 27.12 MHz.

The input capacitance seen from each CH1 node is 148 fF at tt (gm_if_ac, gm_if_cin_ff), 6.7 % of CH1. Its
leak share is within the target (gm_if_input_lambda 0.0046 at tt, 0.0091 at ff_hot), but the capacitance
adds to CH1 and lowers the first filter's CR/CH.
