# gm/ID lookup tables

Every sizing step of the tool reads its devices off lookup tables that we sweep ourselves in ngspice from the kit's models. A table holds one device, sg13_lv_nmos or sg13_lv_pmos, at one cornerMOSlv section and one temperature, and inside it five finger widths of one finger each. `make lut` sweeps both devices at the five processes of the specification's corners (tt, ss, ff, sf and fs, read from signoff/vtc.limits.toml) and at -20, 27 and 85 C, 30 tables in all, into build/lut/{device}_{process}_{temp}.npz. A table that is already there and loads cleanly is kept, so a second `make lut` takes a few seconds, and `--force` sweeps every table again.

## Finger widths

A lookup names the width of one finger, and the table answers for a device drawn with fingers of that width. The width matters more than one would guess. At the same bias, the current per um of an nMOS finger of 5 um is 1.1 to 2.1 times that of a 1 um finger, and a 0.3 um finger carries 0.6 to 1.3 times as much (tt, 27 C, over the bias points where sizing works). The pMOS moves less, 0.7 to 1.2 times. This is the model's narrow-width behaviour, and it is not monotonic below 1 um. Even at the same gm/ID, a 3.61 um pMOS finger at L = 0.5 um carries 7.3 % less current per um than a 1 um finger, which would use half of the 15 % that the sizing's prediction check allows. Lookup tables at the fingers that are drawn (runs/lut-fingers.md) has the figures.

