# poplar-strip

poplar-strip is a discrete-time IF receive strip on IHP SG13G2, built with 1.2 V sg13_lv devices. It
takes the 433.92 MHz band from a 50 ohm antenna port and gives a complex IF at fLO/16 with at least 30 dB of
conversion gain, for the keyless-entry and tyre-pressure receiver of an automotive body-control chip.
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
| clk4    | in        | 4fLO clock, 1735.68 MHz, rail to rail                          |
| en      | in        | enable; low powers the strip down                              |
| ready   | out       | high once the strip is receiving                               |
| if_ip, if_in, if_qp, if_qn | out | complex IF, z = (if_ip - if_in) + j(if_qp - if_qn)  |
| if_clk  | out       | sample clock for the next ADC, at fLO, rising three quarters of an LO cycle after each rotation edge |
| vdd     | supply    | 1.2 V                                                          |
| vss     | supply    | ground                                                         |

## 2. Results

The figures below are simulated on transistors with `signoff sim` on 2026-12-20, each from the run folder
under build/signoff named in its row (C stands for the corner). Extracted figures simulate the strip with the
sampler's drawn layout (layout/sampler.tcl) and the wiring capacitance that signoff extracts from it, which
is what the chain and every other row of signoff/strip.toml simulate. Schematic figures simulate the same
strip with `--schematic`, where the sampler has no wiring at all. The other blocks are not drawn and carry
their schematic netlists, csbpf with estimated wire loads. The limits are those of the specification; the
design targets behind them are in doc/design_review.rst.

| row | limit | tt | ss_cold | ss_hot | ff_hot | run |
|-----|-------|----|---------|--------|--------|-----|
| conversion gain (dB), extracted | at least 30 | 38.00 | 32.77 | 30.94 | 40.21 | m7_C_chain, m7_tt_mm |
| conversion gain (dB), schematic | at least 30 | refused | 33.57 | 31.72 | 41.08 | s7_C_chain |
| passband centre (MHz), extracted | 25.764 to 28.476 | 27.32 | 27.42 | 27.51 | 25.97 | m7_C_chain |
| passband centre (MHz), schematic | 25.764 to 28.476 | refused | 27.00 | 27.16 | 25.38 | s7_C_chain |
| rejection at 3fLO + fIF (dB), extracted | at least 45 | 48.83 | 49.51 | 53.11 | 47.81 | m7_C_chain |
| rejection at 3fLO + fIF (dB), schematic | at least 45 | refused | 49.44 | 53.20 | 47.75 | s7_C_chain |
| settling after en (ns), extracted | at most 250 | 161.6 | 146.7 | 158.8 | 148.2 | m7_C_chain |
| settling after en (ns), schematic | at most 250 | refused | 149.0 | 161.1 | 150.5 | s7_C_chain |
| gain drift over the reference window (dB), extracted | within 0.1 (chain.py) | -0.001 | 0.077 | 0.016 | -0.032 | m7_C_chain |
| lowest, highest output node (V), extracted | above 0 | 0.088, 0.587 | 0.133, 0.409 | 0.187, 0.409 | 0.100, 0.682 | m7_C_chain |
| first filter's own centre (MHz), extracted | 25.764 to 28.476 | 27.24 | 28.32 | 28.20 | 25.95 | m7_pole |
| first filter's own centre (MHz), schematic | 25.764 to 28.476 | 26.25 | 27.33 | 27.21 | 24.92 | s7_pole |
| second stage's centre (MHz), extracted | a design target of 25.764 to 28.476 | 28.72 | 28.14 | 29.17 | 28.74 | m7_stage |
| strip centre less the first filter's own centre (MHz), extracted | a record | +0.07 | -0.89 | -0.69 | +0.02 | m7_C_chain, m7_pole |

The schematic strip at tt was refused by chain.py: its gain moved by 0.104 dB over the reference window
(38.94, 38.75, 38.79 and 38.87 dB over the four IF periods), with the first filter's gain moving by 0.2 dB
from one period to the next; the extracted strip, which the rows judge, reads -0.001 dB there. Without
its wiring the sampler loses the coupling between each CR1 line and the CH1 units beside it, which raises
the effective CR1 (doc/failures/sampler.md, section 4), so the schematic strip centres 0.4 to 0.6 MHz lower
and misses the centre row at ff_hot (25.38 MHz). The unit counts are sized for the drawn core, which the
rows judge.

