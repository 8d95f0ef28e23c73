# Folded comparator candidates

The plain comparator of the PPM ADC paper misses the delay_variation row by 20 to 100 times (Design review of the plan, R24), so we folded its first stage and tried 33 versions of the fold on the schematic. In every candidate a copy of the ramp's reference finger (mb, over its own degeneration resistor) biases an nMOS diode vbn and a pMOS diode vbp. The pMOS tail mt feeds the pMOS pair mr and mv, whose n-well is their common source s. The pair's drains sit on the fold nodes fr and fv, each held near ground by an rhigh resistor that takes half the tail and the common-gate current at balance. The nMOS common-gate devices mcr and mcv are biased from the diode mcb over a resistor of its own, so that the fold nodes sit at the fold voltage at balance, and they feed the pMOS mirror mlr and mlv. A pMOS or nMOS common-source stage and an inverter drive STOP.

runs/comparator-topology/candidates.py writes every candidate from its parameters, except fold_a, the first cut, which was written by hand and is kept as runs/comparator-topology/fold_a.spice. The script splits every device wider than 5 um into fingers of at most 5 um, so f5 is the same netlist as f2. fold_a keeps its pair in 16 fingers of 10 um, and besides the common-gate current it differs from f1 in its fold resistors, which are about 1.5 times as long, and in the current of its common-source stage, half of f1's. The candidates are listed in the order they were made, each against the one it was changed from. Currents are design values.

| Candidate | Stage | Tail (uA) | Pair W / L (um), fingers | Fold nodes (mV) | Common gate over tail | Bias diode W (um) | Change and reason |
|---|---|---|---|---|---|---|---|
| fold_a | nMOS | 2 | 160 / 1, 16 | 80 | 0.6 | 2 | the first cut, written by hand, with the common-gate devices at 0.6 of the tail current |
| f1 | nMOS | 2 | 160 / 1, 32 | 80 | 1.2 | 2 | fold_a from the generator, with the common-gate devices at 1.2 of the tail, so that they stay on while the pair steers the whole tail to one side |
| f2 | pMOS | 2 | 160 / 1, 32 | 80 | 1.2 | 2 | a pMOS common-source stage at the mirror's current density, so that it trips where dr sits |
| f3 | pMOS | 2 | 80 / 0.5, 16 | 80 | 1.2 | 2 | half the pair's width and length, for less capacitance on the fold nodes |
| f4 | pMOS | 2 | 160 / 1, 32 | 80 | 1.2 | 2 | f2 with a device across each side of the pair, gate on the other input, to cancel the pair's gate-drain coupling |
| f5 | pMOS | 2 | 160 / 1, 32 | 80 | 1.2 | 2 | f2's pair in 8 fingers |
| g1 | pMOS | 1 | 80 / 0.5, 16 | 80 | 1.2 | 8 | half the tail current and bias diodes four times as wide, with f3's pair |
| g2 | pMOS | 1 | 80 / 0.25, 16 | 80 | 1.2 | 8 | g1 with the pair 0.25 um long, for less capacitance |
| g3 | pMOS | 1 | 160 / 0.5, 32 | 80 | 1.2 | 8 | g1 with the pair twice as wide, for a lower source-gate voltage |
| h1 | pMOS | 1 | 40 / 0.25, 8 | 80 | 1.2 | 8 | g2 with the pair half as wide, for less capacitance |
| h2 | pMOS | 1 | 40 / 0.13, 8 | 80 | 1.2 | 8 | h1 with the pair at the shortest length, 0.13 um |
| k1 | pMOS | 1 | 80 / 0.13, 16 | 80 | 1.2 | 8 | h2 with the pair twice as wide, for a lower source-gate voltage |
| k2 | pMOS | 1 | 80 / 0.13, 16 | 50 | 1.2 | 16 | k1 with bias diodes twice as wide and the fold nodes at 50 mV, for more room under the pair |
| k3 | pMOS | 1 | 160 / 0.13, 32 | 50 | 1.2 | 16 | k2 with the pair twice as wide |
| m1 | pMOS | 1 | 100 / 0.13, 20 | 25 | 1.2 | 16 | a pair between k2's and k3's, 100 um, with the fold nodes at 25 mV |
| m2 | pMOS | 1 | 120 / 0.13, 24 | 25 | 1.2 | 16 | m1 with a 120 um pair |
| m3 | pMOS | 1 | 100 / 0.13, 20 | 35 | 1.2 | 16 | m1 with the fold nodes at 35 mV |
| m4 | pMOS | 1 | 120 / 0.13, 24 | 35 | 1.2 | 16 | m2 with the fold nodes at 35 mV |
| n1 | pMOS | 1 | 100 / 0.13, 20 | 15 | 1.2 | 16 | m1 with the fold nodes down to 15 mV |
| n2 | pMOS | 1 | 100 / 0.13, 20 | 20 | 1.2 | 16 | m1 with the fold nodes at 20 mV |
| n3 | pMOS | 1 | 90 / 0.13, 18 | 20 | 1.2 | 16 | n2 with a 90 um pair |
| p1 | pMOS | 1 | 80 / 1, 16 | 60 | 1.2 | 16 | a long pair again, 80 um by 1 um, with the fold nodes at 60 mV |
| p2 | pMOS | 1 | 80 / 1, 16 | 80 | 1.2 | 16 | p1 with the fold nodes at 80 mV |
| p3 | pMOS | 1 | 80 / 1, 16 | 60 | 0.7 | 16 | p1 with the common-gate current cut to 0.7 of the tail, for the supply |
| p4 | pMOS | 1 | 120 / 1, 24 | 60 | 0.7 | 16 | p3 with a 120 um pair |
| q1 | nMOS | 1 | 80 / 0.5, 16 | 50 | 1.2 | 16 | an 80 um pair 0.5 um long in 5 um fingers with the fold nodes at 50 mV, and the nMOS common-source stage back |
| q2 | nMOS | 1 | 120 / 0.5, 24 | 50 | 1.2 | 16 | q1 with a 120 um pair |
| q3 | pMOS | 1 | 80 / 0.5, 16 | 50 | 1.2 | 16 | q1 with the pMOS common-source stage |
| q4 | pMOS | 1 | 120 / 0.5, 24 | 50 | 1.2 | 16 | q2 with the pMOS common-source stage |
| r1 | pMOS | 1 | 120 / 0.2, 24 | 35 | 1.2 | 16 | q4 with the pair 0.2 um long and the fold nodes at 35 mV |
| r2 | pMOS | 1 | 100 / 0.2, 20 | 35 | 1.2 | 16 | r1 with a 100 um pair |
| r3 | pMOS | 1 | 120 / 0.2, 24 | 25 | 1.2 | 16 | r1 with the fold nodes at 25 mV |
| r4 | pMOS | 1 | 100 / 0.15, 20 | 30 | 1.2 | 16 | r2 with the pair 0.15 um long and the fold nodes at 30 mV |
| final | pMOS | 1 | 100 / 0.13, 20 | 15 | 1.25 | 16 | n1 as the sizing renders it (cells/vtc_comparator/vtc_comparator.spice): 10 fingers for the common-gate bias, a 1.6 um common-source device, and the sinks 2 um wide for matching |

