# Sequencer: design failures

## 1. Design

The sequencer (rtl/sequencer.sv) runs on vdd. Its clock is clk_seq gated by en in a kept sg13g2_and2_1, en resets every flop asynchronously, and two flops release the reset on the gated clock. pwr and hold follow en at once. run rises and hold falls at the 10th gated clock edge after en rises, and ready rises at the 22nd. The stock ORFS flow synthesises, places and routes it into 39 kit cells with devices (flow/run.py), and flow/cdl_to_spice.py writes OpenROAD's CDL of the routed result as the SPICE subcircuit of the sleep and power decks. Sections 3 and 4 concern the Yosys script and converter that the flow replaced (rtl/synth.ys, rtl/cells_to_spice.py).

## 2. Reset lost under d_cosim

An ngspice run of spice/sequencer_cosim.spice at tt, with en rising at 20 ns and clk_seq at 108.48 MHz, drove hold unknown as en rose, and run never rose. The Icarus shim of d_cosim sets the input ports before any process waits, so an en held low from time 0 gave the flops no falling edge and they stayed unknown. The simulation view now derives reset_n in an always_comb, which runs once at time 0 and asserts the reset there. The testbench starts en low with no edge, and fails on the old code (pwr hold run ready = 00xx after reset).

## 3. Converter read 4 of 84 kit models

cells_to_spice.py removed block comments before line comments. The kit's Verilog models separate their cells with lines of asterisks after `//`, which opened a block comment, so only 4 modules were read and an open Q_N output was reported as an unconnected input. Comments are now removed in one pass.

## 4. Liberty path not found by Yosys

Yosys expands no environment variables in file names, so `read_liberty` of a path under $PDK_ROOT failed. synth.ys first links the typical Liberty into build/rtl from the shell, then reads the link.

## 5. Unknown outputs reported on every change

Icarus 13 returns 1 from `$isunknown` of any concatenation, so the first testbench counted 2474 unknown outputs where there were none. The testbench checks the reduction XOR of the outputs against x instead.

## 6. Simulated and synthesised gates differed

The isolation gate had two views, a behavioural AND with an x filter on clk for simulation and the kit cell under `ifdef SYNTHESIS`. Compiled with +define+SYNTHESIS against the kit's Verilog model of sg13g2_and2_1, the earlier source failed the reset and slow-edge cases of tb/sequencer_tb.sv in Icarus. The continuous `assign reset_n = en` lost the reset at time 0 (pwr hold run ready = 00xx), and the kit model passes x, so each slow clock edge through x clocked the flops twice and run rose at gated edge 5. The behavioural view passed both. The gate is now the kit cell in both views, driven by `clk === 1'b1`, which synthesis reads as clk, and the reset comes from an always_comb. The mapped netlist has the same 32 cells as before.

## 7. Verilator missed two monitors

The first Verilator run of the testbench failed every wake-up with "run rose 1 and ready 0 times". The task that waits for ready resumed before the monitor that counts the ready edge, so the task now waits 1 ps before its checks. A monitor written `always @(pwr)`, whose body reads only the time, never ran in Verilator, so it is written with both edges of pwr.

## 8. Power grid did not fit the flow's core

The first flow run sized the core from a utilisation of 30%, which gave about 47 um for 670 um2 of cells. pdngen stopped with PDN-0185, because the stock grid's TopMetal1 stripes (offset 13.6 um, pitch 75.6 um) do not fit inside its core ring there. The outline is now set in flow/config.mk (a die of 125 um, a core of 90 um), and the cells fill 9.7% of it.

## 9. A generated clock hid the clock-gating checks

The first SDC put a combinational generated clock on isolation/X. OpenSTA then inferred no clock-gating check on the AND, even with the en exception lifted, so the report could not list the check that the exception removes. The SDC now has the clock on clk alone, the flops are timed through the AND and the tree, and flow_report.py fails when a gating, recovery or removal check is missing from the list.

## 10. ORFS had no rule for the final SDC in a clean folder

Asking ORFS for 6_final.sdc and 6_final.cdl in an empty work folder stopped at once with "No rule to make target 5_1_grt.sdc". flow/run.py asks for 6_final.v first, so the route is done before make looks at the other goals.