The mismatch runs draw six fixed-seed samples of the chain (seeds 1 to 6) with the extracted sampler. The
tt run holds the rows gain_mismatch and rejection_mismatch; ss_hot and ff_hot are `make mismatch`.

| six mismatch samples | limit | tt (m7_tt_mm) | ss_hot (mismatch_ss_hot) | ff_hot (mismatch_ff_hot) |
|----------------------|-------|---------------|--------------------------|--------------------------|
| gain (dB) | at least 30 | 35.29 to 38.51 | 28.15 to 31.31, and one refused | 39.35 to 40.15, and one refused |
| rejection (dB) | at least 45 | 47.90 to 52.22 | 47.56 to 54.35 | 47.50 to 48.66 |
| centre (MHz) | 25.764 to 28.476 | 27.16 to 27.58 | 27.07 to 27.73 | 25.64 to 26.79 |
| settling (ns) | at most 250 | 159.2 to 163.9 | 159.4 to 163.4 | 148.2 to 152.9 |
| gain drift (dB) | within 0.1 | -0.061 to 0.079 | -0.057 to 0.088, and 0.123 | -0.080 to 0.011, and -0.109 |

At ss_hot two samples fall below 30 dB of gain and at ff_hot one sample centres 0.12 MHz below the row, and
at each hot corner one sample's gain still moves through the reference window; doc/failures/chain.md
(section 4.5) gives every sample, and signoff/pending lists the misses. `make reference` runs the wanted
tone alone for 2.1 us: its gain over the last four IF periods is 0.039 dB above the chain's reference
window at ss_cold (reference_ss_cold), and -0.004 and 0.071 dB in the first two tt samples
(reference_tt_mismatch), sample 1 being the slowest of the six to settle.

The remaining rows are at the corners the specification sets for them.

| row | limit | tt | ss_cold | ss_hot | ff_hot | run |
|-----|-------|----|---------|--------|--------|-----|
| active power (mW) | at most 14 | 7.73 | | | | m7_power |
| power-down current (uA) | at most 20 | | | | 9.63 | m7_sleep |
| loop phase margin (deg), worst loop | at least 45 | 66.85 | 67.92 | 86.27 | 84.91 | m7_loops |
| bias start-up error (%) | at most 2 | 0.41 | 0.52 | 0.41 | 0.02 | m7_startup |
| in-band IIP3 (dBm), stretch | at least -15 | -24.4 | | | | m7_twotone |
| noise figure (dB), estimate, stretch | at most 8 | 22.64 | 23.55 | 23.88 | 22.29 | m7_startup |

The drawn sampler (doc/sampler_layout.png) passes the kit's DRC and matches its schematic in LVS
(`signoff run signoff/sampler.toml`). The crossed corners of the specification's ranges are recorded in
doc/crossed_corners.md. The rows of the real-number model, the sequencer's logic bench and its OpenROAD
flow are not built yet, so `signoff run` ends SIGNOFF OPEN, with every open item in signoff/pending.

## 3. Use

Two set-up commands build and check the strip:

```
make          # every netlist, the sequencer views, and the chain bench at tt
make test     # the project's own tests, then signoff run on every configuration
```

`make layout` draws the sampler into build/layout/sampler.gds, and `make blocks` runs the block
benches at the four corners. `make reference`, `make mismatch` and `make crossed` run the records that are
too long for CI (records/records.toml): the 2.1 us wakes, six mismatch samples at ss_hot and ff_hot, and
each block's shortest bench at the crossed corners. The project needs ngspice 45, xschem, Magic, KLayout, Icarus Verilog,
Yosys, Python 3 with NumPy, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the sign-off command of
this workplace, which runs the benches at every corner and judges each figure against the locked
limits in signoff/. The last line of `signoff run` is its verdict.

Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
signoff/pending with its reason.

## 4. Files

| folder    | contents                                                   |
|-----------|------------------------------------------------------------|
| xschem/   | leaf schematics                                            |
| spice/    | the macro and the sequencer's co-simulation view           |
| bench/    | ngspice decks of the rows, block benches in bench/blocks/  |
| measure/  | Python measurements of the decks and their tests           |
| rtl/, tb/ | sequencer, its synthesis script and its Icarus test        |
| layout/   | Magic Tcl of the sampler layout, its plot script           |
| signoff/  | strip.toml, sampler.toml, the locked limits, pending       |
| records/  | records.toml: the long runs and crossed corners outside CI |
| doc/      | design review, design failures, crossed corners, layout figure |
| tests/    | planted faults                                             |
