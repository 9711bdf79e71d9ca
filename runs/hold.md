# Recovery after a hold at VDD

Made by `make hold` on 2026-12-21, commit 682746a with uncommitted changes, from the schematic netlists. Both outputs and both FDA outputs were held at VDD from 1 us for the time given, then released over 100 ns. Each figure is the larger baseline error of OUTP and OUTN 1 us after the release, against the pins' set values, over 30 fixed-seed mismatch samples.

| Corner | Hold | Samples | Largest error (mV) | Mean of the larger error (mV) | Largest error before the hold (mV) |
|---|---|---|---|---|---|
| ff_hot | 0.5us | 30 | 15.33 | 6.70 | 13.51 |
| ff_hot | 5us | 30 | 15.01 | 6.49 | 13.51 |
| ss_cold | 0.5us | 30 | 11.98 | 4.90 | 11.11 |
| ss_cold | 5us | 30 | 11.78 | 4.80 | 11.11 |
