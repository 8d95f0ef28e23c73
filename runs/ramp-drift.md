# Ramp drift over many cycles

The reset bench compares four cycles with a first cycle that follows a settled 5 us reset. In the first cut the bias filter held what a cycle left on vbf with a time constant of about 8 us at tt and 58 us at ss_cold (Design review of the plan, R13), so four cycles can't show where the ramp settles. These runs take the same deck (benches/vtc/reset.sp when they were made, now benches/vtc/drift.sp, the ramp alone) for 300 cycles at tt and ss_cold on the schematic, before and after the repair of vtc_ramp, and print the difference from cycle 1 of v(ramp) at START minus 1 ns and at the instants at which cycle 1 crosses A, mid-span and B. The figure is the one of the ramp_drift row, taken over every cycle.

Each run was made with

    PYTHONPATH=. .venv/bin/python runs/ramp-drift/long_run.py --cell NETLIST --corner CORNER --cycles 300 --workdir FOLDER

from the repository's root, in ngspice 45 with one thread and `.options reltol=1e-4` unless a row says otherwise (`--options reltol=1e-3` or `1e-5`). The script, the deck and the post-processing that they use are those of commit 7e56dec, unchanged at 6cd2763, where the runs after the repair were made. "Before" is cells/vtc_ramp/vtc_ramp.spice at commit d866ba8, and "after" the same file at commit 6cd2763.

## Results

| Netlist | Corner | Cycles | reltol | Cycle 4 at B (mV) | Cycle 300 at B (mV) | Largest difference from cycle 1 (mV) |
|---|---|---|---|---|---|---|
| before | tt | 300 | 1e-4 | -0.837 | -2.571 | 2.571, cycle 130 |
| before | ss_cold | 300 | 1e-4 | -0.291 | -5.486 | 5.486, cycle 300, still moving |
| before | ss_cold | 300 | 1e-3 | +0.231 | +4.883 | 4.883, cycle 300, still moving |
| before | tt | 60 | 1e-5 | -1.055 | -3.190 at cycle 60 | 3.194, cycle 58 |
| after | tt | 300 | 1e-4 | +0.002 | +0.004 | 0.009, cycle 174 |
| after | ss_cold | 300 | 1e-4 | +0.012 | +0.063 | 0.063, cycle 244 |
| after | tt | 60 | 1e-5 | -0.003 | -0.009 at cycle 60 | 0.009, cycle 50 |

Before the repair the ramp at B falls by 2.6 mV at tt within about 40 cycles, and at ss_cold it is 5.5 mV off after 300 cycles and still moving. The difference grows with the time into the ramp (at tt, cycle 300: -0.004 mV at START minus 1 ns, -0.361 mV at A, -1.479 mV at mid-span), so it is the slope that changes, through M4's gate. After the repair no instant of any cycle lies more than 0.063 mV from cycle 1, against the row's 0.5 mV.

The old circuit's figures depend on the simulator's tolerance, because the source spends the end of every ramp in compliance, where m4 changes region. At tt the steady difference is 2.6 mV at reltol=1e-4 and 3.2 mV at 1e-5, and at ss_cold the default reltol of 1e-3 gives +4.9 mV where 1e-4 gives -5.5 mV. Design review of the plan, R13, gives +4.9 mV in steady state at ss_cold, which matches the run at the default. Either way the old circuit lies ten times over the limit. The repaired circuit's figures agree between 1e-4 and 1e-5 to within 0.013 mV, which is the scale of the numerical scatter (at tt, cycle 125 reads +0.009 mV between cycles of +0.004 mV).

## On the extracted netlist

The same script was run for information on the netlist that `signoff run signoff/vtc.toml` extracted at commit 6cd2763 (build/signoff/vtc/netlists/vtc_ramp.spice).

| Corner | Cycles | Cycle 4 at B (mV) | Last cycle at B (mV) | Largest difference from cycle 1 (mV) |
|---|---|---|---|---|
| tt | 300 | +0.008 | +0.043 | 0.051, cycle 47 |
| ss_cold | 300 | +0.022 | +0.165 | 0.165, cycle 244 |
| ff_hot | 150 | -0.010 | -0.008 | 0.016, cycle 3 |
| sf_hot | 150 | -0.009 | +0.003 | 0.009, cycle 4 |
| fs_cold | 150 | +0.018 | +0.124 | 0.125, cycle 119 |

