"""Times the benches of the last signoff run, one corner at a time on one core."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from fracdelay_sizer import kit

RUN = Path("build/signoff/vtc")
BENCHES = ("ramp", "drift", "reset", "noise", "delay")


def post(bench, folder, temperature):
    """The post-processing that signoff/vtc.toml runs after a bench."""
    if bench == "noise":
        return [sys.executable, "-m", "fracdelay_sizer.noise", str(folder), "--temp", str(temperature)]
    if bench == "delay":
        return [sys.executable, "-m", "fracdelay_sizer.delay", str(folder)]
    return [sys.executable, "-m", "fracdelay_sizer.measure", bench, str(folder)]


def main(work, samples):
    init = RUN / "spice" / ".spiceinit"
    if not init.is_file():
        sys.exit(f"{init} is missing; run signoff run signoff/vtc.toml first")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print("| Bench | Corner | ngspice (s) | post-processing (s) |")
    print("|---|---|---|---|")
    corners = kit.corners("signoff/vtc.limits.toml")
    runs = [(bench, corner, corner.name) for bench in BENCHES for corner in corners]
    # the delay bench also runs mismatch samples at tt, each as long as the nominal run
    typical = next(corner for corner in corners if corner.name == "tt")
    runs += [("delay", typical, f"tt_sample_{sample}") for sample in range(1, samples + 1)]
    for bench, corner, name in runs:
        source = RUN / "spec" / bench / name
        if not source.is_dir():
            sys.exit(f"{source} is missing; run signoff run signoff/vtc.toml first")
        folder = Path(work) / bench / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        for file in ("run.sp", "cells.spice"):
            shutil.copyfile(source / file, folder / file)
        shutil.copyfile(init, folder / ".spiceinit")

        start = time.perf_counter()
        subprocess.run(["taskset", "-c", "0", "ngspice", "-b", "run.sp"], cwd=folder, env=env,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=True)
        simulated = time.perf_counter()
        subprocess.run(["taskset", "-c", "0", *post(bench, folder, corner.temp)], stdout=subprocess.DEVNULL, check=True)
        measured = time.perf_counter()
        print(f"| {bench} | {name} | {simulated - start:.2f} | {measured - simulated:.2f} |")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="time_bench.py")
    parser.add_argument("work", nargs="?", default="build/runs/ramp-bench-timing")
    parser.add_argument("--samples", type=int, default=1, help="mismatch samples of the delay bench to time")
    arguments = parser.parse_args()
    main(arguments.work, arguments.samples)
