# Curves

Made by `make curves` on 2026-12-22, commit cf68953, with `signoff sim signoff/albis.toml BENCH --corner tt` for the pulse bench at three amplitudes and for the ac and noise benches, on the netlists that signoff/albis.toml simulates (the project's extraction of every leaf). The plots are doc/pulse_response.png, doc/frequency_response.png and doc/noise_density.png.

| Figure | Value |
|---|---|
| Step of OUTP - OUTN for 0.175 V | 0.34965 V |
| Step of OUTP - OUTN for 0.35 V | 0.69928 V |
| Step of OUTP - OUTN for 0.7 V | 1.39844 V |
| Gain at 100 kHz | 1.9965 |
| -3 dB bandwidth | 23.06 MHz |
| Noise, 10 kHz to 10 MHz | 157.3 uV rms |
| Noise with 15 nV/rtHz on each reference pin | 195.7 uV rms |
