# Sequencer flow

## 1. Design

The wake-up sequencer (rtl/sequencer.sv) is synthesised, placed and routed by the stock
OpenROAD-flow-scripts flow for ihp-sg13g2 with sg13g2_stdcell. flow/run.py runs ORFS from $FLOW_HOME with
flow/config.mk as the design configuration and flow/sequencer.sdc as its constraints, in a work folder
under build/ (build/flow for `make flow`, the run folder for the flow bench). Synthesis reads the same
source as simulation, in which en gates clk in the kept sg13g2_and2_1 `isolation` and resets every flop.

The routed result is timed by OpenSTA (flow/report.tcl) on the flow's final database, with the parasitics
that OpenRCX extracts in the flow's last step. Each Liberty corner is timed in a session of its own,
because OpenSTA mixes the clock latencies of corners loaded together. measure/flow_report.py then reads
the route metrics and the two reports and prints the figures of the flow bench.

## 2. Settings

The flow runs with the settings below. Everything else is the platform's default.

| setting              | value                                                       |
|----------------------|-------------------------------------------------------------|
| clock                | clk, 9.218 ns (108.48 MHz)                                  |
| corners              | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), both repaired |
| derate               | 0.95 early and 1.05 late, on cells and nets                 |
| hold repair margin   | 0.1 ns                                                      |
| outline              | die 125 um square, core 90 um square                        |
| clock tree           | clusters of 8 sinks at most, buffers 100 um apart           |
| routing tracks       | 0.48 um in x and 0.42 um in y on Metal1 to Metal5           |
| global routing       | Metal2 to Metal5, layer adjustment 0.3                      |
| fill cells           | sg13g2_fill_1 and sg13g2_fill_2, no decaps                  |
| inputs               | driven by sg13g2_buf_4, en delayed 0 ns from clk            |
| outputs              | 20 fF (hold 100 fF), 1.84 ns output delay                   |
| threads              | one                                                         |

The outline is set because the stock power ring and TopMetal1 stripes do not fit in a core sized from the
cells (doc/failures/sequencer.md, section 6). The cluster size holds the clock tree to the Liberty fanout
limit of 8. The hold load stands for the precharge switches of every block and the long wire between
them.

## 3. Timing exception

en is asynchronous to clk. It enables the clock at isolation/B, resets every flop at RESET_B, and reaches
pwr and hold through a buffer and a gate. The SDC gives en an input delay from clk, so that the timer
knows every path from it, and then sets a false path from en. This removes the clock-gating setup and
hold checks at the AND, the recovery and removal checks of every flop, and the paths from en to pwr and
hold, so pwr is reported as an unconstrained endpoint. No generated clock is put on isolation/X, because
OpenSTA then infers no clock-gating check on the AND (doc/failures/sequencer.md, section 7).

The exception holds because of the design, not the timing. When the reset is released, only the first
synchroniser flop has a D input unlike its reset value. The second flop samples a 0, and the counter, run
and ready hold their reset values while the synchroniser output is low. A release that misses recovery or
removal can therefore only delay the first flop by one edge or leave it metastable, with a whole clock
period to settle before the second flop samples it. A clock-gating miss is an en edge while clk is high.
A rising one passes a runt edge at the release, with the same outcome, and a falling one cuts a high clk
short while every flop is being reset. The Icarus test (tb/sequencer_tb.sv, `make logic-test`) sweeps en
pulses of 1 to 20 ns over the clock phase and checks that run rises after the designed count.

## 4. Results

The flow bench was run with `signoff sim signoff/strip.toml flow --out build/signoff/flow_merged` on
2026-12-21, on the source in which simulation and synthesis share the isolation cell. The table gives its figures at each corner, and the worst of the two is the bench's figure.

| figure                     | limit      | slow  | fast  | bench figure |
|----------------------------|------------|-------|-------|--------------|
| routing violations         | 0          |       |       | 0            |
| worst setup slack (ns)     | at least 0 | 5.949 | 6.782 | 5.9489       |
| worst hold slack (ns)      | at least 0 | 0.292 | 0.123 | 0.1233       |

The routed result of flow_merged holds 39 kit cells with devices (9 flops and 3 clock buffers among them) and
1939 fill cells, at 9.7% utilisation of the core, with no antenna violation and no slew, capacitance or
fanout violation in the flow's final report.

flow/report.tcl then lifts the exception and lists, from the same routed result, the checks that it
removes, with en timed from the clk edge at the port. They are not signed, and measure/flow_report.py
fails when one of them is missing from the list. The table gives the worst slack of each, in ns.

| check under the en exception                 | slow   | fast   |
|----------------------------------------------|--------|--------|
| clock gating setup at isolation              | 9.021  | 9.131  |
| clock gating hold at isolation               | -4.445 | -4.538 |
| recovery, every flop                         | 8.754  | 9.032  |
| removal, every flop                          | -0.048 | -0.031 |
| recovery, synchroniser                       | 9.164  | 9.205  |
| removal, synchroniser                        | -0.048 | -0.031 |

The gating hold check fails by about half a clock period, since en changes at the rising clk edge and the
check wants it stable while clk is high. The removal check fails by tens of picoseconds at the first
synchroniser flop, because en is timed from the same clk edge that clocks the flop. Section 3 gives the
reason why neither is a fault.

## 5. Routed netlist in the decks

The sleep and power decks (bench/sleep.sp, bench/power.sp) simulate the routed sequencer at transistor
level. `make flow`, which `make rtl` calls, runs the flow in build/flow, and flow/cdl_to_spice.py turns
OpenROAD's CDL of the routed result into build/flow/sequencer_routed.spice. OpenROAD takes each cell's
pin order and supply pins from the kit's CDL. The script puts the ports in the decks' order, renames
escaped net names for ngspice, and checks that the kit's SPICE view has the pin order of its CDL. Fill
cells hold no devices and are left out, and the routing's parasitics are not simulated.

Each deck was run once with the routed netlist on 2026-12-21. The table gives the figures beside those of
the synthesised netlist before it.

| row                   | limit      | corner | routed | run        | synthesised | run                  |
|-----------------------|------------|--------|--------|------------|-------------|----------------------|
| active power (mW)     | at most 14 | tt     | 8.09   | flow_power | 8.08        | b4_tt                |
| sleep current (uA)    | at most 20 | ff_hot | 9.99   | flow_sleep | 9.63        | b4_sleep             |
| always-on share (uA)  |            | ff_hot | 1.32   | flow_sleep | 0.96        | `signoff sim`, 2026-12-19 |

The synthesised always-on figure is the one recorded in doc/failures/benches.md, section 6.

The routed sequencer leaks 0.36 uA more than the synthesised one, from the port buffers, the clock tree
and the repair buffers that the flow adds.

## 6. Run time

The flow bench took 100.9 s of CPU time and 96.0 s of wall time (flow_merged). Clock tree synthesis and
global and detailed routing take 47 s of it, and the make steps of ORFS around them most of the rest. The
sleep and power decks took 1024 s and 884 s of ngspice time (flow_sleep, flow_power), each on one core
beside the other.
