# ------------------------------------------------------------------------------
# model.py                 real-number model against the transistor strip
# ------------------------------------------------------------------------------
# The block parameters come from small-signal runs of the blocks at the corner,
# the model runs in Icarus with them, and the transistor strip runs the wanted
# tone alone. error_db is the absolute difference of the two gains, plus the
# strip's drift over its window.

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from chain import WINDOW_PERIODS, SAMPLES_PER_IF, db, gain_at, read_instants
from table import MeasureError, main, parabola_peak, read, run_folder

FCLK = 1735.68e6
F_LO = FCLK / 4
F_IF = F_LO / 16
F_WANTED = F_LO + F_IF
F_IMAGE = 3 * F_LO + F_IF
AMPLITUDE = 2e-3
TILT_OFFSET = 0.25 * F_IF

# run and stop of both the model and the transistor strip (ns)
RUN_NS = 60.0
STOP_NS = 290.0

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/strip_model.sv", "tb/strip_model_tb.sv"]

# model parameters in the order of the include file, with their units
PARAMETERS = [
    ("LNTA_GM_WANTED", "S", "LNTA transconductance at fLO + fIF, from the open-circuit source"),
    ("LNTA_TILT_WANTED", "dB/MHz", "its slope across the passband"),
    ("LNTA_GM_IMAGE", "S", "LNTA transconductance at 3fLO + fIF"),
    ("LNTA_TILT_IMAGE", "dB/MHz", "its slope across the image band"),
    ("RF_CAP", "F", "RF node: LNTA output behind its coupling capacitor, mixer drains, wiring"),
    ("RF_CONDUCTANCE", "S", "RF node: LNTA output conductance at fLO + fIF"),
    ("MIXER_SWITCH_OHM", "ohm", "one mixer switch on"),
    ("HISTORY1_CAP", "F", "first filter branch with its rotating capacitor away, gm_if input included"),
    ("ROTATING1_CAP", "F", "first filter rotating capacitor"),
    ("ROTATION1_SWITCH_OHM", "ohm", "first filter rotation switch on"),
    ("HISTORY1_CONDUCTANCE", "S", "gm_if input conductance on a first filter branch"),
    ("GM_IF_GM", "S", "gm_if transconductance at fIF"),
    ("HISTORY2_CAP", "F", "second filter branch with its rotating capacitor away, ADC and gm_if output included"),
    ("ROTATING2_CAP", "F", "second filter rotating capacitor"),
    ("ROTATION2_SWITCH_OHM", "ohm", "second filter rotation switch on"),
    ("HISTORY2_CONDUCTANCE", "S", "gm_if output conductance on a second filter branch"),
]

# ------------------------------------------------------------------------------
# Block parameters
# ------------------------------------------------------------------------------
# Every filter node is held by a probe source at its rest level, the phases
# are held by DC sources, and each figure is one AC point. The second filter
# rests at vrest, which gm_if makes only while hold is high, so the first
# operating point reads it with hold high.

