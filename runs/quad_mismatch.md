# Four-channel baseline mismatch

Made by `make quad-mismatch` on 2026-12-22, commit cf68953, with `signoff sim signoff/albis.toml quad_baseline --corner CORNER --samples 30` on the netlists that signoff/albis.toml simulates (the project's extraction of every leaf). Each sample draws the mismatch of all four channels, with the front ends at 1.188, 1.196, 1.204 and 1.212 V and the baseline pins through the board and bond-wire model. Errors are each output's rest level against its pin's set value. The rows quad_baseline_p and quad_baseline_n hold the worst channel within 15 mV without mismatch, and the specification's limit for one channel is 30 mV as mean plus or minus 3 sigma.

| Corner | Output | Samples | Worst channel, largest (mV) | Samples past 15 mV | Every channel: mean (mV) | Sigma (mV) | Mean and 3 sigma (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold | OUTP | 30 | 14.47 | 0 | 3.51 | 3.59 | 14.27 |
| ss_cold | OUTN | 30 | -13.44 | 0 | -4.14 | 4.04 | -16.26 |
| tt | OUTP | 30 | 15.88 | 1 | 3.70 | 3.98 | 15.65 |
| tt | OUTN | 30 | -14.92 | 0 | -4.56 | 4.51 | -18.10 |

The last three columns take the four channels of every sample together. Beside the samples, signoff runs the rows once without mismatch and exits with 1 when one is missed, which the target records rather than stops at. It exited with 0 at ss_cold, 0 at tt.
