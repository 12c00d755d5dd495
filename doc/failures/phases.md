# phases: design failures and open figures

## 1. Design

phases divides clk4 by 4 twice. Four C2MOS flip-flops clocked by clk4 and its inverse form a Johnson
counter (a, b) with two slaves (an, bn), so that all four rails of the mixer decoder come from equal
flip-flops and switch together. Every state of a and b is legal, so the counter starts from any state, and
the slaves are right one cycle later. Four more flip-flops do the same at fLO for the rotation (c, d, cn,
dn), clocked by the rail pair an, a as p1 starts. Each output is a NAND3 of two rails and an enable followed
by one inverter. The single PMOS of the NAND ends a phase before its stack of three NMOS starts the next one,
and this sets the non-overlap gap. clk_seq is the inverse of d.

run is sampled by FE1 as r4 starts and retimed by FE2 at the start of p3, which gives ena for p1, p2 and
r1 to r3. A latch passes ena during p2 only and gives enb for p3, p4, r4 and smp, so p1 and r1 are the first
pulses after run and every first pulse is whole. FE1, FE2 and enb are held in their off state while run is
low, so no output pulses while vdds comes up. The block has 182 MOS devices and 13 estimated wire loads.

## 2. Failures met and their fixes

The table lists each failure with its cause and the fix that is in the schematic. The figures come from
direct ngspice runs of phases with the real sampler and csbpf as loads, at the corner named.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | p3 to p4 and p4 to p1 overlapped by 80 to 130 ps (tt) | the complement rails came from inverters, so half of the transitions saw the end of a phase one gate late | all four rails from equal flip-flops, a Johnson core with two slaves |
| 2 | a feedback decoder (each NAND waiting for the previous phase) gave 40 ps gaps at tt but 100 to 200 ps at ss_cold | the gap was a whole NAND4 and driver delay | dropped, the gap comes from the NAND3 asymmetry alone |
| 3 | with TSPC flip-flops the gaps ran from overlap at ff_hot to more than 100 ps at ss_cold, and the divider miscounted at ss_cold | the TSPC output rises two stages after the clock and falls one stage after it, and the last stage races the second when its output must stay high | C2MOS master-slave flip-flops, whose outputs rise and fall together |
| 4 | a transmission gate to delay the true rails left long tails on the flip-flop outputs | the gate hung the decoder load back on the flip-flop | dropped with fix 1 |
| 5 | the divider stuck at mid-rail at ss_cold once the slaves were enlarged | the master did not charge the larger slave gates within half a clk4 period | master 2.0 um and 1.0 um |
| 6 | the first p1 was 340 ps long instead of 570 ps (ss_cold) | one minimum flip-flop drove all six enable inputs and rose 500 ps after its clock | the enable is retimed at the start of p3, two clk4 periods ahead, and buffered |
| 7 | p4, r4 and smp pulsed once before p1 (tt, ff_hot) | the enb latch, open during p2 and p3, passed ena in the same r4 cycle and stopped at mid-rail | the latch is open during p2 only (a and b high) |
| 8 | r4 pulsed once while vdds came up | the enb latch powered up high | enb is a NOR with run |
| 9 | with run rising 10 ns after vdds, r2 came first | FE1 had sampled before the rotation slaves were right and kept a wrong value until the next r4 | FE1 and FE2 are preset by run |
| 10 | the NAND driving a larger output inverter made the edge slower (r1 rise 106 ps, ss_cold) | the output edge follows the slope of the NAND stack | output inverter 8 um and 20 um, rotation switches 2.5 um |

## 3. Open figures

The phases_timing figures of the present strip (second filter at 7:9 units resting on vrest) come from
`signoff sim signoff/strip.toml phases_timing --corner C --samples 0` on 2026-12-20 (build/signoff/m6_blocks).

| figure | tt | ss_cold | ss_hot | ff_hot | target |
|--------|----|---------|--------|--------|--------|
| phases_gap_ps | 30.5 | 48.8 | 53.2 | 18.2 | 20 to 60 |
| phases_rise_ps | 42.9 | 59.8 | 65.9 | 37.1 | about 50 at ss_cold |
| clk_seq_mhz | 108.48 | 108.48 | 108.48 | 108.48 | 108.48 |
| smp_to_r_ps | 757 | 875 | 868 | 718 | at least 500 |
| phases_mw | 0.65 | 0.51 | 0.52 | 0.78 | about 2.5 at tt |

The start-up order was also checked with run rising 1.2, 3.5, 5.8 and 8.1 ns after 12.37 ns (a whole rotation
cycle) at tt, ss_cold and ff_hot, with the checks of the phases_timing deck: no output pulsed before run and
p1 and r1 came first in all twelve runs.

The gap at ff_hot and the edges at the slow corners miss. These attempts were recorded (direct runs, gap
range over all transitions, slowest p1 or r1 edge):

| attempt | ff_hot gap | ss_cold gap | ss_hot edge |
|---------|-----------|-------------|-------------|
| NAND3 stack 2.0 um (p) and 7 um (r), the schematic | 15 to 25 ps | 47 to 63 ps | 65 ps |
| stack 2.3 um and 7.8 um | 7 to 16 ps | not run | 64 ps |
| NAND3 PMOS 4.4 um (p) and 12.5 um (r), stack 2.0 and 7 um | 21 to 29 ps | not run (ss_hot 60 to 77 ps) | 66 ps |
| output inverters 2.5/7 um (p) and 10/26 um (r), stack 1.5 and 3 um | 23 to 28 ps (tt 35 to 61) | 40 to 88 ps | not run (r1 rise 106 ps at ss_cold) |

The gap is the difference between a stack of three NMOS and one PMOS, and that difference grows about four
times from ff_hot to ss_cold, so no sizing of this decoder holds 20 to 60 ps at every corner. A decoder that
takes its gap from a slower inverter and restores the edge with two more inverters would cost 16 devices.

A generator of 128 MOS with decoders that wait for the previous phase and a single run latch was built to
make the chain cheaper (doc/failures/benches.md, section 7). Its gap was 18.54 ps at ff_hot and its slowest
edge 48.29 ps at ss_hot, but with run rising 12.835 ns after the clock start at ss_cold its first p1 was a
runt and p2 came first, so it is not in the strip.