PARAMETER_DECK = """* model bench: block parameters at one corner
.include "{header}"
.include "{netlist}"
.include "{root}/bench/adc_load.spice"

vdds     vdds    0       {{vdd}}
xbias    vdds    0       nbias pbias vcm bias
vsource  source  0       dc 0 ac 0
rsource  source  port    50
cport    port    rf_in   100p
vhold    hold    0       {{vdd}}
xlnta    rf_in rf hold nbias pbias vdds 0 lnta
xsampler rf p1 p2 p3 p4 r1 r2 r3 r4 hold i1p i1n q1p q1n 0 sampler
xgm_if   i1p i1n q1p q1n i2p i2n q2p q2n hold nbias pbias vrest vdds 0 gm_if
xcsbpf   i2p i2n q2p q2n r1 r2 r3 r4 hold vrest 0 csbpf
xadc     i2p i2n q2p q2n adc_clk adc_load
{wires}
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
vr4 r4 0 0

* The rotating capacitors and the rest dividers float with hold and the
* rotation off. At ss_cold their leakage leaves the operating point singular,
* and ngspice fell back to a transient one, so every node gets 1 Tohm to ground.
.option rshunt=1e12

* probes, the negative branches in antiphase
vrf  rf  0 dc 0 ac 0
vi1p i1p 0 dc 0 ac 0
vi1n i1n 0 dc 0 ac 0 180
vq1p q1p 0 dc 0 ac 0
vq1n q1n 0 dc 0 ac 0
vi2p i2p 0 dc 0 ac 0
vi2n i2n 0 dc 0 ac 0 180
vq2p q2p 0 dc 0 ac 0
vq2n q2n 0 dc 0 ac 0

.control
set num_threads=1
op
let rest = v(vrest)
if rest < 0.05 or rest > 0.6
  echo "model: vrest rests at $&rest V in hold"
  quit 1
end
set supply = $&v(vdds)
alter vhold dc = 0
alter vi2p dc = $&rest
alter vi2n dc = $&rest
alter vq2p dc = $&rest
alter vq2n dc = $&rest

* LNTA from the open-circuit source
alter vsource acmag = 1
{lnta_points}
alter vsource acmag = 0

* RF node, mixer switches off and then p1 on
alter vrf acmag = 1
ac lin 1 {f_wanted} {f_wanted}
let rf_off_re = real(-i(vrf))
let rf_off_im = imag(-i(vrf))
print rf_off_re rf_off_im
alter vp1 dc = $supply
ac lin 1 {f_wanted} {f_wanted}
let rf_on_re = real(-i(vrf))
let rf_on_im = imag(-i(vrf))
print rf_on_re rf_on_im
alter vp1 dc = 0
alter vrf acmag = 0

* first filter branch, driven in antiphase, rotation off and then r1 on
alter vi1p acmag = 1
alter vi1n acmag = 1
ac lin 1 {f_if} {f_if}
let first_off_re = real(-i(vi1p))
let first_off_im = imag(-i(vi1p))
let gm_if_re = real(i(vi2p))
let gm_if_im = imag(i(vi2p))
print first_off_re first_off_im gm_if_re gm_if_im
alter vr1 dc = $supply
ac lin 1 {f_if} {f_if}
let first_on_re = real(-i(vi1p))
let first_on_im = imag(-i(vi1p))
print first_on_re first_on_im
alter vr1 dc = 0
alter vi1p acmag = 0
alter vi1n acmag = 0

* second filter branch, likewise
alter vi2p acmag = 1
alter vi2n acmag = 1
ac lin 1 {f_if} {f_if}
let second_off_re = real(-i(vi2p))
let second_off_im = imag(-i(vi2p))
print second_off_re second_off_im
alter vr1 dc = $supply
ac lin 1 {f_if} {f_if}
let second_on_re = real(-i(vi2p))
let second_on_im = imag(-i(vi2p))
print second_on_re second_on_im

* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
quit
.endc
.end
"""

LNTA_POINT = """ac lin 1 {frequency} {frequency}
let lnta_{name} = mag(i(vrf))
print lnta_{name}"""

LNTA_POINTS = [("wanted_low", F_WANTED - TILT_OFFSET), ("wanted", F_WANTED), ("wanted_high", F_WANTED + TILT_OFFSET),
               ("image_low", F_IMAGE - TILT_OFFSET), ("image", F_IMAGE), ("image_high", F_IMAGE + TILT_OFFSET)]

# ------------------------------------------------------------------------------
# Transistor strip
# ------------------------------------------------------------------------------
# The core of the chain, woken by sources in place of the sequencer, so no
# XSPICE device resets trtol. hold falls and run rises together at t_run.

