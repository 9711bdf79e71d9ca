# Attempts at the noise stretch goal

Run on 2026-12-21 in a scratch worktree of commit 8faf334 with the working tree of that day (the split bias and the four-channel benches), with `signoff sim signoff/albis.toml BENCH --corner CORNER` for the benches noise, ac, pulse, loop_fda, loop_ni and baseline. albis_fda stayed extracted in every run, because no attempt changed it. Each attempt builds on the one before. None of them is in the design, for the reason given at the end.

A `.noise` breakdown at ss_hot of the design as it stands put 53 % of the output noise power in the FDA's resistor network with the front end's 1 kOhm, 22 % in the FDA amplifier (mostly its CMFB sinks, input pair and PMOS loads), 14 % in the two non-inverting amplifiers and 11 % in their resistors.

| | Design | 1: NI stages | 2: plus FDA resistors | 3: plus band trim |
|---|---|---|---|---|
| Change | none | RF = RG 2 kOhm, NI input pair twice as wide | on-chip R1 about 2.0 kOhm, R2, R3, R4 3.0 kOhm | NI Miller capacitors from 40 to 60 um square |
| Noise tt / ss_hot (uV) | 152.7 / 175.8 | 145.4 / 168.0 | 125.2 / 145.7 | 118.8 / 134.9 |
| Noise ff_hot / ss_cold (uV) | 165.2 / 135.6 | 157.3 / 129.1 | 136.5 / 110.4 | 130.2 / 104.5 |
| Gain ss_hot / ff_hot | 2.028 / 1.967 | 2.025 / 1.964 | 2.051 / 1.950 | 2.051 / 1.949 |
| Bandwidth ss_hot / ff_hot (MHz) | 16.7 / 26.2 | 18.0 / 28.6 | 20.1 / 33.7 | 10.4 / 15.8 |
| pm_nip ss_hot / ff_hot (deg) | 69.1 / 62.5 | 66.0 / 58.1 | 66.0 / 58.2 | 85.2 / 79.9 |
| pm_fda ss_hot / ff_hot (deg) | 72.8 / 65.3 | 72.5 / 64.9 | 75.6 / 68.3 | 75.2 / 67.8 |
| Function ss_hot / ff_hot (V) | 0.709 / 0.689 | 0.708 / 0.688 | 0.717 / 0.682 | 0.713 / 0.680 |

Attempt 3 was run on noise, ac, pulse, loop_fda, loop_ni and baseline (30 samples) at the four corners, and every one of those rows was met. Its gain runs from 1.949 to 2.051 against 1.94 to 2.06, and its function row reads 0.680 V at ff_hot against 0.679 V. A milder form of attempts 2 and 3 (on-chip R1 2.5 kOhm, the others 3.5 kOhm) reached 140.2 uV at ss_hot with a gain of 1.955 to 2.042. The rows inl, startup, release, the quad rows, fda_alone and the crossings were not run on any attempt.

The stretch goal is reachable only by lowering the FDA's resistors, which raises the share of the fixed 1 kOhm source in the gain ratio, so the rppd spread reaches the gain (finding 1 of the design review). Attempt 3 leaves 0.45 % of the 3 % gain window and 0.1 % of the function row at the four corners, and the crossing with best-case passives at ss_cold, which reads 1.960 today, is expected near 1.94. The input would present about 3 kOhm instead of 5 kOhm and the baseline pins would carry about twice their current. The design keeps its 5 kOhm network and its binding margins, and the stretch row stays missed.
