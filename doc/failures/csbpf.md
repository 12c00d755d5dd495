# csbpf: design failures and open figures

## 1. Design

csbpf is the rotation half of the sampler on the CH2 nodes i2p, q2p, i2n and q2n. Each branch holds CH2, 9
units of cap_cmim 5.8 um x 5.8 um with the bottom plate on vss, and the 500 fF input of the next ADC completes
it outside the block. Four rotating capacitors of 9 units sit on i2p, q2p, i2n and q2n during r1 and move
one branch on at every r step through 2.5 um switches, top plate rotating as in the sampler. Eight 1 um
switches short the history and rotating nodes to vss while hold is high. The block has 24 MOS devices, 72
unit capacitors and 12 estimated wire loads. The unit counts raise the gain of the slow corners (chain.md).

## 2. Failures met and their fixes

The table lists each failure with its cause and the fix.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | the r lines could not be driven with edges near 50 ps at ss_cold | the rotation switches of both filters hang on every r line | 2.5 um rotation switches, as in the sampler |

## 3. Figures

The csbpf_pole figures of the present circuit come from `signoff sim` at each corner on 2026-12-20, with
lambda recomputed by the present measure/pole.py from the same runs. With the 500 fF load CH2 is 18.9 units
of 5.8 um, and the drawn pole then has a magnitude of 0.7504 and an angle of 25.46 degrees (30.69 MHz).

| figure | tt | ss_cold | ss_hot | ff_hot |
|--------|----|---------|--------|--------|
| pole_mag | 0.7077 | 0.7112 | 0.7110 | 0.7019 |
| pole_angle_deg | 25.46 | 25.49 | 25.54 | 25.48 |
| centre_mhz | 30.69 | 30.73 | 30.78 | 30.71 |
| lambda | 0.057 | 0.052 | 0.052 | 0.065 |

The bench puts 27 kohm through 5 pF on every CH2 node for the gm_if output. The second filter peaks 13 %
above 27.12 MHz, and the first filter below it, so that the chain centre lands near 27.12 MHz. The leak
share at ff_hot misses the gm-cell target of 0.06 and stands in signoff/pending.