## How the figures are read

Each candidate is driven by the ramp generator's netlist (cells/vtc_ramp/vtc_ramp.spice) from the bench's ideal 1 uA sink, with vin held by a source. A transient runs three 1 us conversion cycles at 1 MS/s after 500 ns of reset from the operating point, and ends 120 ns after the ramp would reach vin at 2.4 V/us in cycle 3, or at the end of cycle 3 with vin at A. The comparator has a supply source of its own, so its current is read apart from the ramp's. A margin is a device's |VDS| less PSP's |vdss|, read at the instant of the cycle-3 crossing, so a negative margin means that the device has left saturation there.

| Column | Definition |
|---|---|
| A, Mid-span, B | Delay in cycle 3, from the instant v(ramp) rises through v(vin) to STOP rising through half the supply, with vin at A (93.75 mV), 393.75 mV and B (693.75 mV) |
| Variation | Largest minus smallest cycle-3 delay over the inputs of the run |
| Within the row | Variation at most 488 ps, the limit of delay_variation |
| Cycle 1 to 3 | Largest magnitude over the inputs of the cycle-3 delay less the cycle-1 delay |
| Pair at A | The lesser margin of mr and mv, with vin at A |
| Tail at B | Margin of mt, with vin at B |
| Common gate, least | The least margin of mcr and mcv over every input |
| Supply at A | Mean current into the comparator's supply over cycle 3 with vin at A, mb included and the ramp generator not |
| STOP low at every START | STOP below a tenth of the supply at the START of each cycle, in every run |

A run fails when ngspice fails, a measurement is missing or not finite, or STOP rises before the ramp crosses vin in any cycle. A figure that needs a failed run is written as failed, and results.csv beside the script keeps each run's figures with the reason of each failure.

## Runs

The figures were made from the root of the working tree with

    PYTHONPATH=. .venv/bin/python runs/comparator-topology/candidates.py --jobs 2
    PYTHONPATH=. .venv/bin/python runs/comparator-topology/candidates.py --candidates n1 r4 --inputs 7 --jobs 2
    PYTHONPATH=. .venv/bin/python runs/comparator-topology/candidates.py --candidates final --jobs 3

The first ran at commit 0ea5ae6 and the second at 6563b0f, both with uncommitted changes. The script, its test and fold_a.spice were committed at neither, and at 0ea5ae6 the tree also held the comparator's sizing code that 6563b0f commits. After the first run had started, the script changed only in the name of one variable, and it still writes the same 33 netlists. Between the two commits neither the ramp generator's netlist nor the bench timing from the sizing inputs changed. Both runs read the same copy of the ramp netlist (sha256 8ad9ac1a0745aa8bb0cdd149b3a508a8c53a8c919b646a866dfd89dcfd5385d6), which predates the retrimmed ramp MIM now in the working tree, and the second run's delays at A, mid-span and B equal the first run's to the last digit. The third ran at 8a98f47 with the study uncommitted, on the committed netlists of that commit (vtc_comparator with sha256 starting 9db91bfb699d08b7 and vtc_ramp, with the retrimmed MIM, starting e0d60a0b6188edd0), three runs at once, in 50 s for 15 runs. Its delays equal those of the delay bench (`signoff sim signoff/vtc.toml delay --schematic --samples 0` at the same commit) at A, mid-span and B at every corner to within 1 ps. All ran in ngspice 45 with one thread per run and the default tolerances. The first run took 2084 s for 495 runs and the second 246 s for 70 runs. Every figure is on the schematic.

The operating point of every run needed ngspice's dynamic gmin stepping, which completed, and in 102 runs the rhigh model warned that the voltage across a resistor of the ramp's filter or degeneration exceeded its vmax while the point was sought. The 500 ns of reset before cycle 1 lie between that point and the figures.

One run at each end was rerun with its waveforms written out by wrdata (r4 at tt with vin at A, and r4 at ss_cold with vin at B). Linear interpolation of v(ramp) and v(stop) gives cycle-3 delays of 34.6487 ns and 32.9367 ns, against 34.649 and 32.937 ns in the table. v(s) - v(fr) less vdss gives mr's margin at A as 160.64 mV, and VDD - v(s) less vdss gives mt's margin at B at ss_cold as 12.21 mV, the table's 161 and 12 mV. The trapezoid mean of i(vcomparator) over cycle 3 is 9.3019 uA, equal to the measured figure, and 400 ns into cycle 3 the drain currents of the eight devices on the comparator's supply add up to 8.53 uA against 8.52 uA through the source. The design currents of r4 add up to 6.6 uA at balance. The supply is higher because every copy of vbp carries about 1.4 times its design current at tt (mpd 0.70 uA for 0.5, mt 1.42 uA for 1.0, mpb 1.70 uA for 1.2, 100 ns before START).

