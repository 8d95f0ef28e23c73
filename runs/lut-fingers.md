# Lookup tables at the fingers that are drawn

The tables used to hold one finger of 1 um, and no device of the design is drawn with 1 um fingers (Design review of the plan, R22). They now hold five finger widths, 0.3, 0.5, 1, 2 and 5 um, and a lookup takes the finger's own width (gm/ID lookup tables, doc/lut.md, has the grid). This report holds the check of the new tables at every transistor of vtc_ramp, the width dependence that chose the axis, and the model's figures against the SG13G2 Process Specification.

## Every transistor of vtc_ramp

Each of the 22 transistors of cells/vtc_ramp/vtc_ramp.spice was compared at its own finger width (w / ng), length and operating point at tt, 27 C. The operating points come from a transient of the cell with the ramp bench's stimulus, read in cycle 2 after the settled reset. A device that conducts at mid-span (ramp at 393.75 mV, at least 1 nA per um and VDS of at least 20 mV) is compared there. The switches and the detector's devices carry nothing at mid-span, so each is compared at the instant of the cycle at which it carries its largest current with VDS of at least 20 mV. At that bias, one finger of that width was simulated as an operating point in ngspice, and the table was read at the same width, length and bias.

| Device | Model | Finger W / L (um) | Compared at | VGS, VDS, VSB (V) | id per finger (uA) | id error (%) | gm error (%) | gds error (%) | id error of the 1 um table (%) |
|---|---|---|---|---|---|---|---|---|---|
| xm5 | sg13_lv_pmos | 3.11 / 4 | mid-span | 0.464, 0.192, 0.070 | 0.4999 | -0.022 | -0.020 | -0.064 | +11.9 |
| xm6 | sg13_lv_pmos | 2.71 / 0.5 | mid-span | 0.410, 0.272, 0.262 | 0.4998 | -0.053 | -0.044 | -0.075 | +9.5 |
| xm4 | sg13_lv_pmos | 3.11 / 4 | mid-span | 0.464, 0.203, 0.070 | 0.5 | -0.022 | -0.020 | -0.055 | +11.9 |
| xm3 | sg13_lv_pmos | 3.61 / 0.5 | mid-span | 0.400, 0.533, 0.273 | 0.4998 | -0.092 | -0.082 | -0.145 | +12.0 |
| xmcp | sg13_lv_pmos | 3.11 / 4 | mid-span | 0.463, 0.879, 0.071 | 0.5074 | -0.023 | -0.020 | -0.046 | +11.7 |
| xmcn | sg13_lv_nmos | 2 / 2 | mid-span | 0.250, 0.250, 0.000 | 0.5075 | -0.000 | +0.000 | -0.000 | -8.2 |
| xmcs | sg13_lv_nmos | 2 / 2 | mid-span | 0.250, 0.527, 0.000 | 0.606 | -0.000 | +0.001 | -0.000 | -8.6 |
| xmcd | sg13_lv_pmos | 0.3 / 1 | mid-span | 0.560, 0.560, 0.113 | 0.593 | +0.000 | -0.000 | -0.001 | -10.5 |
| xmna | sg13_lv_nmos | 0.5 / 1 | START + 500.1 ns | 0.383, 0.557, 0.530 | 0.7043 | -0.000 | -0.000 | -0.002 | +0.9 |
| xmnb | sg13_lv_nmos | 0.5 / 1 | mid-span | 0.400, 0.242, 0.537 | 0.7612 | +0.001 | +0.000 | +0.001 | -1.1 |
| xmnt | sg13_lv_nmos | 2.4 / 2 | mid-span | 0.250, 0.537, 0.000 | 0.7618 | -0.036 | -0.030 | -0.049 | -12.3 |
| xmpa | sg13_lv_pmos | 2 / 1 | mid-span | 0.421, 0.421, -0.000 | 0.7611 | +0.000 | +0.000 | +0.000 | +6.8 |
| xmpb | sg13_lv_pmos | 0.3 / 6 | START + 353.8 ns | 0.421, 0.670, -0.000 | 0.02741 | -0.001 | -0.001 | -0.001 | -12.2 |
| xmdp | sg13_lv_pmos | 0.3 / 0.13 | START + 346.3 ns | 0.534, 0.455, -0.000 | 1.394 | +0.001 | +0.001 | -0.001 | +24.1 |
| xmdk | sg13_lv_nmos | 0.3 / 8 | START + 347.8 ns | 0.255, 1.203, 0.000 | 0.04955 | -0.001 | -0.000 | -0.000 | -8.8 |
| xmdc | sg13_lv_pmos | 0.3 / 0.13 | START + 500.1 ns | 1.200, 0.181, -0.000 | 26.87 | +0.000 | +0.000 | +0.000 | -8.5 |
| xmdr | sg13_lv_nmos | 0.3 / 0.13 | START + 500.1 ns | 1.123, 0.627, 0.000 | 83.98 | +0.000 | +0.000 | -0.000 | +6.0 |
| xmsw | sg13_lv_nmos | 1 / 0.13 | START + 345.8 ns | 0.629, 0.442, 0.000 | 22.34 | -0.000 | +0.000 | -0.002 | -0.0 |
| xmdump | sg13_lv_pmos | 3.61 / 0.5 | START + 500.2 ns | 0.401, 0.948, 0.282 | 0.5148 | -0.092 | -0.082 | -0.141 | +11.8 |
| xm2 | sg13_lv_nmos | 2 / 0.13 | START + 500.2 ns | 1.198, 0.870, 0.000 | 803.6 | +0.000 | +0.000 | +0.000 | -5.9 |
| xmip | sg13_lv_pmos | 1 / 0.13 | START + 500.1 ns | 1.200, 0.387, -0.000 | 140.6 | +0.000 | +0.000 | +0.000 | +0.0 |
| xmin | sg13_lv_nmos | 0.5 / 0.13 | START + 0.1 ns | 1.200, 0.595, 0.000 | 165.1 | +0.000 | +0.000 | +0.000 | +6.4 |

