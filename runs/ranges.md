# Signal ranges in each mode

Made by `make ranges` on 2026-12-22, commit 92ebaef. The target took 4 min 41 s and ran these commands:

    signoff sim benches/blocks.toml ranges --corner tt,ss_cold,ss_hot,ff_hot --at vblp=0.85 --at vbln=1.55 --at amp=0.7 --schematic -j 4 --out build/ranges/positive/schematic
    signoff sim benches/blocks.toml ranges --corner tt,ss_cold,ss_hot,ff_hot --at vblp=0.85 --at vbln=1.55 --at amp=0.7 --at devices=0 -j 4 --out build/ranges/positive/extracted
    signoff sim benches/blocks.toml ranges --corner tt,ss_cold,ss_hot,ff_hot --at vblp=1.55 --at vbln=0.85 --at amp=-0.7 --schematic -j 4 --out build/ranges/negative/schematic
    signoff sim benches/blocks.toml ranges --corner tt,ss_cold,ss_hot,ff_hot --at vblp=1.55 --at vbln=0.85 --at amp=-0.7 --at devices=0 -j 4 --out build/ranges/negative/extracted
    signoff sim benches/blocks.toml ranges --corner tt,ss_cold,ss_hot,ff_hot --at vblp=1.2 --at vbln=1.2 --at amp=0.35,-0.35 --schematic -j 4 --out build/ranges/bipolar/schematic
    signoff sim benches/blocks.toml ranges --corner tt,ss_cold,ss_hot,ff_hot --at vblp=1.2 --at vbln=1.2 --at amp=0.35,-0.35 --at devices=0 -j 4 --out build/ranges/bipolar/extracted
    signoff sim benches/blocks.toml ranges --corner tt,ss_cold,ss_hot,ff_hot --at vblp=0.5 --at vbln=1.9 --at amp=1.4 --schematic -j 4 --out build/ranges/wide/schematic
    signoff sim benches/blocks.toml ranges --corner tt,ss_cold,ss_hot,ff_hot --at vblp=0.5 --at vbln=1.9 --at amp=1.4 --at devices=0 -j 4 --out build/ranges/wide/extracted

The device margins come from the schematics of every leaf (`--schematic`), because the extracted devices are renumbered and their operating points can't be probed. The node levels, the slopes and the peak at IN come from the transistors with every leaf extracted (the project's extraction of every leaf), the netlists that signoff/albis.toml simulates (`--at devices=0`). The node table compares the two netlists.

A device's margin is its least Vds - Vdsat (the PSP model's vds and vdss) over the full-scale pulse, from 0.5 us before it to 2.9 us after its start. An item's margin is the least over its devices, at the worst of the corners tt, ss_cold, ss_hot, ff_hot and of the mode's full-scale pulses. Under 100 mV an item is tight, and below zero a device leaves saturation, so the item fails. The rest column is the same item at the same corner before the pulse, so rest minus margin is what the signal takes. The last two columns, at twice full scale, are for information.

## Items that fail or are tight

