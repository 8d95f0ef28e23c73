# Delay stage of the DLL, sized from the tables

The delay line of the DLL is 32 current-starved buffers, as in the PPM ADC paper (Section III-C and Fig. 8). Each stage is a buffer of two inverters, and each inverter's nMOS sits over an nMOS footer whose gate is vc. The loop launches rising edges only, so the edge that is timed is delayed once in every stage, where the footer mf1 pulls the inner node mid down. Out then rises through mp2 as mid falls. The tool sizes the stage from the lookup tables, predicts its delay with t_d = C_L VDD / (2 I_D(Vc)) (fracdelay-sizer architecture, Sizing equations), solves for the Vc that gives the fine LSB of 488.28 ps, and checks the prediction against a bench of one loaded stage in ngspice at tt.

## The stage

| Port | Description |
|---|---|
| vdd, vss | supply and ground, which also take the pMOS and nMOS bodies |
| vc | control voltage on both footers |
| in | input, the previous stage's out |
| out | output and tap for the sampler of the next release |

| Device | Model | Drain, gate, source | W / L (um), fingers | Why |
|---|---|---|---|---|
| mp1 | sg13_lv_pmos | mid, in, vdd | 1 / 0.13, 1 | lifts mid on the falling edge, which the loop does not time, and loads the previous stage little |
| mn1 | sg13_lv_nmos | mid, in, x1 | 2 / 0.13, 1 | passes the footer's current and sets the level of x1, which takes part of mid's charge on the timed edge |
| mf1 | sg13_lv_nmos | x1, vc, vss | 2 / 2, 1 | the footer of the timed edge, with 4 um2 of gate for matching |
| mp2 | sg13_lv_pmos | out, mid, vdd | 5 / 0.13, 1 | gives the tap a sharp rising edge, and 5 um is the widest finger that the tables hold |
| mn2 | sg13_lv_nmos | out, mid, x2 | 1 / 0.13, 1 | pulls out down on the falling edge only |
| mf2 | sg13_lv_nmos | x2, vc, vss | 2 / 2, 1 | the footer of the falling edge |

The inverter devices are one finger each, because the tables hold the drain junction of a single finger and a shared drain would have less. Every stage output carries an allowance of 2 fF for the sampler of the next release. Vc runs from 0.35 to 0.9 V, which leaves the charge pump's source 0.24 V under the lowest supply. At the locked Vc the footer runs at a gm/ID of 7.0 /V (tt table), so the kit's mismatch parameters (3.9 mV um in threshold, 0.5 % um in mobility) give about 1.4 % sigma in the footer current and thus in the delay. That is an estimate from the parameters and was not simulated. The stretch row stage_mismatch needs a Monte Carlo run of the line.

The sizes come from sizing/dll.toml, and the primary inputs (fclk, stages) from the [converter] table of the converter's sizing inputs, so the fine LSB is derived and not typed again.

## Prediction

C_L is the capacitance of mid while it falls from VDD to VDD/2 with in high and out still low. It is the drain capacitance cdd of mn1 and mp1 plus the gate capacitance cgg of mn2 and mp2, each read off the table at the drawn finger width and length, averaged over nine points of that half swing and multiplied by the drawn width. I_D is mf1's current from the table at VGS = Vc and VDS = VDD/2. With its gate at VDD, mn1 holds x1 near VDD - VGS(mn1), about 0.55 V in the bench, and then just under mid, so VDD/2 is the footer's drain voltage over the timed half swing.

| Term at tt | fF |
|---|---|
| cdd of mn1 | 1.916 |
| cdd of mp1 | 0.800 |
| cgg of mn2 | 1.935 |
| cgg of mp2 | 5.566 |
| C_L | 10.217 |

At tt the loop locks at Vc = 0.4989 V, where mf1 carries 12.554 uA. By hand, 10.217 fF times 1.2 V over 2 times 12.554 uA is 488.3 ps.

## Delay against Vc

Predicted stage delay in ps, with each corner at its own supply and temperature.

| Vc (V) | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| 0.35 | 1945 | 4939 | 1161 | 1907 | 1701 |
| 0.40 | 1117 | 2073 | 790 | 1187 | 913 |
| 0.45 | 709 | 1073 | 567 | 796 | 555 |
| 0.50 | 485 | 638 | 425 | 565 | 369 |
| 0.55 | 350 | 416 | 329 | 420 | 261 |
| 0.60 | 264 | 291 | 262 | 323 | 194 |
| 0.65 | 206 | 214 | 214 | 256 | 150 |
| 0.70 | 165 | 164 | 178 | 207 | 119 |
| 0.75 | 135 | 130 | 150 | 172 | 98 |
| 0.80 | 113 | 106 | 129 | 145 | 82 |
| 0.85 | 96 | 88 | 112 | 124 | 69 |
| 0.90 | 83 | 74 | 99 | 108 | 60 |
| C_L (fF) | 10.22 | 9.80 | 10.67 | 10.34 | 10.03 |
| Vc for 488.28 ps (V) | 0.4989 | 0.5302 | 0.4751 | 0.5237 | 0.4647 |

