# Ramp wake-up after power-up

The gate of the ramp's current source, vbf, is fed from the reference's gate through a filter onto the MIM c2, which ties it to vdd. When the supply comes up, c2 carries vbf up with vdd, so M4 starts with almost no source-gate voltage, and vbf then falls to the reference's gate voltage only through the filter. In the first cut that filter was the pMOS mf onto 2 pF, and the first conversions were far too slow for tens of microseconds (Design review of the plan, R21). A sensor node that powers the converter down between bursts needs to know how many cycles that takes, so the wake-up time is a recorded figure of the ramp.

The wake-up bench, benches/vtc/wakeup.sp, starts from the powered-down state, with every node at 0 V (`uic`, no operating point). vdd and the reference current ibias rise linearly from 0 over 1 us. START stays low until 10 us and then runs at 1 MS/s with 50 % duty for N cycles, and the run ends with the last cycle's ramp. The comparator's input is a 20 fF capacitor on the ramp, as in the reset bench.

The figure is read by fracdelay_sizer.wakeup. In the last cycle, which is taken as settled, the ramp crosses B at a time t_B after START. v(ramp) is read at START + t_B in every cycle, and the last cycle's value (B) is the settled value. The number of cycles to settle is the first cycle from which every later cycle lies within 0.5 mV of the settled value. The post-processing refuses a run in which any of the last ten cycles lies more than 0.05 mV from the settled value, because such a run was too short to know its settled value.

Each run was made with

    PYTHONPATH=. .venv/bin/python runs/ramp-wakeup/wakeup.py --cell NETLIST --corner CORNER --cycles N --workdir FOLDER

from the repository's root, in ngspice 45 with one thread and `.options reltol=1e-4`, the tolerance of the drift runs, unless a row says otherwise (`--options reltol=1e-3`). The same figures are printed by `.venv/bin/python -m fracdelay_sizer.wakeup FOLDER --cycles N` on the run folder. The script, the deck and the post-processing are those of commit e92e749, unchanged at 0f90c7a. "Before" is cells/vtc_ramp/vtc_ramp.spice at commit 178fd8b, written out with `git show 178fd8b:cells/vtc_ramp/vtc_ramp.spice`. The tt and ss_cold runs at reltol=1e-4 ran side by side.

## Results

| Netlist | Corner | Cycles | reltol | Cycles to settle | Cycle 1 at B (mV) | Largest difference in the last ten cycles (mV) | ngspice time (s) |
|---|---|---|---|---|---|---|---|
| before | tt | 150 | 1e-4 | 71 | -558.4 | 0.0002 | 106 |
| before | ss_cold | 300 | 1e-4 | 171 | -684.0 | 0.017 | 224 |
| before | ss_cold | 300 | 1e-3 | 170 | -684.0 | 0.003 | 203 |

In the first cycle the ramp at B's instant is 135 mV at tt and 10 mV at ss_cold, against 693.75 mV. At tt the error then falls by a factor of e every 9.6 cycles and at ss_cold every 23 cycles. The deciding cycle sits close to the limit at ss_cold (cycle 170 is 0.503 mV off at reltol=1e-4, cycle 171 is 0.482 mV off), so a small change of the error moves the count by a cycle or two. At tt cycle 70 is 0.525 mV off and cycle 71 0.473 mV.

| Cycle | tt (mV) | ss_cold (mV) |
|---|---|---|
| 1 | -558.4 | -684.0 |
| 10 | -259.1 | -556.7 |
| 50 | -4.24 | -101.6 |
| 100 | -0.023 | -11.02 |
| 150 | 0 | -1.204 |
| 200 | | -0.133 |
| 250 | | -0.013 |

The table gives the difference from the last cycle at B's instant, at reltol=1e-4.

Design review of the plan, R21, gives 71 cycles at tt and 168 at ss_cold. These runs find the same 71 at tt, and 171 at ss_cold (170 at the default reltol of 1e-3). At ss_cold the error changes by about 0.02 mV per cycle near the limit, so three cycles are about 0.06 mV, which is the scale of a different reading instant or simulator tolerance.

Single cycles scatter numerically. At ss_cold and reltol=1e-4, cycles 293 and 297 lie 0.017 mV below the last cycle, between cycles that lie within 0.001 mV, and cycle 275 reads -0.020 mV between -0.013 mV at cycle 250 and 0 at cycle 300. This stays inside the 0.05 mV that the post-processing allows for a settled run, but only by a factor of about three.

These runs were made on the first cut's schematic netlist at tt and ss_cold only.

