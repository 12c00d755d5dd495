# poplar-strip

poplar-strip is a discrete-time IF receive strip on IHP SG13G2, built with 1.2 V sg13_lv devices, for the
433.92 MHz keyless-entry and tyre-pressure receiver of an automotive body-control chip. It takes the channel
at fLO + fIF from a 50 ohm antenna port and gives a complex IF at fIF = fLO/16 with at least 30 dB of
conversion gain. With the specified clk4 of 1735.68 MHz, fLO is 433.92 MHz and the wanted channel is
461.04 MHz, where every figure below is measured. A 433.92 MHz carrier then lands near 0 Hz and gives no
IF; it needs clk4 = 64/17 x 433.92 MHz = 1633.58 MHz, at which no row has been run.
The passband centre is set by the clock and one capacitor ratio. Between polls the macro is powered
down by its header switch, and a wake-up sequencer brings it back in a bounded time.

## 1. Block diagram

The strip contains the blocks below. Every analog block runs on the switched supply vdds. The
sequencer and the header's gate driver run on vdd.

```
                 en --> sequencer --pwr--> header: vdd --> vdds
                          ^    |hold, run, ready
                   clk_seq|    v
  clk4 ------------> phases ---p1..p4, r1..r4-----+--------------------+
                            \--smp--> if_clk      |                    |
                                                  v                    v
  rf_in --> lnta --rf--> sampler (25% mixer + CS filter 1) --> gm_if --> csbpf (CS filter 2) --> if_ip if_in
            ^                                      i1p..q1n          i2p..q2n                    if_qp if_qn
            bias (constant gm) --nbias, pbias--> lnta, gm_if
```

| block        | view                 | function                                                     |
|--------------|----------------------|--------------------------------------------------------------|
| bias         | xschem/bias.sch      | constant-gm reference with start-up                          |
| lnta         | xschem/lnta.sch      | rsil-feedback preamp (50 ohm match), RF shaping, transconductor |
| phases       | xschem/phases.sch    | divide by 4 twice, non-overlapping 25% phases, sample clock  |
| sampler      | xschem/sampler.sch   | 25% passive mixer and the first complex charge-sharing filter |
| gm_if        | xschem/gm_if.sch     | pseudo-differential inverter gm-cell with replica bias       |
| csbpf        | xschem/csbpf.sch     | second complex charge-sharing filter, loaded by the ADC      |
| header       | xschem/header.sch    | 4.6 mm PMOS power switch and its gate driver                 |
| sequencer    | rtl/sequencer.sv     | wake-up sequence on the always-on supply                     |
| poplar_strip | spice/poplar_strip.spice | the macro                                                |

The ports of the macro are listed in the table below.

| port    | direction | function                                                       |
|---------|-----------|----------------------------------------------------------------|
| rf_in   | in        | antenna port, 50 ohm, AC-coupled off chip                      |
| clk4    | in        | 4fLO clock, 1735.68 MHz, rail to rail; every figure is measured with a 60 ps ramp through 50 ohm, and slower edges can make the phase generator's divider miscount at the slow corners, for example with a sg13g2_buf_4 driving the pin |
| en      | in        | enable; low powers the strip down; must be low while vdd comes up, because it is the sequencer's only reset |
| ready   | out       | high once the strip is receiving                               |
| if_ip, if_in, if_qp, if_qn | out | complex IF, z = (if_ip - if_in) + j(if_qp - if_qn)  |
| if_clk  | out       | sample clock for the next ADC, at fLO, rising three quarters of an LO cycle after each rotation edge |
| vdd     | supply    | 1.2 V                                                          |
| vss     | supply    | ground                                                         |

## 2. Results

The figures below are simulated on transistors with `signoff sim` on 2026-12-20 and 2026-12-21, each from
the run folder under build/signoff named in its row. Extracted figures simulate the strip with the
sampler's drawn layout (layout/sampler.tcl) and the wiring capacitance that signoff extracts from it, which
is what the chain and every other row of signoff/strip.toml simulate. Schematic figures simulate the same
strip with `--schematic`, where the sampler has no wiring at all. The other blocks are not drawn and carry
their schematic netlists, csbpf with estimated wire loads. The limits are those of the specification; the
design targets behind them are in doc/design_review.rst.