| Mode | Item | Status | Corner | Margin (mV) | Device | Item at rest (mV) | Taken by the pulse (mV) | Device's Vds at rest (mV) | Device's Vdsat at rest (mV) |
|---|---|---|---|---|---|---|---|---|---|
| positive | FDA fold sinks and NMOS cascodes | fails | ff_hot | -53 | FDA MF5 | -45 | 8 | 353 | 398 |
| positive | FDA loads and PMOS cascodes | tight | ff_hot | 74 | FDA ML2 | 74 | 0 | 307 | 233 |
| positive | NI fold sinks and NMOS cascodes | tight | ss_cold | 60 | NI on OUTP M4 | 79 | 18 | 362 | 282 |
| positive | NI mirrors and PMOS cascodes | tight | ff_hot | 69 | NI on OUTP M9 | 100 | 30 | 270 | 167 |
| negative | FDA fold sinks and NMOS cascodes | fails | ff_hot | -54 | FDA MF6 | -45 | 9 | 353 | 398 |
| negative | FDA loads and PMOS cascodes | tight | ff_hot | 74 | FDA ML1 | 74 | 0 | 307 | 233 |
| negative | NI fold sinks and NMOS cascodes | tight | ss_cold | 60 | NI on OUTN M4 | 79 | 18 | 362 | 282 |
| negative | NI mirrors and PMOS cascodes | tight | ff_hot | 69 | NI on OUTN M9 | 100 | 31 | 270 | 167 |
| bipolar | FDA fold sinks and NMOS cascodes | fails | ff_hot | -50 | FDA MF6 | -45 | 5 | 353 | 398 |
| bipolar | FDA loads and PMOS cascodes | tight | ff_hot | 74 | FDA ML2 | 74 | 0 | 307 | 233 |
| bipolar | NI fold sinks and NMOS cascodes | tight | ss_cold | 69 | NI on OUTP M4 | 79 | 10 | 361 | 282 |
| bipolar | NI mirrors and PMOS cascodes | tight | ff_hot | 87 | NI on OUTP M9 | 103 | 16 | 270 | 167 |
| wide | FDA fold sinks and NMOS cascodes | fails | ff_hot | -61 | FDA MF5 | -45 | 16 | 353 | 398 |
| wide | FDA loads and PMOS cascodes | tight | ff_hot | 73 | FDA ML2 | 74 | 1 | 307 | 233 |
| wide | NI input pairs and tails | tight | ss_cold | 63 | NI on OUTP MT | 768 | 705 | 946 | 178 |
| wide | NI fold sinks and NMOS cascodes | tight | ss_cold | 44 | NI on OUTP M4 | 78 | 35 | 362 | 282 |
| wide | NI mirrors and PMOS cascodes | tight | ff_hot | 28 | NI on OUTP M9 | 83 | 55 | 270 | 167 |

## Margins per mode

### Positive

VBLP 0.85 V, VBLN 1.55 V, full-scale pulses of +0.7 V at the front end.

| Item | Worst corner | Margin (mV) | Device | At rest (mV) | Status | Twice full scale (mV) | Device there |
|---|---|---|---|---|---|---|---|
| FDA input pair and tail | ss_cold | 430 | FDA MT1 | 559 | holds | 303 (ss_cold) | FDA MT1 |
| FDA fold sinks and NMOS cascodes | ff_hot | -53 | FDA MF5 | -45 | fails | -61 (ff_hot) | FDA MF5 |
| FDA loads and PMOS cascodes | ff_hot | 74 | FDA ML2 | 74 | tight | 73 (ff_hot) | FDA ML2 |
| FDA class-AB output stage | ss_hot | 643 | FDA MO4 | 1016 | holds | 270 (ss_hot) | FDA MO4 |
| NI input pairs and tails | ss_cold | 415 | NI on OUTP MT | 768 | holds | 63 (ss_cold) | NI on OUTP MT |
| NI fold sinks and NMOS cascodes | ss_cold | 60 | NI on OUTP M4 | 79 | tight | 43 (ss_cold) | NI on OUTP M4 |
| NI mirrors and PMOS cascodes | ff_hot | 69 | NI on OUTP M9 | 100 | tight | 28 (ff_hot) | NI on OUTP M9 |
| NI class-AB output stages | ff_hot | 588 | NI on OUTP M14 | 588 | holds | -150 (ss_hot) | NI on OUTN M14 |

### Negative

VBLP 1.55 V, VBLN 0.85 V, full-scale pulses of -0.7 V at the front end.

| Item | Worst corner | Margin (mV) | Device | At rest (mV) | Status | Twice full scale (mV) | Device there |
|---|---|---|---|---|---|---|---|
| FDA input pair and tail | ss_cold | 559 | FDA MT1 | 559 | holds | 559 (ss_cold) | FDA MT1 |
| FDA fold sinks and NMOS cascodes | ff_hot | -54 | FDA MF6 | -45 | fails | -63 (ff_hot) | FDA MF6 |
| FDA loads and PMOS cascodes | ff_hot | 74 | FDA ML1 | 74 | tight | 73 (ff_hot) | FDA ML1 |
| FDA class-AB output stage | ss_hot | 654 | FDA MO2 | 1016 | holds | 291 (ss_hot) | FDA MO2 |
| NI input pairs and tails | ss_cold | 416 | NI on OUTN MT | 768 | holds | 64 (ss_cold) | NI on OUTN MT |
| NI fold sinks and NMOS cascodes | ss_cold | 60 | NI on OUTN M4 | 79 | tight | 43 (ss_cold) | NI on OUTN M4 |
| NI mirrors and PMOS cascodes | ff_hot | 69 | NI on OUTN M9 | 100 | tight | 27 (ff_hot) | NI on OUTN M9 |
| NI class-AB output stages | ff_hot | 588 | NI on OUTN M14 | 588 | holds | -155 (ss_hot) | NI on OUTP M14 |

