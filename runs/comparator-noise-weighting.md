# Comparator noise weighting at a ramp crossing

Case 1 of "Cases from a second review of the plan" holds that the comparator part of noise.input_rms_mv ("fracdelay-sizer architecture", section "How each figure is measured") understates the noise that moves STOP. The argument is that a stage released at the crossing acts as an integrator and never reaches its low-frequency gain. We checked this on the case's own stage with ideal elements only. The case holds. For this stage, the noise that shifts STOP is 7.30 times the power that the .noise definition reports, or 2.70 times the rms.

## Set-up

The stage is a VCCS of 100 uS into 1.2 MOhm parallel 50 fF (tau = 60 ns, gain 120), driven by the difference between a 2.4 V/us ramp and a fixed input of 0.24 V. As in the case's model, the stage sits at rest until the ramp passes the input. The transient therefore starts with the ramp equal to the input and v(out) = 0 (uic). STOP is taken where v(out) first rises through 0.6 V, which is 0.6 V above its starting point. With no pulse this happens at 16.537 ns.

To measure the impulse sensitivity, a pulse of 1 mV and 0.2 ns (area 0.2 mV ns, 10 ps edges) is added to the fixed input. It is centred at 33 evenly spaced times between 0 and the crossing, one transient each, and the STOP shift Δt(t) is taken against the run without a pulse. The run is repeated at 2 mV to check linearity. The crossing is interpolated from the full-precision waveform at a fixed 1 ps step, because the deck's `meas` result is rounded to 7 digits, which is too coarse for shifts of about 5 ps.

An input error e moves the instant the ramp meets the input by e/s, so a STOP shift Δt is worth an input error s Δt. The input-referred weighting is then g(t) = s Δt(t) / q, with q the pulse area. White noise of one-sided density S has autocorrelation (S/2) δ(τ), so the input-referred variance is (S/2) ∫ g(t)² dt, integrated from the release of the stage to the crossing. The same formula applied to the settled stage, whose weighting is (1/τ) e^(-t/τ), gives S/(4τ), which is the .noise result below. For the stage released at the crossing, the hand result is g(t) = e^(-(tc-t)/τ) / (τ (1 - e^(-tc/τ))) and a variance of S coth(tc/(2τ)) / (4τ). This tends to S/(2 tc) when tc is much shorter than τ.

For the .noise method, the same stage is run with a 1 kOhm resistor in series with the fixed input as the only noisy element (the 1.2 MOhm load is set to noisy=0). Its output noise is integrated from 100 Hz to 10 GHz and divided by the gain at 100 Hz. Dividing by S = 4kTR at 27 C gives the result as a noise bandwidth.

## Results

Every number comes from one command, run from the repository's root at commit 951697e. It writes the decks, waveforms and ngspice logs to the run folder given (this folder is also the default) and prints the figures below.

    .venv/bin/python runs/comparator-noise-weighting/weighting.py --workdir build/runs/comparator-noise-weighting

The script drives `stage_tran.cir` (the pulse transients) and `stage_noise.cir` (.noise and .ac) in runs/comparator-noise-weighting, in ngspice 45 in batch mode with one thread. The script stops with an error when ngspice exits with a non-zero code or prints an error, when a waveform is missing or garbled, when v(out) has no rising crossing through 0.6 V, or when onoise_total or the gain is missing from the output. tests/test_weighting.py holds a case for each of these.

The table gives the input-referred variance divided by S, so all rows hold for any white S. The two ratio columns divide each row by the .noise row. The script prints the two S/(2T) rows against S/(4τ) instead (7.500 and 7.589 in power, 2.739 and 2.755 in rms).

| Method | Variance / S (MHz) | Power over .noise | Rms over .noise |
|---|---|---|---|
| .noise, 100 Hz to 10 GHz, divided by gain² (`stage_noise.cir`) | 4.1658 | 1 | 1 |
| Hand, S/(4τ) | 4.1667 | 1.000 | 1.000 |
| Hand figure of the case, S/(2T) with T = 16 ns | 31.250 | 7.50 | 2.74 |
| Hand, pure integrator, T = 15.811 ns | 31.623 | 7.59 | 2.76 |
| STOP weighting from the pulse transients (`stage_tran.cir`) | 30.412 | 7.30 | 2.70 |
| Hand, coth(tc/(2τ)) / (4τ) at tc = 16.537 ns | 30.426 | 7.30 | 2.70 |

The measured weighting rises from 52.7 per us for a pulse just after the release to 68.9 per us for one just before the crossing. It stays within 0.025 % of the hand expression at every printed point. The 1 mV and 2 mV runs agree to within 0.025 % in g, so the pulses are small enough to stay linear. The .noise result sits 0.02 % under S/(4τ) because of the 10 GHz upper limit.

The arithmetic of the case is right. The 16 ns is the pure-integrator time sqrt(2 C 0.6 V / (gm s)) = 15.81 ns, rounded. With the 1.2 MOhm load the stage takes 16.54 ns to reach 0.6 V, and the exact ratio is coth(tc/(2τ)) = 7.30 rather than 7.5. The difference between the two changes the rms factor only from 2.74 to 2.70.

## Verdict

The case holds. On a stage that starts from rest at the crossing, dividing the integrated .noise output by the low-frequency gain underestimates the noise that moves STOP by a factor of 7.3 in power and 2.7 in rms. The suggested fix, which weights the input-referred density with the measured pulse-to-STOP response, reproduced the hand result to 0.05 %.

## What was not run

This study used ideal elements only. We did not run the VTC's comparator or any kit device, and we did not check how far the real common-source stage is from rest when the ramp crosses the input. The ratio above depends on that assumption, because coth(tc/(2τ)) falls to 1, the .noise result, when the stage has been responding for much longer than τ before STOP. We also did not look at 1/f noise, at a first stage with finite bandwidth, or at the output inverter.

tests/test_weighting.py does not run the pulse sweep or the .noise deck. It runs the crossing, waveform and log checks on small stored inputs, and one small divider deck that makes ngspice print an error.
