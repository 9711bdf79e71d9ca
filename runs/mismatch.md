# Baseline mismatch

Made by `make mismatch` on 2026-12-21, commit d0cb4f3 with uncommitted changes, from the baseline testbench on the netlists that signoff/albis.toml simulates (the extracted albis_fda where its layout is set, the schematics elsewhere), 200 fixed-seed mismatch samples at each corner. Errors are each output's rest level against its pin's set value. The limit is 30 mV as mean plus or minus 3 sigma.

| Corner | Output | Samples | Mean (mV) | Sigma (mV) | Mean and 3 sigma (mV) |
|---|---|---|---|---|---|
| ss_cold | OUTP | 200 | 0.88 | 3.20 | 10.48 |
| ss_cold | OUTN | 200 | -1.24 | 3.33 | -11.23 |
| tt | OUTP | 200 | 0.91 | 3.53 | 11.51 |
| tt | OUTN | 200 | -1.41 | 3.67 | -12.42 |
