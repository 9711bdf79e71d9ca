# Phase margins and extraction

Made by `make margins` on 2026-12-22, commit 95df94a, with `signoff sim signoff/albis.toml loop_fda loop_ni` on three netlists of the drawn leaves: their schematics (`--schematic`), signoff's extraction of the leaves with MOS, which sets pre_layout=0 on every finger (their variables emptied, the networks on the project's extraction), and the project's extraction, signoff's netlist with each device's fingers merged, pre_layout=1 and floating nets at 1e12 Ohm, which every row simulates (the project's extraction of every leaf). Margins in deg.

| Row | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| pm_fda | schematics | 65.9 | 70.2 | 69.2 | 61.4 |
| pm_fda | signoff's extraction | 69.2 | 73.5 | 72.3 | 64.7 |
| pm_fda | project's extraction | 61.8 | 66.0 | 65.3 | 57.5 |
| pm_cm | schematics | 63.5 | 65.4 | 65.8 | 60.9 |
| pm_cm | signoff's extraction | 60.7 | 62.7 | 63.2 | 58.0 |
| pm_cm | project's extraction | 60.2 | 62.1 | 62.8 | 57.6 |
| pm_nip | schematics | 67.6 | 71.3 | 69.9 | 63.5 |
| pm_nip | signoff's extraction | 69.1 | 72.8 | 71.0 | 65.0 |
| pm_nip | project's extraction | 64.7 | 68.5 | 67.3 | 60.5 |
| pm_nin | schematics | 66.8 | 69.1 | 69.5 | 63.3 |
| pm_nin | signoff's extraction | 68.3 | 70.6 | 70.6 | 64.9 |
| pm_nin | project's extraction | 63.9 | 66.3 | 66.9 | 60.3 |
