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
ss_hot_bcs,ff_hot_wcs --samples 0` on 2026-12-20 (run folders build/signoff/crossed_BENCH), beside the
same benches at the locked corners from `signoff sim signoff/strip.toml` on the same day (run folder
named above each table). The present circuit was run throughout: lnta_ac, phases_timing and header_drop
do not contain gm_if, so they ran before its last change (the trim device Mpt at 10 um, Cf at 0.11 pF).
sampler_pole uses the extracted sampler, as in the strip.

## 2. What moved
No block stopped working at a crossing: every bench ran, every bias started (bias_error_pct at most 0.70 %),
and every loop kept a phase margin of at least 50.9 degrees. What moved, against the spread of the locked
corners:

- The second filter stage (csbpf_pole) moves up at the two crossings with the high supply and the slow
  passives. At ff_hot_wcs its gain peaks at 32.10 MHz, and at ss_cold_hv it still rises through the three
  tones (22.47, 23.01 and 23.19 dB at 0.75, 1 and 1.25 fIF), so its peak lies above 33.9 MHz. stage.py
  first extrapolated that to 34.02 MHz; measure/table.py now refuses a parabola that peaks outside its
  tones, so the bench fails there plainly. The locked corners keep it between 28.14 and 29.17 MHz. The
  second filter's own centre is a target of the design review, not a row, and its miss is listed in
  signoff/pending (filter2_own_centre) with this case. The strip's centre at those crossings is in the
  chain table below.
- The first filter's own pole (sampler_pole, extracted) stays between 26.42 and 28.04 MHz, inside the
  locked corners' 25.95 to 28.32 MHz and the row.
- The worst loop phase margin falls to 50.89 degrees at ss_cold_hv (the lnta output DC loop), against
  66.85 at tt and 67.92 at ss_cold; the row asks for 45.
- The gm-cell's leak share (gm_if_lambda) is 0.074 at ff_hot_lv, as at ff_hot (0.075), and the lnta output
  resistance is lowest at ff_hot_lv (8.46 kohm against 8.98 at ff_hot).
- phases_timing repeats the misses of the locked corners: the non-overlap gap is 17.9 ps at ff_hot_wcs
  (18.2 at ff_hot) and the slowest edge 64.9 ps at ss_hot_bcs (65.9 at ss_hot), both listed in
  signoff/pending.
- The header leaks 8.42 uA at ff_hot_lv and 8.75 uA at ff_hot_wcs, as at ff_hot (8.75 uA, listed).

The strip itself was also run at each crossing with `signoff sim records/records.toml chain --corner X
--samples 0` (run folders build/signoff/crossed_chain_X). It meets every chain row there, with the least
rejection margin at ss_cold_bcs (46.65 dB against 45).

## 3. Figures

Each table gives a bench's figures at the four locked corners and at the five crossings, as the benches
print them. At ss_cold_hv csbpf_pole gives no centre with the present measure (section 2); its gains at the
three tones are given instead. The lnta has not changed since the run folder m6_ac.

### lnta_ac

Run folders: m6_ac; crossings in crossed_lnta_ac.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| lnta_gm_ms | 4.056 | 2.999 | 2.84 | 4.944 | 4.084 | 3.82 | 3.307 | 3.022 | 4.463 |
| lnta_rout_kohm | 16.31 | 21.16 | 14.3 | 8.976 | 23.32 | 8.457 | 16.14 | 10.92 | 11.49 |
| lnta_s11_db | -14.65 | -11.11 | -10.74 | -18.26 | -12.92 | -16.27 | -16.81 | -15.08 | -12.95 |
| lnta_ratio_db | 23.41 | 24.74 | 24.55 | 22.11 | 24.31 | 22.33 | 22.5 | 22.31 | 24.26 |

### gm_if_ac

Run folders: m7_ac; crossings in crossed_gm_if_ac.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gm_if_gm_ms | 3.274 | 2.662 | 2.462 | 3.684 | 3.084 | 3.229 | 3.014 | 2.667 | 3.345 |
| gm_if_rout_kohm | 51.95 | 76.66 | 43.01 | 20.56 | 83.02 | 20.89 | 57.1 | 31.97 | 27.09 |
| gm_if_lambda | 0.02957 | 0.02004 | 0.03572 | 0.07473 | 0.01851 | 0.07355 | 0.02691 | 0.04806 | 0.05671 |

### sampler_pole

Run folders: m7_pole; crossings in crossed_sampler_pole.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| centre_mhz | 27.24 | 28.32 | 28.2 | 25.95 | 28.04 | 26.42 | 27.36 | 27.38 | 27.08 |
| pole_mag | 0.7162 | 0.7175 | 0.7127 | 0.7045 | 0.72 | 0.7033 | 0.7136 | 0.7079 | 0.71 |

### csbpf_pole

Run folders: m7_stage; crossings in crossed_csbpf_pole.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| filter2_centre_mhz | 28.72 | 28.14 | 29.17 | 28.74 | above 33.9 | 28.05 | 26.88 | 27.76 | 32.1 |
| stage_gain_db | 23.81 | 21.3 | 20.36 | 24.08 | 23.01 (22.47 and 23.19 at 0.75 and 1.25 fIF) | 22.46 | 22.88 | 21.9 | 22.62 |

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

Run folders: m7_loops; crossings in crossed_loops.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| phase_margin_deg | 66.85 | 67.92 | 86.27 | 84.91 | 50.89 | 92.67 | 74.14 | 91.36 | 79.3 |
| gain_margin_db | 12.08 | 11.69 | 13.25 | 14.72 | 10.83 | 15.65 | 13.1 | 15.3 | 12.92 |

### startup

Run folders: m7_startup; crossings in crossed_startup.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| bias_error_pct | 0.4062 | 0.5184 | 0.4133 | 0.02038 | 0.6998 | 0.175 | 0.5254 | 0.4292 | 0.03115 |

### chain

Run folders: m7_C_chain and m7_tt_mm; crossings in crossed_chain_X.

| figure | tt | ss_cold | ss_hot | ff_hot | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain_db | 38 | 32.77 | 30.94 | 40.21 | 36.75 | 36.75 | 37.12 | 34.1 | 36.72 |
| centre_mhz | 27.32 | 27.42 | 27.51 | 25.97 | 27.78 | 26.23 | 26.35 | 27.16 | 27.04 |
| reject_db | 48.83 | 49.51 | 53.11 | 47.81 | 54.9 | 48.3 | 46.65 | 49.37 | 52.23 |
| settle_ns | 161.6 | 146.7 | 158.8 | 148.2 | 170.2 | 156.4 | 144.4 | 158.8 | 171.3 |
