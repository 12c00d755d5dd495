# Chain: gain, centre and wake over the corners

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

Attempt 5 was the first cut. It met every chain row at the four corners, but with 0.02 dB of gain at
ss_hot and 4 ns of wake at ss_cold to spare, so the constant-gm reference (bias.md, section 4) and the slow
second-stage settling that comes with a smaller CH1 were the first work of the corner closure (section 4). Attempts 4 to 6 ran with the 1 mV passband
tones of section 3. The figures of attempt 5 at each corner were these.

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
deck then used 1 mV passband tones. The cause was the second filter resting on vss (section 4.3), and with
it mended the passband tones are back at 2 mV.

## 4. Corner closure

All figures of this section come from `signoff sim signoff/strip.toml chain --corner C --samples 0` (or
`--samples 6` for the mismatch runs) on 2026-12-20, with the sampler's extracted layout, each in the run
folder named in the table under build/signoff, where C stands for the corner. The passband tones are at 2 mV.

### 4.1 Wake and the gm-cell's common mode

With both filters re-centred (sampler.md, csbpf.md) the first runs settled the first filter by 200 ns, but
the second stage's gain still climbed through the reference window. In a diagnostic run at ss_cold the common
mode of the gm_if outputs fell from 0.49 to 0.30 V between 120 and 250 ns, because each inverter's own DC
loop was the only path that set the pair's common mode. gm_if.md (section 4) gives the common-mode
trim that was added and its variants. The chain then measured these figures.

| step | run | tt | ss_cold | ss_hot | ff_hot |
|------|-----|----|---------|--------|--------|
| m4: common-mode trim, Coip 2 pF, vrest 0.27 vdds, vhold 0.42 vdds | m4_C_chain | 37.89 dB, 161.6 ns, drift 0.021 | 32.68 dB, 146.7 ns, 0.052 | 30.79 dB, 158.8 ns, 0.041 | 40.44 dB, 152.9 ns, 0.049 |
| m6: vhold at 0.46 vdds | m6_C_chain, m6_tt_mm | 37.86 dB, 161.6 ns, 0.039 | 32.65 dB, 146.7 ns, 0.050 | 30.75 dB, 158.8 ns, 0.043 | 40.43 dB, 152.9 ns, 0.047 |
| m7: trim device Mpt 10 um, Cf 0.11 pF | m7_C_chain, m7_tt_mm | 38.00 dB, 161.6 ns, -0.001 | 32.77 dB, 146.7 ns, 0.077 | 30.94 dB, 158.8 ns, 0.016 | 40.21 dB, 148.2 ns, -0.032 |

The six-sample mismatch run at tt of m4 failed on sample 2, where chain.py refused the reference: the gain
moved by 0.148 dB over the last four IF periods (0.139 dB with m6). A run of that sample's deck with the gm_if
nodes saved (direct ngspice runs, build/exp/dr) showed why. When the late switch released the trim gates,
the outputs of the I pair split to 0.585 and 0.359 V, a mismatch offset of 0.23 V that the trim loops
took back with a time constant of about 340 ns, and the gain rose with the lower output. Parameter edits of
the same sample gave these results (gain over the last four IF periods before the tones, in dB).

| edit | offset at 258 ns | offset at 406 ns | gain over the reference window | kept |
|------|------------------|------------------|--------------------------------|------|
| none (m6) | 0.225 V | 0.147 V | 37.97, 38.04, 38.08, 38.17 | |
| CM trim Mtc 15 um | 0.251 V | 0.173 V | 38.27, 38.27, 38.27, 38.33 | no, output level 0.1 V higher |
| Cf 12 um | 0.204 V | 0.086 V | 38.03, 38.12, 38.16, 38.25 | no |
| Rfb halved | 0.190 V | 0.067 V | 38.09, 38.17, 38.20, 38.28 | no, and it loads the output |
| Cf to vdds in place of cmi | 0.201 V | 0.152 V | 37.73, 37.86, 38.01, 38.12 | no |
| Cf to vdds, 8.5 um | 0.170 V | 0.050 V | 38.03, 38.13, 38.24, 38.30 | no |
| Cf 8.5 um | 0.175 V | 0.046 V | 38.10, 38.20, 38.23, 38.30 | no |
| Mpt 10 um, Cf 8.5 um (m7) | 0.173 V | -0.005 V | 38.39, 38.45, 38.45, 38.44 | yes |

