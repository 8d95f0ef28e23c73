# Comparator

vtc_comparator raises STOP when the ramp passes vin. It keeps the paper's subthreshold pMOS input pair and its common-source stage (PPM ADC paper, Section III-B), but the pair's drains no longer see diode loads. They are folded into two low-ohmic nodes, fr and fv, that sit at a fixed 15 to 25 mV whatever the input, and the signal current goes up through nMOS common-gate devices into a pMOS mirror. The mirror's output dv drives a pMOS common-source stage and an inverter.

| Device | Size (W/L um, fingers) | Role |
|---|---|---|
| mb, rb | 3.43/4, 1; 140 kOhm | one finger of the ramp's reference M5 over the same degeneration, so it carries ibias / 2 |
| mnb, mnp | 2/2, 1 | the nMOS diode vbn and its copy into the pMOS diode |
| mpd | 16/2, 4 | the pMOS diode vbp, deep in weak inversion |
| mt | 32/2, 8 | the tail |
| mr, mv | 100/0.13, 20 | the pair, n-well on the common source tail |
| rr, rv | rhigh 2/11.99 | the fold sinks, 8.6 kOhm each |
| mpb, mcb, rcb | 40/2, 10; 4/1; 12 kOhm | the common-gate bias, mcb over rcb being a copy of a common-gate device over its sink |
| mcr, mcv | 4/1, 1 | the common-gate devices |
| mlr, mlv | 2/1, 1 | the mirror, diode on the ramp side |
| mcs, mcl | 1.6/1; 4/2, 2 | the common-source stage at the mirror's current density, and its sink from vbn |
| mip, min | 1/0.13; 0.5/0.13 | the output inverter |

The sizes are design choices, in the table [comparator] of sizing/vtc.toml. `make size` turns them into currents and resistor lengths (doc/vtc-comparator-sizing.md), and `make netlists` writes vtc_comparator and the converter vtc, which is vtc_ramp and vtc_comparator with the ports of the architecture. mb follows the ramp's reference finger, now 3.43 um wide.

The sizing counts its currents from the 0.5 uA of mb, but the copy mnb to mnp runs nearly 40 % high at tt, because mnp's drain sits 0.6 V above mnb's. Everything biased from vbp follows it. At tt with the ramp input and vin at mid-span (`runs/comparator-trip/trip.py --currents` at commit 04abe8d) the tail carries 1.42 uA, each side of the pair 0.71 uA, the common-gate devices 2.23 uA and the common-source stage 1.52 uA, against 1.0, 0.5, 1.25 and 1.0 uA in the sizing. The fold nodes then sit at about 25 mV (2.94 uA through 8.6 kOhm) instead of 15 mV. The figures below are those of the circuit as it is.

The sizing now predicts that gain from the lookup tables. mnp is read at mnb's gate voltage with its drain at vdd less mpd's gate-source voltage, and mt at mpd's gate voltage with the drain-source voltage that the pair leaves it. At tt this gives a mirror gain of 1.39 and a tail of 1.40 uA at mid-span, and the pair's gm at half that tail, 18.76 uS, lies within 1.3 % of the operating-point gm of mr at balance in ngspice (`make check-predictions`). From the same operating points the tool checks the input window at both ends at every corner (Design review of the plan, R3), and stops with an error that names the corner and the end where the pair or the tail would leave saturation. The pair keeps A + V_SG - V_F - 2 I / gm, least 68 mV at ff_hot, and the tail keeps VDD - B - V_SG - 2 I / gm, least 32 mV at ss_cold (`make size`, doc/vtc-comparator-sizing.md). These use 2 I / gm as the saturation voltage, which lies below PSP's vdss in weak inversion, so the margins that the delay bench reads (Results) are smaller. The pair's gm is not yet derived from a delay target, and the other sizes stay design choices.

## Operation

