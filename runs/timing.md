# Run times

Read on 2026-12-22 from the file times of the `signoff run signoff/albis.toml` recorded in runs/corners.md (commit cf68953), at ss_cold, with the project's extraction of every leaf in the chain, on an 8-core machine running eight ngspice runs side by side, one thread each. The bench time-outs (`minutes` in signoff/albis.toml) are about three times these or more.

| Bench | Time at ss_cold | Note |
|---|---|---|
| quad_pulse | 79 s | albis_quad, one 8 us transient with two cases |
| model | 63 s | .noise, ac and a 14.5 us transient on the transistors, then the model's fit and runs |
| startup | 51 s | two operating points, then three transients (30, 15 and 15 us) |
| inl | 41 s | 22 us transient and the Python post |
| quad_baseline | 20 s | albis_quad, operating point and 2 us |
| loop_fda | 16 s | four ac sweeps |
| loop_ni | 14 s | four ac sweeps |
| noise | 11 s | two .noise sweeps and the Python post |
| pulse | 11 s | |
| baseline | 5 s a sample | 30 samples a corner |
| ac | 3 s | |

`.ci/run` on a clean clone of commit 73acc6a with an empty HOME and CI=true took 8 min 06 s on 8 cores (8 min 31 s at 98f1f94), with the six analog configurations running beside the converter's, and at 98f1f94 its spec check took 401 s. The modes' 15 rows (gain, INL, noise and both baselines of the negative, bipolar and wide modes at four corners) added about 3 minutes to the 5 min 27 s that `.ci/run` took at 37dd8e7. A whole `signoff run signoff/albis.toml` took 8 min 49 s in the run recorded in runs/corners.md (commit 5b1b202), while `make modes` ran beside it.

The first sign-off run with albis_ni drawn simulated signoff's netlists finger by finger (497 MOS instances in albis_fda and 236 in each albis_ni). Its spec check took 21 minutes and timed out in the startup, quad_pulse and quad_baseline testbenches and in loop_fda at ss_cold. The project's extraction merges each device's fingers, which brought the run down to about 4 minutes.

The first sign-off run with every leaf drawn kept signoff's 1e15 Ohm on the 109 floating nets (rppd bodies) of albis_fda_rnet. Its spec check took 22 minutes and timed out in inl and noise at ss_cold. The project's extraction holds those nets at 1e12 Ohm, which brought it to the times above.

At 5b1b202 and a914179, `make modes` took about 20 minutes with `-j2` beside `make corners` and `make mismatch` (580 runs) about 20 minutes beside `make modes`. The records took, on the same machine at cf68953: `make linearity` 6 min 29 s, `make mismatch` 3 min 41 s, `make quad-mismatch` 3 min 33 s, `make hold` 2 min 57 s, `make margins` 1 min 53 s, `make crosstalk` 1 min 20 s, `make extract` 46 s, `make curves` 36 s and `make -j8 crossings` 12 min 9 s.
