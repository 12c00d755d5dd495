# Real-number model of the strip

## 1. Design

model/strip_model.sv is a real-number SystemVerilog model of the analog core of poplar-strip, with the
control ports of the core. It runs the charge equations of the strip once per quarter of the LO cycle,
on every rising edge of clk4, and it compiles and runs unchanged in Icarus Verilog (`iverilog -g2012`) and
Verilator 5 (`--binary --timing`). Its parameters come from small-signal runs of the blocks at one corner,
so the model follows the transistors of that corner without any fitted factor.

Each filter has four branch voltages in the rotation order I+, Q+, I-, Q-, and
z = (v(I+) - v(I-)) + j(v(Q+) - v(Q-)). The symbols below stand for the parameters of section 3:
CRF, GRF and Rmix for RF_CAP, RF_CONDUCTANCE and MIXER_SWITCH_OHM, CH, CR and Rrot for HISTORYn_CAP,
ROTATINGn_CAP and ROTATIONn_SWITCH_OHM of filter n, G1 and G2 for HISTORY1_CONDUCTANCE and
HISTORY2_CONDUCTANCE, and gm for GM_IF_GM. C1 = CH1 + CR1, C2 = CH2 + CR2, and a quarter period is
Tq = 1/(4 fLO).

1. LNTA. A tone of open-circuit amplitude A at frequency f drives the RF node with the current
   i(t) = gm(f) A cos(2 pi f t). gm(f) is LNTA_GM_WANTED near fLO + fIF and LNTA_GM_IMAGE near
   3fLO + fIF, each moved by its tilt in dB per MHz away from that frequency.
2. Mixer. In quarter k of the LO cycle the phase p(k+1) connects the RF node to the branches I+, Q-, I-
   and Q+ in turn, against the rotation. As a phase starts, the RF node still holds the voltage of the
   last branch and shares it with the new one:
   v <- v + s CRF/(C1 + CRF) (vRF - v), with s = 1 - exp(-Tq (C1 + CRF)/(Rmix C1 CRF)).
   During the quarter the branch and the RF node take the charge of i(t) over the quarter and lose
   charge to the LNTA output conductance:
   v <- v exp(-GRF Tq/(C1 + CRF)) + (integral of i over the quarter)/(C1 + CRF).
3. Rotation. At the start of p1 each rotating capacitor moves one branch on, and each branch shares with
   the capacitor that arrives from the branch before it:
   v(b) <- (CH v(b) + CR v(b-1))/(CH + CR) + e CR/(CH + CR) (v(b) - v(b-1)),
   with e = exp(-4 Tq (CH + CR)/(Rrot CH CR)) for the part that the switch leaves unsettled. For the
   complex output this is z <- p z with p = (CH + j CR)/(CH + CR).
4. gm_if. The first filter loses charge to the gm-cell input (G1) on every branch. Each second-filter
   branch takes the inverting current -gm v1 of its own first-filter branch, with v1 averaged over the
   quarter, and loses charge to the gm-cell output conductance G2:
   dv2/dt = (-gm v1 - G2 v2)/C2, solved exactly over each quarter.
5. Read. z is read as p4 starts, three quarters of an LO cycle after each rotation edge, as
   bench/chain.sp reads the transistor strip. The gain is the DFT of z over the last four IF periods.

Each figure of this document says whether it comes from the model or from the transistors. The
transistor runs simulate the extracted sampler and the other blocks as schematics.

## 2. Ports and use

The ports are those of the analog core as the sequencer sees it. The table lists them.

