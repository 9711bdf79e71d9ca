# Crosstalk against decoupling

Made by `make crosstalk` on 2026-12-22, commit cf68953, with `signoff sim signoff/albis.toml quad_pulse --corner tt --at cdec=0,100n,1u --out build/crosstalk` on the netlists that signoff/albis.toml simulates. Channel 1 takes a full-scale pulse (0.7 V, 250 ns peaking), then channels 1 to 3 take one together, while channel 4 stays quiet. Crosstalk is the largest excursion of channel 4's OUTP - OUTN from its rest level, in % of 1.4 V. Each baseline pin is driven through 10 Ohm and decoupled at the pin by the capacitance given, with 10 mOhm of ESR, then reaches the pad through 1 nH and 0.2 Ohm and each channel through 2 Ohm, and the supply comes through 1 nH and 0.2 Ohm on VDD and on VSS. Where the table says none, the capacitor is 0 F and carries no current. The rows quad_crosstalk_one and quad_crosstalk_three allow 0.1 %, so the run without decoupling misses them.

| Decoupling at VBLP and VBLN | One neighbour (%) | Three neighbours (%) | Channel 1 step (V) |
|---|---|---|---|
| none | 0.1258 | 0.3774 | 1.3981 |
| 100 nF | 0.0296 | 0.0868 | 1.3996 |
| 1 uF | 0.0046 | 0.0135 | 1.3998 |
