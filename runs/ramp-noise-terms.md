# Ramp noise term by term

The noise bench gives one figure per corner for the ramp's part of the input noise (the row ramp_noise, at most 0.35 mV rms). It is the output current noise of the ramp's source with the ramp held at B and START high, integrated from 1 Hz through (sin(pi f T) / (pi f C))^2, with T the time from START to B and C = I / slope (fracdelay-sizer architecture, How each figure is measured). That figure does not say which devices set it, and the sizing of the source rests on hand formulas for its main terms (fracdelay-sizer architecture, Sizing equations, current source noise). These runs split the same noise by device and by part, integrate each piece the same way, and compare the main terms with hand values that use only the operating point.

runs/ramp-noise/terms.py renders its own deck, with the ramp held at a level by a voltage source through a 0 V current sense as in the noise bench and START high. An operating point prints gm, gmb, ids, sid, cigid and cgg of M3, M4, M5 and m6 and the node voltages, and `.noise` with the per-device breakdown is written as an ASCII raw file. Each device's spectrum and each of its parts are integrated by fracdelay_sizer.noise.integrated_rms with T and C from the noise bench's deck, which the script runs at the same corner through fracdelay_sizer.ngspice and reads with the noise module. A third small deck measures the filter's resistance (an operating point of the rf pieces alone at the filter's bias, 1 mV across) and c2 (its admittance at 1 kHz), and both are checked within 1 % against the kit's cards. The script fails when the root sum of squares of the device terms misses the bench's figure by more than 1 % at any level or corner, when the reset kT/C differs from the bench's, and when a hand value at tt lies outside 0.8 to 1.25 of its simulated counterpart.

## Runs

The runs were made from the root of a clean checkout of commit e92e749 with

    PYTHONPATH=. .venv/bin/python runs/ramp-noise/terms.py --corner tt --corner ss_cold --corner ff_hot --corner sf_hot --corner fs_cold --levels b,mid,a
    PYTHONPATH=. .venv/bin/python runs/ramp-noise/terms.py

in ngspice 45 with one thread and the default tolerances, one corner after another (38 s for all five corners and three levels, 4 s for the default, which is tt at B). Both exited with 0. The script, the noise bench and its post-processing are those of that commit, and so is the netlist, cells/vtc_ramp/vtc_ramp.spice with sha256 a4660a8f9feeb1fa82a7dd9b4be4f8fc683859db56ff422113023a7bb8cfe6ef. It draws the filter as seven rhigh pieces rfa to rfg (11.6 um each) and r5 as two pieces r5a and r5b. The script copies the netlist once into its run folder and runs every corner on that copy. An earlier run of the same commands on an uncommitted draft of the netlist (sha256 f0f8c0ad8d076a96d7742644d8ba8f7e8c94c38a7d8323bcc05d7449890b6ac5), before the detector's tail mnt was widened to 2.4 um, gave every tabulated figure within 0.0001 mV or 0.001 of a ratio of the ones below. The one exception is mna at sf_hot, which is now the largest of the other eleven of the rest with 0.0013 mV, where each of them was at most 0.0006 mV.

`signoff sim signoff/vtc.toml noise --schematic --corner C -j 1` in the same checkout printed the same ramp_rms_mv, ramp_mid_rms_mv and ramp_a_rms_mv as the script's run of the bench deck at all five corners, to every printed digit. Its bench parameters, build/cells/vtc_params.spice, were rendered from sizing/vtc.toml by fracdelay_sizer.benches as `make netlists` writes them. The command exits with 1 at every corner, because the row input_noise, which adds the comparator's noise, gets no figure while the comparator does not exist.

## Terms at B

