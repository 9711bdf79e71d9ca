# Corners

Made by `make corners` on 2026-12-23, commit 60c5255: `signoff run signoff/albis.toml` took 15 min 15 s and ended with `SIGNOFF PASS albis: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. The table is the one that signoff wrote. Every row simulates the project's extraction of every leaf.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output step for a 0.35 V, 250 ns peaking pulse, typical corner | at least 0.679, at most 0.721 | 0.69928 | V | tt | 0.69928 | 0.69928 | met |
| Differential output step for a 0.35 V, 250 ns peaking pulse | at least 0.679, at most 0.721 | 0.68933 | V | ff_hot | 0.68933 | 0.70926 | met |
| INL of peak output against input amplitude, 0 to 0.7 V at eight amplitudes, of 1.4 V full scale | at most 0.5 | 0.0044544 | % | ss_hot | 0.0028507 | 0.0044544 | met |
| INL, stretch goal | at most 0.1 | 0.0044544 | % | ss_hot | 0.0028507 | 0.0044544 | met (stretch) |
| Differential gain at 100 kHz from the front end's source voltage, 2.00 within 3% | at least 1.94, at most 2.06 | 1.9674 |  | ff_hot | 1.9674 | 2.026 | met |
| -3 dB bandwidth, IN to OUTP - OUTN | at least 8 | 17.715 | MHz | ss_hot | 17.715 | 26.524 | met |
| Differential output noise from 10 kHz to 10 MHz, from .noise | at most 250 | 181.73 | uV | ss_hot | 139.48 | 181.73 | met |
| Differential output noise, stretch goal | at most 150 | 181.73 | uV | ss_hot | 139.48 | 181.73 | missed (stretch) |
| Phase margin of the fully differential amplifier, differential loop | at least 50 | 57.45 | deg | ff_hot | 57.45 | 66.047 | met |
| Phase margin of the common-mode loop | at least 50 | 57.608 | deg | ff_hot | 57.608 | 62.807 | met |
| Phase margin of the non-inverting stage on OUTP | at least 50 | 60.507 | deg | ff_hot | 60.507 | 68.461 | met |
| Phase margin of the non-inverting stage on OUTN | at least 50 | 60.265 | deg | ff_hot | 60.265 | 66.865 | met |
| OUTP baseline against VBLP, untrimmed, mean and 3 sigma of 30 mismatch samples | at least -30, at most 30 | -14.681 | mV | ff_hot, 3sigma of 30 samples | -14.681 | 14.402 | met |
| OUTN baseline against VBLN, untrimmed, mean and 3 sigma of 30 mismatch samples | at least -30, at most 30 | 15.847 | mV | ff_hot, 3sigma of 30 samples | -14.518 | 15.847 | met |
| Supply power, quiescent | at most 16 | 8.2788 | mW | tt | 8.2788 | 8.2788 | met |
| Time until both outputs stay within 30 mV of their set baselines: after a 10 us supply ramp, from outputs started at VDD, and after a pulse of twice full scale | at most 20 | 14.312 | us | ss_hot | 0.79526 | 14.312 | met |
| Verilog-A model against the transistors, peak amplitude | at most 1 | 0.18279 | % | ff_hot | 0.15659 | 0.18279 | met |
| Time from the release of outputs held at VDD for 0.5 us until both outputs stay within 30 mV of their set baselines | at most 1.5 | 0.28143 | us | ss_hot | 0.15115 | 0.28143 | met |
| Four channels: differential step of channel 1 for a 0.7 V, 250 ns peaking pulse, 1.4 V within 3% | at least 1.358, at most 1.442 | 1.38 | V | ff_hot | 1.38 | 1.4195 | met |
| Four channels: largest excursion of quiet channel 4's OUTP - OUTN while channel 1 takes a full-scale pulse, of 1.4 V | at most 0.1 | 0.0049571 | % | ff_hot | 0.0041786 | 0.0049571 | met |
| Four channels: largest excursion of quiet channel 4's OUTP - OUTN while channels 1 to 3 take full-scale pulses together, of 1.4 V | at most 0.1 | 0.014643 | % | ff_hot | 0.012371 | 0.014643 | met |
| Four channels: OUTP baseline against VBLP of the worst channel, nominal, front ends and INREF pins at 1.188 to 1.212 V | at least -15, at most 15 | 4.4306 | mV | ff_hot | 3.7542 | 4.4306 | met |
| Four channels: OUTN baseline against VBLN of the worst channel, nominal, front ends and INREF pins at 1.188 to 1.212 V | at least -15, at most 15 | -5.53 | mV | ff_hot | -5.53 | -4.481 | met |
| Differential gain at 100 kHz from the front end's source voltage, negative mode (VBLP 1.55 V, VBLN 0.85 V, pulses 0 to -0.7 V) | at least 1.94, at most 2.06 | 1.9674 |  | ff_hot vbln=0.85 vblp=1.55 | 1.9674 | 2.026 | met |
| INL at eight amplitudes over the input range, of 1.4 V full scale, negative mode (VBLP 1.55 V, VBLN 0.85 V, pulses 0 to -0.7 V) | at most 0.5 | 0.0015137 | % | ss_hot afirst=0 alast=-0.7 vbln=0.85 vblp=1.55 | 0.00063133 | 0.0015137 | met |
| Differential output noise from 10 kHz to 10 MHz, from .noise, negative mode (VBLP 1.55 V, VBLN 0.85 V, pulses 0 to -0.7 V) | at most 250 | 181.72 | uV | ss_hot vbln=0.85 vblp=1.55 | 139.46 | 181.72 | met |
| OUTP baseline against VBLP, nominal, negative mode (VBLP 1.55 V, VBLN 0.85 V, pulses 0 to -0.7 V) | at least -30, at most 30 | -1.711 | mV | ff_hot vbln=0.85 vblp=1.55 | -1.711 | -1.253 | met |
| OUTN baseline against VBLN, nominal, negative mode (VBLP 1.55 V, VBLN 0.85 V, pulses 0 to -0.7 V) | at least -30, at most 30 | 0.6877 | mV | ss_cold vbln=0.85 vblp=1.55 | 0.5645 | 0.6877 | met |
| Differential gain at 100 kHz from the front end's source voltage, bipolar mode (VBLP and VBLN 1.2 V, pulses -0.35 to +0.35 V) | at least 1.94, at most 2.06 | 1.9674 |  | ff_hot vbln=1.2 vblp=1.2 | 1.9674 | 2.026 | met |
| INL at eight amplitudes over the input range, of 1.4 V full scale, bipolar mode (VBLP and VBLN 1.2 V, pulses -0.35 to +0.35 V) | at most 0.5 | 0.0036836 | % | ss_hot afirst=-0.35 alast=0.35 vbln=1.2 vblp=1.2 | 0.0021699 | 0.0036836 | met |
| Differential output noise from 10 kHz to 10 MHz, from .noise, bipolar mode (VBLP and VBLN 1.2 V, pulses -0.35 to +0.35 V) | at most 250 | 181.86 | uV | ss_hot vbln=1.2 vblp=1.2 | 139.55 | 181.86 | met |
| OUTP baseline against VBLP, nominal, bipolar mode (VBLP and VBLN 1.2 V, pulses -0.35 to +0.35 V) | at least -30, at most 30 | -0.55 | mV | ff_hot vbln=1.2 vblp=1.2 | -0.55 | -0.283 | met |
| OUTN baseline against VBLN, nominal, bipolar mode (VBLP and VBLN 1.2 V, pulses -0.35 to +0.35 V) | at least -30, at most 30 | -0.549 | mV | ff_hot vbln=1.2 vblp=1.2 | -0.549 | -0.283 | met |
| Differential gain at 100 kHz from the front end's source voltage, wide mode (VBLP 0.5 V, VBLN 1.9 V, pulses 0 to +1.4 V) | at least 1.94, at most 2.06 | 1.9674 |  | ff_hot vbln=1.9 vblp=0.5 | 1.9674 | 2.026 | met |
| INL at eight amplitudes over the input range, of 2.8 V full scale, wide mode (VBLP 0.5 V, VBLN 1.9 V, pulses 0 to +1.4 V) | at most 0.5 | 0.0078918 | % | ss_hot afirst=0 alast=1.4 vbln=1.9 vblp=0.5 | 0.0044042 | 0.0078918 | met |
| Differential output noise from 10 kHz to 10 MHz, from .noise, wide mode (VBLP 0.5 V, VBLN 1.9 V, pulses 0 to +1.4 V) | at most 250 | 181.39 | uV | ss_hot vbln=1.9 vblp=0.5 | 139.28 | 181.39 | met |
| OUTP baseline against VBLP, nominal, wide mode (VBLP 0.5 V, VBLN 1.9 V, pulses 0 to +1.4 V) | at least -30, at most 30 | 1.7791 | mV | ff_hot vbln=1.9 vblp=0.5 | 1.5243 | 1.7791 | met |
| OUTN baseline against VBLN, nominal, wide mode (VBLP 0.5 V, VBLN 1.9 V, pulses 0 to +1.4 V) | at least -30, at most 30 | -2.87 | mV | ff_hot vbln=1.9 vblp=0.5 | -2.87 | -2.221 | met |
