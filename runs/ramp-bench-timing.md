# Run time of the converter's benches and of the sign-off run

The converter has two benches so far, both on the extracted vtc_ramp. The ramp bench runs one transient of 3 us per corner, and the reset bench one of 9 us (a 5 us reset and four cycles), each with a 0.5 ns largest step, and the post-processing reads the raw file back.

| Bench | Corner | ngspice (s) | post-processing (s) |
|---|---|---|---|
| ramp | tt | 7.45 | 0.44 |
| ramp | ss_cold | 9.79 | 0.44 |
| ramp | ff_hot | 6.82 | 0.42 |
| ramp | sf_hot | 6.67 | 0.51 |
| ramp | fs_cold | 5.71 | 0.30 |
| reset | tt | 16.30 | 0.45 |
| reset | ss_cold | 21.18 | 0.27 |
| reset | ff_hot | 16.17 | 0.31 |
| reset | sf_hot | 17.80 | 0.31 |
| reset | fs_cold | 15.10 | 0.35 |

The ten runs take 123 s of ngspice on one core, or 2.1 core-minutes, of which the reset bench is 87 s. The ramp bench takes about twice as long as on the first cut of vtc_ramp (3.2 to 4.4 s, printed by the script as committed at 8ab8a43 on the decks of `signoff run signoff/vtc.toml` at commit ffd6c8d), because the repaired cell has more devices and the extracted netlist more wiring. The table was printed by `PYTHONPATH=. .venv/bin/python runs/ramp-bench-timing/time_bench.py`, which reruns the decks of the last `signoff run signoff/vtc.toml` one at a time pinned to one core (taskset -c 0). The decks and the script are those of commit 2e2bde1.

## Whole runs

