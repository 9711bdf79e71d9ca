# Run times

Read on 2026-12-21 from the file times of the `signoff run signoff/albis.toml` recorded in runs/corners.md, at ss_cold, with the extracted albis_fda in the chain, on an 8-core machine running eight ngspice runs side by side, one thread each. The bench time-outs (`minutes` in signoff/albis.toml) are about four times these or more.

| Bench | Time at ss_cold | Note |
|---|---|---|
| startup | 76 s | three transients (30, 15 and 15 us) after two operating points, the longest single run |
| inl | 33 s | 22 us transient and the Python post |
| loop_fda, loop_ni | 26 to 27 s | four ac sweeps each |
| noise | 19 s | two .noise sweeps and the Python post |
| pulse | 12 s | |
| ac | 8 s | |
| baseline | 7 s a sample | 30 samples a corner |

A whole `signoff run signoff/albis.toml` took 3 min 17 s in the run recorded in runs/corners.md and 4 min 35 s (28 min 42 s of CPU) in an earlier run of the same day, and `signoff run signoff/albis_fda.toml` took 46 s (2 min 24 s of CPU), so both together come to about 16 minutes on two cores. `.ci/run` on a clean clone took 5 min 35 s on 8 cores while the crossings ran beside it.
