# Baseline mismatch

Made by `make mismatch` on 2026-12-22, commit 5a1acc0, from the baseline testbench on the netlists that signoff/albis.toml simulates (the project's extraction of the drawn albis_fda and albis_ni, the schematics elsewhere), 200 fixed-seed mismatch samples at each corner. Errors are each output's rest level against its pin's set value. The limit is 30 mV as mean plus or minus 3 sigma.

| Corner | Output | Samples | Mean (mV) | Sigma (mV) | Mean and 3 sigma (mV) |
|---|---|---|---|---|---|
| ss_cold | OUTP | 200 | 1.03 | 3.38 | 11.17 |
| ss_cold | OUTN | 200 | -1.34 | 3.43 | -11.64 |
| tt | OUTP | 200 | 1.06 | 3.75 | 12.32 |
| tt | OUTN | 200 | -1.55 | 3.86 | -13.12 |
