# Saturation margins of the ramp's source

In the circuit of commit 40d6a82 the reference cascode m6 fell 7.5 mV under its saturation voltage at ff_hot (Design review of the plan, Review at the second landing, R20), so m5 no longer saw M4's drain-source voltage. The redesign gives M4, M5 and mcp source resistors, feeds M4's gate through the resistor rf, hangs the cascode bias from rd and replaces the end-of-ramp detector, and each of these moves the drain-source voltages in the source. These runs print, for the circuit before and after the redesign, the margins of M4, M3, M5 and m6 over PSP's vdss in cycle 2 after a settled reset on the schematic, at the five corners of the specification and at ff, 85 C and 1.14 V with bcs passives (ff_hot_1v14), the crossing at which the issue asks for m6's margin.

A margin is the device's |VDS| minus PSP's |vdss|, so a negative figure means that the device has left saturation. "Least" is the smallest value over the whole cycle, from START to the next START, and "at B" is the instant at which the ramp crosses B. x is M4's drain, read against its value 1 ns before START. The dump columns time the instant at which det crosses half the supply, and appear only for a cell that has the net det. The last column of the old circuit is the step from its detector reference vdet to vcas, which the new circuit no longer has.

## Runs

The after table was made from the root of a clean checkout of commit e92e749, which holds runs/ramp-saturation/saturation.py and the new netlist (cells/vtc_ramp/vtc_ramp.spice, sha256 a4660a8f9feeb1fa82a7dd9b4be4f8fc683859db56ff422113023a7bb8cfe6ef), with

    PYTHONPATH=. .venv/bin/python runs/ramp-saturation/saturation.py --workdir build/runs/ramp-saturation-after

The before table was made earlier at commit 178fd8b, with the same script in the working tree, with

    git show 40d6a82:cells/vtc_ramp/vtc_ramp.spice > build/runs/ramp-saturation-before/vtc_ramp.spice
    PYTHONPATH=. .venv/bin/python runs/ramp-saturation/saturation.py --cell build/runs/ramp-saturation-before/vtc_ramp.spice --workdir build/runs/ramp-saturation-before

Both ran in ngspice 45 with one thread and the default tolerances, each with its corners one after another (55 s for the after table). The bench parameters are rendered from sizing/vtc.toml and are the same at 178fd8b and at e92e749.

## After the redesign

