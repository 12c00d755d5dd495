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
| 7 | bias core four times wider and Rs 6.9 um, about 8 % more current in every block (bias.md, section 5) | build/exp/cr/x4r_ssh, x4r_ffh | 31.82 dB | centre 25.58 MHz at ff_hot | no |
| 8 | gm_if bias mirror Mbb1 36 um in place of 32 um, 12.5 % more gm_if current, with the wider bias core | build/exp/cr/g36_ssh, g36_ffh | 30.94 dB | centre 25.92 MHz at ff_hot | no |
| 9 | lnta output cascodes and their replica at L 0.26 um and twice the width (lnta_ac) | build/exp/lr/c26_C | gm 2.93 mS against 2.81 | Rout 9.47 kohm against 9.15 at ff_hot, cout 133 fF against 74 | no |
| 10 | lnta PMOS cascode gate raised, Rcpo 12 um in place of 14.9 um (lnta_ac) | build/exp/lr/rc12_C | gm 2.75 mS against 2.81 | Rout 9.90 kohm against 9.15 at ff_hot | no |
| 11 | bias core four times wider at the same current density (bias.md, section 5) | b4_mm | 30.80 dB | centre 26.02 MHz at ff_hot | yes, for the mismatch samples |

Attempts 2 and 3 show the conflict: a smaller CH2 raises the second stage's gain but pulls the centre at
ff_hot, where the first filter already sits lowest. Attempts 4 and 5 lengthen the cascodes and lose gm at
the slow corners, because the reference current does not rise with the longer devices. Attempt 7 buys the
gain with current, and the lower LNTA output resistance at ff_hot pulls the first filter and the strip's
centre below the row there. Attempt 8 shows that the second stage buys little: 12.5 % more gm_if current
gives 0.14 dB at ss_hot and costs 0.10 MHz of centre at ff_hot, so the gain at ss_hot rests on lnta.
Attempts 9 and 10 tried to lift lnta's output resistance at ff_hot, where the operating point of lnta_ac
puts the PMOS cascode 33 mV into triode (output level 0.65 V at 1.32 V), while at ss_hot the main NMOS keeps
only 19 mV above its saturation voltage. Neither moved the output resistance by more than 8 %, so the
loss at ff_hot is not the cascodes alone. Attempt 9 also nearly doubles the capacitance that lnta hangs
on the RF node, and attempt 10 costs 2 % of gm at ss_hot. The wider bias core of bias.md (section 5),
kept for the mismatch samples, leaves 30.80 dB at ss_hot (build/signoff/b4_mm). That meets the row
(30 dB) and misses the 31 dB target by 0.20 dB, and it stays in signoff/pending.

### 4.3 The second filter's rest level

hold used to tie CH2 and CR2 to vss, and the output nodes swung about vss. CH2 and CR2 now rest at vrest,
a tap of gm_if's hold-level divider at about 0.27 vdds, and the chain prints the lowest and highest output
node voltage over the run. With 2 mV passband tones (m7) the outputs stay between 0.089 and 0.587 V at tt,
0.133 and 0.409 V at ss_cold, 0.187 and 0.409 V at ss_hot, and 0.100 and 0.682 V at ff_hot, so no off
switch sees a node below vss. At ff_hot the three 2 mV tones still compress the gm_if outputs a little: a
run of m4 with 1 mV passband tones read the centre at 26.65 MHz against 26.25 MHz (m4_ff_1mv).

### 4.4 Present figures

The table gives the chain with the wider bias core on the extracted sampler (`signoff sim`, 2026-12-20,
build/signoff/b4_mm for tt, ss_hot and ff_hot, b4_ssc for ss_cold), and below it the six tt samples of
the same batch, which hold the rows gain_mismatch and rejection_mismatch.

| chain (b4) | tt | ss_cold | ss_hot | ff_hot |
|------------|----|---------|--------|--------|
| gain_db | 37.83 | 32.57 | 30.80 | 40.12 |
| centre_mhz | 27.42 | 27.49 | 27.51 | 26.02 |
| reject_db | 48.73 | 49.55 | 53.16 | 47.87 |
| settle_ns | 161.6 | 146.7 | 158.8 | 150.5 |
| gain_drift_db | -0.035 | 0.075 | 0.017 | -0.032 |
| gain_filter1_db | 13.51 | 10.20 | 9.49 | 15.32 |
| out_min_v | 0.093 | 0.132 | 0.190 | 0.103 |
| out_max_v | 0.582 | 0.402 | 0.408 | 0.681 |

