# Baseline mismatch

Made by `make mismatch` on 2026-12-22, commit a914179, from the baseline testbench on the netlists that signoff/albis.toml simulates (the project's extraction of every leaf), with fixed-seed mismatch samples: 200 at each corner in the positive mode and 30 in each other mode, whose pins `python3 -m albis.modes MODE --pins` gives. Errors are each output's rest level against its pin's set value. The limit is 30 mV as mean plus or minus 3 sigma.

| Mode | Corner | Output | Samples | Mean (mV) | Sigma (mV) | Mean and 3 sigma (mV) |
|---|---|---|---|---|---|---|
| positive | ss_cold | OUTP | 200 | 0.14 | 3.51 | 10.67 |
| positive | ss_cold | OUTN | 200 | -1.30 | 3.69 | -12.38 |
| positive | tt | OUTP | 200 | 0.07 | 3.92 | 11.82 |
| positive | tt | OUTN | 200 | -1.50 | 4.13 | -13.90 |
| negative | ss_cold | OUTP | 30 | -1.17 | 3.45 | -11.53 |
| negative | ss_cold | OUTN | 30 | 2.99 | 3.86 | 14.57 |
| negative | tt | OUTP | 30 | -1.46 | 3.97 | -13.36 |
| negative | tt | OUTN | 30 | 3.22 | 4.34 | 16.24 |
| bipolar | ss_cold | OUTP | 30 | -0.54 | 3.52 | -11.11 |
| bipolar | ss_cold | OUTN | 30 | 1.79 | 3.90 | 13.48 |
| bipolar | tt | OUTP | 30 | -0.74 | 4.06 | -12.92 |
| bipolar | tt | OUTN | 30 | 1.94 | 4.38 | 15.08 |
| wide | ss_cold | OUTP | 30 | 0.74 | 4.08 | 12.98 |
| wide | ss_cold | OUTN | 30 | -0.60 | 4.44 | -13.92 |
| wide | tt | OUTP | 30 | 0.71 | 4.60 | 14.52 |
| wide | tt | OUTN | 30 | -0.62 | 4.89 | -15.29 |
