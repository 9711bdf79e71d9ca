# Baseline mismatch

Made by `make mismatch` on 2026-12-21, commit 459586d, from the baseline testbench on the netlists that signoff/albis.toml simulates (the extracted albis_fda where its layout is set, the schematics elsewhere), 200 fixed-seed mismatch samples at each corner. Errors are each output's rest level against its pin's set value. The limit is 30 mV as mean plus or minus 3 sigma.

| Corner | Output | Samples | Mean (mV) | Sigma (mV) | Mean and 3 sigma (mV) |
|---|---|---|---|---|---|
| ss_cold | OUTP | 200 | 0.74 | 2.79 | 9.12 |
| ss_cold | OUTN | 200 | -1.28 | 3.03 | -10.38 |
| tt | OUTP | 200 | 0.72 | 3.07 | 9.93 |
| tt | OUTN | 200 | -1.48 | 3.34 | -11.50 |
