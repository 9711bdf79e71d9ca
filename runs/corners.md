# Corners

Made by `make corners` on 2026-12-22, commit 8ab407d: `signoff run signoff/albis.toml` took 5 min 07 s and ended with `SIGNOFF OPEN albis (not signed off): 2 passed; open: faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. The table is the one that signoff wrote. albis_fda is simulated from its extracted layout in every row and the other blocks from their schematics, which is why signoff's status reads 'on the schematic'.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output step for a 0.35 V, 250 ns peaking pulse, typical corner | at least 0.679, at most 0.721 | 0.69852 | V | tt | 0.69852 | 0.69852 | met on the schematic |
| Differential output step for a 0.35 V, 250 ns peaking pulse | at least 0.679, at most 0.721 | 0.68845 | V | ff_hot | 0.68845 | 0.70871 | met on the schematic |
| INL of peak output against input amplitude, 0 to 0.7 V at eight amplitudes, of 1.4 V full scale | at most 0.5 | 0.004273 | % | ss_hot | 0.0026162 | 0.004273 | met on the schematic |
| INL, stretch goal | at most 0.1 | 0.004273 | % | ss_hot | 0.0026162 | 0.004273 | met on the schematic (stretch) |
| Differential gain at 100 kHz from the front end's source voltage, 2.00 within 3% | at least 1.94, at most 2.06 | 1.9669 |  | ff_hot | 1.9669 | 2.0275 | met on the schematic |
| -3 dB bandwidth, IN to OUTP - OUTN | at least 8 | 16.724 | MHz | ss_hot | 16.724 | 26.165 | met on the schematic |
| Differential output noise from 10 kHz to 10 MHz, from .noise | at most 250 | 175.84 | uV | ss_hot | 135.57 | 175.84 | met on the schematic |
| Differential output noise, stretch goal | at most 150 | 175.84 | uV | ss_hot | 135.57 | 175.84 | missed on the schematic (stretch) |
| Phase margin of the fully differential amplifier, differential loop | at least 50 | 65.27 | deg | ff_hot | 65.27 | 74.093 | met on the schematic |
| Phase margin of the common-mode loop | at least 50 | 59.449 | deg | ff_hot | 59.449 | 64.612 | met on the schematic |
| Phase margin of the non-inverting stage on OUTP | at least 50 | 62.535 | deg | ff_hot | 62.535 | 70.129 | met on the schematic |
| Phase margin of the non-inverting stage on OUTN | at least 50 | 61.903 | deg | ff_hot | 61.903 | 68.29 | met on the schematic |
| OUTP baseline against VBLP, untrimmed, mean and 3 sigma of 30 mismatch samples | at least -30, at most 30 | 12.92 | mV | ff_hot, 3sigma of 30 samples | -10.97 | 12.92 | met on the schematic |
| OUTN baseline against VBLN, untrimmed, mean and 3 sigma of 30 mismatch samples | at least -30, at most 30 | -13.114 | mV | ff_hot, 3sigma of 30 samples | -13.114 | 10.119 | met on the schematic |
| Supply power, quiescent | at most 16 | 8.2598 | mW | tt | 8.2598 | 8.2598 | met on the schematic |
| Time until both outputs stay within 30 mV of their set baselines: after a 10 us supply ramp, from outputs started at VDD, and after a pulse of twice full scale | at most 20 | 13.453 | us | ss_hot | 0.79463 | 13.453 | met on the schematic |
| Verilog-A model against the transistors, peak amplitude | at most 1 | 0.20154 | % | ff_hot | 0.15411 | 0.20154 | met on the schematic |
| Time from the release of outputs held at VDD for 0.5 us until both outputs stay within 30 mV of their set baselines | at most 1.5 | 0.21268 | us | ff_hot | 0.13446 | 0.21268 | met on the schematic |
| Four channels: differential step of channel 1 for a 0.7 V, 250 ns peaking pulse, 1.4 V within 3% | at least 1.358, at most 1.442 | 1.3782 | V | ff_hot | 1.3782 | 1.4185 | met on the schematic |
| Four channels: largest excursion of quiet channel 4's OUTP - OUTN while channel 1 takes a full-scale pulse, of 1.4 V | at most 0.1 | 0.0049571 | % | ff_hot | 0.0041786 | 0.0049571 | met on the schematic |
| Four channels: largest excursion of quiet channel 4's OUTP - OUTN while channels 1 to 3 take full-scale pulses together, of 1.4 V | at most 0.1 | 0.014657 | % | ff_hot | 0.012357 | 0.014657 | met on the schematic |
| Four channels: OUTP baseline against VBLP of the worst channel, nominal, front ends and INREF pins at 1.188 to 1.212 V | at least -15, at most 15 | 4.5066 | mV | ff_hot | 3.7949 | 4.5066 | met on the schematic |
| Four channels: OUTN baseline against VBLN of the worst channel, nominal, front ends and INREF pins at 1.188 to 1.212 V | at least -15, at most 15 | -5.466 | mV | ff_hot | -5.466 | -4.457 | met on the schematic |
