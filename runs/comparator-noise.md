# Comparator noise weighted by the STOP shift

This study measures the comparator's part of noise.input_rms_mv the way case 1 of "Cases from a second review of the plan" asks for, on vtc_comparator as committed. The comparator's input-referred density at its trip point is weighted with the STOP shift that a small pulse on vin causes at each time from START to STOP. The comparator's part is 0.59 to 1.59 mV rms over the five corners (0.909 mV at tt), against the 0.30 mV that the converter's noise budget gives it, so on its own it is over the 0.5 mV of the row input_noise at every corner. With the ramp's part and the reset kT/C of the noise bench, the root sum of squares is 0.63 to 1.63 mV, worst at ff_hot. The .noise figure divided by the low-frequency gain, which the architecture's definition still uses, is 1.35 to 1.42 times lower in rms, and with it the row would pass at ss_cold (0.468 mV).

## Set-up

The figures come from two commands of the study's script, run from the repository's root on the tree of commit baadbb4 with the study's files added and not yet committed:

    .venv/bin/python runs/comparator-noise/noise.py --corner tt
    .venv/bin/python runs/comparator-noise/noise.py --corner ss_cold --corner ff_hot --corner sf_hot --corner fs_cold

The script copies cells/vtc/vtc.spice, cells/vtc_ramp/vtc_ramp.spice, cells/vtc_comparator/vtc_comparator.spice and build/cells/vtc_params.spice into build/runs/comparator-noise/cells and runs every deck on those copies, in ngspice 45 in batch mode with one thread, two decks at a time. The ramp's part and the kT/C are recomputed with fracdelay_sizer.noise from the noise bench's run folders, which `signoff sim signoff/vtc.toml noise --schematic` made beforehand at the five corners. A corner takes 3.5 to 4 minutes on two cores (16 min 20 s for the four corners of the second command).

### Weighting

The converter vtc is driven as in the delay bench, with vin at mid-span (393.75 mV), an operating point with START low, and three 1 us cycles, and every pulse falls in cycle 3. A plain run gives the instants at which the ramp crosses vin and STOP rises through VDD/2. The time from START to the crossing is split into 24 equal bins and the time from the crossing to STOP into 16, and a pulse of 1 mV and 0.2 ns (area q = 0.2 mV ns, 10 ps edges) is centred in each bin, one transient each. We took bins past the crossing as well, because vin can move STOP until the comparator has decided, and at tt three quarters of the weighting's area lies there.

The STOP shifts are at most 3 ps, so baseline and pulse runs must take the same steps. Each transient therefore carries vin's source as a PWL with the corners of all 40 pulses, only one of which is raised, and the reference run has all of them at zero. In a trial at tt, a shift taken against a run without those corners was 1 ps off against 1.36 ps of signal. The transients use reltol = 1e-5, abstol = 1e-15, vntol = 1e-9 and a 0.5 ns maximum step. The shift is read from the raw file's full-precision values by linear interpolation of STOP through VDD/2.

The weighting is g(t) = s Δt(t) / q, with s the ramp's slope over 10 ns around the crossing in the plain run. Four bins (mid-ramp, two near the crossing and mid-delay) are repeated at 2 mV to check linearity. As a check of the bins, one more run raises vin by 1 mV from START on. That step moves STOP by 1 mV / s times the area of g, and the script prints both areas, which should also be close to 1.

### Density

The comparator's input-referred density comes from .noise on vtc_comparator, biased from vtc_ramp held in reset (START low) as in the comparator's trip study, with vin at mid-span and its ramp input on a DC source at vin plus the static trip offset. The offset is found by a DC sweep of ±40 mV at 0.05 mV steps and then one of ±0.2 mV at 0.5 uV steps around the first result. The .noise analysis takes v(stop) as output and vin as input source, from 1 Hz to 10 GHz at 20 points per decade, so inoise_spectrum is the density at vin. The script stops unless STOP sits between a quarter and three quarters of VDD at that operating point (0.57 to 0.63 V in every run).

We used ngspice's breakdown by device (the .noise summary count set to 1) rather than silencing vtc_ramp's devices, because PSP and the rhigh resistors are compiled models that offer no noise switch we could set from the deck. Each device's total, the vector whose name heads the names of its sources, is squared and added, and the script stops if the sum misses onoise_spectrum by more than 0.1 %. The density used is inoise_spectrum scaled by the share of the comparator's 25 devices (those under xdut, mb and its resistors included). At tt vtc_ramp's devices hold at most 2e-4 of the output noise power at any frequency, because the ramp input is held by an ideal source and they reach the comparator only through ibias.