| tt sample | 1 | 2 | 3 | 4 | 5 | 6 |
|-----------|---|---|---|---|---|---|
| gain_db | 37.58 | 38.66 | 37.01 | 37.49 | 37.47 | 35.94 |
| centre_mhz | 27.49 | 27.18 | 27.24 | 27.54 | 27.36 | 27.51 |
| reject_db | 48.16 | 48.29 | 48.07 | 51.96 | 52.45 | 49.04 |
| settle_ns | 163.9 | 159.2 | 159.3 | 163.3 | 163.3 | 159.3 |
| gain_drift_db | -0.029 | 0.037 | -0.013 | 0.025 | 0.074 | 0.071 |

### 4.5 Mismatch where gain and rejection are worst

`make mismatch` runs the same six fixed-seed samples of the chain at ss_hot and at ff_hot. The table gives
the run with the wider bias core (bias.md, section 5), made with `signoff sim` on 2026-12-20 in one batch
with the tt samples (build/signoff/b4_mm). Two samples were refused by chain.py because their gain still
moved through the reference window; for them the table gives the gain of the four one-IF-period windows
of that window, read with the functions of measure/chain.py from the run's chain.dat.

| sample | ss_hot gain_db | centre_mhz | reject_db | settle_ns | drift | ff_hot gain_db | centre_mhz | reject_db | settle_ns | drift |
|--------|----------------|------------|-----------|-----------|-------|----------------|------------|-----------|-----------|-------|
| nominal | 30.80 | 27.51 | 53.16 | 158.8 | 0.017 | 40.12 | 26.02 | 47.87 | 150.5 | -0.032 |
| 1 | 30.51 | 27.65 | 53.66 | 163.4 | 0.013 | 40.12 | 26.46 | 48.13 | 152.8 | 0.011 |
| 2 | 31.53 | 27.48 | 53.38 | 163.4 | 0.082 | 40.02 | 25.58 | 47.41 | 148.2 | -0.081 |
| 3 | 30.16 | 27.11 | 47.85 | 159.4 | -0.062 | refused: 38.99, 38.95, 38.88, 38.85 | | | | -0.105 |
| 4 | refused: 29.88, 29.98, 30.04, 30.09 | | | | 0.136 | 40.10 | 26.38 | 48.01 | 150.5 | -0.022 |
| 5 | 30.25 | 27.45 | 49.18 | 161.7 | -0.013 | 39.91 | 26.30 | 48.14 | 152.9 | 0.009 |
| 6 | 28.81 | 27.70 | 54.33 | 163.4 | 0.088 | 39.55 | 26.69 | 48.48 | 150.5 | -0.008 |

With the first bias core (mismatch_ss_hot and mismatch_ff_hot, the m7 strip) the ss_hot gains were 30.94
nominal and 29.23, 31.31, 30.55, refused, 31.28 and 28.15 dB, and the ff_hot centres 25.97 nominal and
26.76, 25.64, refused, 26.29, 25.96 and 26.79. The wider core lifts the two low samples at
ss_hot by 1.28 and 0.66 dB and pulls the high ones toward the nominal, and it costs 0.14 dB of nominal gain
there, because the mirrored currents come out about 1 % lower with four fingers.

Three things still miss. Sample 6 gives 28.81 dB at ss_hot: its bias draws M1 1.9 sigma low and M2 2.5
sigma high in threshold (listed from the expanded netlist of that sample), so the reference still runs
8.7 % low, and the current of every block with it. Sample 2 centres at ff_hot at 25.58 MHz, 0.18 MHz below
the row, because the first filter's own pole already sits 0.19 MHz above the row's edge there (sampler.md,
section 3). And in one sample at each hot corner the own trim loops of gm_if still move the gain by more
than 0.1 dB over the reference window, at 0.136 and -0.105 dB. The rows of the specification hold the
mismatch run at tt, where all six samples pass (section 4.4); these records stand in signoff/pending with
their figures.

`make reference` gave these figures (reference.py) on the strip with the first bias core, and was not run
again with the wider one: the gain over the last four IF periods of a 2.1 us run
against the gain over the chain's reference window in the same run.

| run | reference_gain_db | chain_window_gain_db | reference_offset_db |
|-----|-------------------|----------------------|---------------------|
| ss_cold (reference_ss_cold) | 32.81 | 32.77 | 0.039 |
| tt, sample 1, the slowest of the six in the chain (reference_tt_mismatch) | 36.25 | 36.25 | -0.004 |
| tt, sample 2 (reference_tt_mismatch) | 38.50 | 38.43 | 0.071 |

The run at ss_cold took 2622 s of ngspice time for 102282 time points.
