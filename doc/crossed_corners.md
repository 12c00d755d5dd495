# Crossed corners

## 1. Runs

The locked corners pair slow devices with the low supply and cold or hot, and fast devices with the high
supply and hot, each with the passives (res, cap, hbt) of the same side. The specification's ranges also
allow the crossings below. `make crossed` runs each block's shortest bench once at each of them, outside CI,
from records/records.toml, which adds the five corners to signoff/strip.toml. The locked corners stay as
they are.

| corner | process | vdd | temp | res, cap, hbt |
|--------|---------|-----|------|---------------|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs |
| ff_hot_lv | ff | 1.08 V | 125 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 125 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 125 C | wcs |

The figures come from `signoff sim records/records.toml BENCH --corner ss_cold_hv,ff_hot_lv,ss_cold_bcs,
ss_hot_bcs,ff_hot_wcs --samples 0` (`make crossed`, run folders build/signoff/crossed_BENCH) and, for the
strip, `signoff sim records/records.toml chain` at the same corners (build/signoff/b4x_chain), on
2026-12-21 with the wider bias core, beside the same benches at the locked corners from `signoff sim
signoff/strip.toml` (run folder named above each table). phases_timing and header_drop contain no bias,
so their locked-corner runs (m6_blocks) stand for the present circuit. sampler_pole uses the extracted
sampler, as in the strip.

## 2. What moved

No block stopped working at a crossing: every bench ran, every bias started (bias_error_pct at most 0.70 %),
and every loop kept a phase margin of at least 50.7 degrees. What moved, against the spread of the locked
corners:

- The second filter stage (csbpf_pole) moves up at the two crossings with the high supply and the slow
  passives: its gain peaks at 33.53 MHz at ss_cold_hv and at 32.15 MHz at ff_hot_wcs, against 28.20 to
  29.21 MHz at the locked corners. With the first bias core the ss_cold_hv gain still rose through the
  three tones, and measure/table.py refused the parabola there. The second filter's own centre is a target
  of the design review, not a row, and its miss is listed in signoff/pending (filter2_own_centre) with
  this case. The strip's centre at those crossings is in the chain table below.
- The first filter's own pole (sampler_pole, extracted) stays between 26.44 and 28.08 MHz, inside the
  locked corners' 26.01 to 28.31 MHz and the row.
- The worst loop phase margin falls to 50.66 degrees at ss_cold_hv (the lnta output DC loop), against
  66.49 at tt and 67.68 at ss_cold; the row asks for 45.
- The gm-cell's leak share (gm_if_lambda) is 0.072 at ff_hot_lv, as at ff_hot (0.073), and the lnta output
  resistance is lowest at ff_hot_lv (8.59 kohm against 9.15 at ff_hot).
- phases_timing repeats the misses of the locked corners: the non-overlap gap is 17.9 ps at ff_hot_wcs
  (18.2 at ff_hot) and the slowest edge 64.9 ps at ss_hot_bcs (65.9 at ss_hot), both listed in
  signoff/pending.
- The header leaks 8.42 uA at ff_hot_lv and 8.75 uA at ff_hot_wcs, as at ff_hot (8.75 uA, listed).

The strip meets every chain row at each crossing, with the least rejection margin at ss_cold_bcs (46.74 dB
against 45).

## 3. Figures

Each table gives a bench's figures at the four locked corners and at the five crossings, as the benches
print them.

### lnta_ac

Run folders: b4_ac; crossings in crossed_lnta_ac.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| lnta_gm_ms | 4.01 | 2.961 | 2.811 | 4.897 | 4.032 | 3.787 | 3.267 | 2.994 | 4.417 |
| lnta_rout_kohm | 16.49 | 21.34 | 14.45 | 9.151 | 23.55 | 8.592 | 16.28 | 11.05 | 11.71 |
| lnta_s11_db | -14.6 | -11.07 | -10.72 | -18.23 | -12.88 | -16.23 | -16.73 | -15.03 | -12.92 |
| lnta_ratio_db | 23.42 | 24.75 | 24.57 | 22.12 | 24.32 | 22.34 | 22.51 | 22.32 | 24.27 |

