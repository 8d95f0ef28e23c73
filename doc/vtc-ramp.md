# Ramp generator, vtc_ramp

The ramp generator charges a MIM capacitor from a cascoded pMOS current source while START is high and holds it at ground while START is low. It follows the PPM ADC paper, Section III-A, with three changes that are explained below: the paper's series switch is left out, the cascode's gate has a bias branch of its own, and near the top of the ramp the source's current is steered to ground. The sizes are a first cut, computed by `make size` from the paper's equations and one probe sweep of the kit's pMOS at tt, and the gm/ID tables will replace that probe.

## Circuit

| Device | Connection | Role |
|---|---|---|
| m5 | source vdd, gate ibias, drain x5 | reference device, two unit fingers |
| m6 | source x5, gate vcas, drain ibias | reference cascode, two unit fingers |
| m4 | source vdd, gate vbf, drain x | current source, 2N unit fingers of m5 |
| m3 | source x, gate vcas, drain ramp | cascode, 2N unit fingers of m6 |
| mf | between ibias and vbf, gate vss | bias filter, a long pMOS in triode |
| c2 | vbf to vdd | decoupling of the filtered gate, 2 pF |
| mcp | source vdd, gate ibias, drain vnb | copies half of ibias into the cascode bias branch |
| mcn, mcs | vnb diode, and its mirror sinking from vdet | nMOS mirror of the branch current |
| mcd | diode from vdd to vcas | sets the cascode's gate, and with it M4's drain-source voltage |
| mcl | from vcas to vdet, gate vdd | nMOS in triode, puts vdet 80 to 160 mV under vcas |
| c3 | vcas to vdd | decoupling of the cascode's gate |
| mdet | source ramp, gate vdet, drain det | detects the ramp nearing the cascode's limit |
| mdk | det to vss, gate vnb | holds det low with a few nA until mdet conducts |
| mdr | det to vss, gate start_b | clears det in every reset phase |
| msw | dump to vss, gate det | connects the dump device |
| mdump | source x, gate vcas, drain dump | a copy of m3 that takes M4's current once the ramp is done |
| c1 | ramp to vss | ramp capacitor |
| m2 | ramp to vss, gate start_b | reset switch, which also takes the source's current during reset |
| mip, min | start to start_b | inverter for the reset switch and mdr |

m5 mirrors ibias into m4 with a ratio of 3.5, so the ramp current is 3.5 uA, and m6 cascodes m5 so that m5 works at the same drain-source voltage as m4. M4's gate is fed from the ibias node through mf onto c2. The mirror's gain from the reference to the ramp grows with C, so the reference's noise would otherwise set a floor that no choice of C removes (Design review of the plan, R8). The filter puts the bias pole between 7.8 and 24.3 kHz over the corners, with M4's own 0.6 pF of gate capacitance counted (Bias filter pole of vtc_ramp, runs/bias-filter.md).

The cascode's gate vcas has a branch of its own. mcp copies half of the reference current, mcn and mcs turn it into a sink, and the diode mcd sets vcas. In the first cut the cascode's gate sat on the ibias node, and that self-biased cascode had two faults. The ramp's rise drives a displacement current through M3's gate-drain capacitance into the gate node for the whole ramp, and on the ibias node that current was integrated by the bias filter, so every cycle left a little on vbf. And m4 worked 33 to 41 mV under its saturation voltage (PSP's vdss) at B at every corner (the first cut's saturation table in Results), because the self-biased cascode gives m5, and so m4, a drain-source voltage of only the difference between two gate-source voltages. Now vcas is a separate, decoupled node, the displacement current ends in mcd, and the diode's size puts M4's drain-source voltage over its vdss by 31.7 mV at ss_cold and up to 55.1 mV at ff_hot, at its smallest over a whole cycle (the saturation table in Results). For that margin m4 and m5 moved from a gm/ID of 8 to 14 in the tt probe, which lowers their vdss at B from 200 to 246 mV to 133 to 171 mV and leaves room above B for the cascode.

The paper's current source runs into compliance after B on every cycle. With START high for 500 ns the ramp keeps rising until m3 and then m4 leave saturation, m4's drain rises by 108 to 175 mV and kicks vbf through its gate-drain capacitance, and the bias filter holds what does not return at reset, so the ramp at B walked by 2.6 to 5.5 mV over the first few hundred cycles after a settled reset (Design review of the plan, R13, and Ramp drift over many cycles, runs/ramp-drift.md). Here the current is steered at the cascode's source before that happens. mdet has its source on the ramp and its gate on vdet, which lies a fixed step under vcas, where m3's gate sits. It therefore conducts once the ramp has come within a fixed distance of m3's source. In the saturation table below that happens 16 to 52 mV after m3's drain-source voltage has fallen to PSP's vdss, where m3 in weak inversion still carries its current and x has moved by only a few millivolts. det then rises against the few nanoamperes of mdk, msw turns on, and mdump, a copy of m3 at the same gate voltage, takes M4's current. While m3 is still saturated the two share it and x dips by up to 39 mV. Once the ramp reaches m3's limit mdump takes all of it at m3's gate-source voltage, so x returns to its reset value and never rises more than 12 mV above it. The ramp creeps on towards x until START falls. mdr clears det while START is low, so every ramp starts with the dump off. Without it, det still held part of the previous trip at the next START in the extracted netlist, and every cycle after the first started with the dump partly on.

