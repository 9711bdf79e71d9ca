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
 IREF (10 uA) --> albis_bias_ref --> albis_bias_out --> 10 uA into each amplifier
```

The baseline pins also set the mode with no change to the circuit: positive pulses as above, negative pulses with the pins swapped, bipolar pulses of up to 0.35 V either way with both pins at 1.2 V, and a wide mode of twice the range with VBLP at 0.5 V and VBLN at 1.9 V. albis/modes.py holds the table, and each mode has its own rows.

albis_quad places four channels on one bias reference, one IREF, shared VBLP and VBLN pins routed as a star, and one supply, with an INREF pin for each channel. A behavioural model in Verilog-A (model/albis.va), fitted to the transistors at each corner, carries the records that are too long for them.

![OUTP, OUTN and the front-end source for a 0.35 V pulse at tt, with every leaf extracted (make typ)](doc/typ_pulse.png)

## Results

The datasheet, doc/datasheet.md, gives the pins and their requirements, the specification table with the source and run of each figure, the curves, the modes, the linearity and pile-up records of the model, the four-channel version, and what is not met. `make datasheet` writes it, and the table below, from the last sign-off run and the records in runs/.

<!-- results table: written by make datasheet (albis/datasheet.py) -->

From `signoff run signoff/albis.toml`, 2026-12-23, commit 60c5255 (runs/corners.md). The full table, with the quad's rows, is in doc/datasheet.md.

| Row | Name | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| Differential output step for a 0.35 V, 250 ns peaking pulse, typical corner | function_typ | at least 0.679, at most 0.721 V | 0.69928 V | tt | transistors, every leaf extracted | met |
| Differential output step for a 0.35 V, 250 ns peaking pulse | function | at least 0.679, at most 0.721 V | 0.68933 V | ff_hot | transistors, every leaf extracted | met |
| INL of peak output against input amplitude, 0 to 0.7 V at eight amplitudes, of 1.4 V full scale | inl | at most 0.5 % | 0.0044544 % | ss_hot | transistors, every leaf extracted | met |
| INL, stretch goal | inl_stretch | at most 0.1 % | 0.0044544 % | ss_hot | transistors, every leaf extracted | met (stretch) |
| Differential gain at 100 kHz from the front end's source voltage, 2.00 within 3% | gain | at least 1.94, at most 2.06 | 1.9674 | ff_hot | transistors, every leaf extracted | met |
| -3 dB bandwidth, IN to OUTP - OUTN | bandwidth | at least 8 MHz | 17.715 MHz | ss_hot | transistors, every leaf extracted | met |
| Differential output noise from 10 kHz to 10 MHz, from .noise | noise | at most 250 uV | 181.73 uV | ss_hot | transistors, every leaf extracted | met |
| Differential output noise, stretch goal | noise_stretch | at most 150 uV | 181.73 uV | ss_hot | transistors, every leaf extracted | missed (stretch) |
| Phase margin of the fully differential amplifier, differential loop | pm_fda | at least 50 deg | 57.45 deg | ff_hot | transistors, every leaf extracted | met |
| Phase margin of the common-mode loop | pm_cm | at least 50 deg | 57.608 deg | ff_hot | transistors, every leaf extracted | met |
| Phase margin of the non-inverting stage on OUTP | pm_nip | at least 50 deg | 60.507 deg | ff_hot | transistors, every leaf extracted | met |
| Phase margin of the non-inverting stage on OUTN | pm_nin | at least 50 deg | 60.265 deg | ff_hot | transistors, every leaf extracted | met |
| OUTP baseline against VBLP, untrimmed, mean and 3 sigma of 30 mismatch samples | baseline_p | at least -30, at most 30 mV | -14.681 mV | ff_hot, 3sigma of 30 samples | transistors, every leaf extracted | met |
| OUTN baseline against VBLN, untrimmed, mean and 3 sigma of 30 mismatch samples | baseline_n | at least -30, at most 30 mV | 15.847 mV | ff_hot, 3sigma of 30 samples | transistors, every leaf extracted | met |
| Supply power, quiescent | power | at most 16 mW | 8.2788 mW | tt | transistors, every leaf extracted | met |
| Time until both outputs stay within 30 mV of their set baselines: after a 10 us supply ramp, from outputs started at VDD, and after a pulse of twice full scale | startup | at most 20 us | 14.312 us | ss_hot | transistors, every leaf extracted | met |
| Verilog-A model against the transistors, peak amplitude | model | at most 1 % | 0.18279 % | ff_hot | model against the extracted transistors | met |
| Time from the release of outputs held at VDD for 0.5 us until both outputs stay within 30 mV of their set baselines | release | at most 1.5 us | 0.28143 us | ss_hot | transistors, every leaf extracted | met |

<!-- end of results table -->

Each drawn leaf also has a configuration of its own (signoff/CELL.toml) with DRC, LVS, its extraction and one locked row on that leaf, simulated with the other leaves as plain netlists. The core (albis_fda.toml) is held to its differential phase margin, the non-inverting stage (albis_ni.toml) to the smaller margin of its two instances, the two networks to the converter's gain, and the two bias cells to the converter's step for a 0.35 V pulse. Open items are listed in signoff/pending.

## Layout

Every leaf is drawn, each by a Magic Tcl script on the shared helpers of layout/common.tcl, and every row above simulates the project's extraction of all six (`make extracted`). That is the netlist that `signoff extract` writes, with each device's fingers merged into one instance and the kit's pre-layout gate capacitance restored on every MOS (pre_layout=1). signoff's own netlist sets pre_layout=0, which leaves out the gate-to-contact coupling that Magic's capacitance-only extraction does not return, and read about 8 deg more phase margin than the devices allow. The channel that joins the leaves is not drawn yet, so spice/albis.spice carries 100 fF of estimated wiring on each net between them.

| Leaf | Size (um) | Area (um2) | Wiring (fF) | Drawn as |
|---|---|---|---|---|
| albis_fda | 295.1 x 210.4 | 62,103 | 2,962 | output stages mirrored about a vertical axis, common-centroid input pair and fold stage on the axis, bias and servo below |
| albis_fda_rnet | 69.3 x 130.2 | 9,026 | 588 | 99 rppd units of 1 kOhm in a gain row and four sense rows, common-centroid with end dummies, lead and sense capacitors as mirrored pairs |
| albis_ni | 84.0 x 158.7 | 13,331 | 726 | one column of common-centroid groups in their own rings, Miller capacitors on top |
| albis_ni_rnet | 53.8 x 24.7 | 1,328 | 91 | RF and RG interdigitated in one row of 4 kOhm each with end dummies |
| albis_bias_ref | 75.5 x 70.4 | 5,319 | 141 | common-centroid NMOS mirror row with dummies, MP1 drawn as MP2 to MP4, CD1 and CD2 beside the PMOS devices |
| albis_bias_out | 71.6 x 26.9 | 1,929 | 69 | common-centroid row of MP2 to MP4 with dummies under the cascodes |

The sizes, areas and wiring come from `make extract` (runs/layout.md), the wiring being the capacitance of each leaf's own extraction. The datasheet shows every layout and what each holds.

![albis_fda, drawn by layout/albis_fda.tcl (make layout)](doc/albis_fda_layout.png)

![albis_fda_rnet, drawn by layout/albis_fda_rnet.tcl (make layout)](doc/albis_fda_rnet_layout.png)

## Use

You need ngspice 45, xschem, Magic 8.3, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3.11 and the sign-off command `signoff`, which the project needs and does not contain. The Python packages are in requirements.txt (klayout for the layout's GDS fix and picture). ngspice raw files are read with spicelib's RawRead.

```
make typ         # the converter with a 0.35 V, 250 ns peaking pulse at tt, its figures and doc/typ_pulse.png
make layout      # every leaf drawn to build/layout, and their pictures in doc/
make extract     # DRC, LVS and wiring of every leaf (runs/layout.md), and the project's extractions in build/extracted
make model       # model/albis.va compiled by OpenVAF, then fitted to the transistors at CORNER (tt)
make linearity   # with the model at tt and ss_cold: the full linearity sweep and a pile-up record
make datasheet   # doc/datasheet.md and the results table above, from the last make corners and runs/
make test        # pytest on the measurement code, then signoff run on every configuration
```

`make pulse AMP=0.7 CORNER=ss_cold` runs the pulse testbench at any amplitude and corner. Since the pulse rows expect 0.35 V, read its figures rather than its exit status. `make netlist` writes each leaf cell's netlist to build/netlist with xschem. The block testbenches, the gm/ID sweep and the crossing corners live in benches/blocks.toml: `make blocks CORNER=ss_cold` runs the three block testbenches, and `make gmid` writes the gm/ID tables of the hv MOS devices that sized the input pairs to build/gmid.

The records in runs/ are remade by `make corners` (every row at every corner, about 5 minutes on 8 cores), `make margins` (the four phase margins on the schematics, on signoff's extraction and on the project's), `make mismatch` (400 runs in the positive mode and 180 in the others), `make modes` (each mode's transfer at tt, its pin currents and the settling after a mode change at every corner), `make ranges` (the headroom of every stage in each mode), `make model-modes` (the model against the transistors in each mode), `make hold` (120 runs), `make crossings` (64 runs, `make -j8 crossings` runs the testbenches side by side), `make linearity`, `make curves` (the datasheet's pulse, frequency and noise curves at tt), `make crosstalk` (the four channels against the baseline pins' decoupling), `make overload` (a quiet channel beside three overloaded ones) and `make quad-mismatch` (60 four-channel runs). Each target exits with an error on any failure except a missed row, which it records.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and CI accepts it while the specification is being built.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells albis_bias_ref, albis_bias_out, albis_fda, albis_fda_rnet, albis_ni, albis_ni_rnet and their symbols (made by `make symbols`) |
| spice/ | albis.spice: one channel (albis_channel), the converter (albis) and the four-channel albis_quad above the leaf cells, with 100 fF of wiring on each net between blocks |
| model/ | albis.va, the converter's behavioural model in Verilog-A, and albis_model.spice, which gives it the converter's pins |
| layout/ | the Magic Tcl script of every leaf (albis_fda and albis_ni with their subcells) on the helpers of common.tcl, the EXTBlock fix for rppd, the project's extraction (own_extraction.py) and the layout picture |
| benches/ | the converter's testbenches and their shared fixtures, block testbenches in benches/blocks/, and benches/blocks.toml |
| albis/ | peak finding, INL fit, noise integration, the model's fit, linearity and pile-up, gm/ID tables, records of runs, plots and the datasheet's generator |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | the datasheet (generated), design review table, design failures, plots |
| tests/ | pytest tests of the measurement code with their input decks in tests/cases/, and planted faults in tests/faults/ |
| runs/ | recorded runs and run times |
