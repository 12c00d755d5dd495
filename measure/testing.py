# ------------------------------------------------------------------------------
# testing.py               run a measure script in a test folder
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def printed_figures(done):
    """Figures that a finished script printed as name = number, none if it failed."""
    figures = {}
    if done.returncode == 0:
        for line in done.stdout.splitlines():
            name, _, value = line.partition(" = ")
            # a time line such as "Flow CPU time (seconds) = 98.1" is no figure
            if " " in name:
                continue
            figures[name] = float(value)
    return figures


def run_measure(script, folder, *arguments):
    """Run measure/SCRIPT in FOLDER as signoff would; the finished process and its figures."""
    done = subprocess.run([sys.executable, str(HERE / script), *map(str, arguments)], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
    return done, printed_figures(done)