The wider trim device doubles the loop gain of each output's DC loop, and the smaller Cf shortens its time
constant; with both the offset is gone by 370 ns and the reference window is flat. Its loops are in the
loops deck (phase margin of the worst loop 66.85 degrees at tt, build/signoff/m7_loops). The m7 run at tt
with six mismatch samples (m7_tt_mm) gave these figures.

| sample | gain_db | centre_mhz | reject_db | settle_ns | gain_drift_db |
|--------|---------|------------|-----------|-----------|---------------|
| nominal | 38.00 | 27.32 | 48.83 | 161.6 | -0.001 |
| 1 | 36.25 | 27.54 | 48.32 | 163.9 | -0.061 |
| 2 | 38.43 | 27.27 | 48.36 | 159.2 | -0.006 |
| 3 | 37.40 | 27.19 | 47.90 | 159.3 | -0.017 |
| 4 | 37.71 | 27.46 | 51.92 | 163.3 | 0.031 |
| 5 | 38.51 | 27.16 | 52.22 | 163.3 | 0.079 |
| 6 | 35.29 | 27.58 | 49.10 | 159.3 | 0.058 |

### 4.2 Gain at ss_hot

The design target is 31 dB at every corner, 1 dB above the row. The attempts and their gain at ss_hot:

| # | attempt | run | ss_hot gain | other corner | kept |
|---|---------|-----|-------------|--------------|------|
| 1 | CR1 10 units in place of 12 (20:10) | m4_ss_hot_chain | 30.79 dB | | yes, +1.6 dB against 24:12 |
| 2 | CH2 6 units in place of 7 | h2_C_chain | 31.56 dB | centre 24.33 MHz at ff_hot | no |
| 3 | CH2 8 units | m5_C_chain | 30.74 dB | centre 25.62 MHz at ff_hot | no |
| 4 | lnta output cascode diodes L 0.26 um (lnta_ac) | lc_C | gm -5.3 % | gm -6.5 % and Rout 7.8 kohm at ff_hot | no |
| 5 | gm_if cascode bias resistors 18 and 24 um (gm_if_ac) | cas_18_C, cas_24_C | gm 1.96, 2.20 mS against 2.45 | | no |
| 6 | trim device Mpt 10 um (section 4.1) | m7_ss_hot_chain | 30.94 dB | | yes |

Attempts 2 and 3 show the conflict: a smaller CH2 raises the second stage's gain but pulls the centre at
ff_hot, where the first filter already sits lowest. Attempts 4 and 5 lengthen the cascodes and lose gm at
the slow corners, because the reference current does not rise with the longer devices. The 30.94 dB at
ss_hot meets the row (30 dB) and misses the 31 dB target by 0.06 dB; it stays in signoff/pending.

### 4.3 The second filter's rest level

hold used to tie CH2 and CR2 to vss, and the output nodes swung about vss. CH2 and CR2 now rest at vrest,
a tap of gm_if's hold-level divider at about 0.27 vdds, and the chain prints the lowest and highest output
node voltage over the run. With 2 mV passband tones (m7) the outputs stay between 0.089 and 0.587 V at tt,
0.133 and 0.409 V at ss_cold, 0.187 and 0.409 V at ss_hot, and 0.100 and 0.682 V at ff_hot, so no off
switch sees a node below vss. At ff_hot the three 2 mV tones still compress the gm_if outputs a little: a
run of m4 with 1 mV passband tones read the centre at 26.65 MHz against 26.25 MHz (m4_ff_1mv).

### 4.4 Present figures