| Group | Device | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| Filter | rfa to rfg and c2 | 0.1033 | 0.0820 | 0.1255 | 0.1099 | 0.0960 |
| | each of the seven rf pieces | 0.0391 | 0.0310 | 0.0474 | 0.0415 | 0.0363 |
| | c2 (its series resistance) | 0.0002 | 0.0001 | 0.0002 | 0.0002 | 0.0001 |
| M4 with r4 | m4 and r4 | 0.1909 | 0.1592 | 0.2323 | 0.2081 | 0.1759 |
| | m4 | 0.1432 | 0.1078 | 0.1914 | 0.1632 | 0.1263 |
| | r4 | 0.1263 | 0.1171 | 0.1317 | 0.1291 | 0.1224 |
| Reference | m5, r5a, r5b and m6 | 0.1192 | 0.0914 | 0.1594 | 0.1332 | 0.1074 |
| | m5 | 0.0989 | 0.0732 | 0.1379 | 0.1129 | 0.0874 |
| | r5a and r5b, each | 0.0469 | 0.0387 | 0.0565 | 0.0500 | 0.0440 |
| | m6 | 0.0025 | 0.0023 | 0.0037 | 0.0035 | 0.0024 |
| Cascode | m3 | 0.0258 | 0.0223 | 0.0302 | 0.0278 | 0.0244 |
| Cascode bias branch | all | 0.0131 | 0.0123 | 0.0166 | 0.0152 | 0.0135 |
| | mcn | 0.0075 | 0.0073 | 0.0091 | 0.0084 | 0.0080 |
| | mcs | 0.0074 | 0.0074 | 0.0087 | 0.0082 | 0.0079 |
| | mcd | 0.0049 | 0.0042 | 0.0070 | 0.0063 | 0.0047 |
| | mcp | 0.0043 | 0.0032 | 0.0067 | 0.0054 | 0.0040 |
| | rca to rcd, each | 0.0015 | 0.0014 | 0.0017 | 0.0017 | 0.0016 |
| | rda to rde, each | 0.0013 | 0.0012 | 0.0016 | 0.0015 | 0.0013 |
| | c3 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| The rest | all | 0.0114 | 0.0100 | 0.0164 | 0.0123 | 0.0108 |
| | mdump | 0.0106 | 0.0092 | 0.0123 | 0.0110 | 0.0101 |
| | c1 (its series resistance) | 0.0042 | 0.0038 | 0.0045 | 0.0045 | 0.0038 |
| | m2 | 0.0009 | 0.0001 | 0.0076 | 0.0019 | 0.0004 |
| | msw | 0.0006 | 0.0000 | 0.0058 | 0.0014 | 0.0003 |
| | the other eleven, each at most | 0.0005 | 0.0005 | 0.0017 | 0.0013 | 0.0005 |
| Root sum of squares | | 0.2496 | 0.2029 | 0.3108 | 0.2725 | 0.2292 |
| Bench, ramp_rms_mv | | 0.2496 | 0.2029 | 0.3108 | 0.2726 | 0.2293 |

All figures are in mV rms at B. The other eleven of the rest are mdk, min, mnt, mpb, mnb, mpa, mna, mdp, mdc, mdr and mip. The root sum of squares lies 0.012 % to 0.015 % under the bench's figure at every corner (0.249569 mV against 0.249603 mV at tt). The integral of the summed spectrum matches the bench exactly, so the difference comes from integrating each piece on its own, since the integral interpolates every spectrum as a power law between grid points.

The source M4 with its resistor r4 is the largest group at every corner, with 58 % of the noise power at tt. The reference follows with 23 % and the filter with 17 %, so the filter's kT/C, for which c2 was sized, is only the third term at B. The rest of the cell (the cascode, its bias branch, the end-of-ramp devices and the reset switch) adds 1.6 % of the power at tt.

| Device at tt | Channel thermal, idid (mV) | Channel thermal, igig (mV) | Flicker (mV) | Resistor thermal (mV) | Resistor 1/f (mV) | Gate leakage shot, igs and igd (mV) |
|---|---|---|---|---|---|---|
| m4 | 0.1238 | 0.0560 | 0.0451 | | | 0.0032 |
| r4 | | | | 0.1204 | 0.0383 | |
| m5 | 0.0577 | 0.0301 | 0.0745 | | | |
| r5a and r5b, each | | | | 0.0452 | 0.0127 | |
| each rf piece | | | | 0.0391 | 0.0000 | |
| m3 | 0.0221 | 0.0131 | 0.0025 | | | 0.0005 |

