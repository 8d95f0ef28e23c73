# Time to sweep the lookup tables

`make lut` sweeps 30 tables, sg13_lv_nmos and sg13_lv_pmos at five processes and three temperatures, each holding five finger widths. One batch ngspice deck on one thread sweeps one finger width of one table: the 17 lengths side by side on common nodes, and at each of the five VSB values one DC sweep of VGS and VDS for each pair of their pieces (46 by 35 points in all), writing the PSP operating-point values of every length to binary raw files. A process pool runs the 150 decks side by side and writes each table once its five widths are in.

| Run | Cores | Wall time, median (min to max) | CPU time, median |
|---|---|---|---|
| `python -m fracdelay_sizer --build DIR lut --force --jobs 8`, finger axis | 8 | 145.4 s (137.3 to 173.1 s) | 989 s |
| the same at commit 8454497, 1 um fingers only | 8 | 82.3 s (77.3 to 93.7 s) | 574 s |
| `taskset -c 0,1 python -m fracdelay_sizer --build DIR lut --force --jobs 2`, finger axis, one run | 2 | 522.1 s | 1034 s |
| the same at commit 8454497, one run | 2 | 297.0 s | 573 s |

The two versions ran in turn, three pairs on 8 cores, and the ratio was taken pair by pair. On 8 cores the finger axis takes 1.78 times as long as one width did (median of the pairs, 1.55 to 2.10), within twice the time of one width, and 145 s against the 3 minutes that fracdelay-sizer architecture (section Budgets) gives the tables. The third pair, 2.10, ran while the interpolation study used one core beside it. Pinned to two cores, one pair ran, and the finger axis took 1.76 times as long, 8.7 minutes, so CI on a two-core machine spends about 4 minutes more before sizing than it did. Five widths cost 1.9 times the CPU of one, not five, because the steps of VGS and VDS are coarser where the spline allows and VDS = 0 is no longer swept (46 by 35 points where the uniform grid had 64 by 64), and because the raw files are binary.

The runs were timed from outside as whole processes, with the sweep of commit 4503b4d for the finger axis and of 8454497 for the earlier tables, on this machine (8 cores, Intel Xeon at 2.0 GHz). One deck of one finger width takes 6.2 s of one core (sg13_lv_pmos at tt, 27 C, 1 um, at commit 4503b4d), of which ngspice takes 5.5 s and reading its 30 raw files 0.2 s.

build/lut holds 900 MB of tables, 30 MB each with float32 values, and the decks and logs under build/lut/work. The raw files are deleted once read. A second `make lut` finds every table current and takes a few seconds.
