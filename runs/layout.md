# Drawn leaves

Made by `make extract` on 2026-12-22, commit 95df94a, with `signoff run signoff/CELL.toml --only drc,lvs,pex` on each drawn leaf. The size is the bounding box of build/layout/CELL.gds, the area is signoff's figure CELL.area_um2 and the wiring is the capacitance that signoff's pex check finds in the project's extraction (CELL.wiring_fF).

| Leaf | Size (um) | Area (um2) | Wiring (fF) | DRC | LVS | pex |
|---|---|---|---|---|---|---|
| albis_bias_ref | 75.54 x 70.41 | 5319 | 140.9 | pass | pass | pass |
| albis_bias_out | 71.64 x 26.92 | 1929 | 69.4 | pass | pass | pass |
| albis_fda | 295.14 x 210.42 | 62103 | 2961.9 | pass | pass | pass |
| albis_fda_rnet | 69.32 x 130.21 | 9026 | 587.8 | pass | pass | pass |
| albis_ni | 84.00 x 158.70 | 13331 | 726.3 | pass | pass | pass |
| albis_ni_rnet | 53.82 x 24.67 | 1328 | 91.3 | pass | pass | pass |
