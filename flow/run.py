#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py                    sequencer through the stock ORFS flow
# ------------------------------------------------------------------------------

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM_LIB = "platforms/ihp-sg13g2/lib"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def run(command, log, **options):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        print(f"run.py: {command[0]} failed with {done.returncode}, see {log}", file=sys.stderr)
        sys.exit(1)


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in ("openroad", "yosys", "make"):
        if not shutil.which(tool):
            sys.exit(f"run.py: {tool} is not installed")
    if not (flow_home / "Makefile").is_file() or not (flow_home / PLATFORM_LIB).is_dir():
        sys.exit(f"run.py: no ORFS flow with ihp-sg13g2 under {flow_home}")
    start = time.monotonic()

    # Place and route
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results/ihp-sg13g2/sequencer/base"
    # 6_final.sdc has no rule until the route is done, so the goals go in order
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}",
         "NUM_CORES=1", str(results / "6_final.v"), str(results / "6_final.sdc"), str(results / "6_final.cdl")],
        work / "flow.log")

    # Timing at each corner
    for corner, liberty in LIBERTY.items():
        environment = os.environ | {"FLOW_CORNER": corner, "FLOW_RESULTS": str(results),
                                    "FLOW_LIBERTY": str(flow_home / PLATFORM_LIB / liberty),
                                    "FLOW_SDC": str(ROOT / "flow/sequencer.sdc")}
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow/report.tcl")],
            work / f"timing_{corner}.rpt", env=environment)

    # Figures
    sys.stdout.flush()
    done = subprocess.run([sys.executable, str(ROOT / "measure/flow_report.py"), str(work)])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"Flow CPU time (seconds) = {usage.ru_utime + usage.ru_stime:.1f}, "
          f"wall time {time.monotonic() - start:.1f}")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