### gm_if_ac

Run folders: b4_ac; crossings in crossed_gm_if_ac.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gm_if_gm_ms | 3.247 | 2.64 | 2.444 | 3.66 | 3.057 | 3.21 | 2.987 | 2.646 | 3.32 |
| gm_if_rout_kohm | 52.48 | 77.48 | 43.52 | 21.02 | 83.85 | 21.25 | 57.42 | 32.22 | 27.68 |
| gm_if_lambda | 0.02927 | 0.01983 | 0.0353 | 0.07311 | 0.01832 | 0.07232 | 0.02676 | 0.04768 | 0.0555 |

### sampler_pole

Run folders: b4_poles; crossings in crossed_sampler_pole.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| centre_mhz | 27.28 | 28.31 | 28.21 | 26.01 | 28.08 | 26.44 | 27.41 | 27.41 | 27.12 |
| pole_mag | 0.7162 | 0.7181 | 0.7134 | 0.7044 | 0.7198 | 0.7035 | 0.7136 | 0.7081 | 0.7103 |

### csbpf_pole

Run folders: b4_poles; crossings in crossed_csbpf_pole.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| filter2_centre_mhz | 28.76 | 28.2 | 29.21 | 28.77 | 33.53 | 28.07 | 26.9 | 27.77 | 32.15 |
| stage_gain_db | 23.77 | 21.25 | 20.32 | 24.06 | 22.94 | 22.45 | 22.84 | 21.88 | 22.59 |

### phases_timing

Run folders: m6_blocks; crossings in crossed_phases_timing.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| phases_gap_ps | 30.5 | 48.81 | 53.17 | 18.18 | 28.09 | 22.17 | 50 | 52.74 | 17.9 |
| phases_rise_ps | 42.87 | 59.77 | 65.88 | 37.07 | 36.62 | 47.8 | 58.73 | 64.9 | 37.12 |
| smp_to_r_ps | 756.9 | 875.1 | 868.5 | 717.6 | 742.2 | 774.9 | 870.4 | 863.9 | 719.6 |

### header_drop

Run folders: m6_blocks; crossings in crossed_header_drop.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| header_drop_mv | 10.24 | 10.8 | 14.72 | 9.973 | 8.336 | 12.02 | 10.8 | 14.72 | 9.973 |
| header_wake_ns | 5.3 | 7.001 | 11.56 | 4.74 | 4.226 | 6.903 | 6.995 | 11.55 | 4.743 |
| header_off_ua | 0.031 | 0.004347 | 1.175 | 8.751 | 0.005277 | 8.421 | 0.004345 | 1.175 | 8.751 |

### loops

Run folders: b4_ac; crossings in crossed_loops.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| phase_margin_deg | 66.49 | 67.68 | 85.88 | 84.13 | 50.66 | 92.65 | 73.9 | 91.34 | 78.54 |
| gain_margin_db | 12.06 | 11.68 | 13.23 | 14.65 | 10.82 | 15.59 | 13.09 | 15.27 | 12.86 |

### startup

Run folders: b4_startup; crossings in crossed_startup.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| bias_error_pct | 0.4057 | 0.5252 | 0.4143 | 0.01812 | 0.7014 | 0.1728 | 0.5262 | 0.4307 | 0.03225 |

### chain

Run folders: b4_mm, and b4_ssc for ss_cold; crossings in b4x_chain.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | 37.83 | 32.57 | 30.8 | 40.12 | 36.56 | 36.66 | 36.94 | 33.98 | 36.6 |
| centre_mhz | 27.42 | 27.49 | 27.51 | 26.02 | 27.8 | 26.28 | 26.4 | 27.17 | 27.05 |
| reject_db | 48.73 | 49.55 | 53.16 | 47.87 | 54.93 | 48.35 | 46.74 | 49.4 | 52.3 |
| settle_ns | 161.6 | 146.7 | 158.8 | 150.5 | 170.2 | 156.4 | 144.4 | 158.8 | 171.3 |
