# Sequencer

## 1. Design

The sequencer (rtl/sequencer.sv) wakes the strip from its power-down state and runs on the always-on supply
vdd. Its clock is clk_seq from the phase generator's divider, gated by en in a kept kit cell
(sg13g2_and2_1, instance isolation), so a floating clk_seq draws nothing while vdds is down. en resets
every flop asynchronously, and two flops release the reset on the gated clock. A five-bit counter then
raises run and ready at fixed gated clock edges. The stock ORFS flow synthesises it to 30 kit cells and
routes it with 39 (doc/flow.md).

The same source is simulated and synthesised. Simulation reads the kit's own Verilog model of
sg13g2_and2_1, and the only construct read differently is the x filter on clk (`clk === 1'b1`), which
synthesis reads as a plain wire. It makes a clock edge that passes through x, as a bridge presents a slow
analog edge, count once.

## 2. Ports

The ports are listed in the table below.

| port  | direction | function                                                     |
|-------|-----------|--------------------------------------------------------------|
| en    | in        | enable, asynchronous to clk, resets the sequencer while low  |
| clk   | in        | clk_seq, fLO/4 = 108.48 MHz, low while vdds is down          |
| pwr   | out       | header on, equal to en                                       |
| hold  | out       | filter and coupling nodes held at rest, en and not run       |
| run   | out       | phases reach the mixer and the filters                       |
| ready | out       | the strip is receiving                                       |

## 3. Sequence

The events of a wake-up are given in the table below. Edges are rising edges of the gated clock counted
from en, and times are counted from the first of them at the clk_seq period of 9.218 ns. In the strip
clk_seq starts once vdds is up, about 20 ns after en.

| step | gated edge | time      | event                                           |
|------|------------|-----------|-------------------------------------------------|
| 1    |            |           | en rises, pwr and hold rise at once             |
| 2    | 1 and 2    | 0, 9.2 ns | the synchroniser releases the reset             |
| 3    | 10         | 83.0 ns   | run rises and hold falls                        |
| 4    | 22         | 193.6 ns  | ready rises                                     |
| 5    |            |           | en falls, pwr, hold, run and ready fall at once |

en low is the sequencer's only reset; it has no power-on reset. en must therefore be low while vdd comes
up. With en already high, its nine flops start in any state, and some start states end with ready and
hold both high, so the strip reports ready while its filters are held at rest, until en falls.

When en rises while clk is high, the gate passes a runt edge, which the RTL counts as the first gated
edge, so run follows after 9 rising edges of clk. In silicon only the first synchroniser flop can miss
that edge, so run comes 9 or 10 clk edges after en, and exactly 10 when clk is low as en rises.

en is asynchronous to clk at the gate's pin B. The clock-gating checks that STA infers on the gate do not
apply, so the cell must be kept and en is a false path, which also covers the recovery and removal checks
of the flops.

## 4. Verification

The bench `logic` (measure/logic.py) builds and runs the testbench tb/sequencer_tb.sv around the
real-number model of the strip (model/strip_model.sv) in Icarus and in Verilator 5, and the reset test
tb/sequencer_reset_tb.sv in Icarus. The file lists tb/sequencer_tb.f and tb/sequencer_reset_tb.f name the
sources. Each run is judged by its own checks, and the script prints the figures listed below.

| figure             | meaning                                                                |
|--------------------|------------------------------------------------------------------------|
| failures           | failed checks of both testbench runs and the reset test, summed        |
| failures_icarus    | failed checks of the testbench in Icarus                               |
| failures_verilator | failed checks of the testbench in Verilator                            |
| failures_reset     | failed checks of the reset test                                        |
| unknown_outputs    | unknown sequencer outputs in the three runs (Verilator has two states) |
| wake_error_db      | worst distance of the IF level from its settled level after ready      |

The testbench runs the cases in the table below. The first groups drive clk from the bench, so the
phase of en against clk is exact. The later groups take clk from the model's clk_seq, through a bridge
that can hold each edge at x. Every wake-up checks that run rises at gated edge 10 and ready at gated
edge 22, each once and on a gated edge, that hold falls with run, that pwr and hold are high at once
after en, and that every output is low 1 ps after en falls. Around the model, the IF level is the
magnitude of z derotated by the wanted tone and averaged over one IF period (16 samples of if_clk).
After each wake-up, every window that ends after ready must lie within 1 dB of the settled level, which
is taken over four IF periods 2 us after a wake from sleep. The model's clocks and outputs must never read
unknown.

| group              | clock                  | cases | conditions                                                   |
|--------------------|------------------------|-------|--------------------------------------------------------------|
| reset              | bench, floating then x |       | outputs low, en held low from time 0 with no edge            |
| clock stopped      | bench, held low        |       | pwr and hold high, no edge counted                           |
| normal wake-up     | bench                  | 1     | clk low as en rises, 10 and 22 clk edges                     |
| runt edge          | bench                  | 1     | clk high as en rises, 9 and 21 clk edges                     |
| en pulses          | bench                  | 400   | en low for 1 to 20 ns, rising at 20 phases over one period   |
| slow edges         | bench                  | 10    | every edge at x for 1 ns or 3 ns, 5 phases                   |
| strip wake-up      | clk_seq                | 2     | from sleep, 10 and 22 clk_seq edges, IF level after ready    |
| strip sleep        | clk_seq                |       | clk_seq low 500 ns after en falls, then still for 100 ns     |
| strip en pulses    | clk_seq                | 400   | as the bench pulses, with the IF level after ready           |
| strip slow edges   | clk_seq through x      | 10    | as the bench slow edges, with the IF level after ready       |

The reset test holds en low from time 0 with no edge, as d_cosim does, floats clk and drives it to x,
then cuts 24 wake-ups short by en at every count from 1 to 24 and once with clk at x. It fails on any
unknown output, on every change and after every step.

A planted fault (tests/faults/sequencer_ready_early.patch) lowers the ready compare by one, and the
testbench fails on it in both simulators.

## 5. Results

The bench ran with `signoff sim signoff/strip.toml logic --out build/signoff/logic_model` on 2026-12-21,
around model/strip_model.sv with its typical parameters. Its figures are given in the table below. The
limits are the specification's.

| figure             | limit                     | value |
|--------------------|---------------------------|-------|
| failures           | at most 0 (logic_bench)   | 0     |
| failures_icarus    |                           | 0     |
| failures_verilator |                           | 0     |
| failures_reset     |                           | 0     |
| unknown_outputs    | at most 0 (logic_reset)   | 0     |
| wake_error_db      | 1, a check of the bench   | 0.001 |

The testbench ran 824 cases in each simulator, and the whole run took 58 s of wall time. Verilator's log
gives 18.4 s to build the testbench on two threads and 0.83 s to run it. Run by hand on a copy with the
planted fault, the bench printed failures = 1658.
