"""Batch ngspice runs, one thread each, in a run folder of their own."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"^(?:Error|.*\bfailed\b|.*\bmeasure\b.*\bnot found\b|.*Simulation interrupted"
                     r"|.*vector .* is not available)", re.I)


class SimulationError(RuntimeError):
    pass


def environment():
    folder = kit.root()
    env = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(folder.parent), OMP_NUM_THREADS="1")
    return env


def run(deck, folder, name="deck"):
    """Runs a deck's text in folder and returns the figures that it printed as 'name = value'."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit(kit.root()), folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)

    result = subprocess.run([ngspice, "-b", path.name], cwd=folder, env=environment(),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line for line in log.splitlines() if FAILURE.match(line.strip())]
    if result.returncode != 0 or failures:
        reason = failures[0].strip() if failures else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")

    figures = {}
    for line in log.splitlines():
        match = RESULT.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures
