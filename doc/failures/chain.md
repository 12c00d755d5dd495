# Chain: gain at the slow corners

## 1. Cause

The conversion gain follows the charge model, v1 = 0.45 I/(fLO CR1) in the mixer stage and v2 = 1.04 gm
v1/(fLO CR2) in the gm-cell stage. The reference gm of bias falls from tt to ss_hot, so the transconductance
of lnta falls by 3.1 dB and that of gm_if by 2.5 dB (lnta_ac and gm_if_ac, bias.md section 4). With the
capacitors of the first cut this left the gain 7 dB below tt at ss_hot.

Smaller rotating capacitors raise the gain of each stage, and the history capacitors must shrink with them
to keep the centre. A smaller CH raises the leak share of the stage before it (lambda = d TLO G/CH), which
lowers the pole, moves the centre down and makes the gain follow the output resistance, and so the settling
of the gm_if output level.

## 2. Attempts

All figures come from `signoff sim signoff/strip.toml chain --corner C --samples 0` runs of the schematic
on 2026-12-19 and 2026-12-20, each in a run folder of its own. CH and CR are given in units per branch
(7 um x 7 um in the sampler, 5.8 um x 5.8 um in csbpf). The table gives gain_db, and settle_ns where the
wake row fails.

| # | change | sampler CH1:CR1 | csbpf CH2:CR2 | tt | ss_cold | ss_hot | ff_hot |
|---|--------|-----------------|---------------|----|---------|--------|--------|
| 1 | first cut | 29:14 | 20:14 | 32.46 | 23.2 (settle 414) | 23.6 | 35.6 |
| 2 | every gate and coupling node precharged in hold | 29:14 | 20:14 | 32.91 | 27.34 | 25.69 | 35.83 |
| 3 | both filters scaled | 20:10 | 9:9 | 38.57 | 33.01 (settle 266.6) | 31.18 | 40.78 |
| 4 | second filter scaled | 29:14 | 9:9 | 36.28 | 30.78 | 28.97 | 38.85 |
| 5 | first filter between 2 and 3, the schematic | 24:12 | 9:9 | 37.37 | 31.84 | 30.02 | 39.78 |
| 6 | first filter between 2 and 3 | 22:11 | 9:9 | 37.95 | 32.40 (settle 261.95) | 30.58 | 40.27 |

Attempt 3 left the wake row at ss_cold. The first filter had settled by 170 ns there, but the gain of the
second stage dipped by 0.8 dB near 220 ns and then rose by 1.7 dB over the next 200 ns, with the gain
drift over the last four IF periods at 0.31 dB. Attempt 4 settled in 146.7 ns at ss_cold, so the slow part
comes with the smaller CH1. Attempts 5 and 6 place the first filter between the two, and the settling at ss_cold grows as CH1 shrinks (245.8 ns at 24 units, 261.95 ns at 22).

Attempt 5 is the schematic. It meets every chain row at the four corners, but with 0.02 dB of gain at
ss_hot and 4 ns of wake at ss_cold to spare, so the constant-gm reference (bias.md, section 4) and the slow
second-stage settling that comes with a smaller CH1 are the first work of the corner closure. Attempts 4 to 6 ran with the 1 mV passband
tones of section 3. The figures of attempt 5 at each corner are given below.

| chain | tt | ss_cold | ss_hot | ff_hot |
|-------|----|---------|--------|--------|
| gain_db | 37.37 | 31.84 | 30.02 | 39.78 |
| centre_mhz | 27.24 | 27.44 | 27.41 | 26.54 |
| reject_db | 49.57 | 51.09 | 52.93 | 47.28 |
| settle_ns | 168.5 | 245.8 | 165.7 | 208.2 |
| gain_drift_db | 0.048 | 0.218 | 0.124 | 0.029 |
| gain_filter1_db | 13.12 | 9.77 | 9.06 | 15.05 |

A run with six fixed-seed mismatch samples at tt (`--samples 6`) gave gain_db from 34.95 to 38.13 dB and
reject_db from 48.91 to 50.12 dB. settle_ns ranged from 163.3 to 272.2 ns and gain_drift_db up to 0.48 dB,
so the slow second-stage settling also appears with mismatch at tt.

## 3. Passband tones

With attempt 3 at ff_hot, the centre came out at 21.70 MHz and the wanted tone at 38.71 dB among the
passband tones against 40.78 dB alone. The output spanned -0.50 V to +0.51 V differentially there, so the
three tones of 2 mV each drove the output stage into compression, and the parabola through the three
gains measured the compression rather than the passband. With the passband tones at 1 mV (the wanted
tone stays at 2 mV) the same circuit gave 26.23 MHz, 46.76 dB of rejection and 40.21 dB for the wanted
tone among the tones, and attempt 2 gave 26.88 MHz against 26.59 MHz with 2 mV tones. The first filter
alone reads 21.12 MHz in the 1 mV run and 20.72 MHz in the 2 mV run, against 23.54 MHz for attempt 2, so
its low centre at ff_hot is the leak share of the smaller CH1 and not the compression. These first-filter
and tone figures were read from the runs' chain.dat with the functions of measure/chain.py. The chain
deck therefore uses 1 mV passband tones. The output swing itself is not a row of the specification, and
the two-tone bench records the linearity (iip3 stretch row).
