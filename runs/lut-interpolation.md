# Lookup-table error between grid points

Sizing reads every device off the gm/ID lookup tables (gm/ID lookup tables, Lookups), which interpolate between grid points with cubic splines on five axes. We measured that error against ngspice at random bias points of both devices at tt, 27 C and ss, -20 C.

The tables hold one finger per point, at the finger widths 0.3, 0.5, 1, 2 and 5 um, and the spline runs on log W. The lengths are 0.13, 0.14, 0.15, 0.17, 0.2, 0.24, 0.3, 0.36, 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 5.6 and 8 um, on log L. VGS steps 20 mV from 0.18 to 0.7 V and 40 mV below and above. VDS steps 20 mV from 20 mV to 0.42 V and 60 mV from there to 1.26 V. VSB is 0, 0.15, 0.3, 0.45 and 0.6 V.

For each table we drew 1000 bias points with W log-uniform from 0.3 to 5 um, L log-uniform from 0.13 to 8 um, VGS from 0 to 1.26 V, VDS from 0.1 to 1.26 V and VSB from 0 to 0.6 V, with no coordinate within 1 mV or 1 nm of a grid value. Each point was simulated on its own as the operating point of one finger of that width. Its values were divided by the width and compared with the table read at the same width and bias. The figures below are taken over the region that sizing uses, the points with VDS of at least 0.1 V, a simulated gm/ID from 5 to 25 /V and a current of at least 1 nA/um, which leaves 250 to 296 points per table. The goal is a worst error under 1 % and a median under 0.1 %.

## Results

| Device | Corner | Points | id median / worst (%) | gm median / worst (%) | gds median / worst (%) | cgg median / worst (%) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt 27 C | 296 | 0.0252 / 0.320 | 0.0178 / 0.289 | 0.0252 / 0.333 | 0.0041 / 0.050 |
| sg13_lv_pmos | tt 27 C | 250 | 0.0161 / 0.229 | 0.0121 / 0.200 | 0.0402 / 0.368 | 0.0070 / 0.046 |
| sg13_lv_nmos | ss -20 C | 268 | 0.0344 / 0.394 | 0.0269 / 0.310 | 0.0309 / 0.859 | 0.0040 / 0.110 |
| sg13_lv_pmos | ss -20 C | 272 | 0.0223 / 0.159 | 0.0139 / 0.142 | 0.0488 / 0.367 | 0.0064 / 0.126 |

Every quantity meets the goal at both corners. The medians are 0.05 % or less, and the worst error is 0.86 %, in gds of the nMOS at ss, -20 C, at W = 0.531 um, L = 0.256 um, VGS = 0.754 V, VDS = 0.361 V and VSB = 0.153 V. The worst id and gm of both devices at tt lie at fingers of 0.33 to 0.39 um and lengths of 0.14 to 0.15 um, where the narrow fingers and the short lengths both bend the curves most.

Most of the error now comes from the finger axis. With L drawn from the grid's 17 lengths, and the other four coordinates drawn as before, the errors stay about the same (worst 0.44 % in id, of the nMOS at tt at W = 0.348 um and L = 0.13 um):

| Device | Corner | Points | id median / worst (%) | gm median / worst (%) | gds median / worst (%) | cgg median / worst (%) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt 27 C | 306 | 0.0334 / 0.443 | 0.0254 / 0.391 | 0.0291 / 0.409 | 0.0022 / 0.031 |
| sg13_lv_pmos | tt 27 C | 301 | 0.0191 / 0.273 | 0.0150 / 0.258 | 0.0349 / 0.384 | 0.0038 / 0.054 |
| sg13_lv_nmos | ss -20 C | 291 | 0.0412 / 0.385 | 0.0311 / 0.380 | 0.0278 / 0.354 | 0.0023 / 0.105 |
| sg13_lv_pmos | ss -20 C | 286 | 0.0217 / 0.259 | 0.0162 / 0.242 | 0.0419 / 0.318 | 0.0036 / 0.049 |

With W drawn from the grid's five finger widths instead, and L, VGS, VDS and VSB off the grid, the medians of id, gm and gds fall more than tenfold, to 0.0022 % or less, close to those of the earlier tables of 1 um fingers only. The worst error is 0.62 %, in gds of the nMOS at tt at W = 2 um, L = 0.259 um and VDS = 0.235 V:

| Device | Corner | Points | id median / worst (%) | gm median / worst (%) | gds median / worst (%) | cgg median / worst (%) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt 27 C | 306 | 0.0014 / 0.101 | 0.0012 / 0.171 | 0.0022 / 0.623 | 0.0023 / 0.062 |
| sg13_lv_pmos | tt 27 C | 281 | 0.0006 / 0.054 | 0.0007 / 0.069 | 0.0016 / 0.265 | 0.0023 / 0.039 |
| sg13_lv_nmos | ss -20 C | 273 | 0.0014 / 0.200 | 0.0012 / 0.282 | 0.0022 / 0.395 | 0.0024 / 0.054 |
| sg13_lv_pmos | ss -20 C | 287 | 0.0006 / 0.033 | 0.0007 / 0.102 | 0.0019 / 0.499 | 0.0020 / 0.053 |

