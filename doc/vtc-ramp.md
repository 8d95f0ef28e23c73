# Ramp generator, vtc_ramp

The ramp generator charges a MIM capacitor from a cascoded pMOS current source while START is high and holds it at ground while START is low. It follows the PPM ADC paper, Section III-A, with four changes that are explained below: the paper's series switch is left out, the current mirror has source resistors and a resistor filter that hold the ramp's noise within its share of the budget, the cascode's gate has a bias branch of its own, and near the top of the ramp the source's current is steered to ground. The sizes are computed by `make size` from the paper's equations, the gm/ID lookup tables and the design choices of sizing/vtc.toml (Sizing, below).

## Circuit

| Device | Connection | Role |
|---|---|---|
| m5, r5 | r5 from vdd to s5, m5 from s5 to x5, gate ibias | reference device, two unit fingers over their source resistor |
| m6 | source x5, gate vcas, drain ibias | reference cascode, a narrower copy of two cascode fingers |
| m4, r4 | r4 from vdd to s4, m4 from s4 to x, gate vbf | current source, 2N unit fingers of m5 over their source resistor |
| m3 | source x, gate vcas, drain ramp | cascode, 2N unit fingers |
| rf | from ibias to vbf | bias filter, an rhigh resistor in pieces |
| c2 | vbf to vdd | filter capacitor, 4 pF |
| mcp, rc | rc from vdd to sc, mcp from sc to vnb, gate ibias | copies half of ibias into the cascode bias branch |
| mcn, mcs | vnb diode, and its mirror sinking from vcas | nMOS mirror of the branch current |
| rd, mcd | rd from vdd to sd, mcd a diode from sd to vcas | sets the cascode's gate, and with it M4's drain-source voltage |
| c3 | vcas to vdd | decoupling of the cascode's gate |
| mna, mnb, mnt | pair with the ramp and x5 on its gates, tail from vnb | compares the ramp with a copy of M3's source |
| mpa, mpb | mirror load of the pair, mpb a 40th of mpa | det_n falls once mna carries a 40th of mnb's current |
| mdp, mdk | pMOS stage from det_n to det, and its sink | raises det as det_n falls |
| mdc, mdr | det_n to vdd on start, det to vss on start_b | clear the detector in every reset phase |
| msw | dump to vss, gate det | connects the dump device |
| mdump | source x, gate vcas, drain dump | a copy of m3 that takes M4's current once the ramp is done |
| c1 | ramp to vss | ramp capacitor |
| m2 | ramp to vss, gate start_b | reset switch, which also takes the source's current during reset |
| mip, min | start to start_b | inverter for the reset switch and mdr |

m5 mirrors ibias into m4 with a ratio of 3.5, so the ramp current is 3.5 uA. Each unit finger of m4, m5 and mcp sits on its share of a source resistor that drops V_R = 70 mV at the unit's 0.5 uA, so the three keep the same current density and the mirror ratio holds. m6 cascodes m5 so that m5 works near the drain-source voltage of m4. M4's gate is fed from the ibias node through rf onto c2, which lets the reference's noise reach M4 only below about 80 kHz (Ramp noise term by term, runs/ramp-noise-terms.md, Hand values at B).


## Noise

The ramp's noise is the current source's noise integrated on the ramp capacitor up to B (fracdelay-sizer architecture, How each figure is measured). Noise far below 1/T moves the whole slope, so at B it appears as B times the relative current error. In the first cut this was 0.57 to 0.61 mV at the five corners against a share of 0.35 mV (Noise repair of the ramp generator, runs/ramp-noise.md, and Design review of the plan, R18), with M4's gm/ID of about 13.5 turning the filter's noise on vbf into a slope error and M4's own noise adding 0.28 mV.