### Bipolar

VBLP 1.2 V, VBLN 1.2 V, full-scale pulses of +0.35 V and -0.35 V at the front end.

| Item | Worst corner | Margin (mV) | Device | At rest (mV) | Status | Twice full scale (mV) | Device there |
|---|---|---|---|---|---|---|---|
| FDA input pair and tail | ss_cold | 495 | FDA MT1 | 559 | holds | 430 (ss_cold) | FDA MT1 |
| FDA fold sinks and NMOS cascodes | ff_hot | -50 | FDA MF6 | -45 | fails | -54 (ff_hot) | FDA MF6 |
| FDA loads and PMOS cascodes | ff_hot | 74 | FDA ML2 | 74 | tight | 74 (ff_hot) | FDA ML2 |
| FDA class-AB output stage | ss_hot | 830 | FDA MO4 | 1016 | holds | 643 (ss_hot) | FDA MO4 |
| NI input pairs and tails | ss_cold | 592 | NI on OUTP MT | 768 | holds | 415 (ss_cold) | NI on OUTP MT |
| NI fold sinks and NMOS cascodes | ss_cold | 69 | NI on OUTP M4 | 79 | tight | 60 (ss_cold) | NI on OUTN M4 |
| NI mirrors and PMOS cascodes | ff_hot | 87 | NI on OUTP M9 | 103 | tight | 69 (ff_hot) | NI on OUTN M9 |
| NI class-AB output stages | ss_hot | 595 | NI on OUTP M14 | 958 | holds | 231 (ss_hot) | NI on OUTP M14 |

### Wide

VBLP 0.5 V, VBLN 1.9 V, full-scale pulses of +1.4 V at the front end.

| Item | Worst corner | Margin (mV) | Device | At rest (mV) | Status | Twice full scale (mV) | Device there |
|---|---|---|---|---|---|---|---|
| FDA input pair and tail | ss_cold | 303 | FDA MT1 | 559 | holds | -4 (ss_cold) | FDA MT1 |
| FDA fold sinks and NMOS cascodes | ff_hot | -61 | FDA MF5 | -45 | fails | -94 (ff_hot) | FDA MF6 |
| FDA loads and PMOS cascodes | ff_hot | 73 | FDA ML2 | 74 | tight | -172 (ss_cold) | FDA MC4 |
| FDA class-AB output stage | ss_hot | 270 | FDA MO4 | 1016 | holds | -1470 (ff_hot) | FDA MO4 |
| NI input pairs and tails | ss_cold | 63 | NI on OUTP MT | 768 | tight | -376 (ss_cold) | NI on OUTN M1 |
| NI fold sinks and NMOS cascodes | ss_cold | 44 | NI on OUTP M4 | 78 | tight | -117 (ss_hot) | NI on OUTN M6 |
| NI mirrors and PMOS cascodes | ff_hot | 28 | NI on OUTP M9 | 83 | tight | -477 (ff_hot) | NI on OUTN M10 |
| NI class-AB output stages | ff_hot | 217 | NI on OUTP M14 | 217 | holds | -1767 (ff_hot) | NI on OUTN M14 |

## Node levels on both netlists

Each item's nodes at its worst corner over the full-scale pulse, on the schematics and on the extraction, with the largest difference (extraction minus schematics) at any corner.

### Positive

