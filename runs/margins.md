# Phase margins and extraction

Made by `make margins` on 2026-12-22, commit 29bd00e, with `signoff sim signoff/albis.toml loop_fda loop_ni` on three netlists of albis_fda and albis_ni: their schematics (`--schematic`), signoff's extraction, which sets pre_layout=0 on every finger (`-D fda_own= -D ni_own=`), and the project's extraction, signoff's netlist with each device's fingers merged and pre_layout=1, which every row simulates. The other blocks are schematics in all three. Margins in deg.

| Row | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| pm_fda | schematics | 65.9 | 70.2 | 69.2 | 61.5 |
| pm_fda | signoff's extraction | 69.8 | 74.1 | 72.8 | 65.4 |
| pm_fda | project's extraction | 62.4 | 66.6 | 65.8 | 58.0 |
| pm_cm | schematics | 63.6 | 65.5 | 65.9 | 61.0 |
| pm_cm | signoff's extraction | 62.2 | 64.2 | 64.6 | 59.4 |
| pm_cm | project's extraction | 61.7 | 63.7 | 64.2 | 59.1 |
| pm_nip | schematics | 67.5 | 71.2 | 69.8 | 63.4 |
| pm_nip | signoff's extraction | 69.1 | 72.8 | 71.1 | 65.1 |
| pm_nip | project's extraction | 64.8 | 68.5 | 67.3 | 60.6 |
| pm_nin | schematics | 66.6 | 68.9 | 69.3 | 63.2 |
| pm_nin | signoff's extraction | 68.4 | 70.7 | 70.7 | 65.0 |
| pm_nin | project's extraction | 63.9 | 66.3 | 66.9 | 60.4 |