The script's own logic is tested in tests/test_comparator_study.py without ngspice: the delays, variation and margins against hand values, the variation either side of 488 ps, the largest and smallest delay and the least margins with unequal values in both orders, a failed run that must show as failed in every figure that needs it and in the results file, a missing or non-finite measurement and a STOP that rises before the crossing, each of which must fail.

## Results

Rows marked "(7 inputs)" add 193.75, 293.75, 493.75 and 593.75 mV to the three inputs, as the delay bench does.

| Candidate | Corner | A (ns) | Mid-span (ns) | B (ns) | Variation (ps) | Within the row | Cycle 1 to 3 (ps) | Pair at A (mV) | Tail at B (mV) | Common gate, least (mV) | Supply at A (uA) | STOP low at every START |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fold_a | tt | 7.985 | 7.517 | 7.198 | 787 | no | 0.4 | 137 | 93 | -48 | 9.18 | yes |
| fold_a | ss_cold | 12.621 | 12.244 | 12.262 | 377 | yes | 2.2 | 212 | -30 | -80 | 8.02 | yes |
| fold_a | ff_hot | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed |
| fold_a | sf_hot | 5.714 | 4.891 | 4.444 | 1270 | no | 0.8 | 48 | 96 | -5 | 9.30 | yes |
| fold_a | fs_cold | 9.867 | 9.514 | 9.277 | 590 | no | 0.4 | 210 | -11 | -70 | 8.61 | yes |
| f1 | tt | 5.277 | 4.810 | 4.507 | 770 | no | 0.4 | 144 | 92 | 44 | 13.93 | yes |
| f1 | ss_cold | 10.824 | 10.589 | 10.573 | 251 | yes | 1.3 | 222 | -29 | -45 | 12.27 | yes |
| f1 | ff_hot | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed |
| f1 | sf_hot | 2.615 | 1.649 | 1.202 | 1413 | no | 1.5 | 52 | 94 | 76 | 14.02 | yes |
| f1 | fs_cold | 7.875 | 7.554 | 7.335 | 540 | no | 0.4 | 218 | -10 | -23 | 13.12 | yes |
| f2 | tt | 20.281 | 20.061 | 19.961 | 320 | yes | 0.4 | 145 | 95 | 10 | 14.26 | yes |
| f2 | ss_cold | 19.085 | 18.927 | 19.489 | 562 | no | 1.0 | 222 | -29 | -52 | 12.60 | yes |
| f2 | ff_hot | 21.668 | 21.285 | 21.113 | 555 | no | 1.1 | 47 | 239 | 163 | 16.04 | yes |
| f2 | sf_hot | 21.274 | 20.980 | 20.848 | 426 | yes | 1.0 | 54 | 100 | 55 | 14.22 | yes |
| f2 | fs_cold | 18.742 | 18.576 | 18.819 | 243 | yes | 0.5 | 219 | -9 | -36 | 13.43 | yes |
| f3 | tt | 18.005 | 17.947 | 17.958 | 58 | yes | 0.8 | 155 | 80 | 22 | 14.04 | yes |
| f3 | ss_cold | 16.714 | 16.672 | 17.565 | 893 | no | 0.8 | 233 | -42 | -43 | 12.50 | yes |
| f3 | ff_hot | 19.429 | 19.352 | 19.301 | 128 | yes | 0.4 | 57 | 223 | 167 | 15.83 | yes |
| f3 | sf_hot | 18.839 | 18.757 | 18.751 | 88 | yes | 4.5 | 65 | 85 | 66 | 14.11 | yes |
| f3 | fs_cold | 16.546 | 16.499 | 16.969 | 470 | yes | 0.9 | 230 | -23 | -26 | 13.27 | yes |
| f4 | tt | 20.486 | 19.937 | 19.793 | 693 | no | 0.4 | 142 | 102 | 33 | 14.34 | yes |
| f4 | ss_cold | 19.785 | 19.342 | 19.700 | 443 | yes | 1.0 | 220 | -24 | -47 | 12.67 | yes |
| f4 | ff_hot | 21.398 | 20.547 | 20.290 | 1108 | no | 0.9 | 45 | 249 | 207 | 16.17 | yes |
| f4 | sf_hot | 21.155 | 20.442 | 20.198 | 957 | no | 0.5 | 52 | 110 | 86 | 14.29 | yes |
| f4 | fs_cold | 19.162 | 18.749 | 18.885 | 413 | yes | 0.6 | 217 | -3 | -25 | 13.52 | yes |
| f5 | tt | 20.281 | 20.061 | 19.961 | 320 | yes | 0.4 | 145 | 95 | 10 | 14.26 | yes |
| f5 | ss_cold | 19.085 | 18.927 | 19.489 | 562 | no | 1.0 | 222 | -29 | -52 | 12.60 | yes |
| f5 | ff_hot | 21.668 | 21.285 | 21.113 | 555 | no | 1.1 | 47 | 239 | 163 | 16.04 | yes |
| f5 | sf_hot | 21.274 | 20.980 | 20.848 | 426 | yes | 1.0 | 54 | 100 | 55 | 14.22 | yes |
| f5 | fs_cold | 18.742 | 18.576 | 18.819 | 243 | yes | 0.5 | 219 | -9 | -36 | 13.43 | yes |
| g1 | tt | 33.299 | 33.253 | 33.279 | 46 | yes | 0.2 | 122 | 135 | -40 | 8.72 | yes |
| g1 | ss_cold | 30.392 | 30.407 | 30.980 | 588 | no | 0.2 | 202 | 3 | -70 | 7.82 | yes |
| g1 | ff_hot | 36.340 | 36.081 | 35.986 | 354 | yes | 1.1 | 20 | 286 | 50 | 9.82 | yes |
| g1 | sf_hot | 35.379 | 35.246 | 35.192 | 187 | yes | 18.9 | 27 | 146 | -12 | 8.79 | yes |
| g1 | fs_cold | 29.971 | 29.987 | 30.310 | 339 | yes | 0.5 | 200 | 24 | -60 | 8.26 | yes |
| g2 | tt | 33.818 | 33.800 | 33.832 | 32 | yes | 0.8 | 110 | 144 | -40 | 8.73 | yes |
| g2 | ss_cold | 30.759 | 30.797 | 31.400 | 641 | no | 0.6 | 201 | 3 | -70 | 7.83 | yes |
| g2 | ff_hot | 36.956 | 36.855 | 36.757 | 199 | yes | 0.8 | -2 | 305 | 52 | 9.83 | yes |
| g2 | sf_hot | 35.873 | 35.829 | 35.796 | 77 | yes | 0.9 | 8 | 162 | -11 | 8.80 | yes |
| g2 | fs_cold | 30.427 | 30.474 | 30.815 | 388 | yes | 0.6 | 196 | 27 | -60 | 8.27 | yes |
| g3 | tt | 36.400 | 36.014 | 35.821 | 579 | no | 0.4 | 96 | 164 | -51 | 8.78 | yes |
| g3 | ss_cold | 33.532 | 33.251 | 33.437 | 281 | yes | 0.8 | 180 | 26 | -76 | 7.84 | yes |
| g3 | ff_hot | 39.404 | 38.426 | 37.906 | 1498 | no | 0.4 | -10 | 322 | 33 | 9.83 | yes |
| g3 | sf_hot | 38.874 | 38.369 | 38.031 | 843 | no | 0.8 | -3 | 181 | -28 | 8.79 | yes |
| g3 | fs_cold | 32.840 | 32.586 | 32.683 | 254 | yes | 0.6 | 178 | 49 | -66 | 8.30 | yes |
| h1 | tt | 32.411 | 32.505 | 32.645 | 234 | yes | 0.6 | 134 | 120 | -31 | 8.73 | yes |
| h1 | ss_cold | 29.257 | 29.393 | 30.611 | 1354 | no | 0.6 | 220 | -16 | -65 | 7.84 | yes |
| h1 | ff_hot | 35.572 | 35.639 | 35.656 | 84 | yes | 0.8 | 28 | 275 | 61 | 9.83 | yes |
| h1 | sf_hot | 34.287 | 34.367 | 34.483 | 196 | yes | 0.9 | 37 | 133 | -1 | 8.80 | yes |
| h1 | fs_cold | 29.090 | 29.233 | 29.852 | 762 | no | 0.4 | 216 | 7 | -54 | 8.27 | yes |
| h2 | tt | 33.235 | 33.343 | 33.500 | 265 | yes | 0.6 | 118 | 142 | -24 | 8.75 | yes |
| h2 | ss_cold | 29.827 | 29.990 | 31.929 | 2102 | no | 0.3 | 242 | -27 | -61 | 7.85 | yes |
| h2 | ff_hot | 36.501 | 36.638 | 36.644 | 143 | yes | 0.3 | -20 | 326 | 76 | 9.86 | yes |
| h2 | sf_hot | 35.140 | 35.252 | 35.351 | 211 | yes | 0.4 | 1 | 173 | 8 | 8.83 | yes |
| h2 | fs_cold | 29.840 | 30.021 | 30.643 | 803 | no | 0.8 | 222 | 9 | -49 | 8.29 | yes |
| k1 | tt | 34.890 | 34.876 | 34.891 | 15 | yes | 0.6 | 92 | 168 | -34 | 8.75 | yes |
| k1 | ss_cold | 31.498 | 31.553 | 32.490 | 992 | no | 1.2 | 221 | -8 | -67 | 7.85 | yes |
| k1 | ff_hot | 38.061 | 38.142 | 38.045 | 97 | yes | 0.3 | -50 | 358 | 67 | 9.87 | yes |
| k1 | sf_hot | 36.912 | 36.944 | 36.895 | 49 | yes | 0.6 | -29 | 204 | -1 | 8.84 | yes |
| k1 | fs_cold | 31.386 | 31.442 | 31.794 | 408 | yes | 0.4 | 200 | 30 | -56 | 8.29 | yes |
| k2 | tt | 34.961 | 35.092 | 35.093 | 132 | yes | 0.6 | 133 | 178 | 42 | 9.05 | yes |
| k2 | ss_cold | 32.027 | 32.256 | 32.894 | 867 | no | 0.6 | 273 | 2 | -27 | 8.09 | yes |
| k2 | ff_hot | 37.350 | 37.614 | 37.494 | 264 | yes | 0.3 | -22 | 369 | 214 | 10.23 | yes |
| k2 | sf_hot | 36.740 | 36.795 | 36.758 | 55 | yes | 0.5 | 6 | 214 | 93 | 9.13 | yes |
| k2 | fs_cold | 31.828 | 32.053 | 32.306 | 478 | yes | 0.7 | 244 | 39 | -9 | 8.56 | yes |
| k3 | tt | 37.935 | 37.806 | 37.590 | 345 | yes | 0.4 | 106 | 205 | 25 | 9.06 | yes |
| k3 | ss_cold | 34.928 | 34.956 | 35.157 | 229 | yes | 0.7 | 252 | 22 | -40 | 8.09 | yes |
| k3 | ff_hot | 40.325 | 40.245 | 39.873 | 452 | yes | 0.3 | -52 | 402 | 201 | 10.25 | yes |
| k3 | sf_hot | 40.067 | 39.812 | 39.455 | 612 | no | 1.1 | -25 | 246 | 75 | 9.14 | yes |
| k3 | fs_cold | 34.559 | 34.577 | 34.618 | 59 | yes | 0.3 | 221 | 61 | -22 | 8.56 | yes |
| m1 | tt | 34.331 | 34.227 | 34.108 | 223 | yes | 0.6 | 161 | 188 | 223 | 9.40 | yes |
| m1 | ss_cold | 32.460 | 32.537 | 32.889 | 429 | yes | 0.6 | 311 | 10 | 75 | 8.36 | yes |
| m1 | ff_hot | 37.322 | 37.408 | 37.261 | 147 | yes | 0.4 | -5 | 380 | 421 | 10.67 | yes |
| m1 | sf_hot | 35.973 | 35.974 | 35.806 | 168 | yes | 1.0 | 27 | 225 | 284 | 9.46 | yes |
| m1 | fs_cold | 32.142 | 32.108 | 32.191 | 83 | yes | 0.4 | 275 | 48 | 111 | 8.87 | yes |
| m2 | tt | 34.959 | 34.749 | 34.581 | 378 | yes | 0.5 | 154 | 195 | 220 | 9.40 | yes |
| m2 | ss_cold | 33.040 | 33.058 | 33.311 | 271 | yes | 0.6 | 305 | 15 | 73 | 8.36 | yes |
| m2 | ff_hot | 38.026 | 38.004 | 37.789 | 237 | yes | 0.8 | -14 | 389 | 419 | 10.68 | yes |
| m2 | sf_hot | 36.691 | 36.584 | 36.353 | 338 | yes | 1.1 | 19 | 234 | 282 | 9.46 | yes |
| m2 | fs_cold | 32.694 | 32.590 | 32.614 | 104 | yes | 0.5 | 269 | 53 | 109 | 8.88 | yes |
| m3 | tt | 35.269 | 35.223 | 35.133 | 136 | yes | 0.7 | 146 | 187 | 119 | 9.23 | yes |
| m3 | ss_cold | 32.751 | 32.908 | 33.341 | 590 | no | 0.2 | 293 | 9 | 15 | 8.22 | yes |
| m3 | ff_hot | 37.338 | 37.462 | 37.287 | 175 | yes | 0.8 | -16 | 380 | 331 | 10.45 | yes |
| m3 | sf_hot | 36.689 | 36.699 | 36.529 | 170 | yes | 0.5 | 15 | 225 | 191 | 9.30 | yes |
| m3 | fs_cold | 32.460 | 32.599 | 32.752 | 292 | yes | 0.7 | 260 | 47 | 41 | 8.72 | yes |
| m4 | tt | 35.942 | 35.810 | 35.677 | 265 | yes | 0.7 | 139 | 194 | 115 | 9.23 | yes |
| m4 | ss_cold | 33.401 | 33.504 | 33.833 | 432 | yes | 0.6 | 287 | 15 | 11 | 8.22 | yes |
| m4 | ff_hot | 38.053 | 38.082 | 37.840 | 242 | yes | 0.3 | -24 | 388 | 328 | 10.46 | yes |
| m4 | sf_hot | 37.453 | 37.349 | 37.117 | 336 | yes | 0.7 | 6 | 233 | 188 | 9.30 | yes |
| m4 | fs_cold | 33.079 | 33.160 | 33.263 | 184 | yes | 0.4 | 254 | 53 | 38 | 8.72 | yes |
| n1 | tt | 33.590 | 33.496 | 33.413 | 177 | yes | 0.5 | 176 | 188 | 355 | 9.63 | yes |
| n1 | ss_cold | 31.175 | 30.979 | 31.208 | 229 | yes | 0.9 | 329 | 10 | 205 | 8.54 | yes |
| n1 | ff_hot | 39.090 | 39.139 | 39.024 | 115 | yes | 0.6 | 6 | 380 | 519 | 10.97 | yes |
| n1 | sf_hot | 36.281 | 36.265 | 36.101 | 180 | yes | 0.9 | 41 | 226 | 385 | 9.67 | yes |
| n1 | fs_cold | 31.008 | 30.864 | 30.916 | 144 | yes | 0.8 | 291 | 48 | 248 | 9.09 | yes |
| n2 | tt | 33.823 | 33.727 | 33.621 | 202 | yes | 0.8 | 168 | 188 | 288 | 9.51 | yes |
| n2 | ss_cold | 32.065 | 31.964 | 32.223 | 259 | yes | 0.8 | 320 | 10 | 127 | 8.45 | yes |
| n2 | ff_hot | 37.800 | 37.877 | 37.734 | 143 | yes | 0.3 | 0 | 380 | 469 | 10.81 | yes |
| n2 | sf_hot | 35.876 | 35.865 | 35.712 | 164 | yes | 0.7 | 34 | 226 | 334 | 9.56 | yes |
| n2 | fs_cold | 31.648 | 31.463 | 31.508 | 185 | yes | 0.5 | 283 | 48 | 172 | 8.97 | yes |
| n3 | tt | 33.526 | 33.469 | 33.396 | 130 | yes | 0.4 | 172 | 184 | 289 | 9.51 | yes |
| n3 | ss_cold | 31.795 | 31.727 | 32.054 | 327 | yes | 0.7 | 323 | 7 | 128 | 8.45 | yes |
| n3 | ff_hot | 37.474 | 37.589 | 37.481 | 115 | yes | 0.8 | 5 | 375 | 470 | 10.81 | yes |
| n3 | sf_hot | 35.531 | 35.569 | 35.446 | 123 | yes | 0.6 | 39 | 221 | 335 | 9.56 | yes |
| n3 | fs_cold | 31.386 | 31.253 | 31.324 | 133 | yes | 0.5 | 286 | 45 | 173 | 8.97 | yes |
| p1 | tt | 33.819 | 33.650 | 33.639 | 180 | yes | 0.7 | 163 | 135 | 7 | 9.00 | yes |
| p1 | ss_cold | 31.214 | 31.331 | 31.815 | 601 | no | 0.4 | 245 | 6 | -44 | 8.00 | yes |
| p1 | ff_hot | 36.552 | 35.028 | 34.636 | 1916 | no | 0.3 | 59 | 283 | 133 | 10.25 | yes |
| p1 | sf_hot | 35.785 | 35.126 | 34.962 | 823 | no | 0.2 | 69 | 142 | 47 | 9.05 | yes |
| p1 | fs_cold | 30.709 | 30.803 | 31.061 | 352 | yes | 0.3 | 238 | 28 | -30 | 8.48 | yes |
| p2 | tt | 33.796 | 33.789 | 33.795 | 7 | yes | 0.7 | 134 | 135 | -36 | 8.84 | yes |
| p2 | ss_cold | 30.911 | 31.055 | 31.549 | 638 | no | 0.2 | 209 | 5 | -67 | 7.90 | yes |
| p2 | ff_hot | 36.808 | 36.033 | 35.770 | 1038 | no | 0.7 | 38 | 283 | 56 | 9.93 | yes |
| p2 | sf_hot | 35.882 | 35.624 | 35.572 | 310 | yes | 0.9 | 44 | 142 | -8 | 8.88 | yes |
| p2 | fs_cold | 30.483 | 30.627 | 30.913 | 430 | yes | 0.5 | 207 | 27 | -56 | 8.35 | yes |
| p3 | tt | 48.593 | 48.579 | 48.658 | 79 | yes | 0.8 | 161 | 135 | -58 | 6.78 | yes |
| p3 | ss_cold | 43.553 | 43.715 | 44.606 | 1053 | no | 0.3 | 242 | 5 | -76 | 6.07 | yes |
| p3 | ff_hot | 54.622 | 53.510 | 53.061 | 1561 | no | 1.1 | 58 | 283 | -4 | 7.69 | yes |
| p3 | sf_hot | 52.456 | 52.071 | 53.446 | 1375 | no | 0.6 | 68 | 142 | -43 | 6.85 | yes |
| p3 | fs_cold | 43.204 | 43.379 | 43.875 | 671 | no | 0.7 | 236 | 27 | -68 | 6.40 | yes |
| p4 | tt | 50.192 | 49.956 | 49.771 | 421 | yes | 0.7 | 145 | 157 | -61 | 6.84 | yes |
| p4 | ss_cold | 45.259 | 45.383 | 45.903 | 644 | no | 5.3 | 229 | 23 | -77 | 6.09 | yes |
| p4 | ff_hot | 56.116 | 53.741 | 50.882 | 5234 | no | 0.6 | 40 | 314 | -8 | 7.71 | yes |
| p4 | sf_hot | 54.326 | 53.482 | 53.470 | 856 | no | 1.5 | 50 | 171 | -47 | 6.86 | yes |
| p4 | fs_cold | 44.728 | 44.855 | 45.170 | 442 | yes | 0.8 | 223 | 47 | -69 | 6.43 | yes |
| q1 | tt | 5.435 | 4.966 | 4.625 | 810 | no | 4.2 | 164 | 142 | 138 | 8.89 | yes |
| q1 | ss_cold | 12.721 | 12.644 | 12.607 | 114 | yes | 2.8 | 255 | 11 | 14 | 7.78 | yes |
| q1 | ff_hot | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed |
| q1 | sf_hot | 1.180 | failed | failed | failed | failed | failed | 61 | failed | failed | 9.04 | failed |
| q1 | fs_cold | 9.094 | 8.906 | 8.697 | 397 | yes | 0.4 | 245 | 33 | 50 | 8.34 | yes |
| q2 | tt | 6.311 | 5.440 | 4.896 | 1415 | no | 7.0 | 149 | 158 | 127 | 8.96 | yes |
| q2 | ss_cold | 13.999 | 13.834 | 13.653 | 346 | yes | 4.8 | 243 | 24 | 2 | 7.84 | yes |
| q2 | ff_hot | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed | failed |
| q2 | sf_hot | 2.041 | failed | failed | failed | failed | failed | 44 | failed | failed | 9.10 | failed |
| q2 | fs_cold | 10.097 | 9.765 | 9.439 | 658 | no | 1.0 | 232 | 46 | 38 | 8.40 | yes |
| q3 | tt | 33.410 | 33.431 | 33.441 | 31 | yes | 0.3 | 165 | 144 | 36 | 9.03 | yes |
| q3 | ss_cold | 30.895 | 31.066 | 31.487 | 592 | no | 0.6 | 256 | 11 | -29 | 8.06 | yes |
| q3 | ff_hot | 35.849 | 35.186 | 35.023 | 826 | no | 0.7 | 51 | 296 | 190 | 10.25 | yes |
| q3 | sf_hot | 35.246 | 34.970 | 34.890 | 356 | yes | 20.0 | 64 | 155 | 83 | 9.11 | yes |
| q3 | fs_cold | 30.407 | 30.574 | 30.815 | 408 | yes | 0.6 | 246 | 33 | -12 | 8.53 | yes |
| q4 | tt | 34.647 | 34.400 | 34.271 | 376 | yes | 0.4 | 150 | 160 | 31 | 9.07 | yes |
| q4 | ss_cold | 32.146 | 32.179 | 32.406 | 260 | yes | 0.9 | 243 | 24 | -33 | 8.07 | yes |
| q4 | ff_hot | 37.171 | 35.813 | 35.454 | 1717 | no | 0.6 | 33 | 316 | 184 | 10.26 | yes |
| q4 | sf_hot | 36.715 | 35.935 | 35.674 | 1041 | no | 0.7 | 46 | 174 | 77 | 9.12 | yes |
| q4 | fs_cold | 31.540 | 31.574 | 31.688 | 148 | yes | 0.7 | 233 | 46 | -16 | 8.55 | yes |
| r1 | tt | 35.127 | 34.892 | 34.770 | 357 | yes | 0.6 | 155 | 173 | 110 | 9.22 | yes |
| r1 | ss_cold | 32.766 | 32.846 | 33.088 | 322 | yes | 0.5 | 272 | 22 | 9 | 8.21 | yes |
| r1 | ff_hot | 37.199 | 36.882 | 36.645 | 554 | no | 0.9 | 16 | 344 | 316 | 10.45 | yes |
| r1 | sf_hot | 36.727 | 36.341 | 36.114 | 613 | no | 0.4 | 37 | 198 | 178 | 9.29 | yes |
| r1 | fs_cold | 32.305 | 32.360 | 32.468 | 163 | yes | 0.6 | 252 | 48 | 35 | 8.71 | yes |
| r2 | tt | 34.512 | 34.387 | 34.323 | 189 | yes | 0.3 | 162 | 166 | 113 | 9.22 | yes |
| r2 | ss_cold | 32.159 | 32.297 | 32.625 | 466 | yes | 0.3 | 277 | 16 | 12 | 8.21 | yes |
| r2 | ff_hot | 36.540 | 36.393 | 36.202 | 338 | yes | 20.6 | 25 | 335 | 319 | 10.45 | yes |
| r2 | sf_hot | 36.009 | 35.783 | 35.618 | 391 | yes | 0.9 | 45 | 190 | 182 | 9.29 | yes |
| r2 | fs_cold | 31.738 | 31.860 | 32.029 | 291 | yes | 5.3 | 258 | 43 | 37 | 8.70 | yes |
| r3 | tt | 34.221 | 33.784 | 33.622 | 599 | no | 0.4 | 170 | 173 | 214 | 9.39 | yes |
| r3 | ss_cold | 32.417 | 32.376 | 32.546 | 170 | yes | 0.2 | 290 | 22 | 71 | 8.35 | yes |
| r3 | ff_hot | 37.090 | 36.784 | 36.598 | 492 | no | 0.3 | 28 | 344 | 411 | 10.68 | yes |
| r3 | sf_hot | 35.939 | 35.574 | 35.361 | 578 | no | 7.4 | 50 | 198 | 275 | 9.45 | yes |
| r3 | fs_cold | 31.943 | 31.723 | 31.725 | 220 | yes | 0.6 | 267 | 48 | 105 | 8.87 | yes |
| r4 | tt | 34.649 | 34.486 | 34.387 | 262 | yes | 0.5 | 161 | 177 | 161 | 9.30 | yes |
| r4 | ss_cold | 32.454 | 32.575 | 32.937 | 483 | yes | 0.4 | 294 | 12 | 39 | 8.28 | yes |
| r4 | ff_hot | 36.932 | 36.934 | 36.772 | 162 | yes | 1.0 | 8 | 359 | 371 | 10.55 | yes |
| r4 | sf_hot | 36.021 | 35.958 | 35.794 | 227 | yes | 0.6 | 35 | 209 | 233 | 9.37 | yes |
| r4 | fs_cold | 32.100 | 32.182 | 32.304 | 204 | yes | 0.3 | 266 | 44 | 69 | 8.78 | yes |
| n1 (7 inputs) | tt | 33.590 | 33.496 | 33.413 | 202 | yes | 0.5 | 176 | 188 | 355 | 9.63 | yes |
| n1 (7 inputs) | ss_cold | 31.175 | 30.979 | 31.208 | 255 | yes | 0.9 | 329 | 10 | 205 | 8.54 | yes |
| n1 (7 inputs) | ff_hot | 39.090 | 39.139 | 39.024 | 273 | yes | 1.0 | 6 | 380 | 517 | 10.97 | yes |
| n1 (7 inputs) | sf_hot | 36.281 | 36.265 | 36.101 | 297 | yes | 0.9 | 41 | 226 | 385 | 9.67 | yes |
| n1 (7 inputs) | fs_cold | 31.008 | 30.864 | 30.916 | 177 | yes | 0.8 | 291 | 48 | 248 | 9.09 | yes |
| r4 (7 inputs) | tt | 34.649 | 34.486 | 34.387 | 262 | yes | 0.9 | 161 | 177 | 161 | 9.30 | yes |
| r4 (7 inputs) | ss_cold | 32.454 | 32.575 | 32.937 | 483 | yes | 0.8 | 294 | 12 | 39 | 8.28 | yes |
| r4 (7 inputs) | ff_hot | 36.932 | 36.934 | 36.772 | 363 | yes | 1.0 | 8 | 359 | 368 | 10.55 | yes |
| r4 (7 inputs) | sf_hot | 36.021 | 35.958 | 35.794 | 358 | yes | 0.9 | 35 | 209 | 233 | 9.37 | yes |
| r4 (7 inputs) | fs_cold | 32.100 | 32.182 | 32.304 | 204 | yes | 0.6 | 266 | 44 | 69 | 8.78 | yes |
| final | tt | 33.816 | 33.758 | 33.714 | 102 | yes | 0.4 | 176 | 188 | 360 | 9.78 | yes |
| final | ss_cold | 31.497 | 31.374 | 31.682 | 308 | yes | 0.5 | 329 | 10 | 211 | 8.56 | yes |
| final | ff_hot | 39.491 | 39.550 | 39.468 | 82 | yes | 0.5 | 7 | 380 | 521 | 11.25 | yes |
| final | sf_hot | 37.277 | 37.293 | 37.207 | 86 | yes | 0.7 | 41 | 225 | 387 | 9.84 | yes |
| final | fs_cold | 30.934 | 30.838 | 30.940 | 102 | yes | 0.7 | 291 | 48 | 254 | 9.20 | yes |