STRIP_DECK = """* model bench: transistor strip, wanted tone alone
.include "{header}"
.include "{netlist}"
.include "{root}/spice/poplar_strip.spice"
.include "{root}/bench/adc_load.spice"

.param fclk={fclk}
.param amp_wanted={amplitude}
.param t_on=0.5e-9
.param t_run={t_run}
.param flo='fclk/4'
.param fif='fclk/64'

vdd      vdd      0       {{vdd}}
vclk     clk_src  0       pulse(0 {{vdd}} {{t_on}} 60p 60p {{0.5/fclk-60p}} {{1/fclk}})
rclk     clk_src  clk4    50
vpwr     pwr_src  0       pwl(0 0 {{t_on}} 0 {{t_on+100p}} {{vdd}})
rpwr     pwr_src  pwr     1k
vhold    hold_src 0       pwl(0 0 {{t_on}} 0 {{t_on+100p}} {{vdd}} {{t_run}} {{vdd}} {{t_run+100p}} 0)
rhold    hold_src hold    1k
vrun     run_src  0       pwl(0 0 {{t_run}} 0 {{t_run+100p}} {{vdd}})
rrun     run_src  run     1k
vwant    rf_src   0       sin(0 {{amp_wanted}} {{flo+fif}})
rsource  rf_src   rf_5    50
cblock   rf_5     rf_in   100p

xcore rf_in clk4 pwr hold run if_ip if_in if_qp if_qn if_clk clk_seq vdd 0 poplar_core

* next ADC with its sample clock, and the sequencer's clock input
xadc     if_ip    if_in   if_qp   if_qn   if_clk  adc_load
cseq     clk_seq  0       10f

.option reltol=1e-3 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save if_ip if_in if_qp if_qn if_clk
tran 20p {t_stop} 0 100p uic
let smp = v(if_clk)
let zi = v(if_ip) - v(if_in)
let zq = v(if_qp) - v(if_qn)
wrdata strip.dat smp zi zq
* ngspice time and counts of the run, read by measure/cputime.py
rusage totalcputime
rusage tranpoints
rusage traniter
quit
.endc
.end
"""


