# Recovery after a hold at VDD

Made by `make hold` on 2026-12-21, commit d0cb4f3 with uncommitted changes, on the netlists that signoff/albis.toml simulates (the extracted albis_fda where its layout is set, the schematics elsewhere). Both outputs and both FDA outputs were held at VDD from 1 us for the time given, then released over 100 ns. Each figure is the larger baseline error of OUTP and OUTN 1 us after the release, against the pins' set values, over 30 fixed-seed mismatch samples.

| Corner | Hold | Samples | Largest error (mV) | Mean of the larger error (mV) | Largest error before the hold (mV) |
|---|---|---|---|---|---|
| ff_hot | 0.5us | 30 | 12.37 | 5.37 | -9.83 |
| ff_hot | 5us | 30 | 12.06 | 5.15 | -9.83 |
| ss_cold | 0.5us | 30 | 9.45 | 3.95 | -7.97 |
| ss_cold | 5us | 30 | 9.26 | 3.87 | -7.97 |