Both terms scale with the source's transconductance over its current, so that ratio is what the repair lowers. A lower gm/ID alone needs a saturation voltage that the headroom over B does not have at the lowest supply. At gm/ID of about 5 and 7, M4 leaves saturation at B by up to 78 mV and 27 mV, and the INL reaches 0.10 to 0.13 % (attempts low-gm-id-5 and low-gm-id-7 in Noise repair of the ramp generator, runs/ramp-noise.md). Source degeneration spends the same headroom more usefully. With V_R over a source resistor, Gm/I = (gm/ID) / (1 + (gm/ID) V_R), 7.07 /V for M4 at gm/ID 14 and 70 mV, against 13.5 /V before. The resistor's own thermal noise has no excess factor, and the resistor also suppresses M4's and M5's channel and flicker noise by (1 + gm R)^2.

The pMOS filter element mf of the first cut was noisier than kT/C. The kit's pMOS card sets PSP's thermal noise factor fnto to 1.85, so the triode channel of mf gave sqrt(1.85) = 1.36 times the 39.8 uV rms of kT/C on vbf, which is the ratio of the 0.494 mV that R18 measured for mf to its 0.37 mV by hand. The kit's note on a triode pMOS filter calls the excess flicker noise, but mf carries no DC current, and fnto is the thermal factor. The filter is now an rhigh resistor, whose thermal noise is 4kTR. Its value sets the pole with c2 at 150 kHz, lowered to about 80 kHz by M4's gate and the reference's own resistance, and a short time constant that also lets the ramp wake up quickly (Results).

The degeneration takes headroom from M3, so vcas comes from a branch that tracks it. rd carries the branch's 0.5 uA with V_R plus a shift of 25 mV, so M4's drain-source voltage is the shift plus the difference of two short pMOS gate-source voltages (mcd and M3) and does not follow the resistors' corner or temperature. The first cut's long diode does not follow M3 well enough for that (attempt degenerated-130mv). rhigh was chosen over rppd for the resistors. With rppd the noise at ff_hot was 0.282 mV against 0.303 mV (attempts pair-detector-rppd and pair-detector-rhigh-m6 in the same report), but at 260 ohm/sq the 420 kOhm of source and bias resistors need about 830 um of 0.5 um wide body, against 130 um in rhigh. rhigh's resistance also falls by 13 % at 85 C, which gives back headroom at the hot corners, where it is smallest.

The terms at B on the schematic, from Ramp noise term by term (runs/ramp-noise-terms.md) at commit e92e749, in mV rms:

| Term | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Filter, rf with c2 | 0.103 | 0.082 | 0.126 | 0.110 | 0.096 |
| M4 with r4 | 0.191 | 0.159 | 0.232 | 0.208 | 0.176 |
| Reference, m5 with r5 and m6 | 0.119 | 0.091 | 0.159 | 0.133 | 0.107 |
| Cascode m3 | 0.026 | 0.022 | 0.030 | 0.028 | 0.024 |
| Cascode bias branch | 0.013 | 0.012 | 0.017 | 0.015 | 0.014 |
| The rest | 0.011 | 0.010 | 0.016 | 0.012 | 0.011 |
| Root sum of squares | 0.250 | 0.203 | 0.311 | 0.273 | 0.229 |