| Item | Node | Worst corner | Schematics (V) | Extraction (V) | Largest difference (mV) |
|---|---|---|---|---|---|
| FDA input pair and tail | SUMP max | ss_cold | 1.378 | 1.378 | -0.1 |
| FDA input pair and tail | SUMP min | ss_cold | 1.200 | 1.200 | -0.0 |
| FDA input pair and tail | SUMN max | ss_cold | 1.377 | 1.377 | +0.1 |
| FDA input pair and tail | FDA TAIL max | ss_cold | 2.390 | 2.390 | -0.0 |
| FDA fold sinks and NMOS cascodes | FDA FOLDP min | ff_hot | 0.345 | 0.342 | -5.0 |
| FDA fold sinks and NMOS cascodes | FDA FOLDN min | ff_hot | 0.350 | 0.347 | -4.5 |
| FDA fold sinks and NMOS cascodes | FDA GNP min | ff_hot | 0.641 | 0.639 | -2.5 |
| FDA fold sinks and NMOS cascodes | FDA GNN min | ff_hot | 0.664 | 0.662 | -1.9 |
| FDA loads and PMOS cascodes | FDA GPP max | ff_hot | 2.892 | 2.893 | +2.3 |
| FDA loads and PMOS cascodes | FDA GPN max | ff_hot | 2.935 | 2.936 | +2.2 |
| FDA class-AB output stage | OUTP_F max | ss_hot | 1.556 | 1.556 | +0.3 |
| FDA class-AB output stage | OUTP_F min | ss_hot | 1.200 | 1.200 | -0.0 |
| FDA class-AB output stage | OUTN_F max | ss_hot | 1.200 | 1.200 | +0.0 |
| FDA class-AB output stage | OUTN_F min | ss_hot | 0.846 | 0.846 | -0.2 |
| NI input pairs and tails | NI on OUTP TAIL max | ss_cold | 2.406 | 2.407 | +0.3 |
| NI input pairs and tails | NI on OUTN TAIL max | ss_cold | 2.054 | 2.054 | +0.0 |
| NI fold sinks and NMOS cascodes | NI on OUTP FN1 min | ss_cold | 0.363 | 0.363 | +0.5 |
| NI fold sinks and NMOS cascodes | NI on OUTP FN2 min | ss_cold | 0.343 | 0.342 | -1.2 |
| NI fold sinks and NMOS cascodes | NI on OUTN FN1 min | ss_cold | 0.357 | 0.358 | +1.0 |
| NI fold sinks and NMOS cascodes | NI on OUTN FN2 min | ss_cold | 0.352 | 0.352 | -0.6 |
| NI fold sinks and NMOS cascodes | NI on OUTP GN min | ss_cold | 0.897 | 0.896 | -0.7 |
| NI fold sinks and NMOS cascodes | NI on OUTN GN min | ss_cold | 0.882 | 0.882 | -0.0 |
| NI mirrors and PMOS cascodes | NI on OUTP GP max | ff_hot | 2.906 | 2.906 | +0.0 |
| NI mirrors and PMOS cascodes | NI on OUTN GP max | ff_hot | 2.888 | 2.888 | -0.4 |
| NI class-AB output stages | OUTP max | ff_hot | 1.540 | 1.541 | +0.6 |
| NI class-AB output stages | OUTP min | ff_hot | 0.851 | 0.851 | -0.0 |
| NI class-AB output stages | OUTN max | ff_hot | 1.548 | 1.548 | -0.0 |
| NI class-AB output stages | OUTN min | ff_hot | 0.860 | 0.860 | -0.5 |

### Negative

