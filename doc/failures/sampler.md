# sampler: design failures and open figures

## 1. Design

Four NMOS switches (6 um in two fingers, rf on the shared drain) steer rf into i1p, q1n, i1n and q1p during
p1 to p4. Each branch holds CH1, 20 units of cap_cmim 7.05 um x 7.05 um, with the bottom plate (MINUS) on
vss. Four rotating capacitors cra to crd of 10 units each sit on i1p, q1p, i1n and q1n during r1, and every
r step moves each of them one branch on in that order through 2.5 um switches. Their top plate (PLUS)
rotates and the bottom plate stays on vss, so the larger bottom-plate parasitic is shorted and carries no
charge from one branch to the next. Nine 1 um switches short every CH1 and CR1 node and rf to vss while
hold is high. The block has 29 MOS devices and 120 unit capacitors, and its wiring comes from the
extracted layout (section 4).

The unit counts set the first filter's own pole with everything that the strip hangs on CH1: the 155 fF
input of gm_if, the wiring of the array, and the RF node, where the LNTA output sits behind Cout and rides
the mixer's order against the rotation. 10 units of CR1 in place of 12 give stage 1 1.6 dB more gain
(chain.md), and the unit side sets the ratio finely, because the parasitics on CH1 do not scale with it.

## 2. Failures met and their fixes

The table lists each failure with its cause and the fix.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | the r lines could not be driven with edges near 50 ps at ss_cold | eight 4 um rotation switches and two wires gave about 90 fF a line | rotation switches 2.5 um, and charge sharing still takes 0.3 ns of the 2.3 ns cycle at ss_hot |
| 2 | the first pole fit found no decay above the floor | the switches leave a fixed differential charge each cycle (about 1.3 mV of z at tt), so z decays to a constant | the bench repeats the run without the step and pole.py takes the difference |
| 3 | with the real lnta and gm_if around the filter, the pole fit moved by up to 3 degrees between runs of the same circuit | the blocks still settle after hold while the filter decays, and a 2 mV drift is not a constant | two runs from the same start, with and without the step, and the fit on their difference |
| 4 | a step 8 ns after hold gave a pole magnitude of 0.63 against 0.72 a few tens of ns later | the lnta output stage stays diode-connected until its late release, about 35 ns after hold, and loads rf | the step comes 50 ns after hold |
| 5 | the same step with reltol 1e-3 and a 100 ps step ceiling read 26.95 MHz at tt against 27.30 MHz | the difference of two runs needs the accuracy of each | reltol 1e-4, 50 ps ceiling |
| 6 | starting from an operating point with hold low read 26.69 MHz at tt | the operating point failed and ngspice fell back to a transient one, which left the phase dividers and the bias in a state of their own | the bench starts from the hold state, as the strip does |
| 7 | the bench at ss_cold stopped before its first time point | the strip's operating point in hold failed in gmin and source stepping, and ngspice's pseudo-transient of 100 ns steps stopped on a step too small (clk4); 20 ns of 100 ps steps left the gm_if outputs 0.1 V off their rest | `optran 1 1 1 1n 2u 0`, with which the same deck settles every node (csbpf_pole likewise); see below for the cause |
| 8 | `signoff run signoff/sampler.toml` failed filter1_centre as "met on the schematic", though the sampler was extracted | the configuration listed bias, lnta, phases, gm_if and csbpf as cells with no layout, and signoff holds a row to the schematic until every listed cell is drawn | sampler is the one cell of signoff/sampler.toml, and the netlists around it come in through [spice] include; the same four corners then passed on the extracted core (build/signoff/samp, 2026-12-20) |

Failure 7 was followed further with direct `op` runs of the sampler_pole deck (build/exp/opx, 2026-12-20).
At tt and ss_hot true gmin stepping fails and source stepping converges; at ss_cold dynamic gmin, true gmin
and source stepping all fail. With phases replaced by sources at its hold levels (every p and r line, smp
and clk_seq at 0 V) the same ss_cold deck converges in dynamic gmin stepping. The Johnson counters and
C2MOS latches of phases have several DC states with a still clock, which Newton's homotopies do not resolve;
a pseudo-transient settles them as a power-up does, so `optran` is the method for this deck, not a stand-in
for a missing DC path.

## 3. Figures

The sampler_pole figures of the present circuit come from `signoff sim signoff/strip.toml sampler_pole
--corner C --samples 0` on the extracted layout on 2026-12-20 with the wider bias core (build/signoff/b4_poles). The bench drives the
strip's own lnta, gm_if, csbpf and ADC load around the sampler, gives a 100 fC step into the I pair 50 ns
after hold, and fits two poles to the decay of z1 less the same run without the step. The filter's own pole
is the one in the band.

