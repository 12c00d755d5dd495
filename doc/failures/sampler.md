# sampler: design failures and open figures

## 1. Design

Four NMOS switches (6 um in two fingers, rf on the shared drain) steer rf into i1p, q1n, i1n and q1p during
p1 to p4. Each branch holds CH1, 24 units of cap_cmim 7 um x 7 um, with the bottom plate (MINUS) on vss.
Four rotating capacitors cra to crd of 12 units each sit on i1p, q1p, i1n and q1n during r1, and every r
step moves each of them one branch on in that order through 2.5 um switches. Their top plate (PLUS) rotates
and the bottom plate stays on vss, so the larger bottom-plate parasitic is shorted and carries no charge
from one branch to the next. Nine 1 um switches short every CH1 and CR1 node and rf to vss while hold is
high. The wire loads come from the extracted layout (section 4).

The block has 29 MOS devices and 144 unit capacitors. The unit counts are the fifth
attempt at the gain of the slow corners (chain.md). The RF node holds 26.5 fF at tt (27.4 fF at ss_cold,
25.9 fF at ff_hot) with the switches off, from a direct ngspice AC run of the block, which is 1.5 % of CH1. The switches measure 107 ohm (mixer) and 276 ohm (rotation) at tt and 162 ohm and
422 ohm at ss_hot, from direct ngspice runs with the channel at 0 V.

## 2. Failures met and their fixes

The table lists each failure with its cause and the fix.

| # | failure | cause | fix |
|---|---------|-------|-----|
| 1 | the r lines could not be driven with edges near 50 ps at ss_cold | eight 4 um rotation switches and two wires gave about 90 fF a line | rotation switches 2.5 um, and charge sharing still takes 0.3 ns of the 2.3 ns cycle at ss_hot |
| 2 | the first pole fit found no decay above the floor | the switches leave a fixed differential charge each cycle (about 1.3 mV of z at tt), so z decays to a constant | pole.py fits the constant with the pole |

## 3. Figures

The sampler_pole figures of the present circuit come from `signoff sim` at each corner on 2026-12-20,
with lambda recomputed by the present measure/pole.py from the same runs. The drawn pole for 12:24 units
has a magnitude of 0.7454 and an angle of 26.57 degrees (32.02 MHz), and lambda is taken against it.

| figure | tt | ss_cold | ss_hot | ff_hot |
|--------|----|---------|--------|--------|
| pole_mag | 0.7242 | 0.7256 | 0.7252 | 0.7190 |
| pole_angle_deg | 26.15 | 26.23 | 26.26 | 26.12 |
| centre_mhz | 31.52 | 31.61 | 31.65 | 31.48 |
| lambda | 0.028 | 0.027 | 0.027 | 0.035 |

The bench loads rf with 8.6 kohm through 5 pF and nothing else. The loading of the CH1 nodes by gm_if is not
in this bench and lowers the centre and the magnitude further in the chain. The leak share at ff_hot misses
the mixer-stage target of 0.03 since CH1 was reduced to 24 units, and stands in signoff/pending.

## 4. Layout

The block is drawn by layout/sampler.tcl with the kit's Magic generators, and `make layout` writes
build/layout/sampler.gds (doc/sampler_layout.png). The unit counts, the unit side and the switch widths
are set at the top of the script and must match the schematic.

The unit capacitors form one array of 16 columns, 9 rows for 24 and 12 units, inside a ring of dummy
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
drc,lvs,pex`, with the wiring capacitances summed from the extracted netlist of the pex check.

| figure | value |
|--------|-------|
| DRC (kit KLayout deck) | no violation |
| LVS | 173 devices and 15 ports match, 54 shorted dummies dropped |
| area | 22043 um2 |
| wiring capacitance, all nets | 716 fF |
| branch nodes i1p i1n q1p q1n, to vss | 46 to 63 fF |
| branch nodes, to other signal nets | 75 to 82 fF |
| rotating nodes cra to crd, to vss | 28 to 34 fF |
| rotating nodes, to other signal nets | 56 to 68 fF |
| largest CR1 to CH1 coupling (crd to i1p) | 27.9 fF |
| largest coupling between branches (i1n to q1p) | 11.9 fF |
| rf | 14 fF |

The coupling between CR1 and CH1 nets comes from neighbouring units of the interleaved array and from
the TopMetal2 lines, which run beside the plates of both neighbouring columns. A column gap 1 um wider
lowered it by about 15% for 19% more area and was not taken. The wiring loads are several times the
estimates that the schematic held before, so the centre of the first filter must be judged on the
extracted netlist.