So a device whose finger width is one of the axis widths is read most closely, and one whose length is on the grid gains little while its finger is off the axis.

The region leaves out leakage. Up to 21 points per table and set of draws, none of the nMOS at tt, have a gm/ID from 5 to 25 /V at a current below 1 nA/um, where junction leakage and gate-induced drain leakage carry the current, and gm passes through zero near VGS = 0. There the table's id is within 0.21 % in two of the three sets and within 1.51 % in the third (the pMOS at ss, -20 C, with L on the grid), but its gm is off by 86 to 136 % at tt and by up to 6e3 % at ss, -20 C, where gm is nearly zero. A device in that region would need a millimetre of width for a microampere, so sizing never works there.

## The architecture's grid

fracdelay-sizer architecture gives a grid of VGS in 20 mV and VDS in 60 mV steps and eight lengths (0.13, 0.18, 0.26, 0.36, 0.5, 1, 2 and 4 um). The same study, on that grid with the tool's five finger widths and VDS from 60 mV, missed the goal:

| Draws | Worst id (%) | Worst gm (%) | Worst gds (%) | Worst cgg (%) | Largest gds median (%) |
|---|---|---|---|---|---|
| All five coordinates off the grid | 4.30 | 3.11 | 9.27 | 0.64 | 0.103 |
| L on the grid's lengths | 0.86 | 0.72 | 9.86 | 0.56 | 0.056 |
| Finger width on the grid's widths | 3.70 | 2.96 | 14.8 | 0.85 | 0.102 |

The worst id and gm lie between the two shortest lengths (L = 0.136 to 0.143 um), and the worst gds at VDS = 0.10 to 0.21 V, where the device leaves the weak-inversion knee, as on the earlier tables of 1 um fingers. The medians of gds miss 0.1 % by up to 0.003 % at ss, -20 C. The tool's grid therefore steps VDS in 20 mV up to 0.42 V and holds 17 lengths, with four between 0.13 and 0.2 um.

## Hand checks

One grid point of each device at tt, 27 C (W = 1 um, L = 0.5 um, VGS = 0.5 V, VDS = 0.6 V, VSB = 0.3 V) was compared with an operating-point simulation of the same device. All eleven stored quantities agree within 6e-6 %, the rounding of the float32 values in the table. A 10 um device of ten 1 um fingers carries ten times the table's current at that point, to the last printed digit, so the per-um scaling holds.

At gm/ID = 15 /V and the same W, L, VDS and VSB, the table's other figures were compared with second simulations of a different kind.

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

The finger axis was checked at one narrow and one wide finger, both between axis widths: 0.4 um, and 3.61 um, the width of M3's fingers in vtc_ramp. Each device was biased in saturation at moderate inversion, and the table at tt, 27 C was compared with the operating point of one such finger. Each error is the table's value over ngspice's, less one.

| Device | Finger W / L (um) | VGS, VDS, VSB (V) | id error (%) | gm error (%) | gds error (%) | id error of the table read at W = 1 um (%) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.4 / 2 | 0.35, 0.3, 0.1 | +0.037 | +0.025 | +0.012 | -4.5 |
| sg13_lv_nmos | 3.61 / 2 | 0.35, 0.3, 0.1 | -0.079 | -0.061 | -0.093 | -15.9 |
| sg13_lv_pmos | 0.4 / 0.5 | 0.55, 0.3, 0.1 | -0.024 | -0.009 | -0.175 | -6.4 |
| sg13_lv_pmos | 3.61 / 0.5 | 0.55, 0.3, 0.1 | -0.050 | -0.037 | -0.079 | +9.4 |

The spline reads both fingers within 0.18 %. The last column shows why the finger axis is needed: the current per um of a 1 um finger is 4.5 to 15.9 % away from that of these fingers, and the nMOS and pMOS move in opposite directions at 3.61 um.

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

All figures were printed at commit 4503b4d, on the 30 tables that `make lut` sweeps at that commit:

    OMP_NUM_THREADS=1 PYTHONPATH=. .venv/bin/python runs/lut-interpolation/study.py
    OMP_NUM_THREADS=1 PYTHONPATH=. .venv/bin/python runs/lut-interpolation/study.py --architecture
    OMP_NUM_THREADS=1 PYTHONPATH=. .venv/bin/python runs/lut-interpolation/hand.py

The draws use fixed seeds. The study runs one ngspice deck at a time, on one core, and took 127 s. The second command also sweeps the four tables on the architecture's grid into build/lut-architecture, on every run, and took 3 min. The hand checks took 58 s. tests/test_lut_study.py tests the scripts' draws, region, error, goal and summary, the small grid of the finger check, the threshold extraction and the crossing. tests/test_lut_kit.py repeats the hand checks on small tables at tt as part of `make test`, the finger check among them with a limit of 1 %. The study was not run at the other corners or at 85 C, and the noise densities, gmb, vth, cgs, cgd and cdd were compared at the hand-check point only, not between grid points.
