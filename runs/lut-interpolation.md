# Lookup-table error between grid points

Sizing reads every device off the gm/ID lookup tables (gm/ID lookup tables, doc/lut.md), which interpolate between grid points with cubic splines. We measured that error against ngspice at random bias points of both devices at tt, 27 C and ss, -20 C. Each device was drawn 1000 times with L log-uniform from 0.13 to 4 um, VGS from 0 to 1.26 V, VDS from 0.1 to 1.26 V and VSB from 0 to 0.6 V, with no coordinate within 1 mV or 1 nm of a grid value. Each point was simulated on its own as an operating point of a 1 um device, and the table was read at the same point. The figures below are taken over the region that sizing uses, the points with VDS of at least 0.1 V, a simulated gm/ID from 5 to 25 /V and a current of at least 1 nA/um, which leaves 285 to 313 points per table. The goal is a worst error under 1 % and a median under 0.1 %.

## Results

| Device | Corner | Points | id median / worst (%) | gm median / worst (%) | gds median / worst (%) | cgg median / worst (%) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt 27 C | 297 | 0.0025 / 0.301 | 0.0025 / 0.315 | 0.0039 / 0.368 | 0.0020 / 0.052 |
| sg13_lv_pmos | tt 27 C | 313 | 0.0010 / 0.054 | 0.0011 / 0.089 | 0.0020 / 0.370 | 0.0026 / 0.043 |
| sg13_lv_nmos | ss -20 C | 306 | 0.0026 / 0.317 | 0.0025 / 0.343 | 0.0037 / 0.916 | 0.0027 / 0.076 |
| sg13_lv_pmos | ss -20 C | 285 | 0.0006 / 0.070 | 0.0010 / 0.179 | 0.0017 / 0.462 | 0.0021 / 0.058 |

Every quantity meets the goal at both corners. The medians are 0.004 % or less, and the worst error is 0.92 %, in gds of the nMOS at ss, -20 C, at L = 0.266 um and VDS = 0.41 V. Most of the error comes from the interpolation between lengths. With L drawn from the grid's 15 lengths instead, and the other three coordinates drawn as before, the worst errors fall to 0.038 % in id, 0.049 % in gm, 0.23 % in gds and 0.042 % in cgg, so a device whose length is on the grid is read more closely.

| Device | Corner | Points | id median / worst (%) | gm median / worst (%) | gds median / worst (%) | cgg median / worst (%) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt 27 C | 302 | 0.0002 / 0.010 | 0.0001 / 0.030 | 0.0002 / 0.228 | 0.0000 / 0.014 |
| sg13_lv_pmos | tt 27 C | 301 | 0.0002 / 0.024 | 0.0002 / 0.049 | 0.0003 / 0.152 | 0.0000 / 0.028 |
| sg13_lv_nmos | ss -20 C | 287 | 0.0002 / 0.017 | 0.0001 / 0.016 | 0.0001 / 0.097 | 0.0000 / 0.012 |
| sg13_lv_pmos | ss -20 C | 311 | 0.0002 / 0.038 | 0.0002 / 0.045 | 0.0003 / 0.060 | 0.0000 / 0.042 |

The region leaves out leakage. Up to 12 points per table, none of the nMOS at tt, have a gm/ID from 5 to 25 /V at a current below 1 nA/um, where junction leakage and gate-induced drain leakage carry the current, and gm passes through zero near VGS = 0. There the table's id is still within 0.02 %, but its gm is off by 15 to 236 % at tt and by up to 2e4 % at ss, -20 C, where gm is nearly zero. A device in that region would need a millimetre of width for a microampere, so sizing never works there.

## The architecture's grid

fracdelay-sizer architecture gives a grid of VDS in 60 mV steps and eight lengths. On that grid, with lengths of 0.13, 0.18, 0.26, 0.36, 0.5, 1, 2 and 4 um, the same study missed the goal. With all four coordinates off the grid the worst errors were 3.8 % in id and 3.0 % in gm, both at L = 0.14 um between the two shortest lengths, and 12.1 % in gds, at VDS = 0.106 V where the device leaves the weak-inversion knee. With L on the grid's lengths, gds still missed by up to 10.1 %, at VDS = 0.1 V. The tables therefore step VDS in 20 mV, like VGS, and hold 15 lengths, with four between 0.13 and 0.2 um. A table is five times as large and takes five times as long to sweep.

## Hand checks

One grid point of each device at tt, 27 C (L = 0.5 um, VGS = 0.5 V, VDS = 0.6 V, VSB = 0.3 V) was compared with an operating-point simulation of the same device. All eleven stored quantities agree within 6e-6 %, the rounding of the float32 values in the table. A 10 um device of ten 1 um fingers carries ten times the table's current at that point, to the last printed digit, so the per-um scaling holds.

