# csbpf: design failures and open figures

## 1. Design

csbpf is the rotation half of the sampler on the CH2 nodes i2p, q2p, i2n and q2n. Each branch holds CH2, 20
units of cap_cmim 5.8 um x 5.8 um with the bottom plate on vss, and the 500 fF input of the next ADC completes
it outside the block. Four rotating capacitors of 13 units sit on i2p, q2p, i2n and q2n during r1 and move
one branch on at every r step through 2.5 um switches, top plate rotating as in the sampler. Eight 1 um
switches short the history and rotating nodes to vss while hold is high. The block has 24 MOS devices, 132
unit capacitors and 12 estimated wire loads.

## 2. Failures met and their fixes

The table lists each failure with its cause and the fix.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | the r lines could not be driven with edges near 50 ps at ss_cold | the rotation switches of both filters hang on every r line | 2.5 um rotation switches, as in the sampler |

## 3. Figures

The csbpf_pole figures from `signoff sim` at each corner are in the table. With the 500 fF load CH2 is 29.8
units of 5.8 um, and the drawn pole then has an angle of 23.58 degrees (28.42 MHz). lambda is taken against
the magnitude for 13:30 units (0.7604).

| figure | tt | ss_cold | ss_hot | ff_hot |
|--------|----|---------|--------|--------|
| pole_mag | 0.7307 | 0.7331 | 0.7329 | 0.7268 |
| pole_angle_deg | 23.58 | 23.60 | 23.64 | 23.59 |
| centre_mhz | 28.42 | 28.45 | 28.50 | 28.44 |
| lambda | 0.039 | 0.036 | 0.036 | 0.044 |

The bench puts 27 kohm through 5 pF on every CH2 node for the gm_if output. The centre sits 4.8 % above 27.12
MHz because the block has no RF node to lower it. The chain centre is set by both filters together.
