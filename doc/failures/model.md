# model: design failures and open figures

## 1. Design

The real-number model (model/strip_model.sv, doc/model.md) runs the charge equations of the strip once per
quarter of the LO cycle. The model bench (measure/model.py, bench model in signoff/strip.toml) takes its
parameters from one small-signal deck of the blocks at the corner, runs the model in Icarus, and runs the
transistor strip with the wanted tone alone. error_db is the absolute difference of the two gains plus the
strip's drift over its four IF periods.

## 2. Failures met and their fixes

The table lists each failure of the bench with its cause and the fix that is in the bench.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | the second filter's branch read 81 uS (12 kohm) against the 52 kohm of gm_if_ac, and gm_if 3.15 mS against 3.25 mS | `alter vi2n acmag = 1 acphase = 180` set the magnitude and left the phase at 0, so both nodes of a pair were driven in phase and the common-mode loop of gm_if was measured | the negative probes are written with their 180 degree phase in the deck and only acmag is altered, as in gm_if_ac |
| 2 | ten of the eleven operating points of the parameter deck failed at ss_cold (gmin and source stepping), and ngspice fell back to transient ones without an error | the rotating capacitors and the rest dividers of gm_if and lnta float while hold and the rotation are off, and at ss_cold their leakage leaves the matrix singular | `.option rshunt=1e12` in the parameter deck (1 pS on each node against the smallest conductance measured, 2.7 uS), and the bench now fails when ngspice reports a transient operating point |
| 3 | the strip's gain still moved 0.194 dB over the last four IF periods at ss_hot (run at 60 ns, stop at 275 ns, build/signoff/model_c1) | the slow corner settles over about 240 ns after run, as the chain does at ss_hot | stop at 320 ns (failure 4 ruled out an earlier run) |
| 4 | with run at 50 ns and stop at 335 ns the strip read 29.4 dB at ss_cold, against 32.4 dB with run at 60 ns, and still fell by 0.36 dB over its window (build/signoff/model_c2) | 50 ns of hold after the header turns on leave lnta and gm_if short of their precharge at the slow corners | run stays at 60 ns |
| 5 | the planted fault (mixer phases swapped) gave a strip gain that moved by more than 1 dB over the window, and the bench stopped with an error instead of printing error_db | the wanted side holds only what the filters leak, so its DFT carries the decay of the start | the drift is no longer an error; its magnitude is added to error_db, which can only make the error larger |

The first two failures moved no figure at tt by more than 0.1 %, but a figure from a failed operating point
must not pass unnoticed.

## 3. Open figures

### 3.1 Read instant (design review R5)

The design review asked that the model, read at the four quarter points of the LO cycle, spread by
20 log(1/|p|) of the second filter within 0.3 dB. The model changes its output only at the quarter
instants, and between the rotation and the next read gm_if has charged the filter for one quarter, so the
spread is one quarter's recovery less than the step. At tt the model spreads 1.85 dB against a step of
2.46 dB (build/signoff/model_c3), and the transistor chain spreads 1.24 dB with a measured step of
1.40 dB (chain, build/signoff/b4_mm), because the rotation switches share charge over about 0.3 ns and the
gm-cell charges during the step. Neither the model nor the transistors meet the review's figure as
stated. The gain read at the chosen instant agrees within 0.5 dB at every corner (build/signoff/model_c3).

### 3.2 CPU time

The bench is budgeted at about 6 CPU-min at tt. One run at tt took 374 s of ngspice time on a quiet
machine (15 s of block parameters and 359 s for the 16781 time points of the strip, build/signoff/model_typical,
2026-12-21), and 472 s with the four corners side by side (build/signoff/model_c3). The model itself runs in
well under a second. The transistor strip takes nearly all of it, because hold must last 60 ns (failure 4)
and the slow corners settle for about 250 ns after run (failure 3).

Since the strip's drift counts in error_db (failure 5), an unsettled end can only raise the error, so the
run was shortened from 320 to 290 ns. The strip then takes 15168 time points at tt against 16781, 324 s at
the 21.4 ms a point of the quiet run, and the error stays at most 0.38 dB at every corner (0.32, 0.35,
0.38 and 0.20 dB, drift at most 0.21 dB, build/signoff/model_s290). That run took 377 s of ngspice time at
tt beside the last runs of a CI run, so the time that CI prints still depends on the load.