| Corner | M4's least VDS over vdss (mV) | M4's VDS over vdss at B (mV) | M3's VDS over vdss at B (mV) | M4's vdss at B (mV) | M5's least VDS over vdss (mV) | m6's least VDS over vdss (mV) | x against its reset value, highest and lowest (mV) | Supply (uA) | Dump after B (ns) | Ramp at the dump, over B (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 44.5 | 48.5 | 123.2 | 151 | 38.4 | 138.0 | +12.6, -35.1 | 6.39 | 63.0 | 153 |
| ss_cold | 36.5 | 40.7 | 77.0 | 134 | 33.2 | 247.8 | +13.7, -29.5 | 6.25 | 47.8 | 106 |
| ff_hot | 40.3 | 44.0 | 172.0 | 171 | 31.3 | 20.5 | +11.5, -40.4 | 6.54 | 75.6 | 202 |
| sf_hot | 36.3 | 38.7 | 41.4 | 172 | 27.9 | 56.8 | +11.2, -35.7 | 6.38 | 29.0 | 70 |
| fs_cold | 39.4 | 43.6 | 93.6 | 134 | 35.6 | 216.1 | +13.5, -31.6 | 6.35 | 50.6 | 123 |
| ff_hot_1v14 | 31.5 | 34.0 | 61.8 | 171 | 22.8 | 32.1 | +11.2, -37.5 | 6.47 | 34.9 | 93 |

## Before the redesign

| Corner | M4's least VDS over vdss (mV) | M4's VDS over vdss at B (mV) | M3's VDS over vdss at B (mV) | M4's vdss at B (mV) | M5's least VDS over vdss (mV) | m6's least VDS over vdss (mV) | x against its reset value, highest and lowest (mV) | Supply (uA) | Dump after B (ns) | Ramp at the dump, over B (mV) | vdet under vcas (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 43.8 | 47.0 | 195.6 | 150 | 46.2 | 122.4 | +9.6, -35.3 | 5.63 | 100.6 | 233 | 115 |
| ss_cold | 31.7 | 35.9 | 180.2 | 134 | 35.8 | 232.7 | +10.5, -30.8 | 5.58 | 99.4 | 217 | 93 |
| ff_hot | 55.1 | 57.1 | 205.2 | 170 | 55.5 | -7.5 | +8.7, -39.2 | 5.71 | 91.9 | 232 | 149 |
| sf_hot | 44.9 | 46.0 | 96.0 | 171 | 45.5 | 31.6 | +8.1, -35.2 | 5.61 | 50.6 | 112 | 158 |
| fs_cold | 35.2 | 40.4 | 175.7 | 133 | 40.0 | 202.8 | +11.8, -32.2 | 5.61 | 98.6 | 228 | 80 |
| ff_hot_1v14 | 48.8 | 50.1 | 92.4 | 170 | 49.2 | 1.2 | +8.7, -36.9 | 5.66 | 51.9 | 125 | 141 |

The five corners of this table repeat the figures that the design note gives for commit 951697e to the last digit, so the new columns did not change the old ones.

## Discussion

m6 now stays in saturation over the whole cycle at every corner and at the crossing, with 20.5 mV at ff_hot and 32.1 mV at ff_hot_1v14 at its least, where the old circuit had -7.5 mV (the figure of R20) and 1.2 mV. At every corner its least falls 2.5 to 3.1 ns after START falls. The ramp's reset pulls vcas down (by 14 mV at ff_hot_1v14, against its value 1 ns before START falls) and m6's source x5 follows. The dump pulls vcas down as well when it engages, by 22 mV at ff_hot_1v14, so there the least while START is high, 32.14 mV at 297 ns after START, lies only 0.01 mV above the cycle's least. From 150 ns after START falls to the next START it is at least 44.7 mV.

M4's least margin is 31.5 mV at ff_hot_1v14 and 36.3 mV at sf_hot. That is 9 to 17 mV less than in the old circuit at ff_hot, sf_hot and ff_hot_1v14, and 1 to 5 mV more at tt, ss_cold and fs_cold. At every corner it falls after B at the instant at which x is at its highest, 0.4 to 2.0 ns before det crosses half the supply (347.6 ns after START at tt and 292.3 ns at ff_hot_1v14, against B at 284.6 and 257.4 ns). At B the margin is 34.0 to 48.5 mV. M5's least, 22.8 mV at ff_hot_1v14, lies 9 mV under M4's there. M3's margin at B is smallest at sf_hot with 41.4 mV, where it was 96.0 mV before.

The dump now engages 29.0 ns after B at sf_hot, 70 mV over B, and 34.9 ns after B at ff_hot_1v14, where the old circuit gave at least 50 ns. The mean supply current is 6.25 to 6.54 uA, over the 6 uA that fracdelay-sizer architecture, Budgets, gives the ramp and its reference, at every corner and at the crossing.

One figure was compared with values computed from the node voltages. The decks of tt and ff_hot_1v14 after the redesign, at e92e749, and of ff_hot before it were rerun with the node voltages saved and written out by wrdata (build/runs/ramp-saturation-check). They give m6's VDS as v(x5) - v(ibias) and M4's as v(s4) - v(x), or v(vdd) - v(x) in the old circuit, to within 5 nV of PSP's vds. The least of these less |vdss| over the cycle is 137.97 mV at tt and 32.13 mV at ff_hot_1v14 for m6 and 44.48 and 31.50 mV for M4, and -7.49 mV for m6 of the old circuit at ff_hot, the same as the table.

At every corner and in both circuits the operating point needed ngspice's gmin stepping. For the new circuit ngspice first reported a singular matrix at tt, ff_hot, fs_cold and ff_hot_1v14, and at sf_hot the rhigh model warned that the voltage across the filter pieces exceeded its vmax while the operating point was sought. The 5 us of settled reset before cycle 2 lie between that point and the figures.

## Not run

These runs are on the schematic only. Neither the extracted netlist nor mismatch samples were run, and no corner beyond the five and ff_hot_1v14 (for example the other crossings of fracdelay-sizer architecture) was run. The margins were not checked against a limit, because the limits files hold no saturation row.