## The resistor filter

The redesign for noise (commit e92e749) replaced mf with a 265 kOhm resistor, drawn as rhigh pieces in series (rf), and grew c2 to 4 pF. R_f C_2 is 1.06 us, where the pMOS in triode gave about 8 us at tt and 58 us at ss_cold (Design review of the plan, R13), so most of the filter's settling now happens before the first START.

These runs use the command, deck, post-processing and reltol of the runs above, with 60 cycles, which the post-processing accepts as settled. Two netlists were run, each from a copy of cells/vtc_ramp/vtc_ramp.spice.

| Netlist | sha256 of the netlist | Change |
|---|---|---|
| e92e749 | a4660a8f9feeb1fa82a7dd9b4be4f8fc683859db56ff422113023a7bb8cfe6ef | the redesign |
| 0f90c7a | 8ad9ac1a0745aa8bb0cdd149b3a508a8c53a8c919b646a866dfd89dcfd5385d6 | ramp MIM trimmed from 30.47 to 30.38 um |

The e92e749 copy was taken from the working tree while HEAD was still 178fd8b, shortly before that commit, and is byte-identical to the file committed there. The 0f90c7a copy was written out with `git show 0f90c7a:cells/vtc_ramp/vtc_ramp.spice` with HEAD at 0f90c7a. The wake-up deck, the script and the post-processing are the same at both commits. The tt and ss_cold runs of each netlist ran side by side while other simulations loaded the machine, so the ngspice times differ by up to half.

| Netlist | Corner | Cycles | reltol | Cycles to settle | Cycle 1 at B (mV) | Largest difference in the last ten cycles (mV) | ngspice time (s) |
|---|---|---|---|---|---|---|---|
| e92e749 | tt | 60 | 1e-4 | 8 | -13.29 | 0.0009 | 105 |
| e92e749 | ss_cold | 60 | 1e-4 | 14 | -57.57 | 0.0077 | 103 |
| 0f90c7a | tt | 60 | 1e-4 | 8 | -13.29 | 0.0010 | 74 |
| 0f90c7a | ss_cold | 60 | 1e-4 | 14 | -57.59 | 0.012 | 69 |

The trim of the ramp MIM moves no count, and the first cycle by at most 0.02 mV. The table below gives the difference from the last cycle at B's instant for 0f90c7a.

| Cycle | tt (mV) | ss_cold (mV) |
|---|---|---|
| 1 | -13.29 | -57.59 |
| 2 | -7.774 | -39.40 |
| 5 | -1.553 | -12.55 |
| 7 | -0.530 | -5.847 |
| 8 | -0.310 | -3.989 |
| 10 | -0.107 | -1.844 |
| 13 | -0.021 | -0.589 |
| 14 | -0.012 | -0.401 |
| 20 | -0.0005 | -0.040 |
| 30 | 0 | -0.0008 |

From cycle 1 on, the error falls by a factor of 0.584 per cycle at tt and 0.683 at ss_cold, which is a single time constant of 1.87 us and 2.62 us. A hand estimate at tt lands close to this. The filter is fed from the reference's diode, m5 with its source resistor, whose 1/Gm is 1/(7.07 V^-1 x 1 uA) = 141 kOhm. vbf therefore settles through 265 + 141 = 406 kOhm into c2's 4.00 pF, which gives 1.63 us, and M4's 87 um2 of gate adds the rest. With -13.29 mV in cycle 1 and 0.584 per cycle, the error passes 0.5 mV after ln(26.6) / ln(1 / 0.584) = 6.1 more cycles, so cycle 8 is the first within the tolerance, as found. At ss_cold, -57.6 mV and 0.683 per cycle give 12.5 more cycles, which makes cycle 14.

The redesigned ramp settles 8 cycles after the first START at tt and 14 at ss_cold, about 17 and 23 us after the supply starts to rise. The pMOS filter took 71 and 171 cycles in the runs above, and Design review of the plan, R21, gives 71 and 168. The wake-up is therefore 9 times shorter at tt and 12 times shorter at ss_cold.

No fast-charge path was added. R21 weighs such a path against the noise and the drift it may add, and with the resistor filter the time constant is itself short (1.9 us at tt and 2.6 us at ss_cold), so the ramp settles in the counts above without one. A fast-charge path was not simulated.

## Not run

On the redesign, the wake-up was run at tt and ss_cold only, on the schematic netlist. The other three corners and the extracted netlist were not run. Every count assumes the bench's 10 us between the supply and the first START. No run starts converting earlier, which would leave more of the filter's error for the first cycles.
