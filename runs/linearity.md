# Linearity and pile-up of the behavioural model

Made by `make linearity` on 2026-12-21, commit 15a8ea0 with uncommitted changes. It took 6 min 06 s. For tt and ss_cold, the target fits the behavioural model (model/albis.va) to the transistors with `signoff sim signoff/albis.toml model --corner CORNER`, runs the transistors' INL testbench with `signoff sim signoff/albis.toml inl --corner CORNER`, and then runs `python -m albis.linearity build/linearity --corners tt ss_cold`.

The model is simulated on the converter's fixture (front end through 1 kOhm, reference pins through 10 Ohm, link loads) with CR-RC4 pulses of 250 ns peaking on the 1.2 V front-end level. A peak is the height of OUTP - OUTN above its level just before the pulse, and each input amplitude is the peak of the source pulse. INL is the largest deviation from the least-squares line, in % of 1.4 V. The sweep holds 141 pulses 2.5 us apart. The eight amplitudes are those of benches/inl.sp, and the model is driven there by the same stimulus as the transistors.

Each pile-up train holds 300 pulses of 0.35 V with exponential gaps of the mean rate given (numpy default_rng, seed 1), after a lone pulse that sets the isolated peak and its time to peak. The shift of a pulse is its peak above the rest level against the isolated peak, in %. A pulse is lost when the record has no maximum that stands out by 10% of the isolated peak within 50 ns of the pulse's expected peak time (its start plus the time to peak), counting each maximum for the pulse whose expected peak time is nearest. Two pulses of the ideal shape that start less than about 275 ns apart merge in this way. The source columns are measured on the ideal superposition of the pulses and give the pile-up of the train alone. The model columns are measured on the model's output, which is driven by that superposition as a PWL source.

## tt

Model parameters, from `signoff sim signoff/albis.toml model`:

| Parameter | Value | Unit |
|---|---|---|
| gain | 2.3482 | V/V |
| rin | 5.664 | kOhm |
| f0 | 23.237 | MHz |
| q | 0.67704 |  |
| slew_rate | 50.842 | V/us |
| c3 | -7.6315e-05 | 1/V^2 |
| density | 49.516 | nV/rtHz |

| Stimulus | Model INL (%) | Transistors' INL (%) |
|---|---|---|
| 141 amplitudes, 0 to 0.7 V in 5 mV steps | 0.00435 | |
| Eight amplitudes of benches/inl.sp | 0.00359 | 0.00270 |

| Input (V) | Transistors' peak (V) | Model's peak (V) | Transistors' deviation (%) | Model's deviation (%) |
|---|---|---|---|---|
| 0.000 | 0.00000 | -0.00000 | -0.00228 | -0.00269 |
| 0.100 | 0.19959 | 0.19924 | -0.00053 | -0.00077 |
| 0.200 | 0.39917 | 0.39848 | +0.00086 | +0.00090 |
| 0.300 | 0.59874 | 0.59771 | +0.00171 | +0.00205 |
| 0.400 | 0.79830 | 0.79693 | +0.00189 | +0.00244 |
| 0.500 | 0.99786 | 0.99614 | +0.00128 | +0.00180 |
| 0.600 | 1.19740 | 1.19533 | -0.00023 | -0.00013 |
| 0.700 | 1.39692 | 1.39449 | -0.00270 | -0.00359 |

| Rate (MHz) | Pulses | Source: mean shift (%) | Source: largest shift (%) | Source: lost (%) | Model: mean shift (%) | Model: largest shift (%) | Model: lost (%) |
|---|---|---|---|---|---|---|---|
| 0.1 | 300 | +1.569 | +91.96 | 3.0 | +1.569 | +91.94 | 3.0 |
| 0.5 | 300 | +9.292 | +120.58 | 15.3 | +9.291 | +120.55 | 15.3 |
| 1 | 300 | +21.037 | +187.83 | 28.0 | +21.033 | +187.75 | 28.0 |
| 2 | 300 | +48.191 | +268.05 | 46.7 | +48.178 | +267.88 | 46.7 |

## ss_cold

Model parameters, from `signoff sim signoff/albis.toml model`:

| Parameter | Value | Unit |
|---|---|---|
| gain | 2.3489 | V/V |
| rin | 6.1698 | kOhm |
| f0 | 21.73 | MHz |
| q | 0.65031 |  |
| slew_rate | 48.412 | V/us |
| c3 | -6.9936e-05 | 1/V^2 |
| density | 44.213 | nV/rtHz |

| Stimulus | Model INL (%) | Transistors' INL (%) |
|---|---|---|
| 141 amplitudes, 0 to 0.7 V in 5 mV steps | 0.00416 | |
| Eight amplitudes of benches/inl.sp | 0.00338 | 0.00270 |

| Input (V) | Transistors' peak (V) | Model's peak (V) | Transistors' deviation (%) | Model's deviation (%) |
|---|---|---|---|---|
| 0.000 | 0.00000 | -0.00000 | -0.00224 | -0.00255 |
| 0.100 | 0.20204 | 0.20173 | -0.00054 | -0.00073 |
| 0.200 | 0.40407 | 0.40345 | +0.00083 | +0.00085 |
| 0.300 | 0.60610 | 0.60517 | +0.00169 | +0.00194 |
| 0.400 | 0.80812 | 0.80688 | +0.00188 | +0.00233 |
| 0.500 | 1.01012 | 1.00857 | +0.00129 | +0.00169 |
| 0.600 | 1.21212 | 1.21025 | -0.00021 | -0.00015 |
| 0.700 | 1.41410 | 1.41190 | -0.00270 | -0.00338 |

| Rate (MHz) | Pulses | Source: mean shift (%) | Source: largest shift (%) | Source: lost (%) | Model: mean shift (%) | Model: largest shift (%) | Model: lost (%) |
|---|---|---|---|---|---|---|---|
| 0.1 | 300 | +1.569 | +91.96 | 3.0 | +1.569 | +91.95 | 3.0 |
| 0.5 | 300 | +9.292 | +120.58 | 15.3 | +9.292 | +120.56 | 15.3 |
| 1 | 300 | +21.037 | +187.83 | 28.0 | +21.036 | +187.79 | 28.0 |
| 2 | 300 | +48.191 | +268.05 | 46.7 | +48.187 | +267.91 | 46.7 |