While the ramp is below vin, the ramp side of the pair carries the whole tail. mcr then carries less current than mcv, so the mirror delivers less than mcv sinks and dv sits low, near fv. mcs is on, x is high and STOP is low. As the ramp passes vin the tail moves over to mv, the common-gate currents cross, and the mirror lifts dv until mcs turns off. mcl then pulls x down and STOP rises.

During reset the ramp is at ground, so the pair is switched hard to the ramp side for every input (at A the ramp is 94 mV under vin, about 2.8 n kT/q). Every node of the comparator settles within a few ns of the ramp's fall, so each cycle starts from the same state. The delay in cycle 1 and in cycle 3 differ by at most 1 ps at A, mid-span and B at every corner.

## Why it holds its delay

The plain stage of the paper put its load capacitance on nodes whose voltage follows the input common mode, and the pair's state at START depended on vin and on the previous cycle (Design review of the plan, R24 and R25). In this stage nothing after the pair moves with the common mode.

- The pair's n-well is its common source, so there is no body effect and its gm is set by the tail current alone.
- Its drains sit on fr and fv, which stay at the same voltage over the whole range. The common-gate devices, the mirror and the common-source stage see the same voltages and currents at every input.
- The pair is short (0.13 um). What still follows the input is the pair's own capacitance between gate, drain and well, whose charge current scales with the ramp's slope and with the gate area. Pairs of 0.2 um (r1 to r3) made the delay at A up to 0.6 ns longer than at B, and pairs of 0.5 and 1 um moved it by 0.8 to 5.2 ns at the hot corners (Folded comparator candidates (runs/comparator-topology.md)).
- The tail is a wide, long pMOS in weak inversion, so its current changes little as the pair's source rises towards B. The top end of the window at ss_cold still lengthens the delay at B there, by 0.30 ns over the input below it.

The static trip point moves by 0.16 to 0.20 mV over the range, which is 66 to 83 ps of delay at 2.4 V/us.

## Results

Delays are read in cycle 3 of three after a settled reset, with the real vtc_ramp driving the comparator (`signoff sim signoff/vtc.toml delay --schematic --samples 0` at commit 8a98f47). The variation is over the bench's seven inputs.

| Corner | A (ns) | mid-span (ns) | B (ns) | Variation (ps) | Transfer INL of the STOP time (ps) |
|---|---|---|---|---|---|
| tt | 33.816 | 33.758 | 33.715 | 128 | 115 |
| ss_cold | 31.497 | 31.374 | 31.682 | 324 | 264 |
| ff_hot | 39.492 | 39.550 | 39.468 | 185 | 273 |
| sf_hot | 37.278 | 37.293 | 37.207 | 176 | 214 |
| fs_cold | 30.934 | 30.837 | 30.939 | 114 | 80 |

The window margins are the pair's drain-source voltage over its saturation voltage (PSP's vdss) at the A crossing and the tail's at the B crossing, both in cycle 3. The supply current is the comparator's own, mb included, averaged over cycle 3 with vin at A (Folded comparator candidates (runs/comparator-topology.md), candidate final, at commit 8a98f47).

| Corner | Bottom, pair at A (mV) | Top, tail at B (mV) | Supply (uA) |
|---|---|---|---|
| tt | 176 | 188 | 9.78 |
| ss_cold | 329 | 10 | 8.56 |
| ff_hot | 7 | 380 | 11.25 |
| sf_hot | 41 | 225 | 9.84 |
| fs_cold | 291 | 48 | 9.20 |

The converter as a whole draws 14.8 to 17.8 uA from the supply over cycle 3 of the reset bench, with vin at A so that the common-source stage conducts for most of every cycle, against the 25 uA of the supply_current row (ff_hot highest, `signoff sim signoff/vtc.toml reset --schematic` at commit f28374c). In the same bench the converter's ramp at START, A, mid-span and B stays within 0.004 to 0.018 mV of cycle 1 over cycles 2 to 4, and STOP rises in every cycle and is low at every START. Both figures are on the schematic, and their rows wait for the converter's layout.