The extracted netlist settles within about 100 cycles at every corner and stays within 0.165 mV of cycle 1. At ss_cold, where the bias filter is slowest, the wiring adds 0.1 mV to the schematic's 0.063 mV.

These runs were not made on the extracted netlist of the old circuit.

## The resistor filter

The redesign for noise (commit e92e749) replaced the filter's pMOS with a 265 kOhm rhigh resistor onto a 4 pF c2. The wake-up runs (Ramp wake-up after power-up, The resistor filter) find its time constant to be 1.9 us at tt and 2.6 us at ss_cold, where the pMOS had about 8 us and 58 us.

These runs use the command and reltol above, at tt and ss_cold for 300 cycles and at sf_hot for 150. They were made on the same two netlists as the wake-up runs, each from a copy of cells/vtc_ramp/vtc_ramp.spice.

| Netlist | sha256 of the netlist | Change |
|---|---|---|
| e92e749 | a4660a8f9feeb1fa82a7dd9b4be4f8fc683859db56ff422113023a7bb8cfe6ef | the redesign |
| 0f90c7a | 8ad9ac1a0745aa8bb0cdd149b3a508a8c53a8c919b646a866dfd89dcfd5385d6 | ramp MIM trimmed from 30.47 to 30.38 um |

The e92e749 copy was taken from the working tree while HEAD was still 178fd8b, shortly before that commit, and is byte-identical to the file committed there. The 0f90c7a copy was written out with `git show` with HEAD at 0f90c7a. The deck, the script and the post-processing are those of 6cd2763, except for a comment in fracdelay_sizer/measure.py and one more failure pattern in fracdelay_sizer/ngspice.py. Two runs ran side by side at a time while other simulations loaded the machine. The run time is the script's wall time, which includes reading the waveform, and it comes to 1.1 to 1.4 s per simulated microsecond.

| Netlist | Corner | Cycles | reltol | Cycle 4 at B (mV) | Cycle 300 at B (mV) | Largest difference from cycle 1 (mV) | Run time (s) |
|---|---|---|---|---|---|---|---|
| e92e749 | tt | 300 | 1e-4 | -0.005 | -0.007 | 0.008, cycle 88 | 424 |
| e92e749 | ss_cold | 300 | 1e-4 | -0.012 | -0.014 | 0.017, cycle 267, at A | 395 |
| e92e749 | sf_hot | 150 | 1e-4 | -0.012 | -0.014 at cycle 150 | 0.017, cycle 27 | 209 |
| 0f90c7a | tt | 300 | 1e-4 | -0.005 | -0.007 | 0.008, cycle 47 | 341 |
| 0f90c7a | ss_cold | 300 | 1e-4 | -0.010 | -0.012 | 0.014, cycle 217, at A | 326 |
| 0f90c7a | sf_hot | 150 | 1e-4 | -0.012 | -0.014 at cycle 150 | 0.018, cycle 42 | 180 |

On the redesign no instant of any cycle lies more than 0.018 mV from cycle 1 at any of the three corners, against the row's 0.5 mV. The difference builds up over the first ten cycles and then stays flat up to cycle 300. At tt on 0f90c7a the ramp at B is -0.002 mV off in cycle 2, -0.006 mV in cycle 5 and -0.007 mV from cycle 7 on. The part still to come shrinks by about 0.6 per cycle, close to the 0.584 per cycle of the wake-up at tt, so it is the filter that carries it. At ss_cold on 0f90c7a most cycles read -0.012 mV at B, but cycles 2 and 3 and 28 of the cycles from 22 to 300 (cycle 125 in the printout) read about +0.000 mV. Such a cycle moves by the same 0.012 mV at A, mid-span and B, and the two values alternate at random through a steady state, so we take it for the numerical scatter seen before.

Against the repaired pMOS filter of 6cd2763, the redesign gives the same 0.008 to 0.009 mV at tt and a quarter of the 0.063 mV at ss_cold. Against the first cut (2.6 mV at tt, and 5.5 mV at ss_cold and still moving) the drift is smaller by more than two orders of magnitude.

## Not run

On the redesign, ff_hot, fs_cold and the extracted netlist were not run, and neither was any reltol other than 1e-4.
