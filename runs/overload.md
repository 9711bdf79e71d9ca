# Four channels under overload

Made by `make overload` on 2026-12-22, commit b641373, with `signoff sim benches/blocks.toml quad_overload --corner C --at cdec=1u,10u --out build/overload/C` for each corner C of tt, ss_cold, ss_hot, ff_hot, on the netlists that signoff/albis.toml simulates (the project's extraction of every leaf), and written by `python -m albis.overload`. The target took 5 min 07 s. The testbench is benches/quad_overload.sp, in positive mode (VBLP 0.85 V, VBLN 1.55 V), with the same pin, pad and supply network as benches/quad_pulse.sp (runs/crosstalk.md). The front-end sources of channels 1 to 3 rise together from their baselines by 1.4 V, twice the front end's full scale of 0.7 V, with 50 ns edges, and hold it for 3 us before falling back; the release is the end of the falling edge. Channel 4 stays quiet. Each baseline pin is driven through 10 Ohm and decoupled at the pin by the capacitance given, with 10 mOhm of ESR, then reaches the pad through 1 nH and 0.2 Ohm and each channel through 2 Ohm, and the supply comes through 1 nH and 0.2 Ohm on VDD and on VSS; each output drives 5 pF to ground and 100 kOhm across.

The largest excursion is that of channel 4's OUTP - OUTN from its rest level (its mean over the 0.5 us before the overload) from the overload's start to 5.1 us after release, in % of 1.4 V. The errors 1 and 5 us after release keep their sign. The pads' moves are the largest moves of VBLP and VBLN at the pad, sign kept. Channel 1's recovery is the time after release from which both its OUTP and OUTN stay within 30 mV of their rest levels. Its outputs in the middle of the overload show how far it was driven (at rest they sit near 0.85 and 1.55 V), and its room is then the nearer of OUTP's distance below the board's VDD and OUTN's above ground.

| Corner | Decoupling | Largest excursion (%) | Error at 1 us (%) | (mV) | Error at 5 us (%) | (mV) | VBLP pad move (mV) | VBLN pad move (mV) | Channel 1 OUTP, OUTN in overload (V) | Channel 1 room to a rail (mV) | Channel 1 recovery (us) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 uF | 0.2095 | -0.1772 | -2.480 | -0.1182 | -1.655 | -1.466 | 1.469 | 2.252, 0.147 | 147 | 0.043 |
| tt | 10 uF | 0.0380 | -0.0222 | -0.311 | -0.0213 | -0.298 | -0.265 | 0.266 | 2.253, 0.147 | 147 | 0.043 |
| ss_cold | 1 uF | 0.1948 | -0.1648 | -2.307 | -0.1100 | -1.540 | -1.362 | 1.365 | 2.269, 0.130 | 130 | 0.047 |
| ss_cold | 10 uF | 0.0353 | -0.0207 | -0.289 | -0.0198 | -0.278 | -0.246 | 0.247 | 2.270, 0.130 | 130 | 0.047 |
| ss_hot | 1 uF | 0.1914 | -0.1623 | -2.272 | -0.1083 | -1.517 | -1.340 | 1.342 | 2.273, 0.127 | 127 | 0.055 |
| ss_hot | 10 uF | 0.0347 | -0.0203 | -0.284 | -0.0195 | -0.273 | -0.242 | 0.243 | 2.273, 0.127 | 127 | 0.055 |
| ff_hot | 1 uF | 0.2268 | -0.1916 | -2.683 | -0.1278 | -1.790 | -1.587 | 1.589 | 2.232, 0.167 | 167 | 0.039 |
| ff_hot | 10 uF | 0.0411 | -0.0240 | -0.336 | -0.0231 | -0.323 | -0.287 | 0.287 | 2.233, 0.166 | 166 | 0.039 |

signoff exited with 0 at tt, 0 at ss_cold, 0 at ss_hot, 0 at ff_hot; no row of the specification reads this testbench. At no corner does an output of channel 1 come within 50 mV of a rail (the least room is 127 mV), so the overloaded channels swing to twice full scale and stay linear, and the figures are those of the extra current that the overloaded channels draw from the pins at that swing. For the quiet channel, 10 uF is the smallest decoupling run that keeps its largest excursion within 0.1 % of 1.4 V at every corner (at most 0.041 %), where 1 uF gives up to 0.227 %; and 10 uF is the smallest decoupling run that keeps its error 1 us after release within 0.1 % of 1.4 V at every corner (at most 0.024 %), where 1 uF gives up to 0.192 %.