| row | limit | tt | ss_cold | ss_hot | ff_hot | run |
|-----|-------|----|---------|--------|--------|-----|
| conversion gain (dB), extracted | at least 30 | 37.83 | 32.57 | 30.80 | 40.12 | b4_mm, b4_ssc |
| conversion gain (dB), schematic | at least 30 | 38.65 | 33.37 | 31.58 | 40.99 | b4_sch |
| passband centre (MHz), extracted | 25.764 to 28.476 | 27.42 | 27.49 | 27.51 | 26.02 | b4_mm, b4_ssc |
| passband centre (MHz), schematic | 25.764 to 28.476 | 26.92 | 27.08 | 27.16 | 25.43 | b4_sch |
| rejection at 3fLO + fIF (dB), extracted | at least 45 | 48.73 | 49.55 | 53.16 | 47.87 | b4_mm, b4_ssc |
| rejection at 3fLO + fIF (dB), schematic | at least 45 | 49.06 | 49.50 | 53.24 | 47.84 | b4_sch |
| settling after en (ns), extracted | at most 250 | 161.6 | 146.7 | 158.8 | 150.5 | b4_mm, b4_ssc |
| settling after en (ns), schematic | at most 250 | 161.6 | 146.7 | 158.8 | 150.5 | b4_sch |
| gain drift over the reference window (dB), extracted | within 0.1 (chain.py) | -0.035 | 0.075 | 0.017 | -0.032 | b4_mm, b4_ssc |
| lowest, highest output node (V), extracted | above 0 | 0.093, 0.582 | 0.132, 0.402 | 0.190, 0.408 | 0.103, 0.681 | b4_mm, b4_ssc |
| first filter's own centre (MHz), extracted | 25.764 to 28.476 | 27.28 | 28.31 | 28.21 | 26.01 | b4_poles |
| first filter's own centre (MHz), schematic | 25.764 to 28.476 | 26.29 | 27.33 | 27.22 | 24.98 | b4_spole |
| second stage's centre (MHz), extracted | a design target of 25.764 to 28.476 | 28.76 | 28.20 | 29.21 | 28.77 | b4_poles |
| strip centre less the first filter's own centre (MHz), extracted | a record | +0.14 | -0.82 | -0.70 | +0.01 | b4_mm, b4_ssc, b4_poles |

Without its wiring the sampler loses the coupling between each CR1 line and the CH1 units beside it,
which raises the effective CR1 (doc/failures/sampler.md, section 4), so the schematic strip centres 0.3 to
0.6 MHz lower and misses the centre row at ff_hot (25.43 MHz). The unit counts are sized for the drawn
core, which the rows judge. The schematic strip's gain at tt moves 0.094 dB over the reference window,
just inside chain.py's 0.1 dB; with the earlier, smaller bias core it moved 0.104 dB and was refused.

The mismatch runs draw six fixed-seed samples of the chain (seeds 1 to 6) with the extracted sampler. The
tt run holds the rows gain_mismatch and rejection_mismatch; ss_hot and ff_hot are `make mismatch`.

| six mismatch samples | limit | tt (b4_mm) | ss_hot (b4_mm) | ff_hot (b4_mm) |
|----------------------|-------|---------------|--------------------------|--------------------------|
| gain (dB) | at least 30 | 35.94 to 38.66 | 28.81 to 31.53, and one refused | 39.55 to 40.12, and one refused |
| rejection (dB) | at least 45 | 48.07 to 52.45 | 47.85 to 54.33 | 47.41 to 48.48 |
| centre (MHz) | 25.764 to 28.476 | 27.18 to 27.54 | 27.11 to 27.70 | 25.58 to 26.69 |
| settling (ns) | at most 250 | 159.2 to 163.9 | 159.4 to 163.4 | 148.2 to 152.9 |
| gain drift (dB) | within 0.1 | -0.029 to 0.074 | -0.062 to 0.088, and 0.136 | -0.081 to 0.011, and -0.105 |

At ss_hot one sample falls below 30 dB of gain (28.81 dB, 28.15 dB with the earlier bias core) and at
ff_hot one sample centres 0.18 MHz below the row, and at each hot corner one sample's gain still moves
through the reference window; doc/failures/chain.md (section 4.5) gives every sample, and signoff/pending
lists the misses. `make reference` runs the wanted tone alone for 2.1 us. On the strip with the earlier
bias core its gain over the last four IF periods was 0.039 dB above the chain's reference window at
ss_cold (reference_ss_cold), and -0.004 and 0.071 dB in the first two tt samples
(reference_tt_mismatch), sample 1 being the slowest of the six to settle; it was not run again with the
wider core.

The remaining rows are at the corners the specification sets for them.

| row | limit | tt | ss_cold | ss_hot | ff_hot | run |
|-----|-------|----|---------|--------|--------|-----|
| active power (mW) | at most 14 | 8.09 | | | | flow_power |
| power-down current (uA) | at most 20 | | | | 9.99 | flow_sleep |
| loop phase margin (deg), worst loop | at least 45 | 66.49 | 67.68 | 85.88 | 84.13 | b4_ac |
| bias start-up error (%) | at most 2 | 0.41 | 0.53 | 0.41 | 0.02 | b4_startup |
| sequencer bench failures, unknown outputs (model) | at most 0 | 0, 0 | | | | logic_model |
| in-band IIP3 (dBm), stretch | at least -15 | -24.4 | | | | b4_tt |
| noise figure (dB), estimate, stretch | at most 8 | 22.57 | 23.52 | 23.85 | 22.19 | b4_tt, b4_noise |

The active power and power-down rows simulate the routed sequencer (flow_power, flow_sleep, on
2026-12-21). With the synthesised netlist before it they were 8.08 mW and 9.63 uA (b4_tt, b4_sleep).

The drawn sampler (doc/sampler_layout.png) passes the kit's DRC and matches its schematic in LVS
(`signoff run signoff/sampler.toml`). The crossed corners of the specification's ranges are recorded in
doc/crossed_corners.md. Every part of the specification is built, and `signoff run` ends SIGNOFF OPEN
with the open items in signoff/pending. The datasheet is doc/datasheet.md.

The real-number model (doc/model.md) agrees with the transistor strip within 0.32, 0.35, 0.38 and 0.20 dB
of gain at tt, ss_cold, ss_hot and ff_hot (model_agreement, at most 1.5 dB, build/signoff/model_s290).

The sequencer goes through the stock OpenROAD flow for ihp-sg13g2 at 108.48 MHz (flow/run.py). The
routed result is timed at the slow and fast Liberty corners with a 5% derate, and the table below gives
the worst figures (flow bench, run flow_merged, 2026-12-21). doc/flow.md gives the settings and the checks
that the asynchronous en removes from timing.

| row | limit | figure |
|-----|-------|--------|
| routing violations | 0 | 0 |
| worst setup slack (ns) | at least 0 | 5.949 (slow) |
| worst hold slack (ns) | at least 0 | 0.123 (fast) |

## 3. Use

Two set-up commands build and check the strip:

```
make          # every netlist, the sequencer views, and the chain bench at tt
make test     # the project's own tests, then signoff run on every configuration
```

`make layout` draws the sampler into build/layout/sampler.gds, and `make blocks` runs the block
benches at the four corners. `make reference`, `make mismatch` and `make crossed` run the records that are
too long for CI (records/records.toml): the 2.1 us wakes, six mismatch samples at ss_hot and ff_hot, and
each block's shortest bench at the crossed corners, and `make iip3` sweeps the two-tone level at every
corner. `make flow` places and routes the sequencer in build/flow and writes the routed netlist that the
sleep and power decks simulate. `make model` runs the real-number model in Icarus and Verilator, and
`make model-sweep` and `make model-mismatch` write its records (doc/model.md). The project needs ngspice
45, xschem, Magic, KLayout, Icarus Verilog, Verilator 5, Yosys, OpenROAD with OpenROAD-flow-scripts
(FLOW_HOME, default /opt/orfs/flow), Python 3 with NumPy (and Matplotlib for the plots), the IHP SG13G2
PDK under PDK_ROOT, and `signoff`, the sign-off command of this workplace, which runs the benches at
every corner and judges each figure against the locked limits in signoff/. The last line of `signoff
run` is its verdict.

Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
signoff/pending with its reason.

## 4. Files

| folder    | contents                                                   |
|-----------|------------------------------------------------------------|
| xschem/   | leaf schematics                                            |
| spice/    | the macro and the sequencer's co-simulation view           |
| bench/    | ngspice decks of the rows, block benches in bench/blocks/  |
| measure/  | Python measurements of the decks and their tests           |
| rtl/, tb/ | sequencer, its testbench and reset test, the model's testbench |
| model/    | real-number model of the strip and its typical parameter set |
| flow/     | ORFS configuration, SDC and run script of the sequencer    |
| layout/   | Magic Tcl of the sampler layout, its plot script           |
| signoff/  | strip.toml, sampler.toml, the locked limits, pending       |
| records/  | records.toml: the long runs and crossed corners outside CI |
| doc/      | datasheet, block notes, design review, design failures, figures |
| tests/    | planted faults                                             |
