# Noise repair of the ramp generator

The table gives the ramp's noise at B, its INL and the saturation margins at B of every circuit of vtc_ramp that was simulated on the way from the first cut to the final circuit. Each circuit was run at the five sign-off corners with three decks. The noise bench (benches/vtc/noise.sp) gives the rms noise that the ramp current leaves on the ramp at B, integrated from 1 Hz by fracdelay_sizer.noise, which is our row ramp_noise with its limit of 0.35 mV. The ramp bench (benches/vtc/ramp.sp) gives the endpoint-fit INL of the third cycle, which must stay at or below 0.1 % for ramp_inl and 0.05 % for the stretch row. An operating point with START high and the ramp held at B by a voltage source gives VDS less the saturation voltage vdss that PSP reports for M4, M3, M5 and m6, so a negative margin means that the device has left saturation at B. The worst INL and the least margins are taken over the five corners, with the corner in parentheses. The first cut is cells/vtc_ramp/vtc_ramp.spice at commit 40d6a82. The attempts follow in the order they were made, as runs/ramp-noise/variants.py writes them to runs/ramp-noise/attempts/, and the first line of each netlist says what changed. The final circuit is cells/vtc_ramp/vtc_ramp.spice at commit e92e749.

| Circuit | Ramp noise at B, tt (mV) | Ramp noise at B, ss_cold (mV) | Ramp noise at B, ff_hot (mV) | Ramp noise at B, sf_hot (mV) | Ramp noise at B, fs_cold (mV) | Worst INL (%) | M4's least VDS over vdss at B (mV) | M3's least VDS over vdss at B (mV) | m6's least VDS over vdss at B (mV) |
|---|---|---|---|---|---|---|---|---|---|
| first-cut | 0.590 | 0.573 | 0.609 | 0.585 | 0.594 | 0.043 (sf_hot) | 39 (ss_cold) | 92 (sf_hot) | 7 (ff_hot) |
| low-gm-id-5 | 0.331 | 0.302 | 0.344 | 0.328 | 0.323 | 0.134 (sf_hot) | -78 (sf_hot) | 84 (sf_hot) | 227 (ff_hot) |
| low-gm-id-7 | 0.360 | 0.343 | 0.379 | 0.360 | 0.357 | 0.101 (fs_cold) | -27 (ss_cold) | 90 (sf_hot) | 145 (ff_hot) |
| degenerated-130mv | 0.257 | 0.245 | 0.341 | 0.273 | 0.283 | 0.160 (fs_cold) | -96 (ss_cold) | 91 (sf_hot) | 48 (ff_hot) |
| degenerated-90mv | 0.257 | 0.224 | 0.296 | 0.271 | 0.245 | 0.052 (sf_hot) | 33 (sf_hot) | 48 (sf_hot) | -8 (ff_hot) |
| degenerated-70mv-l2 | 0.300 | 0.269 | 0.337 | 0.309 | 0.289 | 0.057 (sf_hot) | 7 (sf_hot) | 66 (sf_hot) | 56 (ff_hot) |
| degenerated-70mv-l4 | 0.257 | 0.227 | 0.292 | 0.270 | 0.246 | 0.057 (sf_hot) | 29 (sf_hot) | 43 (sf_hot) | 35 (ff_hot) |
| degenerated-70mv-4pf | 0.248 | 0.218 | 0.282 | 0.261 | 0.236 | 0.056 (sf_hot) | 29 (sf_hot) | 43 (sf_hot) | 35 (ff_hot) |
| short-diode-rhigh | 0.242 | 0.196 | 0.304 | 0.269 | 0.222 | 0.056 (sf_hot) | 40 (sf_hot) | 36 (sf_hot) | 30 (ff_hot) |
| pair-detector-rhigh | 0.242 | 0.196 | 0.304 | 0.265 | 0.222 | 0.032 (ff_hot) | 53 (sf_hot) | 23 (sf_hot) | 19 (ff_hot) |
| pair-detector-rppd | 0.247 | 0.218 | 0.282 | 0.258 | 0.236 | 0.033 (sf_hot) | 43 (ss_cold) | 23 (sf_hot) | 26 (ff_hot) |
| pair-detector-rhigh-m6 | 0.242 | 0.196 | 0.303 | 0.265 | 0.222 | 0.033 (ff_hot) | 48 (sf_hot) | 27 (sf_hot) | 32 (ff_hot) |
| final | 0.250 | 0.203 | 0.311 | 0.273 | 0.229 | 0.034 (ff_hot) | 44 (sf_hot) | 36 (sf_hot) | 36 (ff_hot) |

