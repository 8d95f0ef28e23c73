# Comparator offset under mismatch

The folded vtc_comparator meets delay_variation at every corner, but in the 20 mismatch samples of delay_variation_mismatch its delay spread from 16 to 58 ns and its variation reached 1.65 ns (Comparator design note, Open points). These runs split the mismatch into two parts and show which devices move each. The first part is the static trip offset at A. It shifts the delay of every input alike, so it moves a sample's delay but not its variation. The second part is the change of the offset from A to B, which adds to the delay variation directly, at 417 ps per mV at 2.4 V/us.

The offset is the sweep voltage at which STOP first rises through VDD/2 in a DC sweep of the ramp input, minus vin. A positive offset means that the ramp must pass vin by that much before STOP rises. Each sample is one deck at tt (1.2 V, 27 C) with the kit's sections mos_tt_mismatch, res_typ_mismatch and cap_typ and `.option seed=K` for K = 1 to 12. The deck holds vin at A, sweeps the ramp input over A ± 80 mV in 0.05 mV steps, then sets vin to B with `alter` and sweeps B ± 80 mV, so the offsets at A and B come from the same draw. Two separate decks for A and B gave the same offsets as the one deck for committed seed 3 (-21.819 and -22.772 mV). The comparator is biased from the real vtc_ramp held in reset, with its 1 uA ibias sink, as in the trip-point study. The crossing is found by the trip-point function of runs/comparator-trip/trip.py on the sweeps that ngspice writes.

Every variant is the comparator netlist under cells/ with a few device lines replaced. The replacements are written in runs/comparator-mismatch/offset.py, and the script stops if an old line is not found exactly once.

| Variant | Devices changed (from) | Reason |
|---|---|---|
| committed | none | the netlist as it stands |
| narrow_sinks | rr, rv at w=0.5u l=2.55u (w=2u l=11.99u) | the fold sinks of the first cut |
| gate_8_2 | mcb, mcr, mcv at w=8u l=2u (w=4u l=1u) | common-gate devices and their replica at four times the area |
| gate_16_4 | mcb, mcr, mcv at w=16u l=4u | common-gate devices and their replica at 16 times the area |
| mirror_4_4 | mlr, mlv at w=4u l=4u (w=2u l=1u) | the mirror at eight times the area |
| pair_115_015 | mr, mv at w=115u l=0.15u ng=23 (w=100u l=0.13u ng=20) | the pair at about the same W/L and 1.3 times the gate area |
| pair_154_02 | mr, mv at w=154u l=0.2u ng=30 | the pair at about the same W/L and 2.4 times the gate area |
| pair_300_04 | mr, mv at w=300u l=0.4u ng=60 | the pair at about the same W/L and 9.2 times the gate area |

## Runs