| Item | Node | Worst corner | Schematics (V) | Extraction (V) | Largest difference (mV) |
|---|---|---|---|---|---|
| FDA input pair and tail | SUMP max | ss_cold | 1.200 | 1.200 | +0.0 |
| FDA input pair and tail | SUMP min | ss_cold | 1.023 | 1.023 | +0.2 |
| FDA input pair and tail | SUMN max | ss_cold | 1.200 | 1.200 | +0.0 |
| FDA input pair and tail | FDA TAIL max | ss_cold | 2.261 | 2.261 | -0.0 |
| FDA fold sinks and NMOS cascodes | FDA FOLDP min | ff_hot | 0.349 | 0.347 | -4.8 |
| FDA fold sinks and NMOS cascodes | FDA FOLDN min | ff_hot | 0.344 | 0.342 | -4.5 |
| FDA fold sinks and NMOS cascodes | FDA GNP min | ff_hot | 0.664 | 0.662 | -1.9 |
| FDA fold sinks and NMOS cascodes | FDA GNN min | ff_hot | 0.626 | 0.624 | -2.8 |
| FDA loads and PMOS cascodes | FDA GPP max | ff_hot | 2.913 | 2.915 | +2.2 |
| FDA loads and PMOS cascodes | FDA GPN max | ff_hot | 2.892 | 2.893 | +2.3 |
| FDA class-AB output stage | OUTP_F max | ss_hot | 1.200 | 1.200 | +0.0 |
| FDA class-AB output stage | OUTP_F min | ss_hot | 0.846 | 0.845 | -0.1 |
| FDA class-AB output stage | OUTN_F max | ss_hot | 1.556 | 1.556 | +0.4 |
| FDA class-AB output stage | OUTN_F min | ss_hot | 1.200 | 1.200 | +0.0 |
| NI input pairs and tails | NI on OUTP TAIL max | ss_cold | 2.054 | 2.054 | +0.0 |
| NI input pairs and tails | NI on OUTN TAIL max | ss_cold | 2.406 | 2.407 | +0.4 |
| NI fold sinks and NMOS cascodes | NI on OUTP FN1 min | ss_cold | 0.357 | 0.358 | +1.0 |
| NI fold sinks and NMOS cascodes | NI on OUTP FN2 min | ss_cold | 0.352 | 0.352 | -0.6 |
| NI fold sinks and NMOS cascodes | NI on OUTN FN1 min | ss_cold | 0.363 | 0.363 | +0.5 |
| NI fold sinks and NMOS cascodes | NI on OUTN FN2 min | ss_cold | 0.343 | 0.342 | -1.2 |
| NI fold sinks and NMOS cascodes | NI on OUTP GN min | ss_cold | 0.882 | 0.882 | -0.0 |
| NI fold sinks and NMOS cascodes | NI on OUTN GN min | ss_cold | 0.897 | 0.896 | -0.8 |
| NI mirrors and PMOS cascodes | NI on OUTP GP max | ff_hot | 2.888 | 2.888 | -0.4 |
| NI mirrors and PMOS cascodes | NI on OUTN GP max | ff_hot | 2.906 | 2.906 | +0.0 |
| NI class-AB output stages | OUTP max | ff_hot | 1.548 | 1.548 | +0.0 |
| NI class-AB output stages | OUTP min | ff_hot | 0.860 | 0.860 | -0.3 |
| NI class-AB output stages | OUTN max | ff_hot | 1.541 | 1.541 | +0.8 |
| NI class-AB output stages | OUTN min | ff_hot | 0.851 | 0.851 | +0.0 |

### Bipolar

| Item | Node | Worst corner | Schematics (V) | Extraction (V) | Largest difference (mV) |
|---|---|---|---|---|---|
| FDA input pair and tail | SUMP max | ss_cold | 1.289 | 1.289 | -0.1 |
| FDA input pair and tail | SUMP min | ss_cold | 1.200 | 1.200 | +0.1 |
| FDA input pair and tail | SUMN max | ss_cold | 1.289 | 1.289 | +0.0 |
| FDA input pair and tail | FDA TAIL max | ss_cold | 2.326 | 2.325 | -0.0 |
| FDA fold sinks and NMOS cascodes | FDA FOLDP min | ff_hot | 0.351 | 0.349 | -4.8 |
| FDA fold sinks and NMOS cascodes | FDA FOLDN min | ff_hot | 0.349 | 0.346 | -4.6 |
| FDA fold sinks and NMOS cascodes | FDA GNP min | ff_hot | 0.664 | 0.662 | -2.2 |
| FDA fold sinks and NMOS cascodes | FDA GNN min | ff_hot | 0.643 | 0.642 | -2.4 |
| FDA loads and PMOS cascodes | FDA GPP max | ff_hot | 2.892 | 2.893 | +2.3 |
| FDA loads and PMOS cascodes | FDA GPN max | ff_hot | 2.915 | 2.916 | +2.3 |
| FDA class-AB output stage | OUTP_F max | ss_hot | 1.378 | 1.378 | +0.1 |
| FDA class-AB output stage | OUTP_F min | ss_hot | 1.200 | 1.200 | -0.1 |
| FDA class-AB output stage | OUTN_F max | ss_hot | 1.200 | 1.200 | +0.2 |
| FDA class-AB output stage | OUTN_F min | ss_hot | 1.023 | 1.023 | -0.1 |
| NI input pairs and tails | NI on OUTP TAIL max | ss_cold | 2.230 | 2.230 | +0.1 |
| NI input pairs and tails | NI on OUTN TAIL max | ss_cold | 2.054 | 2.054 | +0.2 |
| NI fold sinks and NMOS cascodes | NI on OUTP FN1 min | ss_cold | 0.367 | 0.367 | +0.5 |
| NI fold sinks and NMOS cascodes | NI on OUTP FN2 min | ss_cold | 0.351 | 0.351 | -0.6 |
| NI fold sinks and NMOS cascodes | NI on OUTN FN1 min | ss_cold | 0.364 | 0.364 | +0.5 |
| NI fold sinks and NMOS cascodes | NI on OUTN FN2 min | ss_cold | 0.357 | 0.357 | -0.6 |
| NI fold sinks and NMOS cascodes | NI on OUTP GN min | ss_cold | 0.889 | 0.889 | -0.4 |
| NI fold sinks and NMOS cascodes | NI on OUTN GN min | ss_cold | 0.911 | 0.911 | -0.4 |
| NI mirrors and PMOS cascodes | NI on OUTP GP max | ff_hot | 2.882 | 2.882 | -0.2 |
| NI mirrors and PMOS cascodes | NI on OUTN GP max | ff_hot | 2.898 | 2.898 | -0.2 |
| NI class-AB output stages | OUTP max | ss_hot | 1.200 | 1.200 | +0.3 |
| NI class-AB output stages | OUTP min | ss_hot | 0.845 | 0.845 | -0.2 |
| NI class-AB output stages | OUTN max | ss_hot | 1.554 | 1.555 | +0.4 |
| NI class-AB output stages | OUTN min | ss_hot | 1.200 | 1.200 | -0.3 |