Every device agrees within 1 % in id, gm and gds. The worst is -0.145 % in gds of M3, whose 3.61 um finger lies between the table's 2 and 5 um. A finger drawn at one of the five widths is read within 0.002 %, the rounding of the stored values and the spline between bias points. The last column reads the same bias off the 1 um finger instead, as the tables did before. At fixed bias that is 6 to 24 % off for every device not drawn at 1 um, M4 and M5 12 % high. At the same gm/ID the error is smaller, 7.3 % for a 3.61 um pMOS finger at L = 0.5 um and 8.2 % for a 3.11 um finger at L = 4 um (gm/ID 15 /V, VDS = 0.6 V, the lookup command at 1 um and at the finger's width), because the finger's threshold moves with its width and the gm/ID point moves with it.

The ramp's own devices sit at VSB of 0.07 to 0.28 V, and the end-of-ramp pair (mna, mnb) at 0.53 V, all inside the grid. mpb and mdk are 6 and 8 um long, so the length axis now runs to 8 um. The check covers tt, 27 C only. The other corners were not run.

The table was printed by

    PYTHONPATH=. .venv/bin/python runs/lut-fingers/fingers.py

from the root of a work tree at commit 4503b4d, on the tables that `make lut` sweeps there. It fails when any device is more than 1 % off. tests/test_lut_kit.py repeats the comparison at one narrow finger (0.4 um) and one wide finger (3.61 um) on small tables that the test sweeps itself, and tests/test_lut_fingers.py holds the script's choice of instant, its drain-source swap, the 1 % limit and the worst pick.

## Why a width axis

