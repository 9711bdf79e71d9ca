# Run times

Read on 2026-12-21 from the file times of the `signoff run signoff/albis.toml` recorded in runs/corners.md (commit 15a8ea0), at ss_cold, with the extracted albis_fda in the chain, on an 8-core machine running eight ngspice runs side by side, one thread each. The bench time-outs (`minutes` in signoff/albis.toml) are about four times these or more.

| Bench | Time at ss_cold | Note |
|---|---|---|
| quad_pulse | 94 s | albis_quad, one 8 us transient with two cases |
| startup | 75 s | three transients (30, 15 and 15 us) after two operating points |
| quad_baseline | 65 s | albis_quad, operating point and 2 us |
| model | 48 s | .noise, ac and a 14.5 us transient on the transistors, then the model's fit and runs |
| inl | 28 s | 22 us transient and the Python post |
| loop_fda, loop_ni | 26 to 27 s | four ac sweeps each (earlier run, commit 55456c1) |
| noise | 19 s | two .noise sweeps and the Python post (earlier run) |
| pulse | 14 s | |
| ac | 8 s | earlier run |
| baseline | 7 s a sample | 30 samples a corner (earlier run) |

`.ci/run` on a clean clone of commit 067046c with an empty HOME took 5 min 34 s on 8 cores. A whole `signoff run signoff/albis.toml` took 5 min 29 s in the run recorded in runs/corners.md, while `make linearity` ran beside it. `make linearity` took about 5 minutes, and `make quad-mismatch JOBS=8` about 7 minutes with eight runs side by side (17.8 minutes with three).
