# Four channels under overload

Made by `make overload` on 2026-12-22, commit 40b0791, with `signoff sim benches/blocks.toml quad_overload --corner C --at cdec=1u,10u --out build/overload/C` for each corner C of tt, ss_cold, ss_hot, ff_hot, on the netlists that signoff/albis.toml simulates (the project's extraction of every leaf), and written by `python -m albis.overload`. The target took 5 min 08 s. The testbench is benches/quad_overload.sp, in positive mode (VBLP 0.85 V, VBLN 1.55 V), with the same pin, pad and supply network as benches/quad_pulse.sp (runs/crosstalk.md). The front-end sources of channels 1 to 3 rise together from their baselines by 1.8 V, 2.6 times the front end's full scale of 0.7 V, with 50 ns edges, and hold it for 3 us before falling back; the release is the end of the falling edge. Channel 4 stays quiet. Each baseline pin is driven through 10 Ohm and decoupled at the pin by the capacitance given, with 10 mOhm of ESR, then reaches the pad through 1 nH and 0.2 Ohm and each channel through 2 Ohm, and the supply comes through 1 nH and 0.2 Ohm on VDD and on VSS; each output drives 5 pF to ground and 100 kOhm across.

The largest excursion is that of channel 4's OUTP - OUTN from its rest level (its mean over the 0.5 us before the overload) from the overload's start to 5.1 us after release, in % of 1.4 V. The errors 1 and 5 us after release keep their sign. The pads' moves are the largest moves of VBLP and VBLN at the pad, sign kept. Channel 1's recovery is the time after release from which both its OUTP and OUTN stay within 30 mV of their rest levels. Its outputs in the middle of the overload show how far it was driven (at rest they sit near 0.85 and 1.55 V), and its room is then the nearer of OUTP's distance below the board's VDD and OUTN's above ground.

| Corner | Decoupling | Largest excursion (%) | Error at 1 us (%) | (mV) | Error at 5 us (%) | (mV) | VBLP pad move (mV) | VBLN pad move (mV) | Channel 1 OUTP, OUTN in overload (V) | Channel 1 room to a rail (mV) | Channel 1 recovery (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 uF | 0.2499 | -0.2145 | -3.003 | -0.1432 | -2.004 | -1.639 | 1.887 | 2.652, 0.008 | 8 | 0.130 |
| tt | 10 uF | 0.0452 | -0.0268 | -0.375 | -0.0257 | -0.360 | -0.292 | 0.341 | 2.653, 0.008 | 8 | 0.130 |
| ss_cold | 1 uF | 0.2311 | -0.1987 | -2.782 | -0.1326 | -1.857 | -1.507 | 1.754 | 2.674, 0.007 | 7 | 0.135 |
| ss_cold | 10 uF | 0.0418 | -0.0248 | -0.348 | -0.0238 | -0.334 | -0.269 | 0.317 | 2.675, 0.007 | 7 | 0.135 |
| ss_hot | 1 uF | 0.2268 | -0.1952 | -2.732 | -0.1303 | -1.824 | -1.474 | 1.724 | 2.678, 0.009 | 9 | 0.138 |
| ss_hot | 10 uF | 0.0410 | -0.0244 | -0.341 | -0.0234 | -0.328 | -0.263 | 0.312 | 2.679, 0.009 | 9 | 0.138 |
| ff_hot | 1 uF | 0.2720 | -0.2333 | -3.265 | -0.1556 | -2.178 | -1.797 | 2.042 | 2.626, 0.009 | 9 | 0.125 |
| ff_hot | 10 uF | 0.0492 | -0.0292 | -0.408 | -0.0280 | -0.392 | -0.320 | 0.369 | 2.627, 0.009 | 9 | 0.124 |

signoff exited with 0 at tt, 0 at ss_cold, 0 at ss_hot, 0 at ff_hot; no row of the specification reads this testbench. An output of channel 1 comes within 50 mV of a rail at tt, ss_cold, ss_hot, ff_hot. For the quiet channel, 10 uF is the smallest decoupling run that keeps its largest excursion within 0.1 % of 1.4 V at every corner (at most 0.049 %), where 1 uF gives up to 0.272 %; and 10 uF is the smallest decoupling run that keeps its error 1 us after release within 0.1 % of 1.4 V at every corner (at most 0.029 %), where 1 uF gives up to 0.233 %.