At fixed bias the current per um of a finger moves a long way with its width. The ratio below is taken over the points where sizing works (gm/ID of 5 to 28 /V and at least 1 nA per um at both widths), at L from 0.13 to 8 um, VDS from 60 mV to 1.2 V, VSB of 0 and 0.3 V and VGS from 0.2 to 1.2 V.

| Device | id per um at 0.3 um over 1 um | id per um at 5 um over 1 um | id per um at 10 um over 1 um |
|---|---|---|---|
| sg13_lv_nmos | 0.59 to 1.33 | 1.11 to 2.13 | 1.22 to 3.27 |
| sg13_lv_pmos | 0.68 to 1.20 | 0.82 to 1.09 | 0.79 to 1.09 |

The dependence is not monotonic below 1 um, so a narrow finger and a wide one can't be told apart by a single correction. We tried the spline through the five widths on two variables, log W and 1/W, and compared it with direct simulation at widths between them. The table gives the worst error in id, gm or gds over the same points.

| Device | Spline in | 0.4 um | 0.7 um | 1.5 um | 2.4 um | 2.71 um | 3.11 um | 3.61 um | 4 um |
|---|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | log W | 0.43 | 0.28 | 0.10 | 0.11 | 0.19 | 0.27 | 0.32 | 0.29 |
| sg13_lv_pmos | log W | 0.48 | 0.31 | 0.08 | 0.10 | 0.16 | 0.22 | 0.25 | 0.22 |
| sg13_lv_nmos | 1/W | 1.26 | 1.40 | 2.13 | 1.91 | 2.98 | 3.73 | 3.80 | 3.18 |
| sg13_lv_pmos | 1/W | 0.18 | 0.03 | 0.07 | 0.06 | 0.09 | 0.11 | 0.10 | 0.08 |

1/W suits the pMOS but misses 1 % on the nMOS, so the tables interpolate on log W, which stays within 0.5 % for both. Four widths were not enough. Through 0.3, 1, 2 and 5 um the error on log W reached 3.1 % at 0.4 um, and through 0.3, 0.7, 2 and 5 um it reached 1.2 % at 3.61 um. A finger of 0.3 um is the narrowest that the design draws, and 5 um the widest (the comparator's pair), so a lookup outside 0.3 to 5 um is refused.

Both tables were printed by

    PYTHONPATH=. .venv/bin/python runs/lut-fingers/widths.py

at commit 4503b4d, and the sets of four widths by the same command with `--fingers 0.3,1,2,5` and `--fingers 0.3,0.7,2,5`.

## The model against the process specification

The SG13G2 Process Specification (Attachment A) measures devices of W/L = 10/0.13 um. The model's figures at tt, 27 C, from the tables at 1 um and from an own deck at 1 and 10 um:

| Quantity | Specification, typical (min to max) | Table, W = 1 um | Own deck, W = 1 um | Own deck, W = 10 um |
|---|---|---|---|---|
| sg13_lv_nmos saturation current at VGS = VDS = 1.2 V (uA/um) | 480 (380 to 600) | 400.5 | 400.5 | 479.2 |
| sg13_lv_pmos saturation current at VGS = VDS = 1.2 V (uA/um) | 215 (170 to 270) | 211.5 | 211.5 | 203.1 |
| sg13_lv_pmos subthreshold slope at VDS = 50 mV (mV/dec) | 81 (75 to 87) | 89.20 | 89.20 | 85.96 |

At 10 um the model sits inside the specification on all three. At 1 um the pMOS subthreshold slope, 89.2 mV/dec, is above the specification's 87 mV/dec. That is a fact of the model at narrow fingers, not of the tables, which reproduce the deck. The slope is the least VGS step per decade of current in a sweep of 1 mV steps. The specification's own extraction of the slope was not reproduced, and Design review of the plan (R22) gives 89.3 and 86.0 mV/dec for the same devices.

The table was printed by

    PYTHONPATH=. .venv/bin/python runs/lut-fingers/specification.py

at commit 4503b4d.