### Wide

| Item | Node | Worst corner | Schematics (V) | Extraction (V) | Largest difference (mV) |
|---|---|---|---|---|---|
| FDA input pair and tail | SUMP max | ss_cold | 1.556 | 1.556 | -0.1 |
| FDA input pair and tail | SUMP min | ss_cold | 1.200 | 1.200 | -0.0 |
| FDA input pair and tail | SUMN max | ss_cold | 1.555 | 1.555 | +0.2 |
| FDA input pair and tail | FDA TAIL max | ss_cold | 2.518 | 2.517 | -0.1 |
| FDA fold sinks and NMOS cascodes | FDA FOLDP min | ff_hot | 0.337 | 0.334 | -5.3 |
| FDA fold sinks and NMOS cascodes | FDA FOLDN min | ff_hot | 0.346 | 0.344 | -4.4 |
| FDA fold sinks and NMOS cascodes | FDA GNP min | ff_hot | 0.620 | 0.618 | -3.1 |
| FDA fold sinks and NMOS cascodes | FDA GNN min | ff_hot | 0.664 | 0.662 | -1.9 |
| FDA loads and PMOS cascodes | FDA GPP max | ff_hot | 2.892 | 2.893 | +2.3 |
| FDA loads and PMOS cascodes | FDA GPN max | ff_hot | 2.964 | 2.966 | +1.9 |
| FDA class-AB output stage | OUTP_F max | ss_hot | 1.913 | 1.914 | +0.6 |
| FDA class-AB output stage | OUTP_F min | ss_hot | 1.200 | 1.200 | -0.0 |
| FDA class-AB output stage | OUTN_F max | ss_hot | 1.200 | 1.200 | +0.0 |
| FDA class-AB output stage | OUTN_F min | ss_hot | 0.494 | 0.493 | -0.3 |
| NI input pairs and tails | NI on OUTP TAIL max | ss_cold | 2.759 | 2.759 | +0.6 |
| NI input pairs and tails | NI on OUTN TAIL max | ss_cold | 2.054 | 2.054 | -0.0 |
| NI fold sinks and NMOS cascodes | NI on OUTP FN1 min | ss_cold | 0.356 | 0.357 | +1.1 |
| NI fold sinks and NMOS cascodes | NI on OUTP FN2 min | ss_cold | 0.326 | 0.324 | -2.3 |
| NI fold sinks and NMOS cascodes | NI on OUTN FN1 min | ss_cold | 0.346 | 0.348 | +2.0 |
| NI fold sinks and NMOS cascodes | NI on OUTN FN2 min | ss_cold | 0.344 | 0.343 | -1.2 |
| NI fold sinks and NMOS cascodes | NI on OUTP GN min | ss_cold | 0.882 | 0.881 | -1.6 |
| NI fold sinks and NMOS cascodes | NI on OUTN GN min | ss_cold | 0.860 | 0.860 | -0.0 |
| NI mirrors and PMOS cascodes | NI on OUTP GP max | ff_hot | 2.923 | 2.923 | +0.0 |
| NI mirrors and PMOS cascodes | NI on OUTN GP max | ff_hot | 2.894 | 2.894 | -0.8 |
| NI class-AB output stages | OUTP max | ff_hot | 1.883 | 1.884 | +1.5 |
| NI class-AB output stages | OUTP min | ff_hot | 0.502 | 0.502 | -0.0 |
| NI class-AB output stages | OUTN max | ff_hot | 1.897 | 1.897 | +0.0 |
| NI class-AB output stages | OUTN min | ff_hot | 0.523 | 0.522 | -0.7 |