## What the runs show

With three inputs, eight candidates stay within 488 ps at all five corners: m1, m2, m4, n1, n2, n3, r2 and r4. Of these, n1, n2, n3, r2 and r4 also keep every margin at or above zero, though n2's pair has only 0.4 mV at A at ff_hot. With seven inputs n1 gives 177 to 297 ps and r4 204 to 483 ps. The seven inputs raise the variation at ff_hot and sf_hot (n1 from 115 to 273 ps at ff_hot, r4 from 162 to 363 ps), because there the longest delay lies at 193.75 mV and not at A. The three-input figures of the other candidates can therefore understate the delay bench's figure at the hot corners. n1's least margins are 6 mV for the pair at A at ff_hot and 10 mV for the tail at B at ss_cold, and r4's are 8 and 12 mV. n1 draws 8.5 to 11.0 uA and r4 8.3 to 10.6 uA. final, the committed comparator, keeps n1's least margins (7 mV for the pair at A at ff_hot and 10 mV for the tail at B at ss_cold), varies by 82 to 308 ps over three inputs and draws 8.6 to 11.3 uA.

The nMOS common-source stage (fold_a, f1, q1 and q2) is where runs failed. At ff_hot STOP rose before the ramp reached vin in every cycle at every input, by 1.5 to 205 ns, and in q1 and q2 also at sf_hot at mid-span and B, by up to 1.8 ns. Where they completed, these candidates gave delays of 1.2 to 14 ns that fall from A to B and variations of 114 to 1415 ps. The pMOS stage at the mirror's current density (f2 against f1, q3 and q4 against q1 and q2) gave 19 to 37 ns and no failed run in any of the 29 candidates that have it.

