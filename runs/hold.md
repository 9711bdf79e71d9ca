# Recovery after a hold at VDD

Made by `make hold` on 2026-12-22, commit 5a1acc0, on the netlists that signoff/albis.toml simulates (the project's extraction of the drawn albis_fda and albis_ni, the schematics elsewhere). Both outputs and both FDA outputs were held at VDD from 1 us for the time given, then released over 100 ns. Each figure is the larger baseline error of OUTP and OUTN 1 us after the release, against the pins' set values, over 30 fixed-seed mismatch samples.

| Corner | Hold | Samples | Largest error (mV) | Mean of the larger error (mV) | Largest error before the hold (mV) |
|---|---|---|---|---|---|
| ff_hot | 0.5us | 30 | 11.47 | 6.73 | 9.88 |
| ff_hot | 5us | 30 | 11.16 | 6.51 | 9.88 |
| ss_cold | 0.5us | 30 | 8.21 | 4.70 | 7.95 |
| ss_cold | 5us | 30 | 8.00 | 4.58 | 7.95 |