## Front end's peak at IN

In build/extracted/albis_fda_rnet.kit.spice, besides wiring capacitance, IN is a terminal of X68 (rppd) only. That is the first segment of the input resistor, a poly resistor with no junction on IN, so nothing can clamp IN. The front end's 1 kOhm and the input resistor divide the source's pulse, so IN stays below the source's peak. The table gives the corner at which IN comes nearest a rail, and the peak of OUTP - OUTN over the source's pulse (2 is the nominal gain).

| Mode | Corner | Source's peak (V) | IN high (V) | IN low (V) | VDD (V) | Room to the nearer rail (mV) | SUMP high (V) | Peak gain | At twice full scale: IN high (V) | IN low (V) | Peak gain |
|---|---|---|---|---|---|---|---|---|---|---|---|
| positive | ss_hot | 1.900 | 1.804 | 1.200 | 3.0 | 1196 | 1.379 | 2.0262 | 2.408 | 1.200 | 2.0241 |
| negative | ss_hot | 0.500 | 1.200 | 0.596 | 3.0 | 596 | 1.200 | 2.0269 | 1.200 | -0.008 | 2.0254 |
| bipolar | ss_hot | 0.850 | 1.200 | 0.898 | 3.0 | 898 | 1.200 | 2.0269 | 1.200 | 0.596 | 2.0268 |
| wide | ss_hot | 2.600 | 2.408 | 1.200 | 3.0 | 592 | 1.559 | 2.0256 | 3.637 | 1.200 | 1.5588 |

## Slew

The deck follows the full-scale pulse with a step of the same height and 5 ns edges, the fastest edge of that height that the chain passes. Where the step is too small to steer the input pairs fully (the bipolar mode's 0.35 V), its slope stays below the slew rate. Headroom is the least ratio of the step's slope to the pulse's, in the same direction, over the waves named. Linear is the pulse's largest slope of OUTP - OUTN over the source's, divided by the peak gain, so a pulse that keeps its shape gives 1. A peak counts as slew-limited if linear is below 0.98 or the headroom of OUTP - OUTN is 1 or less. Where the outputs clip at twice full scale, the peak gain falls and linear rises above 1. Each mode is shown at its corner of least headroom, on the extraction.

| Mode | Corner | Wave | Pulse (V/us) | Step (V/us) | Headroom | Linear | Slew-limited | Twice full scale: headroom | Linear |
|---|---|---|---|---|---|---|---|---|---|
| positive | ss_hot | OUTP - OUTN | 10.5 | 46.3 | 4.42 | 1.000 | no | 2.21 | 1.000 |
| | | FDA outputs | 2.6 | 13.4 | 5.06 | | | | |
| | | NI outputs | 5.3 | 23.8 | 4.51 | | | | |
| negative | ss_hot | OUTP - OUTN | 10.5 | 46.4 | 4.42 | 1.001 | no | 2.21 | 1.003 |
| | | FDA outputs | 2.6 | 14.1 | 5.37 | | | | |
| | | NI outputs | 5.2 | 23.8 | 4.53 | | | | |
| bipolar | ss_hot | OUTP - OUTN | 5.2 | 31.7 | 6.05 | 1.000 | no | 3.03 | 1.000 |
| | | FDA outputs | 1.3 | 8.5 | 6.44 | | | | |
| | | NI outputs | 2.6 | 15.7 | 5.95 | | | | |
| wide | ss_hot | OUTP - OUTN | 20.9 | 46.9 | 2.24 | 0.999 | no | 1.19 | 1.220 |
| | | FDA outputs | 5.3 | 14.8 | 2.80 | | | | |
| | | NI outputs | 10.4 | 24.3 | 2.33 | | | | |

