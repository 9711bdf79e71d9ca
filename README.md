# ALBIS

ALBIS converts the unipolar shaped pulse of a silicon-photomultiplier front end into a differential signal for a link, on IHP SG13G2 with one supply of 3.0 to 3.6 V from -40 to 85 C. It follows the converter of "Single-Ended to Differential Output Converter for a 4-Channel Front-End Integrated Circuit in Liquid Argon" (Sections II and III), moved from supplies of plus and minus 1.25 V at 87 K to one supply on sg13_hv MOS and to the industrial temperature range.

A fully differential amplifier (FDA) at unity gain splits the pulse around an internal common mode of 1.2 V. Two non-inverting stages of gain 2 follow, each referred to the opposite baseline pin, so OUTP rests at VBLP (0.85 V) and OUTN at VBLN (1.55 V). A full-scale pulse of 0.7 V swaps them, and the differential output runs from -0.7 V to +0.7 V.

```
 front end (1.2 V + pulse)
   --[1k]-- IN --4k--+ SUMP   OUTP_F    +--------+
                     |  +-----+ --------| NI P   |--- OUTP  0.85 -> 1.55 V, reference VBLN
 INREF -----5k-------+--| FDA |         | gain 2 |
                SUMN    | CM  | --------| NI N   |--- OUTN  1.55 -> 0.85 V, reference VBLP
 VBLP, VBLN --2 x 20k-- VCMREF--+-----+ OUTN_F  +--------+
 IREF (10 uA) --> albis_bias --> 10 uA into each amplifier
```

![OUTP, OUTN and the front-end source for a 0.35 V pulse at tt, with the extracted albis_fda (make typ)](doc/typ_pulse.png)

## Results

The table comes from the `signoff run signoff/albis.toml` recorded in runs/corners.md (2026-12-21). The amplifier core albis_fda is simulated from its extracted layout (Magic, capacitance only) and the other blocks from their schematics, so the "Extracted core" column is the signed figure. The "Schematics" column comes from a run of the same configuration at the same commit with the layout key of albis_fda taken out, so that albis_fda is simulated from its schematic, which no longer carries wire loads. Each figure is the worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), with worst-case passives at ss and best-case at ff.