| chain (m7) | tt | ss_cold | ss_hot | ff_hot |
|------------|----|---------|--------|--------|
| gain_db | 38.00 | 32.77 | 30.94 | 40.21 |
| centre_mhz | 27.32 | 27.42 | 27.51 | 25.97 |
| reject_db | 48.83 | 49.51 | 53.11 | 47.81 |
| settle_ns | 161.6 | 146.7 | 158.8 | 148.2 |
| gain_drift_db | -0.001 | 0.077 | 0.016 | -0.032 |
| gain_filter1_db | 13.62 | 10.31 | 9.58 | 15.39 |
| out_min_v | 0.089 | 0.133 | 0.187 | 0.100 |
| out_max_v | 0.587 | 0.409 | 0.409 | 0.682 |

### 4.5 Mismatch where gain and rejection are worst

`make mismatch` runs the same six fixed-seed samples of the chain at ss_hot and at ff_hot (run folders
mismatch_ss_hot and mismatch_ff_hot). Two samples were refused by chain.py because their gain still moved
through the reference window; for them the table gives the gain of the four one-IF-period windows read with
the functions of measure/chain.py from the run's chain.dat.

| sample | ss_hot gain_db | centre_mhz | reject_db | settle_ns | drift | ff_hot gain_db | centre_mhz | reject_db | settle_ns | drift |
|--------|----------------|------------|-----------|-----------|-------|----------------|------------|-----------|-----------|-------|
| nominal | 30.94 | 27.51 | 53.11 | 158.8 | 0.016 | 40.21 | 25.97 | 47.81 | 148.2 | -0.032 |
| 1 | 29.23 | 27.69 | 54.00 | 163.4 | 0.017 | 39.72 | 26.76 | 48.57 | 152.8 | 0.011 |
| 2 | 31.31 | 27.50 | 53.47 | 163.4 | 0.077 | 40.08 | 25.64 | 47.50 | 148.2 | -0.080 |
| 3 | 30.55 | 27.07 | 47.56 | 159.4 | -0.057 | refused: 39.11, 39.04, 39.00, 38.93 | | | | -0.109 |
| 4 | refused: 29.99, 30.14, 30.22, 30.28 | | | | 0.123 | 40.14 | 26.29 | 47.91 | 150.5 | -0.023 |
| 5 | 31.28 | 27.38 | 48.82 | 161.7 | -0.013 | 40.15 | 25.96 | 47.80 | 152.9 | 0.009 |
| 6 | 28.15 | 27.73 | 54.35 | 163.4 | 0.088 | FF6 |

Three things miss there. Samples 1 and 6 lose 1.7 and 2.8 dB of gain at ss_hot, as they lose 1.7 and 2.7 dB
at tt, and fall below 30 dB; in both the first filter's gain (gain_filter1_db) carries about half of the
loss, so the two stages lose together, which points to the bias that both share (nbias and pbias) rather
than to one block; no run has separated it yet. Sample 2 puts the centre at ff_hot at 25.64 MHz, 0.12 MHz
below the row, because the first filter's own pole already sits 0.18 MHz above the row's edge there
(sampler.md, section 3). And in one sample at each hot corner the own trim loops of gm_if still move the
gain by more than 0.1 dB over the reference window, at 0.123 and -0.109 dB. The rows of the specification
hold the mismatch run at tt, where all six samples pass (section 4.1); these records stand in
signoff/pending with their figures.

`make reference` gave these figures (reference.py): the gain over the last four IF periods of a 2.1 us run
against the gain over the chain's reference window in the same run.

| run | reference_gain_db | chain_window_gain_db | reference_offset_db |
|-----|-------------------|----------------------|---------------------|
| ss_cold (reference_ss_cold) | 32.81 | 32.77 | 0.039 |
| tt, sample 1, the slowest of the six in the chain (reference_tt_mismatch) | 36.25 | 36.25 | -0.004 |
| tt, sample 2 (reference_tt_mismatch) | 38.50 | 38.43 | 0.071 |

The run at ss_cold took 2622 s of ngspice time for 102282 time points.