The figures were made with

    PYTHONPATH=. .venv/bin/python runs/ramp-noise/attempts.py --jobs 2

from the root of a clean checkout of commit e92e749, which holds this script, the attempts, the noise bench, its post-processing and the final netlist, in ngspice 45 with one thread per run and ngspice's default tolerances. The final netlist's sha256sum is a4660a8f9feeb1fa82a7dd9b4be4f8fc683859db56ff422113023a7bb8cfe6ef, and the script found no uncommitted change there. Every figure is on the schematic, with the bench's 20 fF capacitor standing in for the comparator's input on the ramp. No run failed.

The attempts' resistors are 1 to 10 % above their nominal values, because their lengths came from an early formula for the kit's resistor bodies. The kT/C noise of the reset, which the noise bench's post-processing derives from the ramp current and slope, is 0.047 mV at ss_cold and 0.062 mV at ff_hot for every circuit. M5's margin at each corner is printed by the script but not tabulated.

The script's own logic is tested in tests/test_noise_attempts.py without ngspice: the worst INL and the least margins with unequal values in either order, a failed corner named as failed and never counted as a number, and a missing netlist or a garbled operating point refused.

## What each attempt showed

- low-gm-id-5 and low-gm-id-7. Lowering M4's and M5's gm/ID alone halves the noise, but the saturation voltage it needs is not there at B. M4 leaves saturation by up to 78 and 27 mV, the INL rises to 0.13 and 0.10 %, and the noise stays over 0.3 mV.
- degenerated-130mv. Source resistors give a lower transconductance for the same headroom, and the noise falls to 0.25 to 0.34 mV. With 130 mV of drop and the first cut's cascode bias, M4 lies 96 mV under its vdss at ss_cold, so the first cut's long diode mcd could not hold vcas where the resistors need it.
- degenerated-90mv. rd over a short mcd makes M4's drain-source voltage the difference of two short pMOS gate-source voltages plus a fixed shift, which follows the corners, and an rhigh filter replaces mf. The noise is 0.22 to 0.30 mV, but m6 leaves saturation at ff_hot, and the first cut's detector, which draws current from the ramp, raises the INL at sf_hot to 0.052 %.
- degenerated-70mv-l2. M4 and M5 at gm/ID 14 give m6 its margin back, but at L = 2 um their flicker noise (M5's mirrored into M4 below the filter's pole) brings the noise back to 0.34 mV at ff_hot.
- degenerated-70mv-l4 and degenerated-70mv-4pf. At L = 4 um the noise is 0.23 to 0.29 mV, and 0.22 to 0.28 mV with 4 pF. The INL at sf_hot stays over the stretch row's 0.05 %.
- short-diode-rhigh. rhigh in place of rppd for every resistor shortens their bodies about five times and costs 0.02 mV at ff_hot, where rhigh's bcs corner and its fall with temperature leave the least degeneration.
- pair-detector-rhigh. The nMOS pair takes the ramp on a gate, so nothing leaves the ramp before B, and the INL falls to at most 0.032 %. m6's margin at ff_hot is the least, 19 mV.
- pair-detector-rppd and pair-detector-rhigh-m6. m6 at 0.75 of M3's finger lifts its margin, and the two resistor kinds give 0.282 and 0.303 mV at ff_hot. rppd needs 22 pieces and about 820 um of body for the same resistances, so rhigh was kept.
- final. The sized circuit of `make size`, with the kit's body model for the resistor lengths, a detector tail of 0.6 uA and clear devices on det_n and det for the extracted layout (Ramp generator, vtc_ramp, doc/vtc-ramp.md).

## What was not run

- Extracted netlists. None of the attempts was laid out, and the final circuit was run only as a schematic here.
- The comparator. Its input is the bench's 20 fF capacitor, so the row input_noise, which adds the comparator's noise, was not evaluated.
- Mismatch samples. Every figure is from nominal devices.
- Saturation margins over the whole cycle. The margins are taken only at B, in an operating point, and not at the extra crossing of ff at 1.14 V that the saturation study adds.
- The reset drift, the supply current, the wake-up and the comparator delay of the attempts.