| port    | direction | function                                                                      |
|---------|-----------|-------------------------------------------------------------------------------|
| clk4    | in        | 4fLO clock, 1735.68 MHz; each rising edge is one quarter of the LO cycle      |
| pwr     | in        | header on; vdds is up 35 clk4 periods (20 ns) later                           |
| hold    | in        | every filter node and the RF node held at rest                                |
| run     | in        | sampled as r4 starts; the phases reach the mixer and filters from the next r1 |
| clk_seq | out       | fLO/4 = 108.48 MHz from the rotation divider, low while vdds is down          |
| if_clk  | out       | sample clock of z at fLO, rising half a clk4 period after p4 starts           |
| zi, zq  | out       | complex IF output in volts, updated on each rising edge of clk4               |

clk_seq runs as soon as vdds is up, before run rises, as the phase generator's divider does in the
transistor strip. The model must be compiled from the project root, because it includes its parameter
set as model/strip_typical.svh. Instantiated with its ports alone it receives the wanted tone
(fLO + fIF, 2 mV open-circuit) with the typical set. Plusargs replace the tone (`+rf_hz=`, `+rf_amp=`)
and each parameter (its name in lower case, for example `+gm_if_gm=3.2e-3`), in both simulators.
tb/strip_model_tb.sv wakes the model and writes z at each if_clk edge.

```
make model          # the typical set in Icarus and Verilator, which write the same samples
make model-typical  # renews model/strip_typical.svh from the model bench at tt
make model-sweep    # section 6
signoff sim signoff/strip.toml model --corner tt --samples 0 --out build/signoff/model_tt
```

## 3. Parameters

The model bench (measure/model.py) writes one deck of the blocks (parameters.sp in its run folder). It
holds bias, lnta, the extracted sampler, gm_if, csbpf, the ADC load and the wire loads of poplar_core. The
phases are held by DC sources with hold low, every filter node is held at its rest level by a probe source
(the negative node of each pair in antiphase), and each figure is one AC point. The table gives each
parameter, the analysis it comes from and its value at tt (build/signoff/model_c3, 2026-12-21), which
model/strip_typical.svh holds.

| parameter | analysis of the parameter deck | tt |
|-----------|--------------------------------|----|
| LNTA_GM_WANTED | RF node current per volt of open-circuit source at fLO + fIF | 4.010 mS |
| LNTA_TILT_WANTED | the same at fLO + 0.75 fIF and fLO + 1.25 fIF | -0.0340 dB/MHz |
| LNTA_GM_IMAGE | the same at 3fLO + fIF | 0.2704 mS |
| LNTA_TILT_IMAGE | the same at 3fLO + 0.75 fIF and 3fLO + 1.25 fIF | -0.0205 dB/MHz |
| RF_CAP | RF node admittance at fLO + fIF, mixer switches off (imaginary part) | 99.4 fF |
| RF_CONDUCTANCE | the same, real part | 60.7 uS |
| MIXER_SWITCH_OHM | change of that admittance with p1 on | 107 ohm |
| HISTORY1_CAP | i1p admittance at fIF, rotation off (imaginary part) | 1819 fF |
| HISTORY1_CONDUCTANCE | the same, real part (gm_if input) | 2.74 uS |
| ROTATING1_CAP, ROTATION1_SWITCH_OHM | change of that admittance with r1 on, as a series branch | 824 fF, 281 ohm |
| GM_IF_GM | i2p current per volt on i1p at fIF | 3.247 mS |
| HISTORY2_CAP | i2p admittance at fIF, rotation off (imaginary part) | 1036 fF |
| HISTORY2_CONDUCTANCE | the same, real part (gm_if output) | 19.1 uS |
| ROTATING2_CAP, ROTATION2_SWITCH_OHM | change of that admittance with r1 on, as a series branch | 481 fF, 328 ohm |

The block benches measure the same quantities on their own decks at tt (build/signoff/b4_ac): lnta_gm_ms
4.010, lnta_ratio_db 23.42 (23.42 from the two LNTA parameters), lnta_rout_kohm 16.49 (16.48 from
RF_CONDUCTANCE), gm_if_gm_ms 3.247 and gm_if_rout_kohm 52.5 (52.4 from HISTORY2_CONDUCTANCE). The RF node
is 5.5 % of CH1 at tt (rf_node_share_pct), of which 65 fF is the LNTA output behind its coupling
capacitor.