The top of the window is the tail at B at ss_cold. With 2 um bias diodes (fold_a to f5) the tail lies 24 to 42 mV under its vdss there. With 8 um diodes and half the tail current (g1 to k1) it ranges from 27 mV under to 26 mV over, rising with a wider pair (g1 3 mV, g3 26 mV) and falling with a narrower or shorter one (h1 -16 mV, h2 -27 mV, k1 -8 mV). With 16 um diodes it is 2 to 24 mV. Where the tail is under its vdss at B, the delay at B at ss_cold jumps 0.9 to 1.9 ns over mid-span in f3, h1, h2 and k1, which gives their largest variations (893 to 2102 ps). The same end still sets r4's variation at ss_cold, where the delay rises by 0.31 ns from 593.75 mV to B.

The bottom of the window is the pair at A at ff_hot, and the fold voltage sets it for a short pair. At 0.13 um the pair is 22 to 52 mV under its vdss with the fold nodes at 80 and 50 mV (k1 to k3), 5 to 24 mV under at 25 to 35 mV (m1 to m4), and 0.4 to 6 mV over at 15 to 20 mV (n1 to n3). At 0.15 and 0.2 um with 25 to 35 mV (r1 to r4) it is 8 to 28 mV over, and the 1 um pairs (p1 to p4) keep 38 to 59 mV at 60 to 80 mV. A pair under its vdss at A did not by itself show in the three-input delays, since k1 is 50 mV under at ff_hot with 97 ps of variation there. The fold voltage also sets the common-gate devices' margin at ss_cold. It is negative in every candidate with the fold nodes at 50 mV or more and the pMOS stage, and it rises from 9 to 15 mV at 35 mV (m3, m4, r1, r2) to 205 mV at 15 mV (n1).