At gm/ID = 15 /V and the same L, VDS and VSB, the table's other figures were compared with second simulations of a different kind.

| Check | sg13_lv_nmos | sg13_lv_pmos |
|---|---|---|
| VGS from the table (V) | 0.3952 | 0.4975 |
| gm/ID of ngspice's operating point at that VGS (/V) | 15.0000 | 15.0000 |
| cgg of the table, and from the gate's admittance at 100 MHz (fF) | 3.584, 3.584 | 3.898, 3.909 |
| cdd of the table, and from the drain's admittance at 100 MHz (fF) | 0.9156, 0.9163 | 0.7662, 0.7662 |
| sid of the table, and from .noise at 100 MHz less the flicker part (A^2/Hz) | 6.014e-25, 6.023e-25 | 3.284e-25, 3.286e-25 |
| sfl of the table, and from .noise at 1 Hz less the thermal part (A^2/Hz) | 7.711e-19, 7.711e-19 | 2.557e-19, 2.557e-19 |
| fT of the table, gm / (2 pi cgg) (GHz) | 2.020 | 0.606 |
| Frequency at which the AC current gain is 1 (GHz) | 2.178 | 0.6476 |
| gm / (2 pi sqrt(cgg^2 - cdg^2)), with cdg from the drain's current (GHz) | 2.179 | 0.6476 |

The noise bench holds the drain through a noiseless 1 Ohm resistor, so its output noise voltage is the drain's noise current. The current gain of the device reaches 1 at 7 to 8 % above gm / (2 pi cgg), because the drain-gate capacitance (1.34 and 1.40 fF) carries the gate's signal to the drain as well. Counting it gives the simulated crossing within 0.05 %. The table's fT is the textbook gm / (2 pi cgg), and it sits on the safe side.

The threshold of a 10/0.13 um device was extracted as the SG13G2 Process Specification defines it (sections 2.1 and 2.2, measurement condition A.a1): VDS = 50 mV, VSB = 0, the line through the steepest part of the transfer characteristic meets zero current at V0, and VT = V0 - VDS/2. The sweep steps VGS in 5 mV at 27 C, and the line is fitted over five points.

| Device | Process | Extracted VT (V) | Specification min / target / max (V) | Table vth, W = 1 um, VDS = 50 mV (V) |
|---|---|---|---|---|
| sg13_lv_nmos | tt | 0.500 | 0.43 / 0.50 / 0.55 | 0.458 |
| sg13_lv_nmos | ss | 0.552 | 0.43 / 0.50 / 0.55 | 0.509 |
| sg13_lv_nmos | ff | 0.437 | 0.43 / 0.50 / 0.55 | 0.401 |
| sg13_lv_nmos | sf | 0.526 | 0.43 / 0.50 / 0.55 | 0.483 |
| sg13_lv_nmos | fs | 0.468 | 0.43 / 0.50 / 0.55 | 0.429 |
| sg13_lv_pmos | tt | -0.461 | -0.53 / -0.47 / -0.41 | -0.436 |
| sg13_lv_pmos | ss | -0.525 | -0.53 / -0.47 / -0.41 | -0.504 |
| sg13_lv_pmos | ff | -0.412 | -0.53 / -0.47 / -0.41 | -0.373 |
| sg13_lv_pmos | sf | -0.436 | -0.53 / -0.47 / -0.41 | -0.404 |
| sg13_lv_pmos | fs | -0.493 | -0.53 / -0.47 / -0.41 | -0.470 |

At tt the nMOS lands on the target and the pMOS 9 mV from it. The ss and ff models sit at the ends of the range, and the nMOS at ss is 2 mV beyond its maximum. PSP's vth, which the tables store, is the model's own threshold, and at W = 1 um it lies 21 to 43 mV below the extrapolated VT of the 10 um device, so the two are not interchangeable.

## How the figures were made

All figures were printed at commit f289832, on the 30 tables swept by `.venv/bin/python -m fracdelay_sizer --build build lut --force` at that commit:

    OMP_NUM_THREADS=1 PYTHONPATH=. .venv/bin/python runs/lut-interpolation/study.py
    OMP_NUM_THREADS=1 PYTHONPATH=. .venv/bin/python runs/lut-interpolation/study.py --architecture
    OMP_NUM_THREADS=1 PYTHONPATH=. .venv/bin/python runs/lut-interpolation/hand.py

The draws use fixed seeds. The second command sweeps the four tables on the architecture's grid into build/lut-architecture. tests/test_lut_study.py tests the scripts' draws, region, error and summary, the threshold extraction and the crossing, and tests/test_lut_kit.py repeats the hand checks on a small table at tt as part of `make test`. The study was not run at the other corners or at 85 C, and the noise densities, gmb, vth, cgs, cgd and cdd were compared at the hand-check point only, not between grid points.