| Run | Cores | Wall time | Checks (s) |
|---|---|---|---|
| `signoff run signoff/vtc.toml` | 8 | 37.9 s (195 s of CPU) | spec 36, drc 15, pex 2, lvs 1 |
| `taskset -c 0,1 signoff run signoff/vtc.toml` | 2 | 84.6 s (151 s of CPU) | spec 83, drc 20, pex 7, lvs 1 |
| `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | 2 | 147.8 s | install and tests, build, sign-off |

Checks run side by side, so their times add up to more than the wall time. All three runs were made at commit 2e2bde1 on this machine with nothing else running, and the clean clone had a read-only copy of shared/ beside it, so its lock check ran. The budgets of fracdelay-sizer architecture (section Budgets) allow 20 minutes for `signoff run vtc` on 8 cores, and CI must finish within 60 minutes, also on two cores.

## After the noise repair

The repaired vtc_ramp has a third bench, the noise bench, which runs one transient of 1 us and three `.noise` analyses per corner. The table was printed by `PYTHONPATH=. .venv/bin/python runs/ramp-bench-timing/time_bench.py` on the decks of `signoff run signoff/vtc.toml` at commit 0f90c7a, with the script as committed with this section, which now also times the noise bench and its post-processing (fracdelay_sizer.noise). Nothing else ran on the machine.

| Bench | Corner | ngspice (s) | post-processing (s) |
|---|---|---|---|
| ramp | tt | 12.85 | 0.38 |
| ramp | ss_cold | 10.94 | 0.36 |
| ramp | ff_hot | 11.16 | 0.32 |
| ramp | sf_hot | 10.00 | 0.33 |
| ramp | fs_cold | 11.33 | 0.26 |
| reset | tt | 30.58 | 0.28 |
| reset | ss_cold | 27.89 | 0.33 |
| reset | ff_hot | 28.57 | 0.29 |
| reset | sf_hot | 29.59 | 0.47 |
| reset | fs_cold | 34.85 | 0.35 |
| noise | tt | 5.45 | 0.43 |
| noise | ss_cold | 5.39 | 0.36 |
| noise | ff_hot | 5.88 | 0.56 |
| noise | sf_hot | 5.34 | 0.47 |
| noise | fs_cold | 5.48 | 0.34 |

The fifteen runs take 235 s of ngspice on one core, or 3.9 core-minutes, of which the reset bench is 151 s. The ramp and reset benches take 1.1 to 1.8 times as long as on the first cut's repaired cell (the table above), because the extracted netlist now holds the resistor pieces, the detector and more wiring. The noise bench adds 28 s.

| Run | Cores | Wall time | Checks (s) |
|---|---|---|---|
| `signoff run signoff/vtc.toml` | 8 | 57.6 s (305 s of CPU) | spec 56, drc 12, pex 3, lvs 1 |
| `taskset -c 0,1 signoff run signoff/vtc.toml` | 2 | 156.4 s (278 s of CPU) | spec 155, drc 16, pex 7, lvs 2 |

Both whole runs were made at commit 0f90c7a with nothing else running, against the 20 minutes that fracdelay-sizer architecture (section Budgets) allows `signoff run vtc` on 8 cores.

## With the comparator's delay bench

The delay bench runs the converter vtc on its schematic, seven transients of about 2.8 to 2.9 us each in one deck, at the five corners and in 20 mismatch samples at tt. The table was printed by `PYTHONPATH=. .venv/bin/python runs/ramp-bench-timing/time_bench.py --samples 1`, with the script as committed with this section, which now also times the delay bench and its post-processing (fracdelay_sizer.delay) and the first N mismatch samples. It ran on the decks of `taskset -c 0,1 signoff run signoff/vtc.toml`, started at commit 7b5b515 and ended at 229ab29, two commits whose decks, netlists and layout are the same. Nothing else ran on the machine.

| Bench | Corner | ngspice (s) | post-processing (s) |
|---|---|---|---|
| ramp | tt | 14.39 | 0.41 |
| ramp | ss_cold | 14.96 | 0.40 |
| ramp | ff_hot | 13.74 | 0.35 |
| ramp | sf_hot | 13.05 | 0.38 |
| ramp | fs_cold | 11.08 | 0.28 |
| reset | tt | 39.24 | 0.43 |
| reset | ss_cold | 38.72 | 0.42 |
| reset | ff_hot | 32.79 | 0.30 |
| reset | sf_hot | 28.89 | 0.29 |
| reset | fs_cold | 37.35 | 0.40 |
| noise | tt | 6.38 | 0.43 |
| noise | ss_cold | 6.46 | 0.38 |
| noise | ff_hot | 5.69 | 0.41 |
| noise | sf_hot | 5.07 | 0.44 |
| noise | fs_cold | 7.41 | 0.44 |
| delay | tt | 40.66 | 0.31 |
| delay | ss_cold | 40.96 | 0.36 |
| delay | ff_hot | 27.58 | 0.38 |
| delay | sf_hot | 47.04 | 0.43 |
| delay | fs_cold | 43.77 | 0.49 |
| delay | tt_sample_1 | 44.11 | 0.47 |

The five corners of the delay bench take 200 s of ngspice on one core. Taking every sample as long as the one timed, the 20 samples add about 880 s, so the delay bench is about 18 core-minutes of the 23 that the whole sign-off simulates. The other three benches took from 5 % less to 39 % more time than in the table above, run by run, with the same decks apart from the ramp MIM, which is trimmed 0.2 um smaller for the comparator's 38 fF. Absolute times drift on this machine, so only the delay bench's share should be read from these figures.

| Run | Cores | Wall time | Checks (s) |
|---|---|---|---|
| `signoff run signoff/vtc.toml` | 8 | 224.9 s (1655 s of CPU) | spec 223, drc 16, pex 4, lvs 2 |
| `taskset -c 0,1 signoff run signoff/vtc.toml` | 2 | 743.4 s (1436 s of CPU) | spec 741, drc 24, pex 10, lvs 2 |

The 8-core run was made at commit 7b5b515 and the 2-core run as said above, each with nothing else running. Against the budgets of fracdelay-sizer architecture (section Budgets), `signoff run vtc` takes 3.7 of its 20 minutes on 8 cores, and on two cores the sign-off alone now takes 12.4 of the 60 minutes that CI may take.

## With the converter's reset bench and the fault

The reset bench now runs the converter vtc on its schematic (9 us, vin at A), the ramp alone moved to the drift bench on the extracted netlist, and the sign-off runs the planted fault of the prediction check. The table was printed by `PYTHONPATH=. .venv/bin/python runs/ramp-bench-timing/time_bench.py` on the decks of `signoff run signoff/vtc.toml` at commit baadbb4, one run after another on core 0, while a study ran up to two ngspice processes on other cores.

| Bench | Corner | ngspice (s) | post-processing (s) |
|---|---|---|---|
| ramp | tt | 15.25 | 1.56 |
| ramp | ss_cold | 19.18 | 1.39 |
| ramp | ff_hot | 15.62 | 1.34 |
| ramp | sf_hot | 16.14 | 1.48 |
| ramp | fs_cold | 12.95 | 1.25 |
| drift | tt | 38.38 | 1.53 |
| drift | ss_cold | 41.06 | 1.11 |
| drift | ff_hot | 34.97 | 0.98 |
| drift | sf_hot | 35.74 | 0.91 |
| drift | fs_cold | 32.56 | 1.08 |
| reset | tt | 16.91 | 1.46 |
| reset | ss_cold | 15.22 | 0.91 |
| reset | ff_hot | 13.24 | 0.99 |
| reset | sf_hot | 13.40 | 0.91 |
| reset | fs_cold | 17.71 | 1.39 |
| noise | tt | 6.28 | 1.56 |
| noise | ss_cold | 6.47 | 1.61 |
| noise | ff_hot | 7.56 | 1.06 |
| noise | sf_hot | 4.98 | 1.08 |
| noise | fs_cold | 7.36 | 1.78 |
| delay | tt | 40.91 | 1.37 |
| delay | ss_cold | 45.57 | 1.47 |
| delay | ff_hot | 43.49 | 1.34 |
| delay | sf_hot | 35.19 | 1.24 |
| delay | fs_cold | 37.58 | 1.70 |
| delay | tt_sample_1 | 30.51 | 1.20 |

The 25 corner runs take 574 s of ngspice on one core, and the delay bench's 20 samples, each taken as long as the one timed, about 610 s more, so the benches simulate about 20 core-minutes. The converter's reset bench on its schematic (76 s for five corners) is faster than the ramp alone after extraction in the drift bench (183 s), whose netlist holds the wiring. The fault check copies the project and its build, sizes the patched copy (about 75 s, most of it building the splines of the tables) and runs the prediction check on both copies.

| Run | Cores | Wall time | Checks (s) |
|---|---|---|---|
| `signoff run signoff/vtc.toml` | 8 | 433.8 s (1955 s of CPU) | spec 279, faults 154, drc 17, pex 4, lvs 2 |
| `signoff run signoff/vtc.toml`, again | 8 | 399.6 s (1628 s of CPU) | spec 256, faults 143, drc 17, pex 3, lvs 1 |
| `taskset -c 0,1 signoff run signoff/vtc.toml` | 2 | 854.5 s (1520 s of CPU) | spec 701, faults 152, drc 20, pex 9, lvs 2 |

All three runs were made at commit baadbb4 while the same study ran beside them (on cores other than 0 and 1 only by chance of the scheduler), so they are on the slow side. `signoff run vtc` takes 6.7 to 7.2 of its 20 minutes on 8 cores (fracdelay-sizer architecture, section Budgets), and 14.2 minutes pinned to two cores, where the fault check runs after the benches rather than beside them. CI as a whole was not timed on two cores. There the tables take 8.7 minutes (Time to sweep the lookup tables, runs/lut-timing.md) and the sign-off 14.2, and the tests, which now read the tables, were not timed.
