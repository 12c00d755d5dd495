# poplar-strip datasheet

## 1. Description

poplar-strip is a discrete-time IF receive strip on IHP SG13G2, built with 1.2 V sg13_lv devices, for a
433.92 MHz keyless-entry and tyre-pressure receiver. It takes the antenna port through an off-chip coupling
capacitor and delivers a complex IF at fLO/16 = 27.12 MHz to a sampling ADC. The strip is clocked at
4fLO = 1735.68 MHz, and its passband centre follows that clock and one capacitor ratio,
fc = fLO/(2 pi) arctan(CR/CH).

With that clock fLO is 433.92 MHz, and the wanted channel, the one that lands at +fIF, is
fLO + fIF = 461.04 MHz (section 3). A 433.92 MHz carrier lands near 0 Hz and gives no IF. To receive it,
clk4 must be 64/17 x 433.92 MHz = 1633.58 MHz, where fLO is 408.39 MHz, fIF = fLO/16 is 25.52 MHz and the
passband centre scales by the same 16/17. No row has been run at that clock.

A resistive-feedback inverter transconductor (lnta) drives a 25% four-phase passive mixer with windowed
integration into the history capacitors of a first complex charge-sharing filter (sampler). An inverter
gm-cell (gm_if) drives a second charge-sharing filter (csbpf), which is loaded by the next ADC's 500 fF
sampling capacitors. A header switch powers the strip down between polls, and a wake-up sequencer on the
always-on supply brings it back in a bounded time. The mixer and first filter are drawn in Magic and
simulated after extraction; the other blocks are schematics.

Every figure below comes from a simulation, and each table names the run folder under build/signoff (or
the make target) that made it. Figures marked extracted simulate the drawn sampler with its extracted
wiring capacitance in the whole strip, schematic ones the sampler's schematic, and model ones the
real-number model of section 8.

## 2. Pins

The pins of the macro are listed in the table below.

| pin                        | direction | function                                                        |
|----------------------------|-----------|-----------------------------------------------------------------|
| rf_in                      | in        | antenna port, 50 ohm source, AC-coupled off chip                |
| clk4                       | in        | 4fLO clock, 1735.68 MHz, rail to rail, driven as in section 3    |
| en                         | in        | enable, asynchronous; low powers the strip down; must be low while vdd comes up, because it is the sequencer's only reset |
| ready                      | out       | high once the strip is receiving                                |
| if_ip, if_in, if_qp, if_qn | out       | complex IF, z = (if_ip - if_in) + j (if_qp - if_qn)              |
| if_clk                     | out       | sample clock for the ADC at fLO, three quarters of an LO cycle after each rotation edge |
| vdd                        | supply    | 1.2 V, always on                                                |
| vss                        | supply    | ground                                                          |

## 3. Operating conditions

The strip is specified over the conditions below. The locked corners combine them as in the second table.

| parameter          | min   | typ     | max   | unit |
|--------------------|-------|---------|-------|------|
| supply vdd         | 1.08  | 1.20    | 1.32  | V    |
| temperature        | -40   | 25      | 125   | C    |
| clk4 frequency     |       | 1735.68 |       | MHz  |
| clk4 drive         |       | 60 ps ramp through 50 ohm |   |      |
| wanted channel, fLO + fIF |  | 461.04 |     | MHz  |
| source impedance   |       | 50      |       | ohm  |
| IF load            |       | 500     |       | fF on each output |

| corner  | process | vdd    | temperature | resistors, capacitors, HBT |
|---------|---------|--------|-------------|----------------------------|
| tt      | tt      | 1.20 V | 25 C        | typical                    |
| ss_cold | ss      | 1.08 V | -40 C       | wcs                        |
| ss_hot  | ss      | 1.08 V | 125 C       | wcs                        |
| ff_hot  | ff      | 1.32 V | 125 C       | bcs                        |