| Row | Limit | Extracted core | Schematics |
|---|---|---|---|
| Differential step, 0.35 V pulse, tt (function_typ) | 0.679 to 0.721 V | 0.699 V at tt | 0.699 V at tt |
| Differential step, 0.35 V pulse (function) | 0.679 to 0.721 V | 0.688 V at ff_hot | 0.689 V at ff_hot |
| INL, 0 to 0.7 V at eight amplitudes | 0.5 % | 0.0043 % at ss_hot | 0.0042 % at ss_hot |
| Gain at 100 kHz from the front-end source | 1.94 to 2.06 | 1.967 at ff_hot, 2.028 at ss_hot | 1.967 at ff_hot, 2.028 at ss_hot |
| -3 dB bandwidth | 8 MHz or more | 16.7 MHz at ss_hot | 17.0 MHz at ss_hot |
| Output noise, 10 kHz to 10 MHz | 250 uV | 176 uV at ss_hot | 179 uV at ss_hot |
| Phase margin, FDA differential loop | 50 deg or more | 65.3 deg at ff_hot | 61.4 deg at ff_hot |
| Phase margin, FDA common-mode loop | 50 deg or more | 59.4 deg at ff_hot | 61.0 deg at ff_hot |
| Phase margin, stage on OUTP / OUTN | 50 deg or more | 62.5 / 61.9 deg at ff_hot | 62.5 / 61.9 deg at ff_hot |
| OUTP baseline error, mean and 3 sigma of 30 samples | within 30 mV | 12.4 mV at ff_hot | -13.8 mV at ff_hot |
| OUTN baseline error, mean and 3 sigma of 30 samples | within 30 mV | -11.5 mV at ff_hot | -14.4 mV at ff_hot |
| Quiescent power | 16 mW | 8.26 mW at tt | 8.28 mW at tt |
| Start-up and recovery | 20 us | 13.5 us at ss_hot | 13.5 us at ss_hot |
| Recovery after a 0.5 us hold at VDD (the project's own row) | 1.5 us | 0.21 us at ff_hot | 0.21 us at ff_hot |
| Model against transistors | 1 % | not built yet | not built yet |

The stretch goals are INL of 0.1 % (met) and noise of 150 uV (missed, 176 uV at ss_hot on the extracted core). With 15 nV/rtHz on each reference pin the noise is 209 uV at ss_hot. The drawn core alone (`signoff run signoff/albis_fda.toml`, with its network and both non-inverting stages as the load) keeps 65.3 deg of differential phase margin at ff_hot, and passes DRC and LVS. Open items are listed in signoff/pending.

Runs outside CI are recorded in runs/: every row at every corner (runs/corners.md), 200 mismatch samples of each baseline at tt and ss_cold (runs/mismatch.md, doc/mismatch.png), recovery after holds of 0.5 and 5 us (runs/hold.md), and the testbenches at the crossings of process, supply, temperature and passives (runs/crossings.md).

## Layout

![albis_fda, drawn by layout/albis_fda.tcl (make layout)](doc/albis_fda_layout.png)

albis_fda is 295 x 210 um (62,100 um2, from signoff's area figure) with 2,960 fF of extracted wiring capacitance. The output stages with their Miller capacitors sit left (OUTP) and right (OUTN) of a vertical axis, the input pair above the fold stage on that axis, and the bias, CMFB and common-mode servo below. The input pair is common-centroid over two rows with dummies, and the fold sinks, CMFB sinks and their mirrors are interdigitated in common-centroid rows. Each subcell has its own guard ring, and the top cell wires them on Metal4 and Metal5.

## Use

You need ngspice 45, xschem, Magic 8.3, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3.11 and the sign-off command `signoff`, which the project needs and does not contain. The Python packages are in requirements.txt (klayout for the layout's GDS fix and picture). ngspice raw files are read with spicelib's RawRead.

```
make typ         # the converter with a 0.35 V, 250 ns peaking pulse at tt, its figures and doc/typ_pulse.png
make layout      # albis_fda drawn to build/layout/albis_fda.gds and doc/albis_fda_layout.png
make extract     # DRC and LVS of the core, then its extracted netlist in build/extracted
make test        # pytest on the measurement code, then signoff run on both configurations
```

`make pulse AMP=0.7 CORNER=ss_cold` runs the pulse testbench at any amplitude and corner. Since the pulse rows expect 0.35 V, read its figures rather than its exit status. `make netlist` writes each leaf cell's netlist to build/netlist with xschem. The block testbenches, the gm/ID sweep and the crossing corners live in benches/blocks.toml: `make blocks CORNER=ss_cold` runs the three block testbenches, and `make gmid` writes the gm/ID tables of the hv MOS devices that sized the input pairs to build/gmid.

The records in runs/ are remade by `make corners` (about 5 minutes on 8 cores), `make mismatch` (400 runs), `make hold` (120 runs) and `make crossings` (64 runs, `make -j8 crossings` runs the testbenches side by side). Each target exits with an error on any failure except a missed row, which it records.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and CI accepts it while the specification is being built.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells albis_bias, albis_fda, albis_fda_rnet, albis_ni, albis_ni_rnet and their symbols (made by `make symbols`) |
| spice/ | albis.spice, the converter above the leaf cells, with 100 fF of wiring on each net between blocks |
| layout/ | the Magic Tcl script of albis_fda and its subcells, the EXTBlock fix for rppd and the layout picture |
| benches/ | the converter's testbenches and their shared fixtures, block testbenches in benches/blocks/, and benches/blocks.toml |
| albis/ | peak finding, INL fit, noise integration, gm/ID tables, records of runs and plots |
| signoff/ | the two sign-off configurations, the locked limits and the open items |
| doc/ | design review table, design failures, plots |
| tests/ | pytest tests of the measurement code with their input decks in tests/cases/, and planted faults in tests/faults/ |
| runs/ | recorded runs and run times |
