# bias: design failures and open figures

## 1. Design

bias is a beta multiplier. M1 (16 um) and M2 (K = 8 units of M1) are sg13_lv_nmos at L = 0.13 um, the
length and current density of the signal NMOS in lnta and gm_if, and Rs (rppd, 500 ohm) sets 232 uA per
branch at tt. M3 and M4 mirror at L = 1 um, 64 um wide, so that pbias gives 58 uA to each 16 um mirror
device of lnta and gm_if. The core was four times smaller (M1 4 um, Rs 2 kohm, 58 uA) until section 5. Ms1 to Ms3 form the start-up, and Rv1 and Rv2 give vcm = vdds/2.

The start-up keeps the reference out of its zero-current state and also sets how soon it is ready after
the supply ramp. Ms3 pulls the kick node up with about 1 uA, Ms1 then pulls pbias down, and Ms2 ends the
kick once nbias carries current. Ms2 has the length and density of M1, so the kick lasts over most of the
rise of nbias. At ff_hot, where the threshold is lowest, the kick barely fires, and the reference starts on
its own loop gain a little later than the first cut did.

The table gives the error of nbias against its final value 10 ns and 30 ns after the end of a 10 ns ramp
(frontend_wake deck, direct ngspice runs with nbias saved), for the first cut and for this revision.

| nbias error | tt | ss_cold | ss_hot | ff_hot |
|-------------|----|---------|--------|--------|
| first cut, 10 ns after the ramp | -252 mV | -35 mV | -269 mV | -36 mV |
| first cut, 30 ns after the ramp | -46 mV | -2.0 mV | -75 mV | -0.7 mV |
| this revision, 10 ns after the ramp | -15 mV | +3.9 mV | -58 mV | -60 mV |
| this revision, 30 ns after the ramp | -1.1 mV | -1.0 mV | -5.2 mV | -2.1 mV |

## 2. Failures met and their fixes

The table lists each failure with its cause and the fix that is in the schematic.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | the operating point sat in the zero-current state at every corner (1e-11 A) | a beta multiplier has two stable states | start-up Ms1 to Ms3: Ms1 pulls pbias down while nbias is below a threshold, Ms2 turns it off |
| 2 | gm of the L = 0.13 um signal NMOS in lnta and gm_if fell 1.3 dB more than the reference at ss_cold | the first reference used L = 0.5 um, whose gm tracks another inversion level | M1 and M2 at L = 0.13 um and the same current density as the signal devices |
| 3 | the reference took about 150 ns to settle after a 20 ns ramp | about 3.5 pF of follower current-source gates in lnta hung on pbias | the followers take their current from a local diode (Mdf in lnta) |
| 4 | after a 10 ns ramp nbias was still 46 mV low 30 ns after the ramp at tt and 75 mV low at ss_hot (frontend_wake, direct runs) | Ms2 (2 um at L = 0.5 um) overpowered Ms3 near nbias = 0.3 V, so the kick ended far below the operating point and the reference climbed on its own loop gain | Ms1 and Ms2 at 1 um and L = 0.13 um, so the kick lasts until nbias is near its operating point (section 1) |

## 3. Start-up figures

The startup row holds the worst supply-current error of bias, lnta and gm_if from 230 ns after the end of
a 20 ns and of a 10 us ramp. That instant was kept. The table gives the printed figures of the startup bench
(signoff sim at each corner) for the first cut and for this revision. The worst current is now that of
gm_if at every corner.

| startup, bias_error_pct | tt | ss_cold | ss_hot | ff_hot |
|-------------------------|----|---------|--------|--------|
| first cut | 3.42 | 2.72 | 2.60 | 3.68 |
| this revision | 0.42 | 0.56 | 0.45 | 0.03 |

## 4. Open figures

The reference gm is not constant enough for the block targets of lnta and gm_if. A direct ngspice run of
bias with a mirrored L = 0.13 um NMOS at the reference density gave the gm shown below against tt.