The table was made from the root of the checkout at commit 04abe8d, whose tree held no changes to tracked files (only this study's new files and doc/vtc-comparator.md were untracked), with

    .venv/bin/python runs/comparator-mismatch/offset.py

which runs 12 samples of each of the eight variants, two ngspice processes at a time (the defaults). It took 5 min 35 s on the wall clock and 10 min 56 s of CPU in ngspice 45 with one thread per process. The comparator netlist was cells/vtc_comparator/vtc_comparator.spice as committed in 782a773 (sha256 9db91bfb699d08b7200f340981fb4c74b3dbd6277b4818bd2d041ada647ffb44). The script copies the ramp netlist and build/cells/vtc_params.spice into its run folder at the start and writes one netlist per variant there, so an edit to cells/ during a run can't mix two circuits. The per-sample offsets are written to build/comparator-mismatch/samples.csv. After the run the variants' reason lines in the script were reworded, its long lines wrapped, and double quotes in an error message bound for samples.csv replaced by single ones. The variant netlists that it writes are byte-identical to those of the run. Later the circuit part of its deck moved into runs/comparator-trip/trip.py, which both scripts now share, and the deck that it renders for seed 1 of the committed variant is identical to the run's apart from the run folder's path.

The same command was run before at commit 782a773, while the tree held the uncommitted trim of the ramp MIM (xc1 from 30.38 to 30.18 um, committed later in 8a98f47). It gave the same table and a byte-identical samples.csv, as expected for DC sweeps, in which the MIM plays no part.

The nominal trip offsets quoted below come from the trip-point study at commit 8ff05b4 (README.md modified in the tree) with

    .venv/bin/python runs/comparator-trip/trip.py --jobs 2 --work build/comparator-mismatch/nominal-trip

## Results

Standard deviations are sample deviations over the 12 samples (n - 1). "Largest" is the change of largest magnitude, with its sign, and the last column is its magnitude divided by the slope.

| Variant | Samples | Failed | Offset at A, mean (mV) | Offset at A, sd (mV) | B minus A, mean (mV) | B minus A, sd (mV) | B minus A, largest (mV) | Largest as delay (ps) |
|---|---|---|---|---|---|---|---|---|
| committed | 12 | 0 | -4.31 | 21.54 | +0.002 | 1.070 | +2.219 | 925 |
| narrow_sinks | 12 | 0 | -3.37 | 23.77 | +0.012 | 1.069 | +1.991 | 830 |
| gate_8_2 | 12 | 0 | -1.67 | 15.20 | +0.051 | 0.991 | +1.876 | 782 |
| gate_16_4 | 12 | 0 | -0.73 | 12.89 | +0.065 | 0.975 | +1.726 | 719 |
| mirror_4_4 | 12 | 0 | +8.37 | 16.74 | +0.316 | 0.950 | +2.347 | 978 |
| pair_115_015 | 12 | 0 | -4.73 | 20.83 | +0.005 | 1.077 | -2.027 | 845 |
| pair_154_02 | 12 | 0 | -4.09 | 19.80 | -0.044 | 0.532 | +1.092 | 455 |
| pair_300_04 | 12 | 0 | -3.91 | 18.47 | -0.054 | 0.460 | +0.831 | 346 |

Every sweep of the 96 samples found its trip point inside the ±80 mV window, at A and at B. The largest offset was +40.4 mV, at B in mirror_4_4 seed 7, half the window.

One sample was checked by hand. In committed seed 1, STOP rises from 0.5153 V to 0.6122 V between 57.75 and 57.80 mV of the A sweep, so it crosses 0.6 V at 57.794 mV and the offset is -35.956 mV. The B sweep crosses at 656.298 mV, an offset of -37.452 mV, so the change is -1.495 mV. Both agree with samples.csv. The committed row was recomputed from samples.csv with Python's statistics module and agrees to the printed digits. Its largest change, +2.219 mV in seed 7, divided by 2.4 V/us gives 0.925 ns, the 925 ps of the table.

## Discussion

The static offset of the committed comparator has a standard deviation of 21.5 mV at A, which is 9.0 ns of delay. Its mean over the 12 samples, -4.3 mV, lies 9.8 mV under the nominal offset at tt (+5.53 mV at A), which is 1.6 standard errors of a 12-sample mean. This part moves every input's delay alike and so leaves the delay variation alone.

The change from A to B has a standard deviation of 1.07 mV, and its largest magnitude is 2.22 mV (seed 7), or 925 ps. That is on its own almost twice the 488 ps of delay_variation_mismatch. The nominal change at tt is 0.16 mV.

The two parts follow different devices. Larger common-gate devices lower the static offset's deviation from 21.5 mV to 15.2 mV (gate_8_2) and 12.9 mV (gate_16_4), and a larger mirror lowers it to 16.7 mV while its mean moves to +8.4 mV. The narrow sinks of the first cut raise it to 23.8 mV. None of these moves the change's deviation by more than 12 %. The longer pairs do the opposite. They lower the static deviation only to 18.5 mV at L = 0.4 um, but the change's deviation falls to 0.53 mV at L = 0.2 um and 0.46 mV at 0.4 um, with the largest change at 455 and 346 ps. At L = 0.15 um (1.3 times the area) the change did not fall.

With 12 samples a sample deviation carries a standard error of about 21 %, so the smaller differences between variants, such as those of the change's deviation among the first five rows, are not resolved by these runs. The offsets of one seed are close across the pair variants (seed 1 gives -36.0, -35.1, -32.9 and -30.7 mV at A), so the variants appear to see the same draws scaled to their sizes, and the comparison between them is closer than independent sets of 12 would give.

Every deck needed ngspice's gmin stepping for its operating point, and 68 of the 96 logs report a singular matrix on the way. In 38 logs the rhigh model warned that the voltage across one of the ramp's resistors exceeded its vmax during that search. The sweeps themselves ran without errors.

## Not run

Only DC trip points at tt were run, on the schematic. The delay bench was not run on any variant, so whether the longer pairs keep the delay, the delay variation and the window at the corners is not shown here. Neither the other corners with mismatch, nor more than 12 samples, nor the extracted netlist were run, and no combination of the variants was tried.
