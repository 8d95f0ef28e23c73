"""Times the benches of the last signoff run, one corner at a time on one core."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

RUN = Path("build/signoff/vtc")


def main(work):
    init = RUN / "spice" / ".spiceinit"
    if not init.is_file():
        sys.exit(f"{init} is missing; run signoff run signoff/vtc.toml first")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print("| Bench | Corner | ngspice (s) | post-processing (s) |")
    print("|---|---|---|---|")
    for bench, corner in ((bench, corner) for bench in ("ramp", "reset")
                          for corner in ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")):
        source = RUN / "spec" / bench / corner
        folder = Path(work) / bench / corner
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        for name in ("run.sp", "cells.spice"):
            shutil.copyfile(source / name, folder / name)
        shutil.copyfile(init, folder / ".spiceinit")

        start = time.perf_counter()
        subprocess.run(["taskset", "-c", "0", "ngspice", "-b", "run.sp"], cwd=folder, env=env,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=True)
        simulated = time.perf_counter()
        subprocess.run(["taskset", "-c", "0", sys.executable, "-m", "fracdelay_sizer.measure", bench, str(folder)],
                       stdout=subprocess.DEVNULL, check=True)
        measured = time.perf_counter()
        print(f"| {bench} | {corner} | {simulated - start:.2f} | {measured - simulated:.2f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/runs/ramp-bench-timing")