The resistor thermal column adds the body and both end parts. Over the whole cell at tt the resistors' thermal noise gives 0.171 mV, the channels' thermal noise 0.154 mV, flicker and the resistors' 1/f noise 0.097 mV (15 % of the power) and everything else 0.003 mV. Flicker is M5's largest part, because M5's noise reaches M4 in full below the filter's pole. The rhigh card has a 1/f term (kfn = 5.2e-10) that acts wherever DC current flows, so r4 and r5 carry 1/f noise while the rf pieces, which carry only M4's gate leakage (58 pA at tt), carry next to none (under 1 nV each).

## Hand values at B

The hand values use only the operating point, the measured R_f and C2, and T, C and I from the bench, with k T_K at the corner's temperature.

- The degenerated transconductance is Gm = gm / (1 + (gm + gmb) R), with R4 = (V(vdd) - V(s4)) / ids4 and R5 = (V(vdd) - V(s5)) / ids5.
- The filter's thermal noise 4 k T R_f drives the loop R_f + R_ref + 1/(s C_vbf), with R_ref = 1/Gm5 the reference's resistance at ibias, so C_vbf keeps k T / C_vbf times R_f / (R_f + R_ref). All of it lies below the pole, far below 1/T, where a static current error dI moves the ramp at B by B dI / I, so the term is B (Gm4 / I) sqrt(k T_K / C_vbf) sqrt(R_f / (R_f + R_ref)) with C_vbf = C2 + cgg4.
- M4's white noise with r4 is S_o = (sid4 + (4 k T_K / R4) ((gm4 + gmb4) R4)^2) / (1 + (gm4 + gmb4) R4)^2 and gives sqrt(S_o T / 2) / C.
- The reference's white noise S_ref is the same expression for M5 with R5. It is mirrored with N = I / ibias and filtered by the pole f_p = 1 / (2 pi (R_f + R_ref) C_vbf), which gives N sqrt(S_ref (pi / 2) f_p) T / C.
- The ramp node's reset kT/C is sqrt(k T_K / C), the same formula as the bench's ktc_rms_mv, so it checks only that the two agree.

At tt the ingredients are R4 = 20.008 kOhm, Gm4 = 22.258 uS (gm4 = 47.017 uS, gmb4 = 8.581 uS), R5 = 70.001 kOhm, Gm5 = 6.355 uS and R_ref = 157.36 kOhm, with Gm4 / Gm5 = 3.5025 against N = 3.5012. R_f is 265.17 kOhm and C2 is 4.0006 pF, both as the cards give them, and with cgg4 = 0.619 pF C_vbf is 4.619 pF and f_p is 81.5 kHz. The bench gives T = 284.585 ns, C = 1.4359 pF and I = 3.5012 uA.

| Term at tt | Hand (mV) | .noise (mV) | Hand over .noise | The .noise value is |
|---|---|---|---|---|
| Filter kT/C through M4 | 0.1046 | 0.1033 | 1.013 | the seven rf pieces |
| M4 white with r4 | 0.1806 | 0.1726 | 1.046 | M4's idid with r4's thermal parts |
| M4 white with r4 | 0.1806 | 0.1815 | 0.995 | the same with M4's igig |
| Reference white | 0.0913 | 0.0861 | 1.061 | M5's idid with the thermal parts of r5a and r5b |
| Reference white | 0.0913 | 0.0912 | 1.001 | the same with M5's igig |
| Ramp reset kT/C | 0.0537 | 0.0537 | 1.000 | the bench's ktc_rms_mv |

