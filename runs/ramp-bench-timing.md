# Run time of the ramp bench and of the sign-off run

The ramp bench is the only bench of the converter so far. It runs one transient of 3 us per corner on the extracted vtc_ramp, with a 0.5 ns largest step, and the post-processing reads the raw file back.

| Corner | ngspice (s) | post-processing (s) |
|---|---|---|
| tt | 4.16 | 0.38 |
| ss_cold | 4.40 | 0.30 |
| ff_hot | 3.58 | 0.38 |
| sf_hot | 3.46 | 0.42 |
| fs_cold | 3.19 | 0.31 |

The five corners take 20.4 s of ngspice on one core, or 0.34 core-minutes. The table was printed by `.venv/bin/python runs/ramp-bench-timing/time_bench.py`, which reruns the decks of the last `signoff run signoff/vtc.toml` one at a time pinned to one core (taskset -c 0). The decks came from the run at commit ffd6c8d, and the script is the one committed at 8ab8a43.

## Whole runs

| Run | Cores | Wall time | Checks (s) |
|---|---|---|---|
| `signoff run signoff/vtc.toml` | 8 | 15.2 s (54.6 s of CPU) | drc 14.0, spec 7.4, pex 2.1, lvs 1.0 |
| `taskset -c 0,1 signoff run signoff/vtc.toml` | 2 | 26.6 s (47.1 s of CPU) | spec 25.3, drc 18.8, pex 7.1, lvs 1.1 |
| `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | 2 | 88.7 s | install and tests, build, sign-off |

Checks run side by side, so their times add up to more than the wall time. The two sign-off runs were made at commit ffd6c8d and the clean clone at commit 8ab8a43, which adds only the timing script, on this machine with nothing else running. The clean clone had no shared/ folder beside it, so its lock check was not applicable, and the 8-core runs in this folder did run it. The budget of the architecture allows 20 minutes for `signoff run vtc` on 8 cores and 100 minutes for the whole of CI on two.