Every figure of the whole strip in this datasheet is measured for the wanted channel at
fLO + fIF = 461.04 MHz, with clk4 from a linear 60 ps ramp, 0 to vdd, through 50 ohm
(bench/strip_drive.spice, and the same source in the power, sleep, two-tone and model decks). The phase
generator's first divider is clocked by clk4 directly, and slower edges can make it miscount at the slow
corners, for example with a sg13g2_buf_4 driving the pin; the strip then has no LO and gives no IF. A
433.92 MHz carrier needs the clock of section 1.

## 4. Receive characteristics

The table gives the whole strip on transistors with the extracted sampler, woken by its sequencer, at
each corner. The figures come from the chain bench (`signoff sim`, 2026-12-20, run folders b4_mm for tt,
ss_hot and ff_hot and b4_ssc for ss_cold), which the clean-clone CI runs of 2026-12-20 and 2026-12-21
repeated to the last digit. Gain is referred to the open-circuit voltage of the 50 ohm source.

| parameter                                  | limit            | tt    | ss_cold | ss_hot | ff_hot |
|--------------------------------------------|------------------|-------|---------|--------|--------|
| conversion gain at 27.12 MHz (dB)          | at least 30      | 37.83 | 32.57   | 30.80  | 40.12  |
| passband centre (MHz)                      | 25.764 to 28.476 | 27.42 | 27.49   | 27.51  | 26.02  |
| rejection of 3fLO + fIF at -fIF (dB)       | at least 45      | 48.73 | 49.55   | 53.16  | 47.87  |
| wake, en to gain within 1 dB (ns)          | at most 250      | 161.6 | 146.7   | 158.8  | 150.5  |
| gain drift over the last four IF periods (dB) | within 0.1    | -0.035 | 0.075  | 0.017  | -0.032 |
| first filter's own centre (MHz), sampler_pole | 25.764 to 28.476 | 27.28 | 28.31 | 28.21 | 26.01 |

The first filter's own centre comes from the sampler_pole bench on the extracted core (b4_poles) and is
the row of signoff/sampler.toml. The schematic strip, run with `--schematic` (b4_sch), gives 0.8 to 0.9 dB
more gain and a centre 0.3 to 0.6 MHz lower, 25.43 MHz at ff_hot, because the drawn wiring lowers the
effective ratio of the first filter.

Six fixed-seed mismatch samples (seeds 1 to 6) of the same bench give the ranges below. The tt samples
hold the locked mismatch rows; ss_hot and ff_hot come from `make mismatch` (b4_mm).

| parameter              | limit            | tt             | ss_hot                          | ff_hot                          |
|------------------------|------------------|----------------|---------------------------------|---------------------------------|
| conversion gain (dB)   | at least 30      | 35.94 to 38.66 | 28.81 to 31.53, one refused     | 39.55 to 40.12, one refused     |
| rejection (dB)         | at least 45      | 48.07 to 52.45 | 47.85 to 54.33                  | 47.41 to 48.48                  |
| passband centre (MHz)  | 25.764 to 28.476 | 27.18 to 27.54 | 27.11 to 27.70                  | 25.58 to 26.69                  |
| wake (ns)              | at most 250      | 159.2 to 163.9 | 159.4 to 163.4                  | 148.2 to 152.9                  |

A refused sample is one whose gain still moved by more than 0.1 dB over the reference window, so the
chain measure gives no figure for it. The misses at ss_hot and ff_hot are listed in section 12.

## 5. Wake-up

en rising sets pwr and hold at once, and the header brings vdds up within about 20 ns. The phase
generator's divider then clocks the sequencer with clk_seq at fLO/4. The sequencer raises run and drops
hold at the 10th rising clk_seq edge after en, and raises ready at the 22nd (doc/sequencer.md). The
figure shows the chain at tt (b4_mm): the gain over a sliding window of one IF period reaches 1 dB of its
final value 161.6 ns after en, and ready follows at about 200 ns.

![Wake-up at tt](wake.png)

## 6. Power

The power rows simulate the sequencer at transistor level from the routed netlist of its OpenROAD flow
(`signoff sim`, 2026-12-21). Of the power-down current at ff_hot, 1.32 uA flows in the always-on
sequencer and 8.67 uA through the header into the strip (m_sleep).

