# Time to sweep the lookup tables

`make lut` sweeps 30 tables, sg13_lv_nmos and sg13_lv_pmos at five processes and three temperatures, each in one batch ngspice deck on one thread. A deck holds the 15 lengths side by side on common nodes and runs a nested DC sweep of VGS and VDS (64 by 64 points) at each of the five VSB values, writing the PSP operating-point values of every length. A process pool runs the decks side by side.

| Run | Cores | Wall time, median of 3 (min to max) | CPU time, median |
|---|---|---|---|
| `python -m fracdelay_sizer --build DIR lut --force --jobs 8` | 8 | 83.5 s (68.8 to 87.6 s) | 552 s |
| `taskset -c 0,1 python -m fracdelay_sizer --build DIR lut --force --jobs 2` | 2 | 266.5 s (243.8 to 267.2 s) | 526 s |

The budget of fracdelay-sizer architecture (section Budgets) is 3 minutes for the 30 tables, and the sweep takes 1.4 minutes on 8 cores. On two cores it takes 4.4 minutes, so CI on a two-core machine spends that much more before sizing. Eight jobs finish in 0.31 times the wall time of two (the median of the three paired ratios), not 0.25. Part of the difference is the pool's last round, which holds only 6 of the 30 tables, and part is the CPU time, 6 % higher with 8 jobs running at once.

The runs were timed from outside as whole processes, three pairs run in turn, at commit 3f6f28d, on this machine (8 cores, Intel Xeon at 2.0 GHz). In the first few minutes a single-threaded script of the interpolation study and short tests ran beside them, which widens the spread of the 8-core runs. One table on its own takes 15.2 s of one core (sg13_lv_nmos at tt, 27 C, at commit f289832).

build/lut holds 406 MB of tables, 13.5 MB each with float32 values, and 1.2 MB of decks and logs under build/lut/work. The sweep's text output, 20 times the size of a table, is deleted once the table is written. A second `make lut` finds every table current and takes 2 to 3 s.
