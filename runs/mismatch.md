# Baseline mismatch

Made by `make mismatch` on 2026-12-22, commit cf68953, from the baseline testbench on the netlists that signoff/albis.toml simulates (the project's extraction of every leaf), 200 fixed-seed mismatch samples at each corner. Errors are each output's rest level against its pin's set value. The limit is 30 mV as mean plus or minus 3 sigma.

| Corner | Output | Samples | Mean (mV) | Sigma (mV) | Mean and 3 sigma (mV) |
|---|---|---|---|---|---|
| ss_cold | OUTP | 200 | 0.14 | 3.51 | 10.67 |
| ss_cold | OUTN | 200 | -1.30 | 3.69 | -12.38 |
| tt | OUTP | 200 | 0.07 | 3.92 | 11.82 |
| tt | OUTN | 200 | -1.50 | 4.13 | -13.90 |