### Integral

The variance is the integral of S(f) |G(f)|² from 1 Hz to 10 GHz, with S the square of the density, taken as a power law between ngspice's points, and G the Fourier transform of g held constant over each bin. With a one-sided S this gives (S/2) ∫ g² dt for white noise. The grid is logarithmic at 200 points per decade, with a linear grid at 1/16 of the inverse window added so that the ripple of |G|² is resolved up to 10 GHz. The flicker part is the same integral up to 100 kHz.

tests/test_comparator_noise.py checks the integral against hand values. A rectangle of 1/T over T = 200 ns gives S / (2 T), and the exponential weighting of Comparator noise weighting at a ramp crossing (τ = 60 ns, STOP at 16.537 ns) gives coth(tc/(2τ)) / (4τ) = 30.426 MHz times S, both within 0.2 %, while a factor of two either way fails. A settled stage gives S / (4τ), and 1/f noise below the window gives K ln(f2/f1) because |G| is the area of g there. The tests also cover the STOP-shift reader on edges moved by ±3 ps and by 1.7 ps between 0.5 ns samples, the PWL source with and without the step, the worst corner picked in both orders, the device breakdown, missing, truncated, complex, headless and non-finite raw files, and a .noise run whose figures are missing, not finite or off balance, each of which stops the script with its own error.

The .noise figure for comparison follows the architecture's definition (How each figure is measured, noise.input_rms_mv). It is the comparator's share of onoise_spectrum integrated from 1 Hz to 10 GHz, rooted and divided by the gain from vin to STOP at 1 Hz. At tt our integral of the whole output spectrum, 0.65642 mV times the gain of 2184.3 (1.4338 V), agrees with ngspice's own onoise_total of 1.4337 V.

## Results

The weighting at tt, from every third bin before the crossing and every second one after it (t from START, the crossing at 161.178 ns and STOP at 194.891 ns, slope 2.4146 V/us):

| t (ns) | Shift (ps) | g (1/us) |
|---|---|---|
| 3.36 | +0.0005 | +0.006 |
| 23.51 | +0.0021 | +0.026 |
| 43.65 | -0.0133 | -0.160 |
| 63.80 | +0.0109 | +0.132 |
| 83.95 | -0.0030 | -0.036 |
| 104.09 | +0.0042 | +0.051 |
| 124.24 | +0.0772 | +0.932 |
| 144.39 | +0.5240 | +6.326 |
| 162.23 | +1.4913 | +18.005 |
| 166.45 | +1.7278 | +20.859 |
| 170.66 | +1.9266 | +23.260 |
| 174.87 | +2.0893 | +25.224 |
| 179.09 | +2.2536 | +27.207 |
| 183.30 | +2.5443 | +30.717 |
| 187.52 | +2.3537 | +28.416 |
| 191.73 | +0.4965 | +5.995 |
| 193.84 | -1.3570 | -16.383 |

The comparator barely responds until about 40 ns before the crossing, when the pair starts to take over the tail current. The weighting then grows through the crossing to a peak some 10 ns before STOP and turns negative in the last bin, 1 ns before STOP, where a rise of vin couples into the deciding stage through the pair's gate capacitance. Its area is 0.969, of which 0.259 lies before the crossing, and the step run gives 0.987. The 2 mV pulses changed g by at most 0.48 per us, 1.5 % of the peak.

| Corner | Trip offset (mV) | Gain to STOP at 1 Hz | Density at 1 kHz (nV/√Hz) | Density at 10 MHz (nV/√Hz) | Crossing and STOP after START (ns) | Area of g | Area from the step | Linearity (% of peak) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.590 | 2184 | 3680 | 246 | 161.18, 194.89 | 0.969 | 0.987 | 1.5 |
| ss_cold | 1.959 | 3924 | 2372 | 160 | 176.13, 207.49 | 0.958 | 0.983 | 1.3 |
| ff_hot | 15.526 | 1079 | 6588 | 436 | 146.31, 185.80 | 0.984 | 0.985 | 2.0 |
| sf_hot | 10.010 | 1239 | 5526 | 381 | 161.17, 198.40 | 0.976 | 0.987 | 1.6 |
| fs_cold | 3.150 | 3051 | 2690 | 178 | 161.09, 191.90 | 0.953 | 0.981 | 1.5 |

