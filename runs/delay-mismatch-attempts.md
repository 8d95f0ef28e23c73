# Attempts at delay_variation_mismatch

vtc_comparator meets delay_variation at the five corners on the schematic but misses delay_variation_mismatch: in the row's 20 samples at tt, 9 spread their delay over the seven inputs by more than 488 ps, the worst by 1318.8 ps (sample 19, `signoff run signoff/vtc.toml` in the clean-clone CI run of commit a3eb578). Comparator offset under mismatch (runs/comparator-mismatch.md) traces most of it to the change of the trip offset from A to B, 1.07 mV standard deviation in 12 DC samples, which follows the 0.13 um pair's drain-source voltage as the input moves over 600 mV. That study found the change halved with a longer pair of the same W/L, and the static offset lowered by larger common-gate devices. We tried three sizings, each a change of the table [comparator] in sizing/vtc.toml, sized by `make size`, blessed into the working tree, and run with

    signoff sim signoff/vtc.toml delay --schematic

on the tree of commit f28374c, which runs the delay bench at the five corners and on the row's 20 mismatch samples at tt. Each run took 2 min 40 s to 3 min on 8 cores. The tool's window check passed for every attempt. The committed sizes were restored afterwards, and none of the attempts was kept.

| Sizing | Pair (W/L um, fingers) | Common-gate devices (W/L um) | Variation at the five corners (ps) | Delays (ns) | Mismatch, 20 samples at tt |
|---|---|---|---|---|---|
| committed | 100/0.13, 20 | 4/1 | 114 to 324 (ss_cold) | 31 to 40 | 61 to 1319 ps, 9 over 488 |
| 1, longer pair | 154.07/0.2, 31 | 4/1 | 585 to 677 (sf_hot) | 30.9 to 40.0 | 104 to 1660 ps, 10 over 488 |
| 2, much longer pair | 300/0.4, 60 | 4/1 | 463 to 3571 (ff_hot) | 35.0 to 47.8 | 127 to 6740 ps, 17 over 488 |
| 3, large common-gate devices | 100/0.13, 20 | 16/4 | 191 to 1930 (sf_hot) | 48.6 to 58.2 | 2 samples never fire at A in cycle 3 |

| Attempt | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| 1 | 627.3 | 617.2 | 587.3 | 677.3 | 585.3 |
| 2 | 513.7 | 573.2 | 3571.3 | 3169.4 | 463.0 |
| 3 | 486.2 | 946.8 | 1268.8 | 1929.8 | 191.1 |

Every attempt made the nominal variation worse, and the two that kept the comparator firing made the mismatch row worse too. The longer pairs did not bring the DC study's smaller offset change into the delay, because their larger gate and n-well area loads the tail node, which follows the ramp until the crossing. At A the ramp starts only 94 mV under vin, so the tail node has the least time to settle there, and the delay at A grows with the pair's area (attempt 1 is slowest at A at every corner, 0.6 ns over the fastest input). The common-gate devices of attempt 3 slow the fold nodes, lengthen every delay by about 18 ns, and in 2 of the 20 samples STOP does not rise before the bench's run ends at A.

So the row is not met by a sizing of this topology. The pair must stay small for the nominal row, and a small pair's offset follows its drain-source voltage. A pair whose drain-source voltage does not move with the input, for example with its drains or fold nodes bootstrapped to the common source, would be the next step, and it is a change of topology, not of sizing. The row stays on the pending list with the committed design's figure. This is the analysis and three attempts that the rule asks for, but we have not shown that no topology reaches the row, so it is not marked out of reach.
