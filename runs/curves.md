# Curves

Made by `make curves` on 2026-12-22, commit 5a1acc0, with `signoff sim signoff/albis.toml BENCH --corner tt` for the pulse bench at three amplitudes and for the ac and noise benches, on the netlists that signoff/albis.toml simulates (the project's extraction of albis_fda and albis_ni, the schematics elsewhere). The plots are doc/pulse_response.png, doc/frequency_response.png and doc/noise_density.png.

| Figure | Value |
|---|---|
| Step of OUTP - OUTN for 0.175 V | 0.34962 V |
| Step of OUTP - OUTN for 0.35 V | 0.69923 V |
| Step of OUTP - OUTN for 0.7 V | 1.39832 V |
| Gain at 100 kHz | 1.9965 |
| -3 dB bandwidth | 22.95 MHz |
| Noise, 10 kHz to 10 MHz | 157.1 uV rms |
| Noise with 15 nV/rtHz on each reference pin | 195.5 uV rms |
