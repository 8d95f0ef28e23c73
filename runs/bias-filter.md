# Bias filter pole of vtc_ramp

M4's gate is fed from the ibias node through mf, a 0.3/40 um pMOS with its gate at vss, onto the 1 pF decoupling capacitor c2. The table gives mf's small-signal resistance at the operating point with START low, and the pole that it makes with the nominal 1 pF of c2. The resistance follows the pMOS threshold, so the pole moves by more than a decade over the corners, and it stays in the kHz range at all five.

| Corner | v(ibias) (V) | Filter (MOhm) | mf with 1 mV either way (MOhm) | Pole (kHz) |
|---|---|---|---|---|
| tt | 0.626 | 6.04 | 6.04 | 26.3 |
| ss_cold | 0.511 | 41.96 | 41.96 | 3.8 |
| ff_hot | 0.757 | 3.35 | 3.35 | 47.5 |
| sf_hot | 0.609 | 5.81 | 5.81 | 27.4 |
| fs_cold | 0.536 | 15.82 | 15.82 | 10.1 |

The fourth column is a second simulation of the same device alone, biased at the operating point's v(ibias), with 1 mV applied each way across it and the resistance taken from the difference of the two currents. The two agree to the printed digits. A one-sided 1 mV test reads up to 40 % low at ff_hot, because the gate and junction leakage of the device then adds to the channel current.

The table was printed by `PYTHONPATH=. .venv/bin/python runs/bias-filter/pole.py` at commit ef9dd0b, on the committed schematic netlist cells/vtc_ramp/vtc_ramp.spice. The MIM corner of c2 was not applied to the pole, and the extracted netlist was not run.
