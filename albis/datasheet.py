"""The datasheet, written from the last sign-off run and the records in runs/."""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from albis.modes import GAIN, MODES
from albis.records import CORNERS, drawn, netlists

README_START = "<!-- results table: written by make datasheet (albis/datasheet.py) -->"
README_END = "<!-- end of results table -->"


def tables(text):
    """Every markdown table in a text, each as a list of rows of cells."""
    found, current = [], []
    for line in text.splitlines():
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if not all(re.fullmatch(r":?-+:?", cell) for cell in cells):
                current.append(cells)
        elif current:
            found.append(current)
            current = []
    if current:
        found.append(current)
    return found


def markdown(rows):
    """A table, header first, as markdown lines."""
    lines = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    return lines + ["| " + " | ".join(row) + " |" for row in rows[1:]]


def record(path, table=True):
    """A record's stamp sentence and its tables. A record without either can't be used."""
    text = Path(path).read_text()
    made = re.search(r"Made by `[^`]+` on [^,]+, commit \w+( with uncommitted changes)?", text)
    found = tables(text)
    if not made or (table and not found):
        raise ValueError(f"{path}: no 'Made by' stamp or no table")
    return made.group(0), found


def sections(path):
    """The tables under each second-level heading of a record, by heading."""
    found = {}
    for part in re.split(r"(?m)^## ", Path(path).read_text())[1:]:
        heading, _, body = part.partition("\n")
        found[heading.strip()] = tables(body)
    if not found:
        raise ValueError(f"{path}: no sections")
    return found


def rows_of(configuration):
    """Name, about and stretch flag of every [[spec]] row, included files first."""
    path = Path(configuration)
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(Path(data["include"]))
    return rows + [(row["name"], row.get("about", ""), row.get("stretch", False)) for row in data.get("spec", [])]


def signoff_table(folder, configuration):
    """The sign-off run's table, each row with its name, in the order of the configuration."""
    found = tables((Path(folder) / "spec" / "table.md").read_text())
    if not found or found[0][0][:3] != ["Row", "Limit", "Worst"]:
        raise ValueError(f"{folder}/spec/table.md holds no sign-off table")
    names = {about: (name, stretch) for name, about, stretch in rows_of(configuration)}
    rows = []
    for cells in found[0][1:]:
        if cells[0] not in names:
            raise ValueError(f"the row '{cells[0]}' of the sign-off table is not in {configuration}")
        rows.append((*names[cells[0]], cells))
    return rows


def source(name, config):
    if name == "model":
        return "model against the extracted transistors"
    cells, laid = drawn(config)
    if len(laid) == len(cells):
        return "transistors, every leaf extracted"
    return f"transistors, extracted {', '.join(laid) or 'nothing'}"


def status(cells):
    return cells[7].strip() or "not measured"


def group(name):
    """The datasheet table of a row: the four channels', a mode's or the main one."""
    if name.startswith("quad_"):
        return "quad"
    if name.rsplit("_", 1)[-1] in {candidate.name for candidate in MODES}:
        return "mode"
    return "main"


def spec_rows(rows, kind, config):
    header = ["Row", "Name", "Limit", "Worst", "Where", "Source", "Status"]
    body = []
    for name, stretch, cells in rows:
        if group(name) != kind:
            continue
        worst = f"{cells[2]} {cells[3]}".strip() if cells[2] else "no value"
        body.append([cells[0], name, f"{cells[1]} {cells[3]}".strip(), worst, cells[4] or "-", source(name, config),
                     status(cells)])
    return [header] + body


def worst_of(rows, name):
    """The worst figure of a row of the sign-off table, as a number."""
    for row_name, _, cells in rows:
        if row_name == name:
            if not cells[2]:
                raise ValueError(f"row {name} has no value in the sign-off run")
            return float(cells[2])
    raise ValueError(f"the sign-off run has no row {name}")


def signed(value):
    return "0" if value == 0 else f"{value:+g}"


