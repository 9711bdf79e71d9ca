# Corners

Made by `make corners` on 2026-12-22, commit 29bd00e: `signoff run signoff/albis.toml` took 3 min 32 s and ended with `SIGNOFF PASS albis: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. The table is the one that signoff wrote. albis_fda and albis_ni are simulated from the project's extraction of their layouts in every row and the other blocks from their schematics, which is why signoff's status reads 'on the schematic'.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output step for a 0.35 V, 250 ns peaking pulse, typical corner | at least 0.679, at most 0.721 | 0.69922 | V | tt | 0.69922 | 0.69922 | met on the schematic |
| Differential output step for a 0.35 V, 250 ns peaking pulse | at least 0.679, at most 0.721 | 0.68912 | V | ff_hot | 0.68912 | 0.70972 | met on the schematic |
| INL of peak output against input amplitude, 0 to 0.7 V at eight amplitudes, of 1.4 V full scale | at most 0.5 | 0.0044288 | % | ss_hot | 0.0028334 | 0.0044288 | met on the schematic |
| INL, stretch goal | at most 0.1 | 0.0044288 | % | ss_hot | 0.0028334 | 0.0044288 | met on the schematic (stretch) |
| Differential gain at 100 kHz from the front end's source voltage, 2.00 within 3% | at least 1.94, at most 2.06 | 1.9669 |  | ff_hot | 1.9669 | 2.0275 | met on the schematic |
| -3 dB bandwidth, IN to OUTP - OUTN | at least 8 | 17.598 | MHz | ss_hot | 17.598 | 26.438 | met on the schematic |
| Differential output noise from 10 kHz to 10 MHz, from .noise | at most 250 | 181.72 | uV | ss_hot | 139.34 | 181.72 | met on the schematic |
| Differential output noise, stretch goal | at most 150 | 181.72 | uV | ss_hot | 139.34 | 181.72 | missed on the schematic (stretch) |
| Phase margin of the fully differential amplifier, differential loop | at least 50 | 57.994 | deg | ff_hot | 57.994 | 66.588 | met on the schematic |
| Phase margin of the common-mode loop | at least 50 | 59.053 | deg | ff_hot | 59.053 | 64.163 | met on the schematic |
| Phase margin of the non-inverting stage on OUTP | at least 50 | 60.598 | deg | ff_hot | 60.598 | 68.524 | met on the schematic |
| Phase margin of the non-inverting stage on OUTN | at least 50 | 60.356 | deg | ff_hot | 60.356 | 66.9 | met on the schematic |
| OUTP baseline against VBLP, untrimmed, mean and 3 sigma of 30 mismatch samples | at least -30, at most 30 | 13.095 | mV | ff_hot, 3sigma of 30 samples | -10.135 | 13.095 | met on the schematic |
| OUTN baseline against VBLN, untrimmed, mean and 3 sigma of 30 mismatch samples | at least -30, at most 30 | -14.513 | mV | ff_hot, 3sigma of 30 samples | -14.513 | 11.253 | met on the schematic |
| Supply power, quiescent | at most 16 | 8.2788 | mW | tt | 8.2788 | 8.2788 | met on the schematic |
| Time until both outputs stay within 30 mV of their set baselines: after a 10 us supply ramp, from outputs started at VDD, and after a pulse of twice full scale | at most 20 | 13.898 | us | ss_hot | 0.79527 | 13.898 | met on the schematic |
| Verilog-A model against the transistors, peak amplitude | at most 1 | 0.18345 | % | ff_hot | 0.15625 | 0.18345 | met on the schematic |
| Time from the release of outputs held at VDD for 0.5 us until both outputs stay within 30 mV of their set baselines | at most 1.5 | 0.27214 | us | ss_hot | 0.14107 | 0.27214 | met on the schematic |
| Four channels: differential step of channel 1 for a 0.7 V, 250 ns peaking pulse, 1.4 V within 3% | at least 1.358, at most 1.442 | 1.4205 | V | ss_hot | 1.3796 | 1.4205 | met on the schematic |
| Four channels: largest excursion of quiet channel 4's OUTP - OUTN while channel 1 takes a full-scale pulse, of 1.4 V | at most 0.1 | 0.0049643 | % | ff_hot | 0.0041786 | 0.0049643 | met on the schematic |
| Four channels: largest excursion of quiet channel 4's OUTP - OUTN while channels 1 to 3 take full-scale pulses together, of 1.4 V | at most 0.1 | 0.014664 | % | ff_hot | 0.012357 | 0.014664 | met on the schematic |
| Four channels: OUTP baseline against VBLP of the worst channel, nominal, front ends and INREF pins at 1.188 to 1.212 V | at least -15, at most 15 | 4.4388 | mV | ff_hot | 3.753 | 4.4388 | met on the schematic |
| Four channels: OUTN baseline against VBLN of the worst channel, nominal, front ends and INREF pins at 1.188 to 1.212 V | at least -15, at most 15 | -5.539 | mV | ff_hot | -5.539 | -4.483 | met on the schematic |