The range reaches the LSB at every corner with a wide margin. The shortest delay is at most 108 ps (sf_hot) and the longest at least 1161 ps (ff_hot). The tool stops with an error that names the corner where the shortest delay over the range is not below 488.28 ps or the longest not above it.

## Bench against the prediction

The bench drives a stage identical to the one under test from an ideal source with a 50 ps edge, so the input edge is the line's own. The stage under test drives a third identical stage, and every output carries the 2 fF tap allowance. Vc is held at the corner's locked value, the step is limited to 1 ps, and the delay is read between the 50 % crossings of in and out on the rising edge. The check at tt is binding (within 15 %). The other corners were run for information.

| Corner | Vc (V) | Predicted (ps) | Bench (ps) | Prediction against bench |
|---|---|---|---|---|
| tt | 0.4989 | 488.3 | 480.6 | +1.6 % |
| ss_cold | 0.5302 | 488.3 | 624.0 | -21.7 % |
| ff_hot | 0.4751 | 488.3 | 407.0 | +20.0 % |
| sf_hot | 0.5237 | 488.3 | 417.0 | +17.1 % |
| fs_cold | 0.4647 | 488.3 | 577.2 | -15.4 % |

The prediction agrees with the bench at tt within 1.6 %. That agreement comes from two effects that the formula leaves out and that cancel at tt for this footer, so it does not carry to the other corners.

The first slows the stage. Out crosses VDD/2 when mid has only fallen to about 0.64 V, since the second inverter trips above VDD/2, but mid falls slowly near that point because mp2's gate-drain capacitance returns out's swing onto mid (Miller). The input is itself a slow edge, so mid starts late as well. The second speeds the stage. x1 rests at 0 V with the footer's channel under it, and when in rises, mid shares its charge with x1 until x1 reaches about 0.54 V. That share grows with the footer's gate area. In the tt bench of this stage mid falls from 1.2 to 0.8 V in 175 ps, where the formula's rate would take 325 ps, and then needs another 305 ps to 0.64 V. With a 0.5 um by 0.5 um footer the first 0.4 V take 370 ps. These waveforms were read from the tt run folders with the deck's write line replaced by `wrdata diag.txt v(in) v(out) v(xstage.mid) v(xstage.x1)`.

The footer was varied with the inverters kept, and the prediction against the bench moves from 27 % short to 34 % long at tt.

| Footer W / L (um) | Vc at tt (V) | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| 0.5 / 0.5 | 0.574 | -27.4 % | -40.1 % | -14.7 % | -23.2 % | -35.9 % |
| 1 / 1 | 0.529 | -22.5 % | -36.6 % | -10.0 % | -17.2 % | -32.1 % |
| 2 / 1.4 | 0.463 | -11.0 % | -29.2 % | +3.5 % | -2.2 % | -23.8 % |
| 2 / 2, this stage | 0.499 | +1.6 % | -21.7 % | +20.0 % | +17.1 % | -15.4 % |
| 2 / 2.8 | 0.542 | +34.0 % | -5.2 % | +72.8 % | +72.2 % | +3.9 % |

With the two smaller footers, which share little charge, the formula is 10 to 40 % short at every corner, most at the cold ones. We kept the formula as the architecture gives it, with no correction factor, and chose the 2 um by 2 um footer for matching. It meets the 15 % check at tt, but the formula alone is not a reliable predictor of this stage. A model that holds at every corner would need x1's charge, the second inverter's trip point and its Miller charge. Until then the lock bench, not the prediction, has to show the range at the corners, and the margins above are wide enough for that.

## Runs

The figures of the stage, the delay table and the bench were printed by

    OMP_NUM_THREADS=2 .venv/bin/python -m fracdelay_sizer.stage --bench tt ss_cold ff_hot sf_hot fs_cold --record build/stage/dll_stage.json

at commit d35ce0d, on the tables in build/lut. It takes 46 s, nearly all of it the splines of the ten tables, and each bench takes under a second on one ngspice thread. The footer rows were printed by the same command with `--inputs` on a copy of sizing/dll.toml with footer_w_um and footer_l_um changed and `--work` on a folder of their own. The falling edge, the stage on an extracted netlist, mismatch and the whole line were not run.
