# Curves

Made by `make curves` on 2026-12-21, commit 459586d, with `signoff sim signoff/albis.toml BENCH --corner tt` for the pulse bench at three amplitudes and for the ac and noise benches, on the netlists that signoff/albis.toml simulates (the extracted albis_fda, the schematics elsewhere). The plots are doc/pulse_response.png, doc/frequency_response.png and doc/noise_density.png.

| Figure | Value |
|---|---|
| Step of OUTP - OUTN for 0.175 V | 0.34927 V |
| Step of OUTP - OUTN for 0.35 V | 0.69852 V |
| Step of OUTP - OUTN for 0.7 V | 1.39692 V |
| Gain at 100 kHz | 1.9965 |
| -3 dB bandwidth | 22.26 MHz |
| Noise, 10 kHz to 10 MHz | 152.7 uV rms |
| Noise with 15 nV/rtHz on each reference pin | 191.1 uV rms |