The 1 um pairs of p1 to p4 give 1038 to 5234 ps at ff_hot, and the 0.5 um pairs of g3, q3 and q4 826 to 1717 ps, each with the delay falling from A to B. The 0.5 um pairs of f3 and g1 stay at 128 and 354 ps there, and the 0.13 to 0.2 um pairs with 16 um diodes give 115 to 554 ps. Halving the tail current with wider diodes (g1 against f3) lengthened the delay at tt from 18.0 to 33.3 ns and cut the supply there from 14.0 to 8.7 uA. Cutting the common-gate current to 0.7 of the tail (p3 against p1) saved 2.2 uA at tt, but lengthened the delay to 49 ns and raised the variation at ss_cold and sf_hot to 1053 and 1375 ps. The neutralizing devices of f4 raised f2's variation at tt, ff_hot and sf_hot (to 693, 1108 and 957 ps) and lowered it at ss_cold (562 to 443 ps).

The candidates f1 to f5, with the 2 uA tail, draw 12.3 to 16.2 uA, more than the comparator's 14 uA of fracdelay-sizer architecture, Budgets, at one to three corners each. fold_a draws 8.0 to 9.3 uA, and the candidates with the 1 uA tail 6.1 to 11.0 uA. In every completed run STOP was low at every START, and the cycle-3 delay differs from cycle 1's by at most 20.6 ps.

## Not run

- Extracted netlists, mismatch samples (the row delay_variation_mismatch), noise and the reset rows. Every figure is on the schematic with nominal devices.
- Seven inputs for any candidate other than n1 and r4.
- Seven inputs for final. The delay bench runs them, with 114 to 324 ps at the five corners at 8a98f47.
- The supply with vin anywhere but at A, and any corner beyond the five of the specification.