def ngspice(folder, name, text):
    """Run one deck in the run folder; its output goes to NAME.log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", output):
        raise MeasureError(f"ngspice failed on {deck}; see {name}.log")
    if "Transient op started" in output:
        raise MeasureError(f"an operating point of {deck} failed and ngspice fell back to a transient one; "
                           f"see {name}.log")
    return done.stdout


def printed(text, name):
    """The last value that ngspice printed under a name."""
    values = re.findall(rf"(?im)^{name}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", text)
    if not values:
        raise MeasureError(f"ngspice printed no {name}")
    return float(values[-1])


def wire_loads(path, nodes):
    """cparasitic lines of poplar_core on the named nodes, as loads to ground."""
    text = Path(path).read_text(errors="replace")
    loads = re.findall(r"(?im)^x(w_\w+)\s+(\w+)\s+vss\s+cparasitic\s+c=(\S+)\s*$", text)
    chosen = [f"x{name} {node} 0 cparasitic c={value}" for name, node, value in loads if node in nodes]
    if len(chosen) != len(nodes):
        raise MeasureError(f"{path}: wire loads found on {len(chosen)} of the nodes {' '.join(nodes)}")
    return "\n".join(chosen)


def series_branch(off, on, omega):
    """Capacitance and resistance of the branch that the switch adds to a node."""
    impedance = 1 / (on - off)
    if impedance.imag >= 0:
        raise MeasureError(f"the switched branch is not capacitive (impedance {impedance:.4g} ohm)")
    return -1 / (omega * impedance.imag), impedance.real


def block_parameters(text):
    """Model parameters from the printed figures of the parameter deck."""
    value = lambda name: printed(text, name)
    tilt = lambda low, high: 20 * math.log10(value(high) / value(low)) / (2 * TILT_OFFSET / 1e6)
    omega_rf, omega_if = 2 * math.pi * F_WANTED, 2 * math.pi * F_IF

    rf_off = complex(value("rf_off_re"), value("rf_off_im"))
    rf_on = complex(value("rf_on_re"), value("rf_on_im"))
    first_off = complex(value("first_off_re"), value("first_off_im"))
    first_on = complex(value("first_on_re"), value("first_on_im"))
    second_off = complex(value("second_off_re"), value("second_off_im"))
    second_on = complex(value("second_on_re"), value("second_on_im"))
    rotating1, rotation1 = series_branch(first_off, first_on, omega_if)
    rotating2, rotation2 = series_branch(second_off, second_on, omega_if)
    mixer = 1 / (rf_on - rf_off)

    found = {
        "LNTA_GM_WANTED": value("lnta_wanted"),
        "LNTA_TILT_WANTED": tilt("lnta_wanted_low", "lnta_wanted_high"),
        "LNTA_GM_IMAGE": value("lnta_image"),
        "LNTA_TILT_IMAGE": tilt("lnta_image_low", "lnta_image_high"),
        "RF_CAP": rf_off.imag / omega_rf,
        "RF_CONDUCTANCE": rf_off.real,
        "MIXER_SWITCH_OHM": mixer.real,
        "HISTORY1_CAP": first_off.imag / omega_if,
        "ROTATING1_CAP": rotating1,
        "ROTATION1_SWITCH_OHM": rotation1,
        "HISTORY1_CONDUCTANCE": first_off.real,
        "GM_IF_GM": abs(complex(value("gm_if_re"), value("gm_if_im"))),
        "HISTORY2_CAP": second_off.imag / omega_if,
        "ROTATING2_CAP": rotating2,
        "ROTATION2_SWITCH_OHM": rotation2,
        "HISTORY2_CONDUCTANCE": second_off.real,
    }
    for name, number in found.items():
        signed = name.startswith("LNTA_TILT")
        if not math.isfinite(number) or (not signed and number <= 0):
            raise MeasureError(f"the parameter deck gives {name} = {number:.4g}, not a positive number")
    return found


def include_text(parameters, corner, generator):
    """The model's include file of one parameter set."""
    width = max(len(name) for name, *_ in PARAMETERS)
    lines = [f"// Generated by {generator} at the {corner} corner; do not edit.",
             "// Block parameters of the strip model, one localparam each.", ""]
    for name, unit, about in PARAMETERS:
        lines.append(f"localparam real {name:<{width}} = {parameters[name]:.6e};  // {unit}, {about}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def compile_model(folder):
    binary = Path(folder).resolve() / "strip_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *MODEL_SOURCES],
                          capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise MeasureError(f"iverilog could not compile the model: {done.stderr.strip()[:300]}")
    return binary


def run_model(binary, folder, name, parameters, frequency, amplitude, every_quarter=False):
    """z of the model read at each sample clock edge, as a table of time, zi and zq."""
    out = Path(folder).resolve() / f"{name}.dat"
    arguments = [f"+{key.lower()}={value:.9e}" for key, value in parameters.items()]
    arguments += [f"+rf_hz={frequency:.9e}", f"+rf_amp={amplitude:.9e}", f"+run_ns={RUN_NS}",
                  f"+stop_ns={STOP_NS}", f"+out={out}"]
    if every_quarter:
        arguments.append("+every_quarter")
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "done" not in done.stdout:
        raise MeasureError(f"the model run {name} failed; see {name}.log")
    data = read(out, ["zi", "zq"])
    if not np.all(np.diff(data["time"]) > 0):
        raise MeasureError(f"{out}: the sample instants do not increase")
    return data


def last_window(data):
    window = WINDOW_PERIODS * SAMPLES_PER_IF
    if len(data["time"]) < window:
        raise MeasureError(f"only {len(data['time'])} samples, fewer than {WINDOW_PERIODS} IF periods")
    return data["time"][-window:]


def model_gain(data, frequency, amplitude):
    return gain_at(data, last_window(data), frequency, amplitude)


def quarter_spread(data, amplitude):
    """Largest less smallest wanted gain (dB) read at the four quarters of the LO cycle."""
    time = data["time"]
    gains = []
    for quarter in range(4):
        picked = {"time": time[quarter::4], "zi": data["zi"][quarter::4], "zq": data["zq"][quarter::4]}
        gains.append(db(model_gain(picked, F_IF, amplitude)))
    return max(gains) - min(gains)


def agreement(model_db, strip_db, drift_db):
    """error_db: the model's gain against the transistors', either way.

    The strip's drift over its window is added, so a strip that has not settled
    can make the error larger but never smaller.
    """
    return abs(model_db - strip_db) + abs(drift_db)


def rotation_step(history, rotating):
    """20 log(1/|p|) of one charge-sharing step, the step of z at each rotation."""
    return -db(abs(complex(history, rotating)) / (history + rotating))


# ------------------------------------------------------------------------------
# Transistor gain
# ------------------------------------------------------------------------------

def strip_gain(data, amplitude):
    """Wanted gain over the last four IF periods, read as the chain reads it, and its drift between halves."""
    level = 0.5 * np.max(data["smp"])
    instants = read_instants(data, level, 1 / F_LO)
    last = instants[-WINDOW_PERIODS * SAMPLES_PER_IF:]
    gain = gain_at(data, last, F_IF, amplitude)
    if gain == 0:
        raise MeasureError("the strip's output holds no wanted tone")
    half = len(last) // 2
    drift = db(gain_at(data, last[half:], F_IF, 1)) - db(gain_at(data, last[:half], F_IF, 1))
    return db(gain), drift


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and the cells")
    return header, netlist, os.environ.get("SIGNOFF_CORNER", "unnamed")


def model_figures(folder, header, netlist, corner):
    """Block parameters of the corner and the model's own figures with them."""

    # block parameters
    points = "\n".join(LNTA_POINT.format(name=name, frequency=frequency) for name, frequency in LNTA_POINTS)
    wires = wire_loads(ROOT / "spice/poplar_strip.spice", ["rf", "i1p", "i1n", "q1p", "q1n"])
    text = ngspice(folder, "parameters", PARAMETER_DECK.format(header=header, netlist=netlist, root=ROOT, wires=wires,
                                                                lnta_points=points, f_wanted=F_WANTED, f_if=F_IF))
    parameters = block_parameters(text)
    (folder / "strip_params.svh").write_text(include_text(parameters, corner, "measure/model.py"))

    # model: wanted tone read at every quarter, passband tones and image
    binary = compile_model(folder)
    wanted = run_model(binary, folder, "model_wanted", parameters, F_WANTED, AMPLITUDE, every_quarter=True)
    reads = {name: column[0::4] for name, column in wanted.items()}
    gain = model_gain(reads, F_IF, AMPLITUDE)
    passband = [gain if share == 1.0 else
                model_gain(run_model(binary, folder, f"model_{share}", parameters, F_LO + share * F_IF, AMPLITUDE),
                           F_IF * share, AMPLITUDE) for share in (0.75, 1.0, 1.25)]
    image = model_gain(run_model(binary, folder, "model_image", parameters, F_IMAGE, AMPLITUDE), -F_IF, AMPLITUDE)

    return parameters, {
        "gain_db": db(gain),
        "centre_mhz": parabola_peak(np.array([0.75, 1.0, 1.25]) * F_IF / 1e6, db(np.array(passband))),
        "reject_db": db(gain / image) if image > 0 else float("inf"),
        "read_spread_db": quarter_spread(wanted, AMPLITUDE),
        "rotation_step_db": rotation_step(parameters["HISTORY2_CAP"], parameters["ROTATING2_CAP"]),
        "lnta_gm_ms": parameters["LNTA_GM_WANTED"] * 1e3,
        "gm_if_gm_ms": parameters["GM_IF_GM"] * 1e3,
        "rf_node_share_pct": 100 * parameters["RF_CAP"] / parameters["HISTORY1_CAP"],
    }


def measure():
    folder = run_folder()
    header, netlist, corner = environment()
    parameters, figures = model_figures(folder, header, netlist, corner)

    # transistor strip, wanted tone alone
    ngspice(folder, "strip", STRIP_DECK.format(header=header, netlist=netlist, root=ROOT, fclk=FCLK,
                                               amplitude=AMPLITUDE, t_run=f"{RUN_NS}n", t_stop=f"{STOP_NS}n"))
    strip_db, drift = strip_gain(read(folder / "strip.dat", ["smp", "zi", "zq"]), AMPLITUDE)

    return {"error_db": agreement(figures["gain_db"], strip_db, drift), **figures,
            "strip_gain_db": strip_db, "strip_drift_db": drift}


if __name__ == "__main__":
    main(measure)
