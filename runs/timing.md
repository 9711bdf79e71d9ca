# Run times

Measured on 2026-12-21 with `signoff sim signoff/albis.toml BENCH --corner ss_cold` on an 8-core machine, one ngspice thread a run, schematic netlists. The bench time-outs (`minutes` in signoff/albis.toml) are set at about five times these.

| Bench | Time at ss_cold | Note |
|---|---|---|
| startup | 64 s | three transients (30, 15 and 15 us), the longest single run |
| inl | 51 s | 22 us transient and the Python post |
| baseline | 26 s | 30 mismatch samples on 8 cores, about 6 s a sample |
| pulse | 13 s | at tt |
| ac, noise, loop_fda, loop_ni | 10 to 11 s | at tt |

A whole `signoff run signoff/albis.toml` took 3 min 35 s (22 min 42 s of CPU) on the same machine, so about 12 minutes on two cores.