We sweep five widths, 0.3, 0.5, 1, 2 and 5 um, and interpolate between them on log W. The narrowest finger that the design draws is 0.3 um and the widest 5 um (the comparator's pair), and a lookup outside that range is refused. Between the five widths the spline stays within 0.5 % of direct simulation in id, gm and gds, against up to 3.8 % for a spline on 1/W. Four widths missed 1 %. A finger drawn at one of the five widths is read exactly.

## Grid and contents

| Axis | Values |
|---|---|
| Finger width | 0.3, 0.5, 1, 2 and 5 um |
| L | 0.13, 0.14, 0.15, 0.17, 0.2, 0.24, 0.3, 0.36, 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 5.6 and 8 um |
| VSB | 0, 0.15, 0.3, 0.45 and 0.6 V |
| VDS | 0.02 to 0.42 V in 20 mV steps, then to 1.26 V in 60 mV steps |
| VGS | 0 to 0.16 V in 40 mV steps, 0.18 to 0.7 V in 20 mV steps, then to 1.26 V in 40 mV steps |

The grid is finer than the one that fracdelay-sizer architecture gives, VDS in 60 mV steps and eight lengths. On that grid the interpolation missed its goal of 1 % in gds at the weak-inversion knee just above VDS = 0.1 V and in the current between the shortest lengths (Lookup-table error between grid points, runs/lut-interpolation.md, has both). VDS therefore steps 20 mV up to 0.42 V, and VGS steps 20 mV through weak and moderate inversion. Above those, and in the leakage below VGS = 0.16 V, the steps are coarser, which keeps the sweep of the five widths within twice the time that one width took on a uniform 20 mV grid. The study of the error between grid points measures the whole grid, coarse steps included. The lengths run to 8 um because vtc_ramp draws 6 and 8 um devices in its end-of-ramp detector. VDS = 0 is not swept, since the current is zero there.

| Quantity | Unit | From ngspice (PSP operating point) |
|---|---|---|
| id | A/um | ids |
| gm, gds, gmb | S/um | gm, gds, gmb |
| vth | V | vth |
| cgg | F/um | cgg + cgsol + cgdol |
| cgs | F/um | cgs + cgsol |
| cgd | F/um | cgd + cgdol |
| cdd | F/um | cdd + cgdol + cjd |
| sid | A^2/Hz per um | sid, the drain's thermal noise |
| sfl | A^2/Hz per um at 1 Hz | sfl, the drain's flicker noise |

Every value except vth is per um of width, the finger's value divided by its width, so a device of n fingers of width W carries n W times the table's current density at that W. PSP reports its capacitances without the overlap and junction parts, which are a third of the gate's capacitance at L = 0.5 um and nearly all of the drain's. The tables add them, so cgg is what a driver of the gate sees and cdd what loads the drain. cdd holds the drain junction of a single finger, so a layout with shared drains has less per um. The pMOS is swept with its source at ground and every voltage of the opposite sign, and its table holds magnitudes, so VGS, VDS, VSB, id and vth are all positive.

Each file carries its metadata: the device, the process and section, the temperature, the grid, the units, the ngspice values behind each quantity, the generator's version and a SHA-256 hash of the kit's model files that the sweep loaded (cornerMOSlv.lib, the files it includes, and the OSDI models of the kit's .spiceinit). A table is refused when any of these differs from what the tool asks for, when an array is missing, misshaped or not finite, and when the file is garbled or truncated. The error names the table and the field or axis. A refused table is swept again by the next `make lut`.

## Sweeps

One ngspice deck sweeps one finger width of one table. It holds the 17 lengths side by side on common nodes and runs, at each VSB, one DC sweep of VGS and VDS for each pair of their pieces, writing the operating-point values of every length to a binary raw file. A process pool runs the 150 decks (30 tables of five widths) side by side, so the pool's last round is short, and a table is written once its five widths are in. The raw files are read by the package's own reader, because spicelib took longer to read them than ngspice took to write them, and they are deleted once read. Time to sweep the lookup tables (runs/lut-timing.md) has the run times. build/lut holds 30 tables of 30 MB each, with float32 values.

## Lookups

`fracdelay_sizer.lut.load(device, process, temp, "build/lut")` returns a table, and its methods answer the usual questions. `at(finger_um, L, VGS, VDS, VSB)` gives every quantity at a bias point and takes arrays. `vgs_at(gm_id, finger_um, L, VDS, VSB)` gives the VGS at which the device runs at that gm/ID, on the side above the weak-inversion peak. `design(gm_id, finger_um, L, VDS, VSB)` gives what a designer reads off at a gm/ID: VGS, the current density, gm/gds, fT = gm / (2 pi cgg), and every quantity per um. VSB is 0 unless given. The same is on the command line:

    .venv/bin/python -m fracdelay_sizer lookup sg13_lv_nmos tt 27 --gm-id 15 --finger 1 --length 0.5 --vds 0.6

which prints, among the rest, a VGS of 0.360 V, 3.09 uA/um and an fT of 2.04 GHz, so a 10 uA device of 1 um fingers at that bias is 3.2 um wide. With `--finger 2` it prints 0.355 V and 3.15 uA/um (on the tables swept at commit 4503b4d). The fT is gm / (2 pi cgg) by definition. The current gain of the device itself falls to 1 several percent higher, because the drain-gate capacitance also carries the gate's signal to the drain.

Interpolation is a cubic not-a-knot tensor-product spline (scipy's NdBSpline) on log W, log L, VSB, VDS and VGS. It runs on the logarithm of id, gm, gds, gmb, sid and sfl (through asinh, so that the few slightly negative values of gm near VGS = 0 stay finite) and on the plain values of vth and the capacitances. We solve its coefficients one axis at a time, which is exact on a regular grid. scipy's RegularGridInterpolator would build the collocation matrix of the whole grid first, 12 GB for one table, and its default iterative solver stops at an absolute tolerance of 1e-6 and left up to 0.4 % of gds at the grid points. A query outside the grid raises an error that names the axis. The first lookup of a table builds its spline, which takes about 4 s and 0.5 GB, and later ones take a millisecond.

## The model against the process specification

The SG13G2 Process Specification (Attachment A) measures devices of W/L = 10/0.13 um. At tt, 27 C the model gives:

| Quantity | Specification, typical (min to max) | Table, W = 1 um | Own deck, W = 1 um | Own deck, W = 10 um |
|---|---|---|---|---|
| sg13_lv_nmos saturation current at VGS = VDS = 1.2 V (uA/um) | 480 (380 to 600) | 400.5 | 400.5 | 479.2 |
| sg13_lv_pmos saturation current at VGS = VDS = 1.2 V (uA/um) | 215 (170 to 270) | 211.5 | 211.5 | 203.1 |
| sg13_lv_pmos subthreshold slope at VDS = 50 mV (mV/dec) | 81 (75 to 87) | 89.20 | 89.20 | 85.96 |

At the specification's width the model is inside every range. At 1 um the pMOS subthreshold slope, 89.2 mV/dec, is above the specification's 87 mV/dec maximum, and it falls to 86.0 mV/dec at 10 um. That is a fact of the model at narrow fingers, and the tables reproduce it. The table was printed by `PYTHONPATH=. .venv/bin/python runs/lut-fingers/specification.py` at commit 4503b4d (Lookup tables at the fingers that are drawn, runs/lut-fingers.md, has the method).

## Error and checks

Every transistor of vtc_ramp was compared at its own finger width, length and operating point at tt, 27 C, against an ngspice operating point of one such finger. All 22 agree within 1 % in id, gm and gds, the worst at -0.145 % in gds of M3 (Lookup tables at the fingers that are drawn, runs/lut-fingers.md). The error between grid points over random bias points, and the hand checks of one table point against second simulations and of the threshold against the SG13G2 Process Specification, are in Lookup-table error between grid points (runs/lut-interpolation.md). The time to sweep all 30 tables is in Time to sweep the lookup tables (runs/lut-timing.md).