The source with its resistor is the largest term at every corner, and the reference with its flicker noise comes second, because M5's noise reaches M4 in full below the filter's pole. At tt each main term agrees with a hand value from the operating point (filter 1.013, M4 with r4 1.046, reference 1.061 times .noise, with PSP's correlated gate part (igig) left out of the .noise side, and 0.995 and 1.001 with it). The ramp node's reset kT/C, 0.047 to 0.062 mV, is printed by the noise bench as noise.ktc_rms_mv and belongs to input_noise, not to the ramp's row.

## Cascode bias and the end of the ramp

The cascode's gate vcas has a branch of its own. mcp copies half of the reference current, mcn and mcs turn it into a sink, and the diode mcd under rd sets vcas. In the first cut the cascode's gate sat on the ibias node, where the ramp's displacement current through M3's gate-drain capacitance was integrated by the bias filter, and m4 worked under its saturation voltage at B (Design review of the plan, R13). Now the displacement current ends in mcd.

The paper's current source runs into compliance after B on every cycle, and M4's drain then kicks vbf, which the filter holds from one cycle to the next (Design review of the plan, R13). Here the current is steered at the cascode's source before that happens. The pair mna and mnb compares the ramp with x5, which sits where x sits because m6 and m3 are cascodes at the same gate. mpb is a 40th of mpa, so det_n falls once mna carries a 40th of mnb's current, which in weak inversion is n U_T ln 40, about 120 mV, below x5 at 27 C. mdp then raises det, msw turns on, and mdump, a copy of m3 at the same gate voltage, takes M4's current. While m3 is still saturated the two share it and x dips, and once the ramp reaches m3's limit mdump takes all of it, so x returns near its reset value. mdc and mdr clear det_n and det while START is low, so every ramp starts with the dump off.

The first cut's detector, a pMOS with its source on the ramp, drew its current from the ramp before B (8.1 nA at sf_hot, Design review of the plan, R19). With the smaller headroom of the degenerated source the detector conducts closer to B, and the INL at sf_hot rose to 0.056 % on the schematic (attempt short-diode-rhigh in Noise repair of the ramp generator). The pair takes the ramp on a gate, so no current leaves the ramp before B. Its tail of 0.6 uA is sized to pull det_n's 32 fF of wiring (the extracted netlist of `signoff run signoff/vtc.toml` at commit 0f90c7a) down within tens of nanoseconds. With a tail of 0.25 uA, an uncommitted draft of the extracted cell engaged the dump only as START fell at ss_cold, and the ramp ran into compliance.

The dump engages 29 ns after B at sf_hot, where the headroom above B is smallest, 35 ns after B at ff, 85 C and 1.14 V, and 48 to 76 ns after B at the other corners (the saturation table in Results). A comparator that fires at B therefore sees the full slope for at least 29 ns, which the comparator's design must allow for. START keeps its 50 % duty.

The paper steers the current with a series switch M1 between the cascode and the capacitor. A pMOS switch there can't pass the low end of the range. Its source then sits at its own gate-source voltage until the ramp rises past about 0.5 V, and from that point the cascode's drain capacitance is charged with the ramp, which bends the ramp in the middle of the span. Here the cascode drives the ramp node directly, and the reset switch m2 holds the node at ground and takes the 3.5 uA during reset. The source therefore stays saturated through reset, and its gates see no step at START.

## Sizing

`make size` writes every step with its equation and reason into build/sizing/vtc_ramp.json. The sizing table (Sizing of vtc_ramp, doc/vtc-ramp-sizing.md) is written from that file by `make netlists` together with the netlist, and `make bless` copies both into place. Sign-off holds the committed table equal to a rebuild, as it does the netlist.

The ramp capacitance follows from the kT/C share of the noise budget (1.374 pF at 85 C), the mirror ratio from the slope in half steps (3.5), and the MIM from the whole ramp-node capacitance of 1.458 pF less 38 fF for the comparator and 49 fF for the devices and wiring. The 49 fF was chosen so that the extracted slope lands on 2.4 V/us at tt, and the 38 fF is what vtc_comparator adds before its crossing, from the A-to-B time of the delay bench on the schematic at tt (247.71 ns against 244.66 ns with 20 fF in the ramp bench, at commit 782a773). The resistors are sized from V_R, the unit current and the filter pole with the kit's body model (R = 1360 ohm/sq times l / (w - 0.08 um) plus 80 ohm um / w at each end), and a resistor longer than 12 um is drawn as equal straight pieces in series.

The cascode bias branch ([cascode_bias] in sizing/vtc.toml), the end-of-ramp devices ([end_of_ramp]), m6's width fraction, V_R and c2 are design choices. They were set by the simulations of Noise repair of the ramp generator and of the saturation table below. No equation sizes them, and the tool checks the saturation margins that they leave at every corner. The reset switch (2/0.13 um) and the inverter are design choices too.

`make size` reads every device off the lookup tables at the width of the finger that is drawn (gm/ID lookup tables, doc/lut.md). M4 and M5 are sized at gm/ID 14 and L = 4 um, M3 and m6 at gm/ID 25 and L = 0.5 um, each unit finger carrying half of ibias. The current density at a gm/ID depends on the finger's own width, so the width W = (ibias / 2) / (I_D / W) is found in a few rounds. M4 and M5 are read at VSB = V_R. M3 is read at VSB = V_R + V_SD4, and V_SD4 = V_shift + V_SG,mcd - V_SG3 comes from the bias branch, so M3's finger and M4's drain-source voltage are settled together. The fingers came out 3.43 um for M4 and M5 and 3.65 um for M3, against 3.11 and 3.61 um from the earlier probe sweep of a 1 um device, which carries about 8 % more current per um than a 3 um finger.

The tool then predicts the operating point of M4, M5, M3, m6 and mcd at every corner from that corner's tables, each device at its own current, and stops with an error that names the corner and the device when one of them leaves saturation:

- M4 keeps V_SD4 - 2 I / gm4, with V_SD4 from the bias branch as above;
- m6 keeps V_SD6 - 2 I / gm6, with V_SD6 = V_SG5 - (V_shift + V_SG,mcd - V_SG6), which is smallest at fast, hot corners (Design review of the plan, R20);
- M3 at B keeps VDD - V_R - V_SD4 - B - 2 I / gm3.

The headroom of the paper's inequality, VDD - B - V_R - 2 I / gm3 - 2 I / gm4, is taken at every corner from the same operating points, and its least value must be at least 50 mV. The ramp's noise at B is predicted term by term at every corner with the hand formulas of Ramp noise term by term (runs/ramp-noise-terms.md): the filter's kT/C through M4's degenerated Gm/I, M4's white noise with r4, the reference's white noise through the filter's pole, and the reset kT/C. The sizing stops with an error that names the largest term and the corner when the first three pass the ramp's share of 0.35 mV, or when the reset kT/C passes its 0.06 mV. The prediction leaves the flicker parts out, so the noise bench reads more.

| Prediction (make size at commit 4503b4d's tables) | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| M4 over its saturation voltage (mV) | 26.4 | 30.9 | 18.4 | 23.9 | 27.3 |
| m6 over its saturation voltage (mV) | 212.1 | 295.7 | 112.9 | 131.9 | 275.6 |
| M3 over its saturation voltage at B (mV) | 186.9 | 147.1 | 226.0 | 99.4 | 150.9 |
| Noise at B, filter, M4 and reference (mV) | 0.106, 0.180, 0.091 | 0.104, 0.169, 0.087 | 0.109, 0.193, 0.097 | 0.109, 0.192, 0.097 | 0.104, 0.169, 0.087 |

The margins take 2 I / gm as the saturation voltage. For m6 and M3 in weak inversion that lies well below PSP's vdss, so their margins are much larger than the simulated ones in Results (m6 20.5 mV at ff_hot), and the check catches only a gross error there. M4, in moderate inversion, is closer. The white terms at tt lie within 2 % of the hand values of the noise terms study, and the sum at the worst corner, 0.241 mV at ff_hot, sits under the 0.32 mV that the noise bench reads with flicker noise. The least headroom is 123 mV at sf_hot. `make check-predictions` compares the headroom and the slope with ngspice at tt (Prediction check, below).

## Prediction check

`make check-predictions` compares four of the tool's predictions with ngspice on the sized netlists at tt and fails when any differs by more than 15 % (fracdelay-sizer architecture, Sizing equations). The ramp's slope is read between A and B in cycle 3 of the ramp bench's transient, and the headroom as 2 ids/gm of M3 plus M4 at the instant the ramp passes mid-span in that cycle (Design review of the plan, R2). The comparator's gm is mr's operating-point gm where the pair's two currents are equal, in a DC sweep of the ramp input around vin at mid-span with the bias from vtc_ramp. The stage delay is one stage of the loop's delay line between two like it, at the Vc that the tables lock at 488.28 ps (Delay stage of the DLL, runs/dll-stage.md).

| Prediction | Tool | ngspice | Error |
|---|---|---|---|
| Stage delay (ps) | 488.28 | 480.61 | +1.60 % |
| Ramp slope (V/us) | 2.4 | 2.4523 | -2.13 % |
| Headroom, 2 I / gm3 + 2 I / gm4 (mV) | 222.91 | 222.47 | +0.20 % |
| Comparator gm (uS) | 18.76 | 19.00 | -1.27 % |

The check also prints the ramp's compliance voltage (0.842 V) and the tool's white-noise prediction at B (0.228 mV) beside them, without judging either. The slope is read on the schematic, which has no wiring on the ramp node, so it runs 2 % fast against the 2.400 V/us of the extracted ramp bench. The figures are from `make check-predictions` at commit d35ce0d. A planted fault, tests/faults/vdsat_i_over_gm.patch, takes the saturation voltage as I / gm in the sizing, and the check then fails on the headroom at -49.9 %. Sign-off runs it as a [[fault]] of signoff/vtc.toml.

## Layout

The layout is drawn by `make layout` from the same sizing result, with the kit's PCells placed and routed by our laygo2 technology. The pMOS rows share one n-well tied to vdd, the nMOS row sits over a ptap1 strip, the rhigh pieces stand side by side in a row of their own under it, and the three MIM capacitors lie side by side on top. Every net has a Metal4 trunk in a channel between the rows. The cell is 111.54 by 90.24 um (10065 um2) as drawn by `make layout` at commit 0f90c7a, against 96.42 by 58.73 um (5663 um2) before the repair. c2 grew from 2 to 4 pF (1330 um2 more of MIM), and the resistor row adds about 14 um of height. The row generator leaves most of the resistor row and the space beside the smaller capacitors empty, which the matched-cell generator is to recover. `signoff run signoff/vtc.toml` at the same commit finds it clean in the kit's DRC, whose density and antenna rules it does not run, and in LVS.

The sizing inputs name the nets that the layout keeps apart (the table apart of sizing/vtc.toml), and the sizing result lists them as pairs whose wires the generator keeps off neighbouring tracks. START and START_B have neighbours only in each other and the supplies. The bias nodes (vbf, ibias, x5, vcas, vnb and the resistors' ends s4, s5, sc and sd) keep away from the detector's nets and the dump, which step once a cycle. The ramp keeps away from every net but x and tail, which sit beside it on m3 and mna. Before these rules, uncommitted drafts of the repaired layout had 10 fF between det_n and x5, 17 fF between det and s4 and 14 fF between the ramp and det, and missed ramp_drift after extraction (`signoff run signoff/vtc.toml` on those drafts, which were not kept). The generator still keeps kept-apart wires off neighbouring tracks only, not from crossing, and the ramp keeps 2.8 fF to det that way.

## Results

`signoff run signoff/vtc.toml` at commit baadbb4, with the fingers read from the tables at their own width (M4 and M5 3.43 um, M3 3.65 um), gives on the extracted netlist the figures below. Slope, A-to-B time and the dump level (the bench's compliance_v, where the slope has fallen 5 %) are the extra figures of the ramp bench, and the drift is the drift bench's, the ramp alone.

| Corner | INL (%) | Noise at B (mV) | Drift (mV) | Slope (V/us) | A to B (ns) | Dump level (V) |
|---|---|---|---|---|---|---|
| tt | 0.028 | 0.258 | 0.111 | 2.399 | 250.1 | 0.889 |
| ss_cold | 0.032 | 0.211 | 0.141 | 2.196 | 273.3 | 0.833 |
| ff_hot | 0.039 | 0.320 | 0.104 | 2.643 | 227.0 | 0.950 |
| sf_hot | 0.038 | 0.282 | 0.095 | 2.399 | 250.1 | 0.823 |
| fs_cold | 0.032 | 0.237 | 0.146 | 2.399 | 250.1 | 0.847 |

The figures lie within 0.002 % of INL, 0.002 mV of noise and 0.006 mV of drift of those of the earlier sizes at commit 0f90c7a (3.11 um and 3.61 um fingers), whose schematic figures were 0.028 to 0.034 % of INL and 0.203 to 0.311 mV of noise at B. The schematic was not rerun at the new sizes.

Our row ramp_noise (at most 0.35 mV) is met after extraction at the five corners, with 9 % to spare at ff_hot, where the first cut had 0.609 mV on the schematic (`signoff sim signoff/vtc.toml noise --schematic` at commit 178fd8b). ramp_inl (at most 0.1 %) and the stretch row (0.05 %) are met, and so is our row ramp_drift (at most 0.5 mV). At ff, 85 C and 1.14 V, the crossing of Design review of the plan, R19, the extracted INL is 0.046 %, the noise at B 0.318 mV and the drift 0.105 mV (`signoff sim signoff/vtc.toml BENCH --corner ff_hot --at vdd=1.14` at commit 0f90c7a), where the first cut had 0.0498 %. The drift after extraction is larger than on the schematic and than in the first cut (0.007 to 0.048 mV), because the detector's steps still reach the bias nodes through the wiring that the kept-apart rules leave. It stays under a third of the row.

The saturation margins come from Saturation margins of the ramp's source (runs/ramp-saturation.md), on the schematic at commit e92e749, over cycle 2 after a settled reset. ff_hot_1v14 is ff, 85 C and 1.14 V with bcs passives.

| Corner | M4's least VDS over vdss (mV) | M3's VDS over vdss at B (mV) | M5's least (mV) | m6's least (mV) | x against its reset value, highest and lowest (mV) | Supply (uA) | Dump after B (ns) |
|---|---|---|---|---|---|---|---|
| tt | 44.5 | 123.2 | 38.4 | 138.0 | +12.6, -35.1 | 6.39 | 63.0 |
| ss_cold | 36.5 | 77.0 | 33.2 | 247.8 | +13.7, -29.5 | 6.25 | 47.8 |
| ff_hot | 40.3 | 172.0 | 31.3 | 20.5 | +11.5, -40.4 | 6.54 | 75.6 |
| sf_hot | 36.3 | 41.4 | 27.9 | 56.8 | +11.2, -35.7 | 6.38 | 29.0 |
| fs_cold | 39.4 | 93.6 | 35.6 | 216.1 | +13.5, -31.6 | 6.35 | 50.6 |
| ff_hot_1v14 | 31.5 | 61.8 | 22.8 | 32.1 | +11.2, -37.5 | 6.47 | 34.9 |

Every device of the source stays saturated through the whole cycle at every corner and at the crossing. m6, which the first cut took 7.5 mV under its vdss at ff_hot (Design review of the plan, R20), keeps 20.5 mV there and 32.1 mV at the crossing, because its finger is 0.75 of M3's and M5's drain sits a little higher than M4's. M3's margin at B is smallest at sf_hot, 41.4 mV, where the first cut had 96 mV, which is the headroom that the degeneration took.

The supply current, reference included, is 6.25 to 6.54 uA, over the 6 uA that fracdelay-sizer architecture (Budgets) gives the ramp with its reference. The excess is the detector's tail (0.6 uA), and it comes out of the converter's 5 uA margin. The row supply_current (25 uA for the whole converter) waits for the comparator.

After power-up, with the supply and the reference rising over 1 us and START from 10 us, the ramp at B stays within 0.5 mV of its settled value from cycle 8 at tt and cycle 14 at ss_cold, where the first cut needed 71 and 171 cycles (Ramp wake-up after power-up, runs/ramp-wakeup.md, at commit 0f90c7a). The filter's time constant with the reference's resistance is now about 2 us, so no fast-charge path was added. It would need a port that marks the power-up, which the converter does not have, and a switch across rf driven by START would inject charge onto vbf in every cycle. Runs of 300 cycles stay within 0.008 mV of cycle 1 at tt and 0.014 mV at ss_cold, and 150 cycles within 0.018 mV at sf_hot (Ramp drift over many cycles, runs/ramp-drift.md, at the same commit), on the schematic.

At the release of reset the first cut's ramp stepped by about 1 mV, almost all of it the reset switch's own charge (START's coupling to the ramp and to vbf, runs/start-coupling.md). That study was not rerun on the repaired cell, whose reset switch is unchanged.
