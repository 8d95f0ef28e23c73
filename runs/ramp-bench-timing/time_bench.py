"""Times the benches of the last signoff run, one corner at a time on one core."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from fracdelay_sizer import kit

RUN = Path("build/signoff/vtc")
BENCHES = ("ramp", "reset", "noise")


def post(bench, folder, temperature):
    """The post-processing that signoff/vtc.toml runs after a bench."""
    if bench == "noise":
        return [sys.executable, "-m", "fracdelay_sizer.noise", str(folder), "--temp", str(temperature)]
    return [sys.executable, "-m", "fracdelay_sizer.measure", bench, str(folder)]


def main(work):
    init = RUN / "spice" / ".spiceinit"
    if not init.is_file():
        sys.exit(f"{init} is missing; run signoff run signoff/vtc.toml first")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print("| Bench | Corner | ngspice (s) | post-processing (s) |")
    print("|---|---|---|---|")
    corners = kit.corners("signoff/vtc.limits.toml")
    for bench, corner in ((bench, corner) for bench in BENCHES for corner in corners):
        source = RUN / "spec" / bench / corner.name
        folder = Path(work) / bench / corner.name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        for name in ("run.sp", "cells.spice"):
            shutil.copyfile(source / name, folder / name)
        shutil.copyfile(init, folder / ".spiceinit")

        start = time.perf_counter()
        subprocess.run(["taskset", "-c", "0", "ngspice", "-b", "run.sp"], cwd=folder, env=env,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=True)
        simulated = time.perf_counter()
        subprocess.run(["taskset", "-c", "0", *post(bench, folder, corner.temp)], stdout=subprocess.DEVNULL, check=True)
        measured = time.perf_counter()
        print(f"| {bench} | {corner.name} | {simulated - start:.2f} | {measured - simulated:.2f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/runs/ramp-bench-timing")
