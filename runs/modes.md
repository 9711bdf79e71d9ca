# Modes

Made by `make modes` on 2026-12-22, commit 5b1b202, on the netlists that signoff/albis.toml simulates (the project's extraction of every leaf). The pins and ranges of each mode are those of albis/modes.py.

## Transfer at tt

Each mode's eight INL pulses, from `signoff sim signoff/albis.toml inl --corner tt`. The peaks are measured with the sign of each pulse, and the INL is the worst deviation from the least-squares line in % of the mode's full scale.

| Mode | VBLP (V) | VBLN (V) | Pulses at IN (V) | Full scale (V) | Slope | INL (%) |
|---|---|---|---|---|---|---|
| positive | 0.85 | 1.55 | 0 to 0.7 | 1.4 | 1.99778 | 0.00280 |
| negative | 1.55 | 0.85 | 0 to -0.7 | 1.4 | 1.99826 | 0.00089 |
| bipolar | 1.2 | 1.2 | -0.35 to 0.35 | 1.4 | 1.99809 | 0.00220 |
| wide | 0.5 | 1.9 | 0 to 1.4 | 2.8 | 1.99742 | 0.00500 |

## Pin currents

Current that each pin's source drives into the converter (negative where the pin sinks it), from `signoff sim signoff/albis.toml pulse` at each corner with the mode's pins and a pulse to each end of its range. Rest is the mean before the pulse, and the range covers the pulse. The figures are the extremes over the four corners.

| Mode | VBLP at rest (uA) | VBLP over the pulse (uA) | VBLN at rest (uA) | VBLN over the pulse (uA) |
|---|---|---|---|---|
| positive | -114.8 to -94.4 | -114.8 to -14.8 | 94.5 to 115.0 | 14.5 to 115.0 |
| negative | 94.5 to 115.0 | 14.5 to 115.0 | -114.8 to -94.4 | -114.8 to -14.8 |
| bipolar | 0.0 to 0.1 | -47.2 to 47.3 | 0.0 to 0.1 | -47.2 to 47.2 |
| wide | -229.7 to -188.8 | -229.7 to -30.1 | 188.9 to 229.9 | 28.6 to 229.9 |

## Mode changes

From `signoff sim benches/blocks.toml modechange` at each corner: each pin ramps to its new level in 100 ns, either both at 2 us or one 10 us before the other. Settling is the time after the later pin arrives until both outputs stay within 30 mV of their pins' set values, 0 where they never leave it. Worst is the largest error after that arrival, and final the error at 60 us. A change that is still outside 30 mV at 60 us reads 'not settled'.

| From | To | Pins | Corner | Settling (us) | Worst (mV) | Final (mV) |
|---|---|---|---|---|---|---|
| bipolar | positive | VBLP first | tt | 0.023 | 112.1 | 1.5 |
| bipolar | positive | together | tt | 0.000 | 23.9 | 1.5 |
| bipolar | positive | VBLN first | tt | 0.022 | 107.4 | 1.5 |
| bipolar | positive | VBLP first | ss_cold | 0.023 | 113.6 | 1.3 |
| bipolar | positive | together | ss_cold | 0.000 | 23.5 | 1.3 |
| bipolar | positive | VBLN first | ss_cold | 0.025 | 113.5 | 1.3 |
| bipolar | positive | VBLP first | ss_hot | 0.035 | 149.3 | 1.3 |
| bipolar | positive | together | ss_hot | 0.000 | 29.6 | 1.3 |
| bipolar | positive | VBLN first | ss_hot | 0.620 | 179.3 | 1.3 |
| bipolar | positive | VBLP first | ff_hot | 0.022 | 109.0 | 1.7 |
| bipolar | positive | together | ff_hot | 0.000 | 23.8 | 1.7 |
| bipolar | positive | VBLN first | ff_hot | 0.021 | 105.8 | 1.7 |
| negative | positive | VBLP first | tt | 0.070 | 223.4 | 1.5 |
| negative | positive | together | tt | 0.002 | 46.3 | 1.5 |
| negative | positive | VBLN first | tt | 0.079 | 213.0 | 1.5 |
| negative | positive | VBLP first | ss_cold | 0.062 | 222.1 | 1.3 |
| negative | positive | together | ss_cold | 0.002 | 45.8 | 1.3 |
| negative | positive | VBLN first | ss_cold | not settled | 361.1 | 123.3 |
| negative | positive | VBLP first | ss_hot | 0.041 | 296.9 | 1.3 |
| negative | positive | together | ss_hot | 0.004 | 57.9 | 1.3 |
| negative | positive | VBLN first | ss_hot | 0.100 | 220.4 | 1.3 |
| negative | positive | VBLP first | ff_hot | 0.077 | 217.9 | 1.7 |
| negative | positive | together | ff_hot | 0.002 | 45.8 | 1.7 |
| negative | positive | VBLN first | ff_hot | 0.082 | 207.6 | 1.7 |
| positive | bipolar | VBLP first | tt | 0.022 | 106.5 | 0.4 |
| positive | bipolar | together | tt | 0.000 | 23.0 | 0.4 |
| positive | bipolar | VBLN first | tt | 0.023 | 110.7 | 0.4 |
| positive | bipolar | VBLP first | ss_cold | 0.025 | 114.1 | 0.3 |
| positive | bipolar | together | ss_cold | 0.000 | 22.7 | 0.3 |
| positive | bipolar | VBLN first | ss_cold | 0.023 | 113.5 | 0.3 |
| positive | bipolar | VBLP first | ss_hot | 0.594 | 180.8 | 0.4 |
| positive | bipolar | together | ss_hot | 0.000 | 28.8 | 0.4 |
| positive | bipolar | VBLN first | ss_hot | 0.035 | 146.1 | 0.4 |
| positive | bipolar | VBLP first | ff_hot | 0.021 | 103.4 | 0.5 |
| positive | bipolar | together | ff_hot | 0.000 | 22.8 | 0.5 |
| positive | bipolar | VBLN first | ff_hot | 0.022 | 109.2 | 0.5 |
| positive | negative | VBLP first | tt | 0.079 | 212.7 | 1.5 |
| positive | negative | together | tt | 0.002 | 46.5 | 1.5 |
| positive | negative | VBLN first | tt | 0.070 | 223.1 | 1.5 |
| positive | negative | VBLP first | ss_cold | not settled | 367.1 | 124.4 |
| positive | negative | together | ss_cold | 0.002 | 46.1 | 1.3 |
| positive | negative | VBLN first | ss_cold | 0.065 | 219.3 | 1.3 |
| positive | negative | VBLP first | ss_hot | 0.099 | 219.0 | 1.3 |
| positive | negative | together | ss_hot | 0.004 | 58.1 | 1.3 |
| positive | negative | VBLN first | ss_hot | 0.041 | 292.4 | 1.3 |
| positive | negative | VBLP first | ff_hot | 0.082 | 205.0 | 1.7 |
| positive | negative | together | ff_hot | 0.002 | 46.0 | 1.7 |
| positive | negative | VBLN first | ff_hot | 0.077 | 219.8 | 1.7 |
| positive | wide | VBLP first | tt | 0.024 | 113.0 | 2.5 |
| positive | wide | together | tt | 0.000 | 24.7 | 2.5 |
| positive | wide | VBLN first | tt | 0.022 | 109.3 | 2.5 |
| positive | wide | VBLP first | ss_cold | 0.024 | 113.0 | 2.2 |
| positive | wide | together | ss_cold | 0.000 | 24.3 | 2.2 |
| positive | wide | VBLN first | ss_cold | 0.025 | 117.9 | 2.2 |
| positive | wide | VBLP first | ss_hot | 0.036 | 150.8 | 2.3 |
| positive | wide | together | ss_hot | 0.000 | 30.3 | 2.3 |
| positive | wide | VBLN first | ss_hot | 0.662 | 180.2 | 2.3 |
| positive | wide | VBLP first | ff_hot | 0.023 | 110.0 | 2.9 |
| positive | wide | together | ff_hot | 0.000 | 24.7 | 2.9 |
| positive | wide | VBLN first | ff_hot | 0.022 | 108.8 | 2.9 |
| wide | positive | VBLP first | tt | 0.022 | 105.4 | 1.5 |
| wide | positive | together | tt | 0.000 | 21.9 | 1.5 |
| wide | positive | VBLN first | tt | 0.023 | 112.4 | 1.5 |
| wide | positive | VBLP first | ss_cold | 0.025 | 114.5 | 1.3 |
| wide | positive | together | ss_cold | 0.000 | 21.6 | 1.3 |
| wide | positive | VBLN first | ss_cold | 0.024 | 108.8 | 1.3 |
| wide | positive | VBLP first | ss_hot | 0.620 | 179.7 | 1.3 |
| wide | positive | together | ss_hot | 0.000 | 27.9 | 1.3 |
| wide | positive | VBLN first | ss_hot | 0.035 | 145.4 | 1.3 |
| wide | positive | VBLP first | ff_hot | 0.021 | 102.1 | 1.7 |
| wide | positive | together | ff_hot | 0.000 | 21.7 | 1.7 |
| wide | positive | VBLN first | ff_hot | 0.022 | 108.1 | 1.7 |

With the pins moved together, every change settles within 4 ns.
These changes with one pin ahead of the other left the outputs outside 30 mV: negative to positive, VBLN first, ss_cold, 123 mV at 60 us; positive to negative, VBLP first, ss_cold, 124 mV at 60 us.