| parameter                                  | limit       | corner | figure | run       |
|--------------------------------------------|-------------|--------|--------|-----------|
| active power, phase generator included (mW) | at most 14 | tt     | 8.09   | m_power   |
| power-down current, en low, clock stopped (uA) | at most 20 | ff_hot | 9.995  | m_sleep   |

## 7. Linearity and noise

In-band IIP3 is taken from two tones at fLO + 5/4 fIF and fLO + 6/4 fIF, whose lower third-order product
falls on fIF, at three levels and every corner (`make iip3`, runs iip3_CORNER, 2026-12-21). It is a
stretch row of the specification, with a goal of at least -15 dBm.

The table gives the intercept and the third-order product against each tone at the output, for each
level. At ss_hot and ff_hot the product follows the cubic law, and the intercept stays within 1.1 dB over
the three levels. At tt it moves by 1.8 dB, and at ss_cold by 6.8 dB, where the product at the lowest level
lies 60 dB below the tones, so there the intercept holds for one level only. The strip misses the stretch
goal at every corner and level, by the most at ff_hot, where the gain is highest.

| tone level, each tone (mV, dBm available) | IIP3 tt (dBm) | ss_cold | ss_hot | ff_hot | IM3 tt (dBc) | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|---|
| 2, -50.0 | -26.2 | -18.7 | -21.2 | -30.1 | -44.9 | -60.0 | -55.0 | -36.9 |
| 3.5, -45.1 | -24.4 | -24.6 | -20.3 | -29.8 | -38.6 | -38.4 | -47.1 | -27.2 |
| 5, -42.0 | -26.2 | -25.5 | -20.8 | -29.1 | -28.3 | -30.3 | -39.7 | -21.6 |

The noise figure is an estimate from .noise on the transconductor plus the filters' kT/C, since ngspice
has no periodic noise analysis. It gives 22.57, 23.52, 23.85 and 22.19 dB at tt, ss_cold, ss_hot and
ff_hot (noise bench, b4_tt and b4_noise) against a stretch goal of 8 dB, nearly all of it from lnta.

## 8. Real-number model

model/strip_model.sv runs the charge equations of the strip once per quarter of the LO cycle in Icarus and
Verilator (doc/model.md). Its parameters come from small-signal runs of the blocks at the same corner: the
LNTA's transconductance at the wanted and the image frequency with its tilt and output conductance, the
history and rotating capacitances of each filter with the RF node and the gm-cell loading, the switch
resistances, and the gm-cell's transconductance and output conductance. The model bench runs those block
decks, the model, and the transistor strip with the wanted tone alone, and compares the gains. The table
gives its figures at the four corners (`signoff sim signoff/strip.toml model`, 2026-12-21, run model_s290).

| parameter                               | limit      | tt    | ss_cold | ss_hot | ff_hot |
|-----------------------------------------|------------|-------|---------|--------|--------|
| gain, model (dB)                        |            | 37.57 | 32.13   | 30.45  | 40.03  |
| gain, transistors with extracted sampler (dB) |      | 37.82 | 32.33   | 30.63  | 40.17  |
| error, with the strip's drift (dB)      | at most 1.5 | 0.32 | 0.35    | 0.38   | 0.20   |
| passband centre, model (MHz)            |            | 27.26 | 27.43   | 27.23  | 26.04  |
| rejection of 3fLO + fIF, model (dB)     |            | 50.51 | 52.31   | 51.66  | 47.57  |

The figure shows the model's response at tt to a tone at fLO + f (read at +f) and to one at 3fLO + f
(read at -f), with the transistor chain's gain and image level at 27.12 MHz (`make model-sweep`,
2026-12-21).

![Model passband and image response at tt](model_response.png)

Over 100 fixed-seed mismatch samples of the block parameters at tt (`make model-mismatch`, run
model_mismatch) the model's gain spans 35.46 to 38.86 dB, its centre 26.82 to 27.35 MHz and its rejection
50.17 to 50.84 dB. The model's four branches share one parameter set, so this record holds no imbalance
between branches, and its rejection spreads far less than that of the six transistor samples.

