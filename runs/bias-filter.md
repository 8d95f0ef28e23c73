# Bias filter pole of vtc_ramp

M4's gate is fed from the ibias node through mf, a 0.3/40 um pMOS with its gate at vss, onto the 2 pF decoupling capacitor c2. The table gives mf's small-signal resistance at the operating point with START low, M4's gate capacitance there, and the pole that the resistance makes with c2 and M4's gate together. M4 is 21.8/4 um since the cascode repair, so its gate is now close to a third of the node. The resistance follows the pMOS threshold and v(ibias), and the pole moves by a factor of three over the corners. It stays in the kHz range at all five.

| Corner | v(ibias) (V) | Filter (MOhm) | mf with 1 mV either way (MOhm) | M4's gate (pF) | Pole (kHz) |
|---|---|---|---|---|---|
| tt | 0.749 | 3.49 | 3.49 | 0.618 | 17.4 |
| ss_cold | 0.624 | 7.76 | 7.76 | 0.620 | 7.8 |
| ff_hot | 0.889 | 2.51 | 2.50 | 0.615 | 24.3 |
| sf_hot | 0.743 | 3.54 | 3.54 | 0.608 | 17.2 |
| fs_cold | 0.648 | 5.39 | 5.39 | 0.627 | 11.2 |

The fourth column is a second simulation of the same device alone, biased at the operating point's v(ibias), with 1 mV applied each way across it and the resistance taken from the difference of the two currents. The two agree within 0.4 %. A one-sided 1 mV test would read low where the gate and junction leakage of the device adds to the channel current.

The table was printed by `PYTHONPATH=. .venv/bin/python runs/bias-filter/pole.py` at commit 951697e, on the committed schematic netlist cells/vtc_ramp/vtc_ramp.spice. The MIM corner of c2 was not applied to the pole, and the extracted netlist was not run. With the first cut's 1 pF and its 5.6/4 um M4 the pole lay between 3.8 and 47.5 kHz, counting c2 alone, as printed by the same command at commit ef9dd0b. v(ibias) now sits higher because m5 works at a gm/ID of 14 instead of 8, so mf has more gate drive and less resistance. With the larger capacitance the pole now lies lower than before at four corners and higher at ss_cold (7.8 against 3.8 kHz), a narrower range.
