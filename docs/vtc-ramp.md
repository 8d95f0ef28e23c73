# Ramp generator, vtc_ramp

The ramp generator charges a MIM capacitor from a cascoded pMOS current source while START is high and holds it at ground while START is low. It follows the PPM ADC paper, Section III-A, with two changes that are explained below. The sizes are a first cut, computed by `make size` from the paper's equations and one probe sweep of the kit's pMOS at tt, and the gm/ID tables will replace that probe.

## Circuit

| Device | Connection | Role |
|---|---|---|
| m5 | source vdd, gate ibias, drain x5 | reference device, two unit fingers |
| m6 | source x5, gate and drain ibias | reference cascode, two unit fingers |
| m4 | source vdd, gate vbf, drain x | current source, 2N unit fingers of m5 |
| m3 | source x, gate ibias, drain ramp | cascode, 2N unit fingers of m6 |
| mf | between ibias and vbf, gate vss | bias filter, a long pMOS in triode |
| c2 | vbf to vdd | decoupling of the filtered gate |
| c1 | ramp to vss | ramp capacitor |
| m2 | ramp to vss, gate start_b | reset switch, which also takes the source's current during reset |
| mip, min | start to start_b | inverter for the reset switch |

The reference is a self-biased cascode. The chip's bias generator sinks ibias from the node that drives the gates of m5 and m6, so a single reference current sets both the mirror and the cascode. m5 runs in strong inversion (gm/ID of 8) and m6 in weak inversion (gm/ID of 25), and the difference of their gate-source voltages sets the drain-source voltage of m5, which m4 copies. The cascode's gate therefore sits at the ibias node, and the ramp can rise to within about one overdrive of vdd before m3 leaves saturation. A stack of two diodes would have cost a threshold voltage of headroom, which at 1.14 V leaves no room for B.

M4's gate is fed from the ibias node through mf onto c2. The mirror's gain from the reference to the ramp grows with C, so the reference's noise would otherwise set a floor that no choice of C removes. The filter puts the bias pole between 4 and 47 kHz over the corners (runs/bias-filter.md), well below the ramp's noise window of a few MHz.

The paper steers the current with a series switch M1 between the cascode and the capacitor. A pMOS switch there can't pass the low end of the range. Its source then sits at its own gate-source voltage until the ramp rises past about 0.5 V, and from that point the cascode's drain capacitance is charged with the ramp, which bends the ramp in the middle of the span. Here the cascode drives the ramp node directly, and the reset switch m2 holds the node at ground and takes the 3.5 uA during reset. The source therefore stays saturated through reset, and its gates see no step at START. The ramp starts from the drop across m2, about 1 mV.

## Sizing

`make size` writes every step with its equation and reason into build/sizing/vtc_ramp.json.

| Step | Equation | Value |
|---|---|---|
| ramp capacitance for kT/C | C >= k T_max / v_ktc^2, 0.06 mV at 85 C | 1.374 pF |
| mirror ratio | N = ceil(C s / ibias) in half steps | 3.5 |
| ramp current | I = N ibias | 3.5 uA |
| ramp-node capacitance | C = I / s | 1.458 pF |
| ramp MIM | C less 20 fF for the comparator and 30 fF for devices and wiring | 1.408 pF, 30.59 um square |
| headroom | VDD_min - B | 446 mV |
| saturation voltages | 2I/gm3 + 2I/gm4 at gm/ID of 25 and 8 | 330 mV |
| unit fingers | half of ibias at the probe's current density | m4 and m5 0.80/4 um, m3 and m6 3.61/0.5 um |

The filter (0.3/40 um), the decoupling capacitor (1 pF), the reset switch (2/0.13 um) and the inverter are design choices in sizing/vtc.toml.

## Layout

The layout is drawn by `make layout` from the same sizing result, with the kit's PCells placed and routed by our laygo2 technology. The pMOS rows share one n-well tied to vdd, the nMOS row sits over a ptap1 strip, and the two MIM capacitors lie side by side on top. Every net has a Metal4 trunk in a channel between the nMOS and pMOS rows. The cell is 62.40 by 47.51 um (2965 um2), and it is clean in the kit's DRC and in LVS.

The extracted ramp is sensitive to a few femtofarads. vbf sits behind several megohms, so a capacitance from the ramp onto it drags M4's gate with every ramp and bows the current. The first layout had 3.4 fF between ramp and vbf, from two Metal3 wires side by side, the facing top plates of c1 and c2, and a few crossings, and its INL after extraction was 0.20 to 0.23 %. The sizing result therefore lists net pairs that the layout keeps apart (vbf from ramp, start and start_b, and ramp from ibias and x5). The generator keeps their trunks and wires off neighbouring tracks and puts a vdd shield on TopMetal1 between the capacitors' top plates.

## Results

The ramp bench runs START at 1 MS/s from a settled reset, with a 20 fF capacitor standing in for the comparator's input, and measures cycle 3. It ends when cycle 3's ramp ends, since a fourth cycle can't change the third. The figures below come from `signoff run signoff/vtc.toml` at commit ef9dd0b, on the extracted netlist, and from `signoff sim signoff/vtc.toml ramp --schematic` at the same commit.

| Corner | INL, extracted (%) | INL, schematic (%) | Slope (V/us) | A to B (ns) | Compliance (V) |
|---|---|---|---|---|---|
| tt | 0.061 | 0.066 | 2.401 | 249.9 | 0.980 |
| ss_cold | 0.069 | 0.067 | 2.184 | 274.7 | 0.941 |
| ff_hot | 0.059 | 0.075 | 2.661 | 225.5 | 1.015 |
| sf_hot | 0.059 | 0.065 | 2.400 | 249.9 | 0.895 |
| fs_cold | 0.072 | 0.075 | 2.396 | 250.5 | 0.941 |

Slope, A-to-B time and compliance are the extracted values. The ramp_inl row (at most 0.1 %) is met at every corner, and the stretch row (0.05 %) is missed everywhere. The remaining deviation is about 0.4 mV on the schematic and after extraction alike. The A-to-B time follows the MIM corner, 275 ns at cap_wcs and 225 ns at cap_bcs, as expected, and the slope calibration of the next release is meant to trim it. The extracted wiring adds 186 fF over the cell, of which the ramp node carries about 36 fF (from the change of slope at tt), and the ramp's parasitic estimate in sizing/vtc.toml was set from that extraction.

Mismatch, noise and the settling after compliance were not simulated here, because their benches come with the comparator.