All figures in mV rms:

| Corner | Comparator, weighted | Of it before the crossing | Flicker below 100 kHz (% of power) | Comparator, .noise over gain | Ramp | kT/C | Input noise, weighted | Input noise, .noise over gain |
|---|---|---|---|---|---|---|---|---|
| tt | 0.909 | 0.291 | 18.4 | 0.656 | 0.251 | 0.054 | 0.944 | 0.705 |
| ss_cold | 0.593 | 0.208 | 17.5 | 0.419 | 0.204 | 0.047 | 0.629 | 0.468 |
| ff_hot | 1.595 | 0.426 | 19.7 | 1.179 | 0.313 | 0.062 | 1.626 | 1.221 |
| sf_hot | 1.389 | 0.395 | 18.0 | 1.011 | 0.274 | 0.059 | 1.417 | 1.049 |
| fs_cold | 0.669 | 0.230 | 17.5 | 0.479 | 0.230 | 0.049 | 0.709 | 0.534 |

The weighted figure is 1.35 to 1.42 times the .noise figure in rms, less than the 2.7 of the ideal stage because the comparator has been responding for some 40 ns when the ramp crosses and does not start from rest. Flicker noise below 100 kHz gives 17 to 20 % of the power, and noise after the crossing about 90 %. The hot corners are worst because the density is highest there. A trial .noise deck at tt, on the same circuit with the trip offset set by hand to 5.59 mV, puts 53 % of the output noise power at 10 MHz in the mirror mlr and mlv, 24 % in the common-gate devices mcr and mcv, 18 % in the fold sinks rr and rv and 3 % in the pair. This is the loss through the 8.6 kOhm sinks that the comparator's design note describes under Mismatch, and it raises the noise as much as the offset.

### Accuracy

The areas of g fall 1 to 3 % short of the step's, and the step's 2 % short of 1. The weighting itself depends on the solver's time steps by a few per cent. A first run at tt and ss_cold with 12 bins after the crossing instead of 16 (and no step run) gave g 5 % higher before the crossing at tt, an area of 1.013, and a comparator part of 0.954 mV at tt and 0.577 mV at ss_cold, against 0.909 and 0.593 mV here. The pulse times before the crossing were the same, so the difference comes from the other pulses' corners, which change the steps near STOP in both the pulse and the reference run. The same command at tt with `--max-step 0.2e-9 --workdir build/runs/comparator-noise-step200p` (8 min 18 s) raised g by 2 to 3 % near and after the crossing and moved single small bins before it by up to 11 %. It gave an area of 0.992 against 0.985 from the step, and a comparator part of 0.930 mV against 0.909 mV (input noise 0.964 against 0.944 mV). We therefore take the figures of the table as good to about 5 %, and low rather than high. An error of this size does not change the verdict, because every corner misses the row by at least 26 %.

## Verdict

The comparator as committed does not meet input_noise. Its weighted part alone is above the 0.5 mV row at every corner and 2.0 to 5.3 times its 0.30 mV budget, and the definition by .noise over the gain would understate it by about 30 % in rms and pass the row at ss_cold. The remedy lies in the fold and the mirror, not in the ramp. Less than half of the pair's signal current reaches the mirror, so the mirror, the common-gate devices and the sinks dominate. Routing more of that current through the common-gate devices, and longer, larger mirror and common-gate devices for their flicker noise, are the obvious moves. The same loss limits the mismatch row.

The noise bench should weight the density in this way. The pulse sweep costs 46 transients of about 9 s, 7 to 8 core-minutes for each corner, which is large against the 20 minutes of `signoff run` on 8 cores, so a bench would use fewer bins before the crossing, where g is small.

## What was not run

We ran only vin at mid-span, and no mismatch. The linearity check covers four bins at each corner. Convergence in the time step was checked only at tt (Accuracy), and no run tightened reltol. The density is that of the static trip point. Before the crossing the comparator is further from balance and its noise differs, but g is small there. The study is on the schematic, and the comparator has no layout yet.

The noise bench's run folders were made by `signoff sim` at all five corners at once, which ran several ngspice processes in parallel for about 5 s.
