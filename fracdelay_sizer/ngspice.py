"""Batch ngspice runs, one thread each, in a run folder of their own."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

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


def read_raw(path):
    """{name: values} of a real ngspice binary raw file with one plot. ngspice wraps some operating-point
    vectors in i() or v() by their unit, and the wrapper is dropped. spicelib reads large files several times
    slower than ngspice writes them."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"raw file {path} is missing")
    try:
        content = path.read_bytes()
    except OSError as error:
        raise SimulationError(f"raw file {path} can't be read: {error.strerror}") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"raw file {path} is not a binary raw file")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError):
        raise SimulationError(f"raw file {path} has a garbled header") from None
    if "complex" in flags:
        raise SimulationError(f"raw file {path} holds complex values, not real ones")
    if count < 1:
        raise SimulationError(f"raw file {path} holds no vectors")
    names = [line.split("\t")[2] for line in header if re.match(r"^\t\d+\t\S+\t", line)]
    if len(names) != count:
        raise SimulationError(f"raw file {path} names {len(names)} of its {count} vectors")
    data = content[marker + len("Binary:\n"):]
    if len(data) != 8 * count * points:
        raise SimulationError(f"raw file {path} holds {len(data)} bytes of values, not {8 * count * points}")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    return {re.sub(r"^[iv]\((@.*)\)$", r"\1", name): values[:, index] for index, name in enumerate(names)}
