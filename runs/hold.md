# Recovery after a hold at VDD

Made by `make hold` on 2026-12-22, commit cf68953, on the netlists that signoff/albis.toml simulates (the project's extraction of every leaf). Both outputs and both FDA outputs were held at VDD from 1 us for the time given, then released over 100 ns. Each figure is the larger baseline error of OUTP and OUTN 1 us after the release, against the pins' set values, over 30 fixed-seed mismatch samples.

| Corner | Hold | Samples | Largest error (mV) | Mean of the larger error (mV) | Largest error before the hold (mV) |
|---|---|---|---|---|---|
| ff_hot | 0.5us | 30 | 16.85 | 6.55 | -13.47 |
| ff_hot | 5us | 30 | 16.52 | 6.40 | -13.47 |
| ss_cold | 0.5us | 30 | 11.52 | 4.72 | -9.71 |
| ss_cold | 5us | 30 | 11.32 | 4.65 | -9.71 |