The dump engages 112 mV over B at sf_hot, where the headroom is smallest, and 217 to 233 mV over B at the other corners, which is 50.6 ns and 92 to 101 ns after B (`PYTHONPATH=. .venv/bin/python runs/ramp-saturation/saturation.py` at commit 951697e). A comparator that fires at B therefore sees the full slope for at least 50 ns. Over 20 mismatch samples at sf_hot the dump's level lay between 0.771 and 0.801 V, with B at 0.694 V (`signoff sim signoff/vtc.toml ramp --schematic --corner sf_hot --samples 20` at commit 951697e). START keeps its 50 % duty.

The paper steers the current with a series switch M1 between the cascode and the capacitor. A pMOS switch there can't pass the low end of the range. Its source then sits at its own gate-source voltage until the ramp rises past about 0.5 V, and from that point the cascode's drain capacitance is charged with the ramp, which bends the ramp in the middle of the span. Here the cascode drives the ramp node directly, and the reset switch m2 holds the node at ground and takes the 3.5 uA during reset. The source therefore stays saturated through reset, and its gates see no step at START. The ramp starts from the drop across m2, about 1 mV.

## Sizing

`make size` writes every step with its equation and reason into build/sizing/vtc_ramp.json. The sizing table (Sizing of vtc_ramp, doc/vtc-ramp-sizing.md) is written from that file by `make netlists` together with the netlist, and `make bless` copies both into place. Sign-off holds the committed table equal to a rebuild, as it does the netlist.

The ramp capacitance follows from the kT/C share of the noise budget (1.374 pF at 85 C), the mirror ratio from the slope in half steps (3.5), and the MIM from the whole ramp-node capacitance of 1.458 pF less 20 fF for the comparator and 41 fF for the devices and wiring, which was chosen so that the extracted slope lands on 2.4 V/us at tt (2.400 V/us in the Results below). The headroom check takes 2I/gm of m3 and m4 at gm/ID of 25 and 14 (223 mV against the 446 mV between B and the lowest supply).

The cascode bias branch ([cascode_bias] in sizing/vtc.toml) and the end-of-ramp devices ([end_of_ramp]) are design choices. They were set by simulation, by the saturation margins below and by the drift runs, and the table-based sizing will take them over. The filter (0.3/40 um), the decoupling capacitors, the reset switch (2/0.13 um) and the inverter are design choices too.

## Layout

The layout is drawn by `make layout` from the same sizing result, with the kit's PCells placed and routed by our laygo2 technology. The pMOS rows share one n-well tied to vdd, the nMOS row sits over a ptap1 strip, and the three MIM capacitors lie side by side on top, with a vdd shield on TopMetal1 between facing top plates. Every net has a Metal4 trunk in a channel between the nMOS and pMOS rows. The cell is 96.42 by 58.73 um (5663 um2) as drawn by `make layout` at commit 951697e. `signoff run signoff/vtc.toml` at the same commit finds it clean in the kit's DRC, whose density and antenna rules it does not run, and in LVS.

The sizing inputs name the nets that the layout keeps apart (the table apart of sizing/vtc.toml), and the sizing result lists them as pairs whose wires the generator keeps off neighbouring tracks. START and START_B swing the full supply twice a cycle, so they have neighbours only in each other and the supplies. vbf sits behind megohms and integrates what it picks up, so it keeps away from the ramp and from every net that steps when the dump takes over (x, vcas, x5, vdet, det and dump). det keeps away from its output dump and its reference vdet, and the ramp from ibias and x5. The ramp's wiring capacitance to START and START_B fell from 18.8 fF to 0.12 fF (START's coupling to the ramp and to vbf, runs/start-coupling.md). The generator keeps kept-apart wires off neighbouring tracks, but it does not yet keep a Metal3 wire of one from crossing the Metal4 trunk of the other. vbf still sees 0.024 fF of START and 0.066 fF of START_B in the same report, and with c2 at 2 pF the drift rows after extraction stay under 0.05 mV (Results).

## Results

The figures below come from `signoff run signoff/vtc.toml` at commit 951697e, on the extracted netlist, and from `signoff sim signoff/vtc.toml ramp --schematic` and `signoff sim signoff/vtc.toml reset --schematic` at the same commit.