## 9. Sequencer

The sequencer is synthesised, placed and routed by the stock OpenROAD flow for sg13g2_stdcell at
108.48 MHz and timed at the slow and fast Liberty corners with a 5% derate (doc/flow.md). Its
self-checking testbench runs around the real-number model in Icarus and Verilator, with en pulses of 1 to
20 ns at swept clock phases and slow clock edges, and a reset test in Icarus (doc/sequencer.md).

| parameter                         | limit      | figure | run         |
|-----------------------------------|------------|--------|-------------|
| routing violations                | 0          | 0      | flow_merged |
| worst setup slack (ns)            | at least 0 | 5.949  | flow_merged |
| worst hold slack (ns)             | at least 0 | 0.123  | flow_merged |
| failed checks of the bench        | 0          | 0      | logic_main  |
| unknown outputs after reset       | 0          | 0      | logic_main  |

## 10. Layout

The mixer and first filter (sampler) are drawn by layout/sampler.tcl. The CH1 and CR1 units of the four
branches share one common-centroid array with a ring of dummies, and the four mixer switches sit together
with equal wiring to rf. The drawn cell passes the kit's DRC and matches its schematic in LVS, and
occupies 20806 um2 (`signoff run signoff/sampler.toml` in the clean-clone CI run of 2026-12-21).

![Sampler layout](sampler_layout.png)

## 11. Corners beyond the locked set

Each block's shortest bench and the whole strip were run at five crossings of process, supply and
passives that the specification's ranges allow (doc/crossed_corners.md). No block stopped working, and the
strip meets every receive row at each crossing. The second filter stage alone moves up, to 33.53 MHz at
ss_cold_hv and 32.15 MHz at ff_hot_wcs.

## 12. Open items

Every limit of the specification is met at the four locked corners and in the six tt mismatch samples,
except the two stretch rows. The design targets below are missed and stay listed in signoff/pending, each
with its recorded attempts.

| item                                        | figure                             | target               | record |
|---------------------------------------------|------------------------------------|----------------------|--------|
| gain at ss_hot                              | 30.80 dB                           | 31 dB, 1 dB above the limit | doc/failures/chain.md, 4.2 |
| gain in six ss_hot mismatch samples         | 28.81 dB (sample 6), one refused   | 30 dB                | doc/failures/chain.md, 4.5 |
| centre in six ff_hot mismatch samples       | 25.58 MHz (sample 2), one refused  | 25.764 MHz           | doc/failures/chain.md, 4.5 |
| second filter stage's own centre            | 28.76 to 29.21 MHz, 33.53 MHz at ss_cold_hv | 25.764 to 28.476 MHz | doc/failures/csbpf.md, 3 |
| in-band IIP3, stretch                       | -30.1 to -18.7 dBm                 | -15 dBm              | section 7 |
| noise figure estimate, stretch              | 22.19 to 23.85 dB                  | 8 dB                 | section 7 |
| one chain run at tt                         | 738 to 900 s of ngspice time       | 12 CPU-min           | doc/failures/benches.md, 7 |
| one model bench run at tt                   | 15168 time points, 324 to 377 s    | 6 CPU-min            | doc/failures/model.md |
| reference gm from tt to ss_hot              | -3.1 dB (lnta), -2.5 dB (gm_if)    | 1.5 dB               | doc/failures/bias.md |
| phase generator gap at ff_hot               | 18.2 ps                            | 20 to 60 ps          | doc/failures/phases.md |
| phase generator edges at ss_hot             | 65.9 ps                            | about 50 ps          | doc/failures/phases.md |
| header off current at ff_hot                | 8.75 uA                            | 8.5 uA               | doc/failures/header.md |
| gm-cell leak share at ff_hot                | 0.073                              | 0.06                 | doc/failures/gm_if.md |
| spread of the four quarter-point reads at tt | 1.85 dB model, 1.24 dB chain      | one rotation step within 0.3 dB | doc/failures/model.md, 3.1 |
