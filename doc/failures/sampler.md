# sampler: design failures and open figures

## 1. Design

Four NMOS switches (6 um in two fingers, rf on the shared drain) steer rf into i1p, q1n, i1n and q1p during
p1 to p4. Each branch holds CH1, 30 units of cap_cmim 7 um x 7 um, with the bottom plate (MINUS) on vss.
Four rotating capacitors cra to crd of 13 units each sit on i1p, q1p, i1n and q1n during r1, and every r
step moves each of them one branch on in that order through 2.5 um switches. Their top plate (PLUS) rotates
and the bottom plate stays on vss, so the larger bottom-plate parasitic is shorted and carries no charge
from one branch to the next. Nine 1 um switches short every CH1 and CR1 node and rf to vss while hold is
high. Wire loads are estimated on rf, the branch and CR nodes and the p and r lines.

The block has 29 MOS devices, 172 unit capacitors and 17 estimated wire loads. The RF node holds 26.5 fF at
tt (27.4 fF at ss_cold, 25.9 fF at ff_hot) with the switches off, from a direct ngspice AC run of the block,
which is 1.2 % of CH1. The switches measure 107 ohm (mixer) and 276 ohm (rotation) at tt and 162 ohm and
422 ohm at ss_hot, from direct ngspice runs with the channel at 0 V.

## 2. Failures met and their fixes

The table lists each failure with its cause and the fix.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | the r lines could not be driven with edges near 50 ps at ss_cold | eight 4 um rotation switches and two wires gave about 90 fF a line | rotation switches 2.5 um, and charge sharing still takes 0.3 ns of the 2.3 ns cycle at ss_hot |
| 2 | the first pole fit found no decay above the floor | the switches leave a fixed differential charge each cycle (about 1.3 mV of z at tt), so z decays to a constant | pole.py fits the constant with the pole |

## 3. Figures

The sampler_pole figures from `signoff sim` at each corner are in the table. The drawn pole for 13:30 units
has a magnitude of 0.7604 and an angle of 23.43 degrees (28.24 MHz).

| figure | tt | ss_cold | ss_hot | ff_hot |
|--------|----|---------|--------|--------|
| pole_mag | 0.7413 | 0.7429 | 0.7423 | 0.7378 |
| pole_angle_deg | 23.13 | 23.21 | 23.21 | 23.15 |
| centre_mhz | 27.88 | 27.98 | 27.97 | 27.90 |
| lambda | 0.025 | 0.023 | 0.024 | 0.030 |

The bench loads rf with 8.6 kohm through 5 pF and nothing else. The loading of the CH1 nodes by gm_if is not
in this bench and lowers the centre and the magnitude further in the chain.
