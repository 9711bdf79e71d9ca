# Run times

Read on 2026-12-22 from the file times of the `signoff run signoff/albis.toml` recorded in runs/corners.md (commit 29bd00e), at ss_cold, with the project's extraction of albis_fda and albis_ni in the chain, on an 8-core machine running eight ngspice runs side by side, one thread each. The bench time-outs (`minutes` in signoff/albis.toml) are about four times these or more.

| Bench | Time at ss_cold | Note |
|---|---|---|
| model | 54 s | .noise, ac and a 14.5 us transient on the transistors, then the model's fit and runs |
| quad_pulse | 48 s | albis_quad, one 8 us transient with two cases |
| inl | 40 s | 22 us transient and the Python post |
| startup | 38 s | three transients (30, 15 and 15 us) after two operating points |
| loop_ni | 19 s | four ac sweeps |
| loop_fda | 15 s | four ac sweeps |
| quad_baseline | 13 s | albis_quad, operating point and 2 us |
| pulse | 10 s | |
| noise | 9 s | two .noise sweeps and the Python post |
| baseline | 7 s a sample | 30 samples a corner |
| ac | 4 s | |

`.ci/run` on a clean clone of commit 12f591e with an empty HOME took 4 min 01 s on 8 cores, with the two analog configurations running beside the converter's. A whole `signoff run signoff/albis.toml` took 3 min 32 s in the run recorded in runs/corners.md.

The first sign-off run with albis_ni drawn simulated signoff's netlists finger by finger (497 MOS instances in albis_fda and 236 in each albis_ni). Its spec check took 21 minutes and timed out in the startup, quad_pulse and quad_baseline testbenches and in loop_fda at ss_cold. The project's extraction merges each device's fingers, which brought the run to the times above.

The records took, on the same machine: `make linearity` 5 min 11 s, `make mismatch` 3 min 29 s, `make hold` 2 min 21 s, `make quad-mismatch` 2 min 37 s, `make margins` 1 min 45 s, `make crosstalk` 58 s, `make curves` 32 s and `make -j8 crossings` 7 min 22 s.
