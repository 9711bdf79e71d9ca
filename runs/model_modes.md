# Behavioural model in every mode

Made by `make model-modes` on 2026-12-22, commit 04920b0, with `signoff sim signoff/albis.toml model --corner tt,ss_cold --at mode=0,1,2,3 -j 4`. It took 6 min 00 s. The figures come from the transistors, on the netlists that signoff/albis.toml simulates (the project's extraction of every leaf), and from the behavioural model (model/albis.va) fitted to them. Each run first fits the model in the positive mode, exactly as the locked row `model` does, and then drives the transistors and the model with the mode's pins and a train of CR-RC4 pulses of 250 ns peaking, 2.5 us apart, at half and full scale of each side of the mode's range. The parameter `mode` is the index of the mode in albis/modes.py.

A peak is the height of OUTP - OUTN above its level just before the pulse, with the pulse's sign. The error is the model's peak against the transistors' peak. The largest error is 0.203 %. The locked row's figure in the same runs is 0.175 % at tt and 0.157 % at ss_cold.

| Mode | VBLP (V) | VBLN (V) | Corner | Front-end pulse (V) | Transistors' peak (V) | Model's peak (V) | Error (%) |
|---|---|---|---|---|---|---|---|
| positive | 0.85 | 1.55 | tt | +0.350 | +0.69928 | +0.69807 | -0.172 |
| positive | 0.85 | 1.55 | tt | +0.700 | +1.39842 | +1.39598 | -0.175 |
| positive | 0.85 | 1.55 | ss_cold | +0.350 | +0.70779 | +0.70669 | -0.155 |
| positive | 0.85 | 1.55 | ss_cold | +0.700 | +1.41545 | +1.41323 | -0.157 |
| negative | 1.55 | 0.85 | tt | -0.350 | -0.69937 | -0.69807 | -0.185 |
| negative | 1.55 | 0.85 | tt | -0.700 | -1.39875 | -1.39598 | -0.198 |
| negative | 1.55 | 0.85 | ss_cold | -0.350 | -0.70787 | -0.70669 | -0.167 |
| negative | 1.55 | 0.85 | ss_cold | -0.700 | -1.41576 | -1.41323 | -0.179 |
| bipolar | 1.20 | 1.20 | tt | +0.175 | +0.34966 | +0.34905 | -0.174 |
| bipolar | 1.20 | 1.20 | tt | +0.350 | +0.69927 | +0.69807 | -0.171 |
| bipolar | 1.20 | 1.20 | tt | -0.175 | -0.34968 | -0.34905 | -0.181 |
| bipolar | 1.20 | 1.20 | tt | -0.350 | -0.69937 | -0.69807 | -0.185 |
| bipolar | 1.20 | 1.20 | ss_cold | +0.175 | +0.35391 | +0.35335 | -0.157 |
| bipolar | 1.20 | 1.20 | ss_cold | +0.350 | +0.70778 | +0.70669 | -0.154 |
| bipolar | 1.20 | 1.20 | ss_cold | -0.175 | -0.35393 | -0.35335 | -0.163 |
| bipolar | 1.20 | 1.20 | ss_cold | -0.350 | -0.70787 | -0.70669 | -0.166 |
| wide | 0.50 | 1.90 | tt | +0.700 | +1.39839 | +1.39598 | -0.172 |
| wide | 0.50 | 1.90 | tt | +1.400 | +2.79634 | +2.79065 | -0.203 |
| wide | 0.50 | 1.90 | ss_cold | +0.700 | +1.41542 | +1.41323 | -0.154 |
| wide | 0.50 | 1.90 | ss_cold | +1.400 | +2.83037 | +2.82529 | -0.179 |
