# Corners

Made by `make corners` on 2026-12-21, commit 55456c1: `signoff run signoff/albis.toml` took 3 min 17 s and ended with `SIGNOFF OPEN albis (not signed off): 1 passed; open: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. The table is the one that signoff wrote. albis_fda is simulated from its extracted layout in every row and the other blocks from their schematics, which is why signoff's status reads 'on the schematic'.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential output step for a 0.35 V, 250 ns peaking pulse, typical corner | at least 0.679, at most 0.721 | 0.69852 | V | tt | 0.69852 | 0.69852 | met on the schematic |
| Differential output step for a 0.35 V, 250 ns peaking pulse | at least 0.679, at most 0.721 | 0.68845 | V | ff_hot | 0.68845 | 0.70871 | met on the schematic |
| INL of peak output against input amplitude, 0 to 0.7 V at eight amplitudes, of 1.4 V full scale | at most 0.5 | 0.004273 | % | ss_hot | 0.0026162 | 0.004273 | met on the schematic |
| INL, stretch goal | at most 0.1 | 0.004273 | % | ss_hot | 0.0026162 | 0.004273 | met on the schematic (stretch) |
| Differential gain at 100 kHz from the front end's source voltage, 2.00 within 3% | at least 1.94, at most 2.06 | 1.9669 |  | ff_hot | 1.9669 | 2.0275 | met on the schematic |
| -3 dB bandwidth, IN to OUTP - OUTN | at least 8 | 16.724 | MHz | ss_hot | 16.724 | 26.165 | met on the schematic |
| Differential output noise from 10 kHz to 10 MHz, from .noise | at most 250 | 175.84 | uV | ss_hot | 135.58 | 175.84 | met on the schematic |
| Differential output noise, stretch goal | at most 150 | 175.84 | uV | ss_hot | 135.58 | 175.84 | missed on the schematic (stretch) |
| Phase margin of the fully differential amplifier, differential loop | at least 50 | 65.27 | deg | ff_hot | 65.27 | 74.093 | met on the schematic |
| Phase margin of the common-mode loop | at least 50 | 59.449 | deg | ff_hot | 59.449 | 64.612 | met on the schematic |
| Phase margin of the non-inverting stage on OUTP | at least 50 | 62.535 | deg | ff_hot | 62.535 | 70.129 | met on the schematic |
| Phase margin of the non-inverting stage on OUTN | at least 50 | 61.903 | deg | ff_hot | 61.903 | 68.29 | met on the schematic |
| OUTP baseline against VBLP, untrimmed, mean and 3 sigma of 30 mismatch samples | at least -30, at most 30 | 12.418 | mV | ff_hot, 3sigma of 30 samples | -11.533 | 12.418 | met on the schematic |
| OUTN baseline against VBLN, untrimmed, mean and 3 sigma of 30 mismatch samples | at least -30, at most 30 | -11.458 | mV | ff_hot, 3sigma of 30 samples | -11.458 | 8.5362 | met on the schematic |
| Supply power, quiescent | at most 16 | 8.2598 | mW | tt | 8.2598 | 8.2598 | met on the schematic |
| Time until both outputs stay within 30 mV of their set baselines: after a 10 us supply ramp, from outputs started at VDD, and after a pulse of twice full scale | at most 20 | 13.453 | us | ss_hot | 0.79463 | 13.453 | met on the schematic |
| Verilog-A model against the transistors, peak amplitude | at most 1 |  | % |  |  |  | not measured |
| Time from the release of outputs held at VDD for 0.5 us until both outputs stay within 30 mV of their set baselines | at most 1.5 | 0.21316 | us | ff_hot | 0.13466 | 0.21316 | met on the schematic |
