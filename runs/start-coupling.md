# START's coupling to the ramp and to vbf

In the first layout of vtc_ramp the ramp's Metal4 trunk lay on the track next to START for 48.7 um and next to START_B for 31.1 um (Design review of the plan, R14). The layout now keeps START and START_B off every track next to a signal net, so they have neighbours only in each other and the supplies. The table gives the wiring capacitance from the extracted netlist, summed over every capacitor between the two nets, and the ramp's pedestal at the release of reset at tt.

The pedestal is measured on the ramp bench's third cycle. The straight line through the ramp's crossings of A and B is taken back to the middle of START's rising edge, and v(ramp) 1 ns before START is subtracted. This is the offset that a conversion sees, and it includes the reset switch's own charge and the first nanoseconds of the current source.

| Layout | Ramp to START (fF) | Ramp to START_B (fF) | vbf to START (fF) | vbf to START_B (fF) | Pedestal, extracted (mV) | Pedestal, schematic (mV) |
|---|---|---|---|---|---|---|
| before, commit d866ba8 | 11.071 | 7.729 | 0.167 | 0.060 | -1.393 | -1.136 |
| after, commit 951697e | 0.028 | 0.096 | 0.024 | 0.066 | -1.034 | -1.301 |

Every row was printed by

    PYTHONPATH=. .venv/bin/python runs/start-coupling/study.py --netlist NETLIST --raw RAMP_RAW

with the extracted netlist and the tt waveform of `signoff sim signoff/vtc.toml ramp --corner tt` at each commit, and without `--netlist` for the waveform of the same command with `--schematic`. Each commit was built in a separate work tree with `make netlists layout`.

The 18.8 fF to START and START_B added only -0.26 mV to the pedestal, because START's rising edge and START_B's falling edge couple with opposite signs and mostly cancel. The rest of the pedestal, -1.1 to -1.3 mV, is the reset switch's channel charge and gate-drain coupling, and it is the same in every cycle. The coupling that mattered more was on vbf. By a hand estimate, 0.1 fF to START steps vbf by 0.1 fF x 1.2 V / 2.6 pF = 0.046 mV on every edge, about half of that stays as an offset once the bias filter has settled (the filter keeps vbf's mean on ibias's), and at M4's gm/ID of 14 the ramp at B then moves by about 0.2 mV. That is why c2 is now 2 pF, and why vbf also keeps away from the nets that the dump moves.