The window is narrow at both ends. Between ss_cold and ff_hot the pair's source-gate voltage falls by more than the fold nodes and the two margins can share within the 446 mV between B and the 1.14 V supply, which is why fr and fv sit so low. The 1 um pairs of the candidate study kept 38 to 59 mV at the bottom with the fold nodes at 60 to 80 mV, but brought back the capacitance that follows the input.

The static trip point, from a DC sweep of the ramp input with vin held and the bias from vtc_ramp in reset (`runs/comparator-trip/trip.py` at commit 8a98f47), lies above vin at every corner, so STOP always fires after the crossing.

| Corner | A (mV) | mid-span (mV) | B (mV) |
|---|---|---|---|
| tt | +5.53 | +5.59 | +5.69 |
| ss_cold | +1.92 | +1.96 | +2.10 |
| ff_hot | +15.46 | +15.52 | +15.66 |
| sf_hot | +9.95 | +10.01 | +10.13 |
| fs_cold | +3.09 | +3.15 | +3.29 |

The comparator loads the ramp with about 38 fF before its crossing. The delay bench's A-to-B time at tt was 247.71 ns against 244.66 ns in the ramp bench with 20 fF on the schematic, and the ramp's sizing now counts 38 fF for the comparator.

## Mismatch

Mismatch is the weak point of this stage. With fr and fv at 15 to 25 mV the sinks are only 8.6 kOhm, less than the 12 kOhm (kT/q over 2.2 uA) that a common-gate device's source presents, so less than half of the pair's signal current reaches the mirror. The offsets of the common-gate devices, the mirror and the sinks therefore reach the input more than twice as large. In 20 fixed-seed samples at tt the delay spreads from 20.5 to 53.4 ns, and the variation reaches 1313 ps in sample 19 with 9 samples over 488 ps (`signoff sim signoff/vtc.toml delay --schematic --corner tt` at commit 8a98f47), and 1318.8 ps with the ramp re-sized from the tables (CI run of commit a3eb578). The row delay_variation_mismatch stays open on the schematic. Two longer pairs and larger common-gate devices each made the nominal and the mismatch variation worse (Attempts at delay_variation_mismatch, runs/delay-mismatch-attempts.md), because a larger pair loads the tail node, which has the least time to settle at A.

A DC study of the trip point in 12 samples (Comparator offset under mismatch (runs/comparator-mismatch.md), at commit 04abe8d) separates two parts. The static offset at A has a spread of 21.5 mV, which shifts every input's delay alike. Its change from A to B has a spread of 1.07 mV and reaches 2.22 mV, 925 ps of delay, and that change adds to the variation directly. Larger common-gate devices or a larger mirror narrow the static spread (12.9 mV with 16/4 um common-gate devices) but leave the change within the study's resolution. A longer pair halves the change (0.53 mV at 154/0.2 um, 0.46 mV at 300/0.4 um), because the short pair's offset moves with its drain-source voltage, which grows by about 0.8 V from A to B. The 0.2 um pairs of the candidate study, though, lengthened the nominal delay at A by up to 0.6 ns, so neither change alone brings the row within reach.

The same loss raises the input-referred noise of the sinks, the common-gate devices and the mirror. Weighted with the STOP shift that a small pulse on vin causes, as case 1 of the second review asks, the comparator's part of input_noise is 0.59 to 1.59 mV rms at the five corners on the schematic (0.909 mV at tt), over the whole 0.5 mV row on its own (Comparator noise weighted by the STOP shift, runs/comparator-noise.md). Less than half of the pair's signal current reaches the mirror, so the devices behind the fold set most of it. The noise bench does not measure it yet.

The pair's n-well adds a well-to-substrate capacitance to the tail node that neither the schematic nor the extraction carries (the kit's extraction adds no well diode). It draws current from the tail as the common source follows the ramp, so the layout must keep the pair's well small.