## 4. Agreement with the transistors

The bench runs the transistor strip (poplar_core of spice/poplar_strip.spice with the extracted sampler)
with the wanted tone alone, driving pwr, hold and run from sources through 1 kohm. pwr rises at 0.5 ns,
hold falls and run rises at 60 ns, and the run stops at 290 ns. The gain is read with the functions of
measure/chain.py over the last four IF periods. The model runs with the same sequence. error_db is the
absolute difference of the model's and the strip's gains, plus the magnitude of the strip's drift between
the halves of its window, so an unsettled strip can make the error larger but never smaller. The
specification holds error_db within 1.5 dB at every corner (model_agreement).

The table gives the figures of `signoff sim signoff/strip.toml model --corner tt,ss_cold,ss_hot,ff_hot
-j 4 --samples 0` on 2026-12-21 (build/signoff/model_s290). The chain's figures are those of README.md
(build/signoff/b4_mm and b4_ssc).

| figure | tt | ss_cold | ss_hot | ff_hot |
|--------|----|---------|--------|--------|
| model gain_db | 37.57 | 32.13 | 30.45 | 40.03 |
| strip_gain_db (transistors, this bench) | 37.82 | 32.33 | 30.63 | 40.17 |
| strip_drift_db | +0.077 | +0.157 | +0.208 | -0.063 |
| error_db | 0.32 | 0.35 | 0.38 | 0.20 |
| chain gain_db (transistors, chain bench) | 37.83 | 32.57 | 30.80 | 40.12 |
| model centre_mhz | 27.26 | 27.43 | 27.23 | 26.04 |
| chain centre_mhz | 27.42 | 27.49 | 27.51 | 26.02 |
| model reject_db | 50.51 | 52.31 | 51.66 | 47.57 |
| chain reject_db | 48.73 | 49.55 | 53.16 | 47.87 |

The model's centre and rejection are recorded beside the chain's and judge nothing.

At tt the model read at the four quarter points of the LO cycle spreads by 1.85 dB (read_spread_db),
against 2.46 dB for one rotation step of the second filter (rotation_step_db), because gm_if recharges the
filter for one quarter between the step and the next read. doc/failures/model.md (section 3.1) compares
this with the transistor chain.

## 5. Planted fault

tests/faults/mixer_phase_swap.patch swaps the mixer phases p2 and p4 at the sampler instance of
poplar_core. The mixer then steps with the rotation, and the wanted tone is converted to -fIF, where both
filters reject it. The parameter deck never instantiates poplar_core, so the model keeps its gain while
the strip loses most of it. The [[fault]] entry in signoff/strip.toml expects spec:model_agreement to fail.

signoff's faults check was run with a configuration that holds only the model bench and this fault
(`signoff run ... --only faults`, build/signoff/faultcheck, 2026-12-21). The fault was caught at every
corner, and the clean copy met the row with the figures of section 4. The table gives the patched copy's
figures.

| figure | tt | ss_cold | ss_hot | ff_hot |
|--------|----|---------|--------|--------|
| strip_gain_db | 10.64 | 2.62 | 1.15 | 12.31 |
| strip_drift_db | +0.213 | +0.883 | +0.108 | +0.220 |
| error_db | 27.15 | 30.40 | 29.41 | 27.94 |

## 6. Records

`make model-sweep` runs the model with the typical set (model/strip_typical.svh) and writes
doc/model_response.png. The figures below are from that target on 2026-12-21. Each sweep reads gain,
centre and rejection as the model bench does.

