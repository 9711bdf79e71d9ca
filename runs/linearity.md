# Linearity and pile-up of the behavioural model

Made by `make linearity` on 2026-12-22, commit cf68953. It took 6 min 29 s. For tt and ss_cold, the target fits the behavioural model (model/albis.va) to the transistors with `signoff sim signoff/albis.toml model --corner CORNER`, runs the transistors' INL testbench with `signoff sim signoff/albis.toml inl --corner CORNER`, and then runs `python -m albis.linearity build/linearity --corners tt ss_cold`.

The model is simulated on the converter's fixture (front end through 1 kOhm, reference pins through 10 Ohm, link loads) with CR-RC4 pulses of 250 ns peaking on the 1.2 V front-end level. A peak is the height of OUTP - OUTN above its level just before the pulse, and each input amplitude is the peak of the source pulse. INL is the largest deviation from the least-squares line, in % of 1.4 V. The sweep holds 141 pulses 2.5 us apart. The eight amplitudes are those of benches/inl.sp, and the model is driven there by the same stimulus as the transistors.

Each pile-up train holds 300 pulses of 0.35 V with exponential gaps of the mean rate given (numpy default_rng, seed 1), after a lone pulse that sets the isolated peak and its time to peak. The shift of a pulse is its peak above the rest level against the isolated peak, in %. A pulse is lost when the record has no maximum that stands out by 10% of the isolated peak within 50 ns of the pulse's expected peak time (its start plus the time to peak), counting each maximum for the pulse whose expected peak time is nearest. Two pulses of the ideal shape that start less than about 275 ns apart merge in this way. The source columns are measured on the ideal superposition of the pulses and give the pile-up of the train alone. The model columns are measured on the model's output, which is driven by that superposition as a PWL source.

## tt

Model parameters, from `signoff sim signoff/albis.toml model`:

| Parameter | Value | Unit |
|---|---|---|
| gain | 2.3481 | V/V |
| rin | 5.6664 | kOhm |
| f0 | 20.896 | MHz |
| q | 0.78783 |  |
| slew_rate | 57.097 | V/us |
| c3 | -8.1271e-05 | 1/V^2 |
| density | 50.075 | nV/rtHz |

| Stimulus | Model INL (%) | Transistors' INL (%) |
|---|---|---|
| 141 amplitudes, 0 to 0.7 V in 5 mV steps | 0.00465 | |
| Eight amplitudes of benches/inl.sp | 0.00383 | 0.00289 |

| Input (V) | Transistors' peak (V) | Model's peak (V) | Transistors' deviation (%) | Model's deviation (%) |
|---|---|---|---|---|
| 0.000 | 0.00000 | 0.00000 | -0.00244 | -0.00287 |
| 0.100 | 0.19980 | 0.19946 | -0.00057 | -0.00082 |
| 0.200 | 0.39960 | 0.39891 | +0.00092 | +0.00096 |
| 0.300 | 0.59939 | 0.59836 | +0.00183 | +0.00219 |
| 0.400 | 0.79917 | 0.79779 | +0.00203 | +0.00260 |
| 0.500 | 0.99894 | 0.99721 | +0.00137 | +0.00191 |
| 0.600 | 1.19870 | 1.19661 | -0.00024 | -0.00013 |
| 0.700 | 1.39844 | 1.39599 | -0.00289 | -0.00383 |

| Rate (MHz) | Pulses | Source: mean shift (%) | Source: largest shift (%) | Source: lost (%) | Model: mean shift (%) | Model: largest shift (%) | Model: lost (%) |
|---|---|---|---|---|---|---|---|
| 0.1 | 300 | +1.569 | +91.96 | 3.0 | +1.568 | +91.93 | 3.0 |
| 0.5 | 300 | +9.292 | +120.58 | 15.3 | +9.286 | +120.51 | 15.3 |
| 1 | 300 | +21.037 | +187.83 | 28.0 | +21.205 | +187.64 | 27.7 |
| 2 | 300 | +48.191 | +268.05 | 46.7 | +47.913 | +267.81 | 46.0 |

## ss_cold

Model parameters, from `signoff sim signoff/albis.toml model`:

| Parameter | Value | Unit |
|---|---|---|
| gain | 2.3487 | V/V |
| rin | 6.1684 | kOhm |
| f0 | 19.785 | MHz |
| q | 0.7417 |  |
| slew_rate | 54.227 | V/us |
| c3 | -7.0575e-05 | 1/V^2 |
| density | 44.668 | nV/rtHz |

| Stimulus | Model INL (%) | Transistors' INL (%) |
|---|---|---|
| 141 amplitudes, 0 to 0.7 V in 5 mV steps | 0.00419 | |
| Eight amplitudes of benches/inl.sp | 0.00341 | 0.00285 |

| Input (V) | Transistors' peak (V) | Model's peak (V) | Transistors' deviation (%) | Model's deviation (%) |
|---|---|---|---|---|
| 0.000 | 0.00000 | -0.00000 | -0.00234 | -0.00255 |
| 0.100 | 0.20223 | 0.20192 | -0.00058 | -0.00073 |
| 0.200 | 0.40446 | 0.40383 | +0.00085 | +0.00085 |
| 0.300 | 0.60669 | 0.60574 | +0.00176 | +0.00194 |
| 0.400 | 0.80890 | 0.80764 | +0.00199 | +0.00233 |
| 0.500 | 1.01110 | 1.00952 | +0.00137 | +0.00168 |
| 0.600 | 1.21329 | 1.21139 | -0.00021 | -0.00011 |
| 0.700 | 1.41546 | 1.41324 | -0.00285 | -0.00341 |

| Rate (MHz) | Pulses | Source: mean shift (%) | Source: largest shift (%) | Source: lost (%) | Model: mean shift (%) | Model: largest shift (%) | Model: lost (%) |
|---|---|---|---|---|---|---|---|
| 0.1 | 300 | +1.569 | +91.96 | 3.0 | +1.568 | +91.93 | 3.0 |
| 0.5 | 300 | +9.292 | +120.58 | 15.3 | +9.287 | +120.52 | 15.3 |
| 1 | 300 | +21.037 | +187.83 | 28.0 | +21.025 | +187.68 | 28.0 |
| 2 | 300 | +48.191 | +268.05 | 46.7 | +47.921 | +267.85 | 46.0 |
