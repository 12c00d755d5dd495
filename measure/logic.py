# ------------------------------------------------------------------------------
# logic.py                 sequencer benches in Icarus and Verilator
# ------------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from table import MeasureError, main, run_folder

TOOLS = ("iverilog", "vvp", "verilator")
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_FILES = ("sg13g2_udp.v", "sg13g2_stdcell.v")
COUNTS = ("failures", "unknown_outputs")

# Verilator has two states. x and z become 0, so a slow clock edge through x
# reaches the sequencer as a late edge and every run is repeatable.
VERILATOR_OPTIONS = ["--binary", "--timing", "-j", "2", "--x-assign", "0", "--x-initial", "0",
                     "-Wno-fatal", "-Wno-SPECIFYIGN"]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_file_list(path):
    """Source files of a bench, one a line; the list's name is the top module."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the file list {path}: {error.strerror}")
    files = []
    for line in lines:
        line = line.split("//")[0].strip()
        if not line:
            continue
        if not Path(line).is_file():
            raise MeasureError(f"{path} names {line}, which does not exist")
        files.append(str(Path(line).resolve()))
    if not files:
        raise MeasureError(f"{path} names no source file")
    return Path(path).stem, files


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    paths = [Path(pdk_root, KIT_VERILOG, name) for name in KIT_FILES]
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"the kit's cell model {path} does not exist")
    return [str(path) for path in paths]


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise MeasureError(f"not installed: {', '.join(missing)}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, log, step):
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"{step} exited with {done.returncode}; see {log}")
    return done.stdout


def icarus(top, files, kit, folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), "-l", kit[1], *files],
        folder / f"{top}.build.log", f"iverilog of {top}")
    return run(["vvp", "-n", str(image)], folder / f"{top}.log", f"vvp of {top}")


def verilator(top, files, kit, folder):
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "obj"
    run(["verilator", *VERILATOR_OPTIONS, "--top-module", top, "-Mdir", str(objects), "-o", top,
         "-v", kit[0], "-v", kit[1], *files], folder / f"{top}.build.log", f"verilator of {top}")
    return run([str(objects / top)], folder / f"{top}.log", f"the Verilator model of {top}")


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def parse_counts(text, top):
    """failures and unknown_outputs of one bench, each printed exactly once."""
    counts = {}
    for name in COUNTS:
        found = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(found) != 1:
            raise MeasureError(f"{top} printed {name} {len(found)} times, expected once")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise MeasureError(f"{top} printed {name} = {found[0]!r}, not a count")
        counts[name] = int(found[0])

    verdicts = re.findall(rf"(?m)^{top} (PASS|FAIL)\s*$", text)
    if len(verdicts) != 1:
        raise MeasureError(f"{top} printed no single PASS or FAIL line")
    if (verdicts[0] == "PASS") != (counts["failures"] == 0):
        raise MeasureError(f"{top} printed {verdicts[0]} with failures = {counts['failures']}")
    return counts


def wake_error(text, top):
    found = re.findall(r"(?m)^wake_error_db = ([-+\d.eE]+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"{top} printed no single wake_error_db")
    return float(found[0])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure():
    if len(sys.argv) != 3:
        raise MeasureError("usage: logic.py BENCH_FILE_LIST RESET_FILE_LIST")
    folder = run_folder()
    check_tools()
    kit = kit_models()
    bench, bench_files = read_file_list(sys.argv[1])
    reset, reset_files = read_file_list(sys.argv[2])

    icarus_text = icarus(bench, bench_files, kit, folder / "icarus")
    verilator_text = verilator(bench, bench_files, kit, folder / "verilator")
    reset_text = icarus(reset, reset_files, kit, folder / "icarus")

    on_icarus = parse_counts(icarus_text, bench)
    on_verilator = parse_counts(verilator_text, bench)
    on_reset = parse_counts(reset_text, reset)

    # the simulators' time, for CI's time report
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"Logic CPU time (seconds) = {usage.ru_utime + usage.ru_stime:.1f}")
    return {
        "failures_icarus": on_icarus["failures"],
        "failures_verilator": on_verilator["failures"],
        "failures_reset": on_reset["failures"],
        "failures": on_icarus["failures"] + on_verilator["failures"] + on_reset["failures"],
        "unknown_outputs": sum(counts["unknown_outputs"] for counts in (on_icarus, on_verilator, on_reset)),
        "wake_error_db": max(wake_error(icarus_text, bench), wake_error(verilator_text, bench)),
    }


if __name__ == "__main__":
    main(measure)