![Model passband and image response at tt, with the transistor chain's gain and image level](model_response.png)

The RF sweep reads a tone at fLO + f at +f and a tone at 3fLO + f at -f. The table gives every fourth
point, and the rejection is taken against the wanted gain at 27.12 MHz.

| f (MHz) | passband gain (dB) | image gain (dB) | rejection against fIF (dB) |
|---------|--------------------|-----------------|----------------------------|
| 6.780 | 32.69 | -5.74 | 43.32 |
| 13.560 | 34.97 | -8.33 | 45.90 |
| 20.340 | 36.80 | -10.72 | 48.29 |
| 27.120 | 37.57 | -12.94 | 50.51 |
| 33.900 | 36.86 | -15.01 | 52.58 |
| 40.680 | 34.85 | -16.93 | 54.50 |
| 47.460 | 32.16 | -18.73 | 56.31 |

The RF-node capacitance is swept from 0 to 3 % of CH1 (1819 fF at tt), with every other parameter kept.

| RF node (%) | gain (dB) | centre (MHz) | rejection (dB) |
|-------------|-----------|--------------|----------------|
| 0.0 | 38.86 | 28.55 | 51.79 |
| 0.5 | 38.75 | 28.42 | 51.67 |
| 1.0 | 38.63 | 28.29 | 51.55 |
| 1.5 | 38.51 | 28.16 | 51.43 |
| 2.0 | 38.39 | 28.03 | 51.31 |
| 2.5 | 38.27 | 27.91 | 51.20 |
| 3.0 | 38.15 | 27.79 | 51.08 |

Each 1 % of CH1 on the RF node lowers the centre by about 0.25 MHz (0.9 %) and the gain by 0.24 dB. The RF
node of the drawn strip is 5.5 % of CH1, above the 1.5 % that the plan allows for it. The centre holds
because the unit counts of the first filter were sized with the RF node in place (doc/failures/sampler.md).

The LNTA's RF shaping is taken as four equal real poles placed to give the measured ratio of LNTA_GM_WANTED
to LNTA_GM_IMAGE (576 MHz at tt), and all four are moved by 20 % either way.

| scale | pole (MHz) | gain (dB) | centre (MHz) | rejection (dB) |
|-------|------------|-----------|--------------|----------------|
| 0.8 | 461 | 34.12 | 27.00 | 53.80 |
| 0.9 | 519 | 36.05 | 27.14 | 52.12 |
| 1.0 | 576 | 37.57 | 27.26 | 50.51 |
| 1.1 | 634 | 38.79 | 27.36 | 48.99 |
| 1.2 | 692 | 39.78 | 27.45 | 47.56 |

Moving the poles by 20 % changes the gain by -3.5 and +2.2 dB, the centre by -0.26 and +0.19 MHz and the
rejection by +3.3 and -3.0 dB. The model's rejection stays above 45 dB over the whole range.

`make model-mismatch` draws 100 fixed-seed mismatch samples (seeds 1 to 100) of the parameter deck at tt,
bench model_sample in records/records.toml, and runs the model with each sample's parameters. The table
gives the figures of that target on 2026-12-21 (build/signoff/model_mismatch, 1540 s of ngspice time), beside
the chain's six transistor samples at tt of README.md (build/signoff/b4_mm).

| figure | limit | model, 100 samples | mean | sigma | chain, 6 samples |
|--------|-------|--------------------|------|-------|------------------|
| gain (dB) | at least 30 | 35.46 to 38.86 | 37.19 | 0.74 | 35.94 to 38.66 |
| rejection (dB) | at least 45 | 50.17 to 50.84 | 50.52 | 0.14 | 48.07 to 52.45 |
| centre (MHz) | 25.764 to 28.476 | 26.82 to 27.35 | 27.23 | 0.085 | 27.18 to 27.54 |

The model's four branches of a filter share one set of parameters, which the deck measures on the I+
branch, so the record carries the mismatch of the transconductances and of that branch's capacitors but
not the imbalance between branches, which mixes the two sides of the complex spectrum. The record therefore
does not show what that imbalance does to the rejection, and its rejection spreads far less than the
chain's.