| variant | ss_cold | ss_hot | ff_hot |
|---------|---------|--------|--------|
| K = 8, W = 4 um, L = 0.13 um, Rs rppd (the schematic) | -1.9 dB | -1.8 dB | +1.6 dB |
| the same with an ideal 2 kohm resistor | -0.5 dB | -1.2 dB | +0.4 dB |
| PMOS pair, bulk at source, Rs rppd | -3.1 dB | -2.5 dB | +2.0 dB |

A scan of 54 variants (W 2 to 8 um, K 4 and 8, L 0.13 to 0.3 um, Rs 1 to 4 kohm) stayed between -1.6 and
-3.6 dB at ss_cold and +1.1 and +3.2 dB at ff_hot. The rppd spread (+10 %, -8 %) and the body effect of M2
account for the remainder, and no other kit resistor moves the other way at the slow corners.

## 5. Mismatch of the reference

The mismatch samples that lost gain lost it in both stages (chain.md, section 4.5), and the blocks share
only bias. The strip's core was solved at its operating point (sequencer replaced by pwr high and hold and
run low) from the chain decks of `make mismatch` at ss_hot, with the kit's mismatch models, for seeds 1 to
24 (direct ngspice runs, build/exp/mmb). Samples 1 and 6, the two that fell below 30 dB in the chain, had
the lowest nbias of the six (534 and 526 mV against 545 mV) and the lowest supply current (4.38 and 4.20 mA
against 4.76 mA). M1 is the smallest device on the path: at 4 um by 0.13 um the kit's Vth mismatch (3.9 mV um over the root
of the area) is 5.4 mV, and in a beta multiplier the Vth difference of M1 and M2 adds directly to the
voltage across Rs, which is only about 0.12 V.

The table gives the spread over the 24 seeds of nbias, of the supply current, and of a gain proxy, 20 log10
of the product of lnta's gm (Mn1 and Mp1) and one gm_if branch's gm (Mnip and Mpip) at the operating point.

| variant | converged | nbias sd | current sd | proxy sd | worst proxy |
|---------|-----------|----------|------------|----------|-------------|
| first core (M1 4 um, 58 uA) | 22 of 24 | 10.5 mV | 6.1 % | 0.70 dB | -1.42 dB |
| M1, M2, M3, M4 four times wider, Rs 500 ohm (232 uA) | 24 | 5.6 mV | 3.7 % | 0.48 dB | -1.06 dB |
| the same as four separate devices each | 24 | 5.2 mV | 3.6 % | 0.43 dB | -0.84 dB |
| four times wider, and lnta's Md1 and Mb1 four times wider | 22 of 24 | 5.8 mV | 3.8 % | 0.50 dB | -1.13 dB |
| as above, and gm_if's Mdb1 and Mbb1 twice as wide | 23 of 24 | 5.7 mV | 3.6 % | 0.47 dB | -1.09 dB |
| bias without mismatch (kit mismatch off in its core) | 24 | 0.02 mV | 2.9 % | 0.42 dB | -0.83 dB |

The four times wider core takes most of what a perfect reference would give (0.48 against 0.42 dB), and the
mirror diodes of lnta and gm_if add nothing measurable, so the schematic carries the wider core as single
devices of 4, 32 and 8 fingers; the core then draws about 0.4 mW more at tt. With it, direct chain runs of the ss_hot samples with
the bias netlist replaced (build/exp/cr) gave 30.51 dB for sample 1 (29.23 before) and 28.81 dB for sample 6
(28.15 before). Since only device widths changed, every sample draws the same mismatch as before. The same
runs with Rs 6.9 um in place of 7.4 um, about 8 % more current, gave 31.82 dB at ss_hot and 29.91 dB for
sample 6, but the centre at ff_hot fell to 25.58 MHz, below the row (chain.md, section 4.2).


The start-up devices were left as they were. Ms1 (1 um) now pulls down a pbias node that carries four
times the gate area of M3 and M4, so its kick charges that node more slowly. The startup bench on the wider
core gave 0.41, 0.53, 0.41 and 0.02 % at tt, ss_cold, ss_hot and ff_hot (build/signoff/b4_startup), and
at most 0.70 % at the crossed corners (doc/crossed_corners.md), so the start-up still meets its row. The
delay of the kick itself was not measured on the wider core.
