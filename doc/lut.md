# gm/ID lookup tables

Every sizing step of the tool reads its devices off lookup tables that we sweep ourselves in ngspice from the kit's models. A table holds one device, sg13_lv_nmos or sg13_lv_pmos, one finger of W = 1 um, at one cornerMOSlv section and one temperature. `make lut` sweeps both devices at the five processes of the specification's corners (tt, ss, ff, sf and fs, read from signoff/vtc.limits.toml) and at -20, 27 and 85 C, 30 tables in all, into build/lut/{device}_{process}_{temp}.npz. A table that is already there and loads cleanly is kept, so a second `make lut` takes a few seconds, and `--force` sweeps every table again.

## Grid and contents

| Axis | Values |
|---|---|
| VGS | 0 to 1.26 V in 20 mV steps |
| VDS | 0 to 1.26 V in 20 mV steps |
| VSB | 0, 0.15, 0.3, 0.45 and 0.6 V |
| L | 0.13, 0.14, 0.15, 0.17, 0.2, 0.24, 0.3, 0.36, 0.5, 0.7, 1, 1.4, 2, 2.8 and 4 um |

The grid is finer than the one that fracdelay-sizer architecture gives, VDS in 60 mV steps and eight lengths. On that grid the interpolation missed its goal of 1 % in gds at the weak-inversion knee just above VDS = 0.1 V and in the current between the shortest lengths (Lookup-table error between grid points, runs/lut-interpolation.md, has both). A table on the finer grid takes five times as long to sweep (15.2 s against 3.0 s for sg13_lv_nmos at tt, 27 C, on one core) and is 13.5 MB instead of 2.5 MB.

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

PSP reports its capacitances without the overlap and junction parts, which are a third of the gate's capacitance at L = 0.5 um and nearly all of the drain's. The tables add them, so cgg is what a driver of the gate sees and cdd what loads the drain. cdd holds the drain junction of a single 1 um finger, so a layout with shared drains has less per um. Every value is per um of width, and a wide device of 1 um fingers carries exactly the table's current density (see Lookup-table error between grid points, runs/lut-interpolation.md, for the check). The pMOS is swept with its source at ground and every voltage of the opposite sign, and its table holds magnitudes, so VGS, VDS, VSB, id and vth are all positive.

Each file carries its metadata: the device, the process and section, the temperature, the grid, the units, the ngspice values behind each quantity, the generator's version and a SHA-256 hash of the kit's model files that the sweep loaded (cornerMOSlv.lib, the files it includes, and the OSDI models of the kit's .spiceinit). A table is refused when any of these differs from what the tool asks for, when an array is missing, misshaped or not finite, and when the file is garbled or truncated. The error names the table and the field or axis. A refused table is swept again by the next `make lut`.

## Lookups

`fracdelay_sizer.lut.load(device, process, temp, "build/lut")` returns a table, and its methods answer the usual questions. `at(L, VGS, VDS, VSB)` gives every quantity at a bias point and takes arrays. `vgs_at(gm_id, L, VDS, VSB)` gives the VGS at which the device runs at that gm/ID, on the side above the weak-inversion peak. `design(gm_id, L, VDS, VSB)` gives what a designer reads off at a gm/ID: VGS, the current density, gm/gds, fT = gm / (2 pi cgg), and every quantity per um. The same is on the command line:

    .venv/bin/python -m fracdelay_sizer lookup sg13_lv_nmos tt 27 --gm-id 15 --length 0.5 --vds 0.6

which prints, among the rest, a VGS of 0.360 V, 3.09 uA/um and an fT of 2.04 GHz (on the tables swept at commit f289832), so a 10 uA device at that bias is 3.2 um wide. The fT is gm / (2 pi cgg) by definition. The current gain of the device itself falls to 1 several percent higher, because the drain-gate capacitance also carries the gate's signal to the drain.

Interpolation is scipy's RegularGridInterpolator with cubic splines, on the logarithm of id, gm, gds, gmb, sid and sfl (through asinh, so that the few slightly negative values of gm near VGS = 0 stay finite), on log L, and on the plain values of vth and the capacitances. The interpolator solves its spline coefficients one axis at a time, which is exact. Its default iterative solver stops at an absolute tolerance of 1e-6 and left up to 0.4 % of gds at the grid points. The VDS = 0 plane is kept in the file but is not interpolated, since the current is zero there, so lookups start at VDS = 20 mV. A query outside the grid raises an error that names the axis. The first lookup of a table builds its interpolator, which takes about 4 s, and later ones take milliseconds.

## Error and checks

The measured error between grid points is in Lookup-table error between grid points (runs/lut-interpolation.md), together with the hand checks of one table point against second simulations and of the threshold against the SG13G2 Process Specification. The time to sweep all 30 tables is in Time to sweep the lookup tables (runs/lut-timing.md).
