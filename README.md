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

![OUTP, OUTN and the front-end source for a 0.35 V pulse at tt, schematic (make typ)](doc/typ_pulse.png)

## Results

The table comes from the `signoff run signoff/albis.toml` of 2026-12-21 on the schematics of every block (no layout is drawn yet). Each figure is the worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), with worst-case passives at ss and best-case at ff.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Differential step, 0.35 V pulse, tt (function_typ) | 0.679 to 0.721 V | 0.699 V | tt |
| Differential step, 0.35 V pulse (function) | 0.679 to 0.721 V | 0.689 V | ff_hot |
| INL, 0 to 0.7 V at eight amplitudes | 0.5 % | 0.0042 % | ss_hot |
| Gain at 100 kHz from the front-end source | 1.94 to 2.06 | 1.967 | ff_hot |
| -3 dB bandwidth | 8 MHz or more | 17.0 MHz | ss_hot |
| Output noise, 10 kHz to 10 MHz | 250 uV | 179 uV | ss_hot |
| Phase margin, FDA differential loop | 50 deg or more | 61.1 deg | ff_hot |
| Phase margin, FDA common-mode loop | 50 deg or more | 60.8 deg | ff_hot |
| Phase margin, stage on OUTP / OUTN | 50 deg or more | 62.5 / 61.9 deg | ff_hot |
| OUTP baseline error, mean and 3 sigma of 30 samples | within 30 mV | 15.3 mV | ff_hot |
| OUTN baseline error, mean and 3 sigma of 30 samples | within 30 mV | -11.8 mV | ff_hot |
| Quiescent power | 16 mW | 8.24 mW | tt |
| Start-up and recovery | 20 us | 11.1 us | ss_hot |
| Model against transistors | 1 % | not built yet | |

The stretch goals are INL of 0.1 % (met) and noise of 150 uV (missed, 179 uV at ss_hot). With 15 nV/rtHz on each reference pin the noise is 213 uV at ss_hot. Open items are listed in signoff/pending.

## Use

You need ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, Python 3.11 and the sign-off command `signoff`, which the project needs and does not contain. The Python packages are in requirements.txt. ngspice raw files are read with spicelib's RawRead.

```
make typ     # the converter with a 0.35 V, 250 ns peaking pulse at tt, its figures and doc/typ_pulse.png
make test    # pytest on the measurement code, then signoff run signoff/albis.toml
```

`make pulse AMP=0.7 CORNER=ss_cold` runs the pulse testbench at any amplitude and corner. Since the pulse rows expect 0.35 V, read its figures rather than its exit status. `make netlist` writes each leaf cell's netlist to build/netlist with xschem, and `make gmid` writes the gm/ID tables of the hv MOS devices that sized the input pairs.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and CI accepts it while the specification is being built.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells albis_bias, albis_fda, albis_fda_rnet, albis_ni, albis_ni_rnet and their symbols (made by `make symbols`) |
| spice/ | albis.spice, the converter above the leaf cells, with 100 fF of wiring on each net between blocks |
| benches/ | the converter's testbenches and their shared fixture, and block testbenches in benches/blocks/ |
| albis/ | peak finding, INL fit, noise integration, gm/ID tables and plots |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review table, design failures |
| tests/ | pytest tests of the measurement code and their input decks in tests/cases/ |
| runs/ | recorded run times |