def mode_table(rows):
    """Each mode's pins, range, noise and dynamic range, the noise from the mode's own row."""
    header = ["Mode", "VBLP (V)", "VBLN (V)", "Pulse at IN (V)", "OUTP - OUTN (V)", "Noise, worst (uV)",
              "Dynamic range (dB)"]
    body = []
    for candidate in MODES:
        noise = worst_of(rows, "noise" if candidate.name == "positive" else f"noise_{candidate.name}")
        outputs = sorted((candidate.rest + GAIN * candidate.first, candidate.rest + GAIN * candidate.last))
        reach = GAIN * max(abs(candidate.first), abs(candidate.last))
        body.append([candidate.name, f"{candidate.vblp:g}", f"{candidate.vbln:g}",
                     f"{signed(candidate.first)} to {signed(candidate.last)}",
                     f"{signed(round(min(outputs), 3))} to {signed(round(max(outputs), 3))}",
                     f"{noise:.1f}", f"{20 * math.log10(reach / noise * 1e6):.1f}"])
    return [header] + body


def mode_changes(table):
    """The slowest settling of each mode change over the corners, from the table of runs/modes.md."""
    worst = {}
    for source, target, order, corner, settle, error, final in table[1:]:
        key = (source, target, order)
        current = worst.get(key)
        if settle == "not settled":
            text = f"not settled at {corner}, {float(final):.0f} mV at 60 us"
            worst[key] = (float("inf"), text if current is None or current[0] != float("inf") else current[1] + "; " + text)
        elif current is None or float(settle) > current[0]:
            worst[key] = (float(settle), f"{float(settle):.3f} ({corner})")
    header = ["From", "To", "Pins", "Slowest settling over the corners (us)"]
    return [header] + [[*key, "0, never outside 30 mV" if value == 0 else text] for key, (value, text) in worst.items()]