Every hand value lies within 20 % of its simulated counterpart at tt, and the script judges every row. The rows with idid alone come out 5 to 6 % high because PSP does not put the whole channel noise into idid. PSP gives idid the part (1 - cigid^2) of sid and feeds the rest to the drain from its igig source, through the internal noise node that it shares with the induced gate noise (PSP 103, the noise section of the model code). With cigid = 0.464 for M4 that is 21.5 % of sid, and the ratio of the igig part to the idid part in M4's spectrum at 1 Hz (0.227 against 0.433 pA/sqrt(Hz)) gives the same 21.5 %. At the frequencies that the integral weights, igig in M3, M4 and M5 is therefore channel noise and not gate current. The shot noise of the gate leakage is in the separate parts igs and igd, and is small. With igig counted, the white terms agree within 0.5 %.

The filter's and the reference's hand values take all of the filtered noise as static over T. Through the integral's sinc^2 weighting a one-pole spectrum with f_p T = 0.023 (tt) keeps 97.6 % of the rms that this approximation gives, and the filter's ratio grows with f_p T over the corners as the weighting predicts (1.006 at ss_cold with f_p T = 0.018, up to 1.028 at ff_hot with 0.031). With that factor taken in, the filter's hand value would lie 0.5 % to 1.3 % under .noise at the five corners. We did not trace that last percent.

| Hand over .noise | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Filter kT/C through M4 | 1.013 | 1.006 | 1.028 | 1.021 | 1.009 |
| M4 white with r4, idid only | 1.046 | 1.024 | 1.074 | 1.061 | 1.034 |
| M4 white with r4, idid and igig | 0.995 | 0.985 | 1.006 | 1.001 | 0.991 |
| Reference white, idid only | 1.061 | 1.035 | 1.095 | 1.077 | 1.046 |
| Reference white, idid and igig | 1.001 | 0.990 | 1.016 | 1.008 | 0.995 |
| Ramp reset kT/C | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |

The other corners are given for information, and the 20 % is judged at tt only. They hold the same pattern. At ff_hot the filter's pole is highest (120.9 kHz, with R_f = 174.2 kOhm and C_vbf = 4.218 pF) and the one-pole approximation is poorest, and at ss_cold the pole is lowest (57.7 kHz).

## Mid-span and A at tt

The script holds the ramp at mid-span and at A with T the time from START to that level (161.486 ns and 38.520 ns at tt).

| Group at tt | B (mV) | Mid-span (mV) | A (mV) |
|---|---|---|---|
| Filter | 0.1033 | 0.0593 | 0.0143 |
| M4 with r4 | 0.1909 | 0.1427 | 0.0741 |
| Reference | 0.1191 | 0.0681 | 0.0164 |
| Cascode M3 | 0.0258 | 0.0253 | 0.0250 |
| Cascode bias branch | 0.0131 | 0.0082 | 0.0025 |
| The rest | 0.0114 | 0.0115 | 0.0116 |
| Root sum of squares | 0.2496 | 0.1713 | 0.0820 |
| Bench | 0.2496 | 0.1713 | 0.0820 |

The filter's and the reference's terms are static over a conversion and grow with T, the white noise of M4 and r4 grows with sqrt(T), and M3's term and the rest hardly depend on the level. At A the source and the cascode are the largest terms. The same runs at the other corners agree with the bench's ramp_mid_rms_mv and ramp_a_rms_mv within 0.02 % (0.1400, 0.2120, 0.1869 and 0.1574 mV at mid-span and 0.0692, 0.0981, 0.0882 and 0.0763 mV at A, at ss_cold, ff_hot, sf_hot and fs_cold).

## What was not run

The runs are on the schematic only. The extracted netlist renames the devices, so the script's probes of M3 to M6 and of the filter pieces would not find them, and it was not run there. No mismatch samples were run. Hand values exist only for the white parts at B. The flicker terms of M4 and M5, the 1/f terms of r4 and r5 and the noise of the cascode M3 were not compared with a hand value. The comparator's part of the input noise is not in any of these figures.

The script's arithmetic is tested in tests/test_noise_terms.py (`.venv/bin/python -m pytest -q tests/test_noise_terms.py`, 59 passed): each hand formula against a number worked out by hand, a case that a doubled, unsquared or swapped factor fails, the reader of the ASCII raw file with its doubled flicker vectors and garbled inputs, and each limit of the script from both sides.
