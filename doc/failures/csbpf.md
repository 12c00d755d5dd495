# csbpf: design failures and open figures

## 1. Design

csbpf is the rotation half of the sampler on the CH2 nodes i2p, q2p, i2n and q2n. Each branch holds CH2, 7
units of cap_cmim 5.8 um x 5.8 um with the bottom plate on vss, and the 500 fF input of the next ADC and the
gm_if output (about 150 fF, gm_if_cout_ff) complete it outside the block. Four rotating capacitors of 9
units sit on i2p, q2p, i2n and q2n during r1 and move one branch on at every r step through 2.5 um
switches, top plate rotating as in the sampler. Eight 1 um switches tie the history and rotating nodes to
vrest while hold is high, so that the outputs swing about 0.27 vdds and never below vss (chain.md, section
4.3). The block has 24 MOS devices, 64 unit capacitors and 12 estimated wire loads, because it is not drawn.

## 2. Failures met and their fixes

The table lists each failure with its cause and the fix.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | the r lines could not be driven with edges near 50 ps at ss_cold | the rotation switches of both filters hang on every r line | 2.5 um rotation switches, as in the sampler |

## 3. Figures

csbpf_pole drives the strip's own sampler, gm_if, csbpf and ADC load from ideal complex current tones into
the CH1 nodes at 0.75, 1 and 1.25 fIF, and reads the transfer from z1 to z2 over four IF periods; the
parabola through the three gains gives the second stage's centre. The figures come from `signoff sim
signoff/strip.toml csbpf_pole --corner C --samples 0` on 2026-12-20 with the wider bias core
(build/signoff/b4_poles).

| figure | tt | ss_cold | ss_hot | ff_hot |
|--------|----|---------|--------|--------|
| filter2_centre_mhz | 28.76 | 28.20 | 29.21 | 28.77 |
| stage_gain_db | 23.77 | 21.25 | 20.32 | 24.06 |
| filter1_tone_centre_mhz (a record) | 27.16 | 28.18 | 28.10 | 26.29 |

The second filter sits above the first (sampler_pole: 27.28 MHz at tt, sampler.md), so that the strip's
centre stays inside 25.764 to 28.476 MHz where the first filter is lowest, at ff_hot (26.02 MHz, chain.md
section 4.4). Its own centre leaves the 5 % window at every corner but ss_cold (28.76 MHz at tt, 29.21 MHz
at ss_hot, 28.77 MHz at ff_hot). The attempts on the history counts:

| CH2:CR2 units | run | filter2 centre | strip centre | kept |
|---------------|-----|----------------|--------------|------|
| 9:9, first cut, 27 kohm and 5 pF stand-in load | csbpf_pole of the first cut | 30.69 MHz at tt | 27.24 MHz at tt | no |
| 6:9 | h2_C_chain | not run | 24.33 MHz at ff_hot | no |
| 8:9 | m5_ss_hot_stage, m5_ff_hot_chain | 28.09 MHz at ss_hot | 25.62 MHz at ff_hot | no |
| 7:9, the schematic | m7_stage, m7_C_chain | 28.72 MHz at tt, 29.17 MHz at ss_hot | 27.32 MHz at tt, 25.97 MHz at ff_hot | yes |

A filter 2 low enough for ss_hot takes the strip's centre out of its row at ff_hot, because the two
filters' spreads over the corners do not track: the first filter is pulled down at ff_hot by the lower
LNTA output resistance. The miss stands in signoff/pending. At the crossings with the high supply and the slow passives the
stage's centre moves higher still, to 32.15 MHz at ff_hot_wcs and 33.53 MHz at ss_cold_hv
(doc/crossed_corners.md). The leak share of the gm-cell stage at ff_hot
(gm_if_lambda 0.073 against 0.06, gm_if.md) also stands there.