def modes_section(rows, modes, records, stamp, runs):
    """The section on the modes that the baseline pins set."""
    wide = [cells for name, _, cells in rows if name.endswith("_wide")]
    wide_met = bool(wide) and all(status(cells).startswith("met") for cells in wide)
    found = sections(runs / "modes.md")
    return [
        "## Modes",
        "",
        "The baseline pins choose the polarity and the range of the input, with no change to the circuit. The FDA's "
        "output common mode is the mean of VBLP and VBLN, 1.2 V in every mode, and each non-inverting stage is "
        "referred to the opposite pin, so OUTP rests at VBLP, OUTN rests at VBLN and OUTP - OUTN is twice the "
        "pulse plus VBLP - VBLN. The positive mode is the one that the specification describes. The dynamic range "
        "is the largest output excursion from rest over the worst noise of the mode's own row.",
        "",
        *markdown(mode_table(rows)),
        "",
        "Each mode has its own rows in signoff/albis.toml, with the specification's limits for gain, INL, noise and "
        "both baselines, in the mode's pin setting and input range. The INL is taken against the mode's own full "
        "scale, twice its input range. The baseline rows are nominal, and runs/mismatch.md holds 30 mismatch "
        "samples of each mode at tt and ss_cold (see Baselines). From the same sign-off run:",
        "",
        *markdown(modes),
        "",
        ("Every row of the wide mode is met at every corner, so the wide mode holds: you can use 2.8 V peak to "
         "peak of differential output, twice the specification's range." if wide_met else
         "The wide mode misses a row, so its range is not offered; see What is not met."),
        "",
        "The signal's headroom was checked in each mode over its full-scale pulses at the four corners, as the "
        "least Vds - Vdsat of every device that must stay saturated, on the schematics, with the node levels "
        f"confirmed on the extraction ({stamp('ranges')}, runs/ranges.md). These items fail or have less than "
        "100 mV:",
        "",
        *markdown(sections(runs / "ranges.md")["Items that fail or are tight"][0]),
        "",
        "The one item below zero, the FDA's trim sinks MF5 and MF6 at ff_hot, is 45 mV into triode already at "
        "rest in every mode, and the pulse takes at most 16 mV more, so it belongs to the bias point and not to "
        "the modes. The trim sinks sit inside the servo's loop, which sets their current whatever their output "
        "resistance, and every row is met there. Only the wide mode's own signal makes an item tight, the "
        "non-inverting stage's tail on OUTP at ss_cold, whose input reaches 1.91 V on a 3.0 V supply. The front "
        "end's source reaches 2.6 V in the wide mode and IN itself 2.41 V, which meets only rppd resistors, so "
        "nothing clamps. The output slews at up to 21 V/us there, less than half of what the stages can, so the "
        "peak is not slew-limited.",
        "",
        f"The transfer of each mode at tt ({stamp('modes')}, runs/modes.md):",
        "",
        "![Transfer of each mode's eight INL pulses and their deviation from a line, tt (make modes)](modes_transfer.png)",
        "",
        *markdown(found["Transfer at tt"][0]),
        "",
        "VBLP and VBLN carry the non-inverting stages' feedback current, which follows the mode. Your pin sources "
        "must both source and sink these currents, given as the extremes over the four corners (negative where the "
        "pin sinks):",
        "",
        *markdown(found["Pin currents"][0]),
        "",
        "Move VBLP and VBLN at the same instant when you change the mode, for example by one simultaneous update "
        "of a two-channel DAC. One pin alone steps the FDA's common-mode "
        "reference by half its own step, up to 350 mV. Most changes with one pin 10 us ahead of the other still "
        "settle within a microsecond, but between the positive and the negative mode the pins can sit at 1.55 V "
        "together in between. There the servo's trim runs to its end, and the common mode can then be left "
        "outside the servo's window, which freezes it with both outputs off their pins, about 124 mV at ss_cold in "
        "the testbench below. Through a stiffer pin source with its 1 uF, a pin ahead freezes it at ss_hot as well. "
        "The slowest "
        "settling of each change over the four corners, after the later pin arrives, until both outputs stay "
        "within 30 mV of their pins:",
        "",
        *markdown(mode_changes(found["Mode changes"][0])),
        "",
    ]


def overload_table(table):
    """The overload record's columns that the datasheet gives."""
    keep = ["Corner", "Decoupling", "Largest excursion (%)", "Error at 1 us (%)", "Error at 5 us (%)",
            "Channel 1 recovery (us)"]
    header = table[0]
    missing = [name for name in keep if name not in header]
    if missing:
        raise ValueError(f"runs/overload.md has no column {', '.join(missing)}")
    columns = [header.index(name) for name in keep]
    return [keep] + [[row[index] for index in columns] for row in table[1:]]


def model_parameters(folder):
    """The model's fitted parameters and error at each corner of the sign-off run."""
    header = ["Corner", "Gain from source", "f0 (MHz)", "q", "Slew (V/us)", "c3 (1/V2)", "Density (nV/rtHz)",
              "Noise, transistors / model (uV)", "Error (%)"]
    rows = [header]
    for corner in CORNERS:
        log = Path(folder) / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log} is missing: the sign-off run has no model bench at {corner}")
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
        wanted = ["gain_source", "f0_mhz", "q", "slew_v_us", "c3", "density_nv", "vn_uv", "model_vn_uv", "error_pct"]
        if missing := [name for name in wanted if name not in values]:
            raise ValueError(f"{log}: no value for {', '.join(missing)}")
        number = {name: float(values[name]) for name in wanted}
        rows.append([corner, f"{number['gain_source']:.4f}", f"{number['f0_mhz']:.2f}", f"{number['q']:.3f}",
                     f"{number['slew_v_us']:.1f}", f"{number['c3']:.2e}", f"{number['density_nv']:.1f}",
                     f"{number['vn_uv']:.1f} / {number['model_vn_uv']:.1f}", f"{number['error_pct']:.3f}"])
    return rows


