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

Every figure below is simulated on the schematic (xschem netlists with estimated wire loads, no layout
extracted yet). The chain figures come from `signoff sim signoff/strip.toml chain --corner C --samples
0` runs of the present circuit on 2026-12-20 and the mismatch figures from one run with `--samples 6`,
the others from `signoff sim` runs of the same benches on the same day. `.ci/run` on a clean clone of
commit e2d3a6d (2026-12-20, 2910 s) gave the same chain, power, sleep, loops, startup, two-tone and
noise figures and ended SIGNOFF OPEN. The limits are those of the specification.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|-----|-------|----|---------|--------|--------|-------|
| conversion gain (dB) | at least 30 | 37.37 | 31.84 | 30.02 | 39.78 | chain |
| passband centre (MHz) | 25.764 to 28.476 | 27.24 | 27.44 | 27.41 | 26.54 | chain |
| rejection at 3fLO + fIF (dB) | at least 45 | 49.57 | 51.09 | 52.93 | 47.28 | chain |
| settling after en (ns) | at most 250 | 168.5 | 245.8 | 165.7 | 208.2 | chain |
| gain in mismatch, 6 samples at tt (dB) | at least 30 | 34.95 to 38.13 | | | | chain |
| rejection in mismatch, 6 samples at tt (dB) | at least 45 | 48.91 to 50.12 | | | | chain |
| active power (mW) | at most 14 | 7.69 | | | | power |
| power-down current (uA) | at most 20 | | | | 9.63 | sleep |
| loop phase margin (deg), worst loop | at least 45 | 66.85 | 67.92 | 86.27 | 84.91 | loops |
| bias start-up error (%) | at most 2 | 0.42 | 0.56 | 0.45 | 0.03 | startup |
| in-band IIP3 (dBm), stretch | at least -15 | -28.5 | | | | twotone |
| noise figure (dB), estimate, stretch | at most 8 | 22.65 | 23.55 | 23.88 | 22.29 | noise |

The margins at ss_hot (gain) and ss_cold (settling) are small, and the attempts that led to them are
recorded in doc/failures/chain.md. One mismatch sample settles in 272 ns, and the wake row holds only the
corners, but the slow settling behind it is open in signoff/pending. The two stretch rows are missed. Of the power-down current, 0.96 uA is
drawn by the always-on sequencer cells. The rows of the real-number model, the sequencer's logic
bench and its OpenROAD flow are not built yet, so `signoff run` ends SIGNOFF OPEN, with every open item in
signoff/pending.

## 3. Use

Two set-up commands build and check the strip:

```
make          # every netlist, the sequencer views, and the chain bench at tt
make test     # the project's own tests, then signoff run on every configuration
```

`make layout` draws the sampler into build/layout/sampler.gds, and `make blocks` runs the block
benches at the four corners. The project needs ngspice 45, xschem, Magic, KLayout, Icarus Verilog,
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
| doc/      | design review, design failures, sampler layout figure      |
| tests/    | planted faults                                             |