| figure | tt | ss_cold | ss_hot | ff_hot |
|--------|----|---------|--------|--------|
| pole_mag | 0.7162 | 0.7181 | 0.7134 | 0.7044 |
| pole_angle_deg | 22.63 | 23.48 | 23.40 | 21.58 |
| centre_mhz | 27.28 | 28.31 | 28.21 | 26.01 |

The row sampler:spec:filter1_centre holds 25.764 to 28.476 MHz, which leaves 0.17 MHz at ss_cold and
0.25 MHz at ff_hot. With the first bias core (build/signoff/m7_pole) the centres were 27.24, 28.32, 28.20
and 25.95 MHz. The spread of 2.4 MHz over the corners comes from the MOS capacitance on CH1 against
the cap_cmim corners and from the LNTA output, whose resistance falls from 21 kohm at ss_cold to 9 kohm at
ff_hot. The same bench before the last gm_if change (Mpt 5 um, Cf 0.43 pF, build/signoff/m6_pole) gave
27.31, 28.26, 28.20 and 26.05 MHz, so the first filter moves by up to 0.1 MHz with the gm-cell's trim.
The operating point of that bench needs a pseudo-transient of 1 ns steps over 2 us (`optran`): with
ngspice's default the ss_cold run stopped on a step too small.
Attempts on the unit side at the same 20:10 counts, with the earlier gm_if, gave these centres (MHz).

| unit side | tt | ss_cold | ss_hot | ff_hot |
|-----------|----|---------|--------|--------|
| 7.0 um | 26.96 | 28.05 | not run | 25.86 |
| 7.05 um, the layout | 27.30 | 28.26 | 28.20 | 26.06 |
| 7.1 um | 27.37 | 28.29 | 28.26 | 26.15 |
| 7.2 um | 27.50 | 28.41 | not run | 26.28 |

## 4. Layout

The block is drawn by layout/sampler.tcl with the kit's Magic generators, and `make layout` writes
build/layout/sampler.gds (doc/sampler_layout.png). The unit counts, the unit side and the switch widths
are set at the top of the script and must match the schematic.

The unit capacitors form one array of 16 columns and 8 rows for 20 and 10 units, inside a ring of dummy
units. Each column lies between two TopMetal2 lines, one of a CH1 net and one of a CR1 net, and each unit
reaches its own line through a TopVia2 tab. From the left edge to the centre the lines carry i1p, cra,
q1p, crb, i1n, crc, q1n, crd and i1p, and the right half mirrors them. Every unit has a point image about
the array centre that holds the same net, so the centroid of each of the eight nets is the centre. In a
column the CR1 units are spread evenly among the CH1 units, and the pattern moves up one row from each
column to the next. The Metal5 bottom plates form one vss plane, and the dummies tie their top plates to
a TopMetal1 vss band around the ring, so LVS drops them as shorted devices.

The switches stand in one row under the array, with the gate tracks below it and the drain and source
tracks above it. The four mixer switches sit together at the centre of the row around the rf hold
switch, and an H-shaped tree gives the same path from the rf tap to each mixer drain. A ring of p+
substrate ties around the row is tied to vss.

The table lists the figures of the present layout from `signoff run signoff/sampler.toml --only
lock,drc,lvs,pex,faults` on 2026-12-20, with the wiring capacitances summed from the extracted netlist of
`signoff extract`.

| figure | value |
|--------|-------|
| DRC (kit KLayout deck) | no violation |
| LVS | match, 60 shorted dummy units dropped |
| area | 20806 um2 |
| wiring capacitance, all nets | 664 fF |
| branch nodes i1p i1n q1p q1n, to vss | 44 to 57 fF |
| branch nodes, to other signal nets | 66 to 72 fF |
| rotating nodes cra to crd, to vss | 27 to 31 fF |
| rotating nodes, to other signal nets | 50 to 63 fF |
| largest CR1 to CH1 coupling (crd to i1p) | 26.9 fF |
| largest coupling between branches (i1n to q1p) | 12.8 fF |
| rf | 14 fF |

Each CR1 line runs beside the CH1 units of its next branch, so the couplings between CR1 and CH1 follow
the rotation in the same pattern for the four branches and raise the effective CR1 a little. In the early
bench of failure 4, with 7.0 um units at tt, the extracted core read 21.7 degrees and the schematic without
wiring 20.7 degrees.