| Corner | INL, extracted (%) | INL, schematic (%) | Slope (V/us) | A to B (ns) | Dump level (V) | Drift, extracted (mV) | Drift, schematic (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.034 | 0.033 | 2.400 | 250.0 | 0.913 | 0.035 | 0.018 |
| ss_cold | 0.038 | 0.037 | 2.184 | 274.7 | 0.900 | 0.033 | 0.018 |
| ff_hot | 0.039 | 0.039 | 2.677 | 224.2 | 0.912 | 0.007 | 0.017 |
| sf_hot | 0.043 | 0.043 | 2.402 | 249.8 | 0.799 | 0.019 | 0.016 |
| fs_cold | 0.039 | 0.038 | 2.394 | 250.6 | 0.902 | 0.048 | 0.025 |

Slope, A-to-B time and the dump level (the bench's compliance_v, where the slope has fallen 5 %) are the extracted values. The ramp_inl row (at most 0.1 %) is met at every corner, and so is now the stretch row (0.05 %), which the first cut missed everywhere with 0.059 to 0.072 % (`signoff run signoff/vtc.toml` at commit ef9dd0b). m4 now works in saturation, where its output conductance no longer bows the ramp as much as it did in the first cut (Design review of the plan, R17). The drift is our own row ramp_drift (at most 0.5 mV), the largest difference from cycle 1 of v(ramp) at START minus 1 ns, A, mid-span and B over cycles 2 to 4 after a settled 5 us reset. Over 20 mismatch samples at ss_cold it lay between 0.012 and 0.065 mV (`signoff sim signoff/vtc.toml reset --schematic --corner ss_cold --samples 20` at commit 951697e). Runs of 300 cycles on the schematic stay within 0.009 mV of cycle 1 at tt and within 0.063 mV at ss_cold, where the first cut walked by 2.6 and 5.5 mV (Ramp drift over many cycles, runs/ramp-drift.md).

The saturation margins come from `PYTHONPATH=. .venv/bin/python runs/ramp-saturation/saturation.py` at commit 951697e, on the schematic, over cycle 2 after a settled reset. The supply current includes the 1 uA reference, against a budget of 6 uA for the ramp and its reference.

| Corner | M4's least VDS over vdss (mV) | M4's VDS over vdss at B (mV) | M3's VDS over vdss at B (mV) | M4's vdss at B (mV) | x against its reset value, highest and lowest (mV) | Supply (uA) | Dump after B (ns) | Ramp at the dump, over B (mV) | vdet under vcas (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 43.8 | 47.0 | 195.6 | 150 | +9.6, -35.3 | 5.63 | 100.6 | 233 | 115 |
| ss_cold | 31.7 | 35.9 | 180.2 | 134 | +10.5, -30.8 | 5.58 | 99.4 | 217 | 93 |
| ff_hot | 55.1 | 57.1 | 205.2 | 170 | +8.7, -39.2 | 5.71 | 91.9 | 232 | 149 |
| sf_hot | 44.9 | 46.0 | 96.0 | 171 | +8.1, -35.2 | 5.61 | 50.6 | 112 | 158 |
| fs_cold | 35.2 | 40.4 | 175.7 | 133 | +11.8, -32.2 | 5.61 | 98.6 | 228 | 80 |

The same script at commit 951697e, run with `--cell` on the first cut's netlist (cells/vtc_ramp/vtc_ramp.spice at commit d866ba8), gives the circuit before the repair, which has no dump.

| Corner | M4's least VDS over vdss (mV) | M4's VDS over vdss at B (mV) | M4's vdss at B (mV) | x against its reset value, highest and lowest (mV) | Supply (uA) |
|---|---|---|---|---|---|
| tt | -168.0 | -36.8 | 221 | +140.7, -141.2 | 4.41 |
| ss_cold | -133.2 | -32.9 | 200 | +108.3, -138.0 | 4.44 |
| ff_hot | -204.2 | -41.2 | 245 | +174.5, -155.5 | 4.37 |
| sf_hot | -203.2 | -39.8 | 246 | +174.5, -153.0 | 4.35 |
| fs_cold | -166.8 | -34.6 | 200 | +142.4, -182.8 | 4.36 |

The repair adds 1.2 uA, most of it the two legs of the cascode bias branch, each of about half of ibias.

The ramp steps by -1.0 mV at the release of reset in the extracted netlist and by -1.3 mV on the schematic, almost all of it the reset switch's own charge (START's coupling to the ramp and to vbf, runs/start-coupling.md).

Noise was not simulated, because the noise bench comes with the comparator. Note that m4's higher gm/ID raises its thermal noise current, by an estimated factor of the square root of 14/8 (1.32) at the same current, and that the lower filter pole and the cascode bias branch were not weighed in a noise run either.
