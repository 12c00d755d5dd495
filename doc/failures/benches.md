# Bench failures

## 1. Second transient after a reset

The chain deck first ran its two transients one after the other, with
`alterparam` and `reset` between them. After the reset the Icarus run behind
d_cosim did not restart, and run never rose in the second transient (a
two-transient counter deck showed the same). Two strips side by side, each with
its own sequencer, failed too, because ivlng refuses a second instance ("This
VVP simulation has already run and can not be reused").

Fix: one strip and one transient. The wanted tone runs alone until 450 ns, where
the passband tones and the image start, and they are read over the last four IF
periods of a 660 ns run. The two-tone deck does the same with a pilot that a
second source cancels at 450 ns.

## 2. d_cosim silent after a gmin-stepped operating point

The first single-strip chain run at tt ended with vdds at 14 mV: en reached the
sequencer's input bridge at 20 ns, but pwr_logic never moved. The same
sequencer view answered en in a deck of its own, and in a deck with the
analog core beside it once the run started with `uic`. The operating point of
the whole strip needs dynamic gmin stepping, and after it the Icarus run gave
no output events.

Fix: the chain and two-tone decks start from zero with `uic`. The always-on
side settles in the 20 ns before en, and the strip powers up from cold, which is
the case the wake row describes anyway.

## 3. CPU time of the chain

Runs at tt, measured with `.options acct`:

| attempt                                   | circuit          | CPU       |
|-------------------------------------------|------------------|-----------|
| two strips, gear, reltol 1e-3, 450 ns     | 2 x 390 MOS      | over 40 min (time-out) |
| one strip, gear, 60 ns of it              | 390 MOS          | 108 s     |
| one strip, trapezoidal, 60 ns             | 390 MOS          | 62 s      |
| one strip, trapezoidal, KLU, 60 ns        | 390 MOS          | 57 s      |
| one strip, reltol 2e-3, 60 ns             | 390 MOS          | 62 s      |

The whole chain run of 660 ns of the first cut took 1395 s at tt, 1208 s at ss_cold, 1088 s at ss_hot
and 1520 s at ff_hot (ngspice's elapsed time from `rusage totalcputime`, 2026-12-20, eight runs sharing
the eight cores), about three times over the 8 CPU-min of the plan. Section 7 gives the second round.

XSPICE devices set trtol to 1, and the phases block switches at 1.7 GHz, so the
step stays near 8 ps while the strip runs, under the 20 ps limit. Matrix load
takes 80% of the time, so the cost follows the MOS count, of which phases holds
182.

## 4. Lost sequencer event at ss_hot

With the strip starting from zero, the chain at ss_hot still ended with vdds at
0.8 V and no clk_seq edge. hold_logic rose 1 ps after en_logic, but pwr_logic,
which the RTL drives from the same en, never did. The Icarus run is not
reversible, and the output event was lost when ngspice rejected the analog step
that followed it. With the d_cosim output delay at 100 ps (about a kit
flip-flop's clock to output) in place of 1 ps, the same 60 ns run at ss_hot
raised pwr at 26 ns and vdds to 1.079 V. The chain's edge-count check fails the
bench if an event is lost again.

## 5. No ngspice time in the logs

The first CI run ended with `measure/cputime.py` failing on the chain at ff_hot, because no log held
ngspice's time. Every deck runs its analyses from a control block, and ngspice in batch mode then prints
no totals. Each control block now ends with `rusage totalcputime`, which prints the line that cputime.py
reads, and the noise command's own deck does the same.

## 6. Sleep figures that depended on each other

In the same CI run the sleep deck at ff_hot printed no idd_cold_ua or idd_wake_ua, and so no idd_ua. They
were .meas param cards built on other .meas results, and signoff found none of them in that run's output.
The currents are now measured with `meas tran` in the control block after the transient, and the figures are
combined with `let`. The deck then printed idd_ua = 9.63 uA and an always-on current of 0.96 uA at ff_hot
(`signoff sim`, 2026-12-19).

## 7. Cost of the chain, second round

ngspice's elapsed time grows when runs share the cores, so each attempt below is judged on the time points
and Newton iterations that `rusage tranpoints` and `rusage traniter` print, which the load does not change.
Every deck now prints both, and its time, before it quits, and measure/cputime.py sums them in CI. The first
rows ran the first-cut chain at tt over an 80 ns stretch, the others the whole run.

| # | attempt | points | iterations | ngspice time | kept |
|---|---------|--------|------------|--------------|------|
| 1 | first cut, 80 ns | 6786 | 22080 | 138 s | |
| 2 | `set xtrtol=7`, 20 ps step ceiling, 80 ns | 5199 | | 104 s | |
| 3 | `set xtrtol=7`, 40 ps ceiling, 80 ns | 3813 | 13899 | 88 s | |
| 4 | `set xtrtol=7`, 100 ps ceiling, 80 ns | 2993 | 11515 | 72 s | yes |
| 5 | first cut, whole 660 ns run | 59251 | | 1155 to 1395 s | |
| 6 | attempt 4 on the whole 660 ns run | 33422 | 133603 | 811 s | yes |
| 7 | attempt 6 with a 50 ps ceiling | 34148 | | 838 s | no |
| 8 | attempt 6 with the tones at 410 ns and a 620 ns run, present circuit | 32036 | 127635 | 617 s | yes |

ngspice resets trtol to 1 while XSPICE devices are in the deck, but its own `xtrtol` variable sets the value
it uses instead ("Override trtol to 7 for xspice 'A' devices" in every log). Attempt 6 gave the same chain
figures as the first cut to the last printed digit at tt (37.37 dB, 27.24 MHz, 49.57 dB, 168.5 ns), so the
looser truncation error costs no accuracy that the rows read. The tones of attempt 8 start 40 ns earlier,
which the faster wake allows: the reference window of four IF periods ends at 410 ns, more than 240 ns
after the slowest settle_ns of the corners. Attempt 8 ran with seven other runs on the eight cores (build/signoff/m7_tt_mm, 2026-12-20); the chain at
ss_cold, ss_hot and ff_hot took 556, 463 and 658 s in the same batch. With ten runs on the eight cores the
last three tt samples of that batch took 955 to 1006 s for the same 31000 to 31700 points, which is why
each attempt is judged on the points. In `.ci/run` on a clean clone of c05a2c1 (2026-12-20) the chain at tt
took 747 s and the ten chain runs 636 to 807 s, and all benches 205.8 min of ngspice time, against 12 and
200 CPU-min. With the wider bias core, `.ci/run` on a clean clone of 62c877c (2026-12-21) took 738 s for the
chain at tt (32021 points) and 188.8 min for all benches, so the total is within 200 CPU-min and the chain
still misses its 12 CPU-min; the miss stands in signoff/pending.

A leaner phase generator was built as attempt 9: the same dividers in 128 MOS in place of 182, each
complement slave fed from its master through an inverter, decoders of one PMOS and two NMOS a phase, and
one set latch with two supply headers in place of FE1, FE2 and the enb latch. Its phases_timing figures
were no worse than the present block at the four and the five crossed corners, and the chain at tt gave
38.08 dB, 27.27 MHz and 49.23 dB, but with 34493 time points and 141039 iterations against 32036 and
127635, so the smaller block did not make the run cheaper on the counts that judge it. It also failed a
start-up case: with run rising 12.835 ns after the clock start at ss_cold the set latch was still
undecided when p1 began, the first p1 was a 0.52 V runt and p2 came first, because the latch has about
one clk4 period to decide where FE1 and FE2 have most of a rotation cycle. It is not in the strip, and
phases keeps its 182 MOS (runs lean_pt, lean_pt_x and lean_tt of that work, 2026-12-20).
