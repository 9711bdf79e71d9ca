# Linearity and pile-up of the behavioural model

Made by `make linearity` on 2026-12-22, commit 5a1acc0. It took 5 min 11 s. For tt and ss_cold, the target fits the behavioural model (model/albis.va) to the transistors with `signoff sim signoff/albis.toml model --corner CORNER`, runs the transistors' INL testbench with `signoff sim signoff/albis.toml inl --corner CORNER`, and then runs `python -m albis.linearity build/linearity --corners tt ss_cold`.

The model is simulated on the converter's fixture (front end through 1 kOhm, reference pins through 10 Ohm, link loads) with CR-RC4 pulses of 250 ns peaking on the 1.2 V front-end level. A peak is the height of OUTP - OUTN above its level just before the pulse, and each input amplitude is the peak of the source pulse. INL is the largest deviation from the least-squares line, in % of 1.4 V. The sweep holds 141 pulses 2.5 us apart. The eight amplitudes are those of benches/inl.sp, and the model is driven there by the same stimulus as the transistors.

Each pile-up train holds 300 pulses of 0.35 V with exponential gaps of the mean rate given (numpy default_rng, seed 1), after a lone pulse that sets the isolated peak and its time to peak. The shift of a pulse is its peak above the rest level against the isolated peak, in %. A pulse is lost when the record has no maximum that stands out by 10% of the isolated peak within 50 ns of the pulse's expected peak time (its start plus the time to peak), counting each maximum for the pulse whose expected peak time is nearest. Two pulses of the ideal shape that start less than about 275 ns apart merge in this way. The source columns are measured on the ideal superposition of the pulses and give the pile-up of the train alone. The model columns are measured on the model's output, which is driven by that superposition as a PWL source.

## tt

Model parameters, from `signoff sim signoff/albis.toml model`:

| Parameter | Value | Unit |
|---|---|---|
| gain | 2.3484 | V/V |
| rin | 5.6642 | kOhm |
| f0 | 21.003 | MHz |
| q | 0.77918 |  |
| slew_rate | 57.053 | V/us |
| c3 | -8.0823e-05 | 1/V^2 |
| density | 50.068 | nV/rtHz |

| Stimulus | Model INL (%) | Transistors' INL (%) |
|---|---|---|
| 141 amplitudes, 0 to 0.7 V in 5 mV steps | 0.00462 | |
| Eight amplitudes of benches/inl.sp | 0.00380 | 0.00287 |

| Input (V) | Transistors' peak (V) | Model's peak (V) | Transistors' deviation (%) | Model's deviation (%) |
|---|---|---|---|---|
| 0.000 | 0.00000 | 0.00000 | -0.00243 | -0.00285 |
| 0.100 | 0.19979 | 0.19945 | -0.00056 | -0.00082 |
| 0.200 | 0.39957 | 0.39890 | +0.00091 | +0.00095 |
| 0.300 | 0.59934 | 0.59834 | +0.00182 | +0.00217 |
| 0.400 | 0.79911 | 0.79777 | +0.00201 | +0.00258 |
| 0.500 | 0.99886 | 0.99719 | +0.00136 | +0.00190 |
| 0.600 | 1.19860 | 1.19658 | -0.00024 | -0.00014 |
| 0.700 | 1.39832 | 1.39596 | -0.00287 | -0.00380 |

| Rate (MHz) | Pulses | Source: mean shift (%) | Source: largest shift (%) | Source: lost (%) | Model: mean shift (%) | Model: largest shift (%) | Model: lost (%) |
|---|---|---|---|---|---|---|---|
| 0.1 | 300 | +1.569 | +91.96 | 3.0 | +1.568 | +91.93 | 3.0 |
| 0.5 | 300 | +9.292 | +120.58 | 15.3 | +9.286 | +120.51 | 15.3 |
| 1 | 300 | +21.037 | +187.83 | 28.0 | +21.023 | +187.65 | 28.0 |
| 2 | 300 | +48.191 | +268.05 | 46.7 | +47.915 | +267.81 | 46.0 |

## ss_cold

Model parameters, from `signoff sim signoff/albis.toml model`:

| Parameter | Value | Unit |
|---|---|---|
| gain | 2.3488 | V/V |
| rin | 6.1699 | kOhm |
| f0 | 19.814 | MHz |
| q | 0.73598 |  |
| slew_rate | 54.237 | V/us |
| c3 | -7.0086e-05 | 1/V^2 |
| density | 44.671 | nV/rtHz |

| Stimulus | Model INL (%) | Transistors' INL (%) |
|---|---|---|
| 141 amplitudes, 0 to 0.7 V in 5 mV steps | 0.00410 | |
| Eight amplitudes of benches/inl.sp | 0.00342 | 0.00283 |

| Input (V) | Transistors' peak (V) | Model's peak (V) | Transistors' deviation (%) | Model's deviation (%) |
|---|---|---|---|---|
| 0.000 | 0.00000 | -0.00000 | -0.00232 | -0.00255 |
| 0.100 | 0.20224 | 0.20193 | -0.00057 | -0.00073 |
| 0.200 | 0.40448 | 0.40385 | +0.00085 | +0.00084 |
| 0.300 | 0.60671 | 0.60577 | +0.00175 | +0.00193 |
| 0.400 | 0.80893 | 0.80768 | +0.00197 | +0.00233 |
| 0.500 | 1.01114 | 1.00957 | +0.00136 | +0.00168 |
| 0.600 | 1.21334 | 1.21145 | -0.00021 | -0.00009 |
| 0.700 | 1.41552 | 1.41330 | -0.00283 | -0.00342 |

| Rate (MHz) | Pulses | Source: mean shift (%) | Source: largest shift (%) | Source: lost (%) | Model: mean shift (%) | Model: largest shift (%) | Model: lost (%) |
|---|---|---|---|---|---|---|---|
| 0.1 | 300 | +1.569 | +91.96 | 3.0 | +1.568 | +91.94 | 3.0 |
| 0.5 | 300 | +9.292 | +120.58 | 15.3 | +9.287 | +120.53 | 15.3 |
| 1 | 300 | +21.037 | +187.83 | 28.0 | +21.026 | +187.69 | 28.0 |
| 2 | 300 | +48.191 | +268.05 | 46.7 | +47.862 | +267.85 | 46.3 |