def quad_power(folder, single):
    """Supply power of the four channels at each corner, from the sign-off run's quad_pulse logs."""
    rows = [["Corner", "Four channels (mW)", "A channel (mW)"]]
    for corner in CORNERS:
        log = Path(folder) / "spec" / "quad_pulse" / corner / "run.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log} is missing: the sign-off run has no quad_pulse at {corner}")
        found = re.findall(r"(?m)^power_mw\s*=\s*(\S+)", log.read_text())
        if not found:
            raise ValueError(f"{log} prints no power_mw")
        total = float(found[-1])
        rows.append([corner, f"{total:.2f}", f"{total / 4:.2f}"])
    return rows + [["tt, one converter (row power)", "", single]]


def pending(path):
    """The open items, each as (key, reason)."""
    items = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            items.append((key, reason.strip()))
    return items


def write(args):
    folder = Path(args.signoff)
    report = json.loads((folder / "report.json").read_text())
    corners_stamp, corner_tables = record(args.runs / "corners.md")
    rows = signoff_table(folder, args.config)
    if tables((folder / "spec" / "table.md").read_text())[0] != corner_tables[0]:
        raise ValueError("runs/corners.md does not hold the last sign-off run's table: run make corners")
    run = f"`signoff run {args.config}`, {corners_stamp[corners_stamp.index(' on ') + 4:]} (runs/corners.md)"
    records = {name: record(args.runs / f"{name}.md", table=name != "crossings") for name in
               ("mismatch", "mismatch_two_leaves_drawn", "hold", "crossings", "linearity", "quad_mismatch", "modes",
                "model_modes", "overload", "ranges",
                "crosstalk", "curves", "margins", "layout")}

    def stamp(name):
        text = records[name][0]
        return text[text.index("`"):]

    open_items = pending(args.pending)
    spec = spec_rows(rows, "main", args.config)
    power = next((f"{cells[2]} {cells[3]}" for name, _, cells in rows if name == "power"), "no value")
    quad = spec_rows(rows, "quad", args.config)
    modes = spec_rows(rows, "mode", args.config)
    lines = [
        "<!-- Generated by make datasheet (albis/datasheet.py) from the last sign-off run and the records in runs/."
        " Edit the generator, not this file. -->",
        "",
        "# ALBIS single-ended to differential converter",
        "",
        "ALBIS takes the unipolar shaped pulse of a silicon-photomultiplier front end and drives a differential link "
        "with 75 dB of dynamic range, 1.4 V peak over 250 uV rms. It is built on IHP SG13G2 with sg13_hv MOS, "
        "rppd resistors and cap_cmim capacitors, and runs from one supply of 3.0 to 3.6 V at -40 to 85 C.",
        "",
        "A fully differential amplifier (FDA) at unity gain splits the pulse around an internal common mode of 1.2 V, "
        "set by a divider between the baseline pins. Two non-inverting stages of gain 2 follow, each referred to the "
        "opposite baseline pin, so OUTP rests at VBLP (0.85 V) and OUTN at VBLN (1.55 V). A full-scale pulse of 0.7 V "
        "moves OUTP up to VBLN and OUTN down to VBLP, so a unipolar pulse uses the whole differential range of -0.7 "
        "to +0.7 V. This baseline-shifted split output is the technique of the design.",
        "",
        "```",
        " front end (1.2 V + pulse)",
        "   --[1k]-- IN --4k--+ SUMP   OUTP_F    +--------+",
        "                     |  +-----+ --------| NI P   |--- OUTP  0.85 -> 1.55 V, reference VBLN",
        " INREF -----5k-------+--| FDA |         | gain 2 |",
        "                SUMN    | CM  | --------| NI N   |--- OUTN  1.55 -> 0.85 V, reference VBLP",
        " VBLP, VBLN --2 x 20k-- VCMREF--+-----+ OUTN_F  +--------+",
        " IREF (10 uA) --> albis_bias_ref --> albis_bias_out --> 10 uA into each amplifier",
        "```",
        "",
        "The FDA is a PMOS-input folded cascode with a class-AB second stage, Miller compensation and a resistive-sense "
        "common-mode loop, beside which a slow servo trims the fold sinks and freezes while the common mode is far off. "
        "Each non-inverting stage is a folded cascode with a class-AB output.",
        "",
        "## Changes from the reference design",
        "",
        "The design follows \"Single-Ended to Differential Output Converter for a 4-Channel Front-End Integrated Circuit "
        "in Liquid Argon\" (Sections II and III) with two changes:",
        "",
        "- One supply of 3.0 to 3.6 V replaces the split supplies of plus and minus 1.25 V. The signal levels are "
        "moved up so that the front-end baseline, INREF and the internal common mode sit at 1.2 V.",
        "- The temperature range is the industrial -40 to 85 C instead of 87 K.",
        "",
        "## Pins",
        "",
        "| Pin | Current | What you must provide |",
        "|---|---|---|",
        "| IN | presents 5 kOhm with the front end's 1 kOhm, up to 105 uA at full scale | the front end's output through 1 kOhm, which is part of the gain |",
        "| INREF | up to 35 uA, both directions | the channel's own front-end baseline, 10 Ohm or less, 15 nV/rtHz or less |",
        "| VBLP | in the positive mode, sinks up to 115 uA at rest and reverses above about 1.2 times full scale; twice that in the wide mode | 0.85 V (the mode sets it, see Modes), 10 Ohm or less at DC, 15 nV/rtHz or less, 10 uF at the pin where front ends can be overloaded, 1 uF or more otherwise |",
        "| VBLN | in the positive mode, sources up to 115 uA at rest and reverses above about 1.2 times full scale; twice that in the wide mode | 1.55 V (the mode sets it, see Modes), 10 Ohm or less at DC, 15 nV/rtHz or less, 10 uF at the pin where front ends can be overloaded, 1 uF or more otherwise |",
        "| IREF | 10 uA into the pin | a high-impedance current source |",
        "| OUTP, OUTN | | the link: up to 5 pF to VSS on each and 100 kOhm between them |",
        "| VDD, VSS | | 3.0 to 3.6 V, decoupled at the pins, brought up from 0 V without a pause |",
        "",
        "INREF, VBLP and VBLN are reference inputs that carry signal current, like the reference pins of an ADC. "
        "Their source impedance becomes gain error, baseline error and crosstalk, and their noise reaches the outputs: "
        "VBLN - VBLP at a gain of 1 and INREF at a gain of 2. The source on VBLP and VBLN must both source and sink. "
        "While VDD is off, keep every input below VDD + 0.3 V, because the resistor networks would otherwise "
        "back-power VDD through the output devices.",
        "",
        "A supply that pauses below 3.0 V on its way up, or sags below 3.0 V and steps back, can leave the "
        "common-mode servo frozen with both outputs well above their pins. Take VDD and every input down to 0 V "
        "and bring them up again to clear it.",
        "",
        "## Specification",
        "",
        f"Every row holds at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot "
        f"(3.6 V, 85 C), with worst-case passives at ss and best-case at ff. The figures come from {run}, which "
        f"ended {report['verdict']}. Every row simulates {netlists(args.config)}, each extraction being Magic's "
        "wiring capacitance with the kit's pre-layout gate capacitance. The channel that joins the leaves is not "
        "drawn yet, so each net between two leaves carries an estimated 100 fF of wiring. The model row "
        "compares the Verilog-A model, fitted at each corner, with those transistors. The baseline rows are mean "
        "plus 3 sigma of 30 fixed-seed mismatch samples.",
        "",
        *markdown(spec),
        "",
        "Stretch rows are printed and gate nothing. Each block's testbench and the converter's were also run at eight "
        "crossings of process, supply, temperature and passives, such as slow and cold with best-case passives and fast "
        f"and hot at the low supply. runs/crossings.md holds what each printed there ({stamp('crossings')}).",
        "",
        "The phase margins depend on the gate capacitance that the extracted netlist carries. They were run on the "
        "schematics, on signoff's extraction of the leaves with MOS (pre_layout=0 on every finger, which leaves out the gate-to-contact "
        f"coupling) and on the project's extraction that the rows use ({stamp('margins')}, runs/margins.md):",
        "",
        *markdown(records["margins"][1][0]),
        "",
        "## Curves",
        "",
        f"The curves come from {stamp('curves')} (runs/curves.md), at tt.",
        "",
        "![Pulse response at 0.175, 0.35 and 0.7 V, tt (make curves)](pulse_response.png)",
        "",
        "![Frequency response from the front-end source, tt (make curves)]"
        "(frequency_response.png)",
        "",
        "![Output noise density, tt (make curves)](noise_density.png)",
        "",
        *markdown(records["curves"][1][0]),
        "",
        "## Linearity and pile-up",
        "",
        f"These records use the behavioural model, fitted to the transistors at each corner, because they are too "
        f"long for the transistors: {stamp('linearity')} (runs/linearity.md).",
        "",
        "![INL of the model's sweep with the transistors' eight points (make linearity)](linearity_inl.png)",
        "",
        "![Pile-up against rate, model (make linearity)](pileup.png)",
        "",
        *[line for corner, found in sections(args.runs / "linearity.md").items()
          for line in [f"### {corner}", ""] + [part for table in found for part in markdown(table) + [""]]],
        "## Baselines",
        "",
        "Each baseline was also run with 200 mismatch samples at tt and ss_cold in the positive mode, and with 30 "
        f"in each other mode: {stamp('mismatch')} "
        "(runs/mismatch.md). After the outputs are held at VDD, the baselines recover as runs/hold.md records "
        f"({stamp('hold')}).",
        "",
        "![Baseline errors over 200 mismatch samples (make mismatch)](mismatch.png)",
        "",
        *markdown(records["mismatch"][1][0]),
        "",
        "Before the networks and the bias were drawn, with albis_fda and albis_ni extracted and the other leaves "
        f"as schematics, the same run gave ({stamp('mismatch_two_leaves_drawn')}, runs/mismatch_two_leaves_drawn.md):",
        "",
        *markdown(records["mismatch_two_leaves_drawn"][1][0]),
        "",
        *markdown(records["hold"][1][0]),
        "",
        *modes_section(rows, modes, records, stamp, args.runs),
        "## Behavioural model",
        "",
        "model/albis.va holds the differential gain, a pole pair, a slew limit on its first state, cubic compression "
        "and a white output noise density, with OUTP and OUTN built around VBLP and VBLN. The model bench fits "
        "these at each corner from the transistors (frequency response, a full-scale step, pulses of 0.1 and "
        "0.5 V, and .noise) and compares peaks at 0.35 and 0.7 V. The fitted parameters of the sign-off run:",
        "",
        *markdown(model_parameters(folder)),
        "",
        "The model builds its outputs around VBLP and VBLN, so it follows the pins into every mode with the "
        "parameters fitted in the positive mode. Its error against the transistors at half and full scale of each "
        f"mode ({stamp('model_modes')}, runs/model_modes.md):",
        "",
        *markdown(records["model_modes"][1][0]),
        "",
        "## Four channels",
        "",
        "albis_quad holds four channels that share the bias reference, IREF, VBLP, VBLN and the supply. Each channel "
        "has its own INREF pin, which you tie to its own front end's baseline. VBLP and VBLN are routed as a star "
        "from the pads. The quad testbenches model each baseline pin as the board sees it: the source through "
        "10 Ohm, 1 uF with 10 mOhm of ESR at the pin, 1 nH and 0.2 Ohm of bond wire and 2 Ohm of on-chip wire to "
        "each channel, with the supply through 1 nH and 0.2 Ohm. Crosstalk is the largest excursion of the quiet "
        "channel's OUTP - OUTN in % of 1.4 V.",
        "",
        *markdown(quad),
        "",
        "Quiescent power of albis_quad, from the same sign-off run's quad_pulse testbench, with the single "
        "converter's power row for comparison:",
        "",
        *markdown(quad_power(folder, power)),
        "",
        f"Crosstalk against the decoupling of the baseline pins ({stamp('crosstalk')}, runs/crosstalk.md):",
        "",
        *[line for table in records["crosstalk"][1] for line in markdown(table) + [""]],
        "A muon or a flash can drive several front ends far past full scale at once. Each overloaded channel then "
        "draws extra current from VBLP and VBLN for as long as it lasts, and the quiet channels follow the pins "
        "until their decoupling recovers. In the overload testbench the front-end sources of channels 1 to 3 rise "
        "together by 1.8 V for 3 us, from their 1.2 V baseline to 3.0 V, the most that a front end on the lowest "
        "supply reaches, which takes OUTN of each to its rail. Channel 4 stays quiet "
        f"({stamp('overload')}, runs/overload.md):",
        "",
        *markdown(overload_table(records["overload"][1][0])),
        "",
        "With 10 uF at each baseline pin the quiet channel stays within 0.1 % of 1.4 V during the overload and "
        "after it at every corner, where 1 uF does not. The pin's 10 Ohm and 10 uF recover with a 100 us time "
        "constant, so the small error that remains at 1 us is almost the same at 5 us.",
        "",
        f"With mismatch, 30 samples at tt and ss_cold ({stamp('quad_mismatch')}, runs/quad_mismatch.md):",
        "",
        *markdown(records["quad_mismatch"][1][0]),
        "",
        "## Layout",
        "",
        "Every leaf is drawn by a Magic Tcl script on the shared helpers of layout/common.tcl, and every row "
        "simulates the project's extraction of all six (make extracted). That is signoff's extracted netlist with "
        "each device's fingers merged into one instance and the kit's pre-layout gate capacitance restored on every "
        "MOS, because Magic's capacitance-only extraction does not return the gate-to-contact coupling that "
        "signoff's setting (pre_layout=0) leaves to it. The floating nets that Magic makes of the rppd bodies are "
        "held at 1e12 Ohm. The channel that joins the leaves is not drawn yet, so each net between two leaves "
        f"carries an estimated 100 fF. The leaves as drawn ({stamp('layout')}, runs/layout.md):",
        "",
        *markdown(records["layout"][1][0]),
        "",
        "![albis_fda, drawn by layout/albis_fda.tcl (make layout)](albis_fda_layout.png)",
        "",
        "In albis_fda the output stages with their Miller capacitors sit left (OUTP) and right (OUTN) of a vertical "
        "axis, the input pair above the fold stage on that axis, and the bias, CMFB and common-mode servo below. The "
        "input pair is common-centroid over two rows with dummies. Each Miller capacitor has its bottom plate on "
        "its output.",
        "",
        "![albis_fda_rnet, drawn by layout/albis_fda_rnet.tcl (make layout)](albis_fda_rnet_layout.png)",
        "",
        "Resistor ratios set the gain and both baselines, so every resistor of the FDA's network is a chain of rppd "
        "units of one size, 2 x 7.47 um and 1 kOhm each. The gain resistors R1 to R4 (19 units) share the bottom "
        "row, in which every resistor's centroid falls on the vertical axis and R3 mirrors R4. The sense and "
        "divider resistors R5 to R8 (80 units) fill the four top rows, which alternate a pattern and its mirror "
        "image so that each pair shares a centroid. Every row ends in a dummy unit tied to VSS. C3 and C4 "
        "across the feedback resistors and the sense capacitors C5 and C6 sit between the arrays as mirrored pairs with "
        "their bottom plates on OUTN and OUTP, and SUMP and SUMN leave the bottom edge beside the axis.",
        "",
        "![albis_ni, drawn by layout/albis_ni.tcl (make layout)](albis_ni_layout.png)",
        "",
        "albis_ni is one column: the input pair in its own n-well on TAIL, the NMOS half, the PMOS half, the "
        "nulling resistors and the two Miller capacitors, whose bottom plates sit on OUT. The input pair, fold "
        "sinks, cascodes and mirror are common-centroid rows with dummies, each group in its own guard ring.",
        "",
        "![albis_ni_rnet, drawn by layout/albis_ni_rnet.tcl (make layout)](albis_ni_rnet_layout.png)",
        "",
        "RF and RG of each non-inverting stage are four units of 4 x 15.16 um each, interdigitated in one row as "
        "dummy, A B B A A B B A, dummy, so both have their centroid at the row's middle.",
        "",
        "![albis_bias_ref, drawn by layout/albis_bias_ref.tcl (make layout)](albis_bias_ref_layout.png)",
        "",
        "In albis_bias_ref the NMOS mirror MN1 to MN3 is one common-centroid row, in pairs of fingers MN2 MN3 MN1 "
        "MN1 MN3 MN2, with dummies at both ends and the cascodes in a row above. MP1 is drawn with the finger "
        "shape and orientation of MP2 to MP4 in albis_bias_out, since the amplifiers' currents are set by the "
        "ratio across the two cells. CD1 and CD2 sit above the PMOS devices whose gates they hold, with their "
        "bottom plates on VDD.",
        "",
        "![albis_bias_out, drawn by layout/albis_bias_out.tcl (make layout)](albis_bias_out_layout.png)",
        "",
        "In albis_bias_out MP2 to MP4 form one common-centroid row, in pairs of fingers MP3 MP4 MP2 MP2 MP4 MP3, "
        "with dummies on VDD at both ends, under the row of cascodes. IB_FDA leaves the middle of the top edge and "
        "IB_NIP and IB_NIN the sides, toward the amplifiers that they feed.",
        "",
        "## What is not met",
        "",
    ]
    if open_items:
        lines += ["These items are open in signoff/pending:", "", "| Item | Reason |", "|---|---|"]
        lines += [f"| {key} | {reason} |" for key, reason in open_items]
    else:
        lines += ["signoff/pending is empty."]
    missed = [(name, cells) for name, stretch, cells in rows if "missed" in cells[7] or not cells[2]]
    lines += ["", "Rows that the sign-off run did not meet: " +
              (", ".join(f"{name} ({cells[2] or 'no value'} {cells[3]} at {cells[4] or 'no corner'}, {status(cells)})"
                         for name, cells in missed) if missed else "none") + "."]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"datasheet: wrote {args.out}", flush=True)
    readme(args.readme, spec, run)


def readme(path, spec, run):
    """Put the specification table, as the datasheet has it, between the README's markers."""
    text = Path(path).read_text()
    if README_START not in text or README_END not in text:
        raise ValueError(f"{path} has no results-table markers")
    head, rest = text.split(README_START, 1)
    _, tail = rest.split(README_END, 1)
    block = [README_START, "", f"From {run}. The full table, with the quad's rows, is in doc/datasheet.md.", "",
             *markdown(spec), "", README_END]
    Path(path).write_text(head + "\n".join(block) + tail)
    print(f"datasheet: wrote the results table of {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last sign-off run and runs/.")
    parser.add_argument("--signoff", default="build/signoff/albis", help="the sign-off run's folder")
    parser.add_argument("--config", default="signoff/albis.toml")
    parser.add_argument("--runs", type=Path, default=Path("runs"))
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)

    # Stop before reading anything when there has been no sign-off run
    report = Path(args.signoff) / "report.json"
    if not report.is_file():
        print(f"datasheet: {report} is missing, so run make corners first", file=sys.stderr)
        return 1
    write(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
