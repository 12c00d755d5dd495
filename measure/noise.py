# ------------------------------------------------------------------------------
# noise.py                 noise figure estimate: LNTA .noise plus kT/C
# ------------------------------------------------------------------------------
# ngspice has no periodic noise analysis, so the figure is an estimate. The
# LNTA's input-referred noise comes from .noise at the wanted RF. Each filter
# adds kT/C on every branch node, spread over the complex band fLO and referred
# to the antenna through the charge-model gain of the stages before it.

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from table import MeasureError, branch_areas, main, run_folder

BOLTZMANN = 1.380649e-23
FCLK = 1735.68e6
F_LO = FCLK / 4
F_RF = F_LO + F_LO / 16
SOURCE_OHMS = 50.0
MIXER_SHARE = 0.55
GM_CELL_SHARE = 1.04
LOAD_F = 500e-15
DENSITY_F_PER_UM2 = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}

DECK = """* lnta and gm_if small-signal noise and transconductance
.include "{header}"
.include "{netlist}"
vsupply vdds 0 {{vdd}}
vhold   hold 0 0
xbias   vdds 0 nbias pbias vcm bias
xlnta   rf_in out hold nbias pbias vdds 0 lnta
xgm_if  i1p i1n q1p q1n i2p i2n q2p q2n hold nbias pbias vrest vdds 0 gm_if
vsource source 0 dc 0 ac 1
rsource source port 50
cport   port rf_in 100p
vsense  out 0 0
hsense  sense 0 vsense 1
vif_p   i1p 0 dc 0 ac 0.5
vif_n   i1n 0 dc 0 ac -0.5
vq_p    q1p 0 dc 0
vq_n    q1n 0 dc 0
vsense_p i2p 0 0
vsense_n i2n 0 0
vsense_q q2p 0 0
vsense_r q2n 0 0
.control
set num_threads=1
noise v(sense) vsource lin 1 {rf} {rf}
print inoise_spectrum
ac lin 1 {rf} {rf}
let lnta_gm = mag(i(vsense))
print lnta_gm
ac lin 1 {fif} {fif}
let gm_if_gm = mag(i(vsense_n) - i(vsense_p))
print gm_if_gm
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
.endc
.end
"""


def value(text, name):
    match = re.search(rf"(?im)^{name}\s*=\s*([-+\d.e]+)", text)
    if not match:
        raise MeasureError(f"ngspice printed no {name}")
    return float(match[1])


def measure():
    folder = run_folder()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and the cells")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    density = DENSITY_F_PER_UM2.get(os.environ.get("SIGNOFF_CAP", "typ"))
    if density is None:
        raise MeasureError(f"no MIM density for the cap corner {os.environ.get('SIGNOFF_CAP')}")

    deck = folder / "noise.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, rf=F_RF, fif=F_LO / 16))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    (folder / "noise.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout):
        raise MeasureError(f"ngspice failed on {deck}; see noise.log")

    input_noise = value(done.stdout, r"inoise_spectrum(?:\[0\])?") ** 2
    lnta_gm = value(done.stdout, "lnta_gm")
    gm_if = value(done.stdout, "gm_if_gm")

    # charge-model gains from the open-circuit source to each filter's complex output
    history_1, rotating_1 = (area * density for area in branch_areas(netlist, "sampler"))
    history_2, rotating_2 = (area * density for area in branch_areas(netlist, "csbpf"))
    history_2 += LOAD_F * density / DENSITY_F_PER_UM2["typ"]
    gain_1 = MIXER_SHARE * lnta_gm / (F_LO * rotating_1)
    gain_2 = gain_1 * GM_CELL_SHARE * gm_if / (F_LO * rotating_2)

    # kT/C of the four branch nodes, over the complex band fLO, at the antenna
    source = 4 * BOLTZMANN * temperature * SOURCE_OHMS
    filter_1 = 4 * BOLTZMANN * temperature / ((history_1 + rotating_1) * F_LO)
    filter_2 = 4 * BOLTZMANN * temperature / ((history_2 + rotating_2) * F_LO)
    total = input_noise + filter_1 / (2 * gain_1 ** 2) + filter_2 / (2 * gain_2 ** 2)

    return {
        "nf_db": 10 * np.log10(total / source),
        "nf_lnta_db": 10 * np.log10(input_noise / source),
        "lnta_gm_ms": lnta_gm * 1e3,
        "gm_if_gm_ms": gm_if * 1e3,
    }


if __name__ == "__main__":
    main(measure)
