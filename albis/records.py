"""Records of runs made outside CI: corners, margins, mismatch, hold recovery, crossings and the four channels."""

import argparse
import datetime
import json
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from albis.inl import worst
from albis.modes import MODES
from albis.plot import pyplot

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)((?:\s+(?:at|from|to)=\s*\S+)*)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


def figures(log, measured=False):
    """Figures that a deck printed as 'name = number', each name with its values in order.

    With measured set, the lines of ngspice's meas (a number followed by at=
    or from= and to=) count as well.
    """
    path = Path(log)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or (match[3] and not measured):
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        found.setdefault(match[1], []).append(value)
    return found


def sampled(folder, name, nominal=False):
    """One figure from every sample's run.log under folder, grouped by the run's case.

    A run folder is named CASE_sample_N. Every sample must print the figure once.
    With nominal set, the runs without mismatch that signoff makes beside the
    samples for rows without samples are passed over.
    """
    groups = {}
    logs = sorted(Path(folder).glob("*/run.log"))
    if not logs:
        raise FileNotFoundError(f"no run.log under {folder}")
    for log in logs:
        match = SAMPLE.search(log.parent.name)
        if not match and nominal:
            continue
        if not match:
            raise ValueError(f"{log.parent.name} is not a sample's folder")
        values = figures(log).get(name)
        if not values:
            raise ValueError(f"{log} prints no {name}")
        case = log.parent.name[:match.start()]
        groups.setdefault(case, []).append(values[-1])
    return {case: np.array(values) for case, values in groups.items()}


def spread(values):
    """Mean, sigma and the farther of mean plus and minus 3 sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("a spread needs two samples or more")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    high, low = mean + 3 * sigma, mean - 3 * sigma
    return mean, sigma, high if abs(high) >= abs(low) else low


def commit():
    """The commit, and whether a source differs from it. Records and plots in runs/ and doc/ don't count."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            ":(exclude)runs", ":(exclude)doc/*.png", ":(exclude)doc/datasheet.md",
                            ":(exclude)README.md"], capture_output=True, text=True)
    if done.returncode != 0 or state.returncode != 0:
        return "unknown"
    return done.stdout.strip() + (" with uncommitted changes" if state.stdout.strip() else "")


def stamp():
    return f"{datetime.date.today().isoformat()}, commit {commit()}"


def drawn(config="signoff/albis.toml"):
    """The leaf cells that a configuration lists, and those of them that it simulates from a layout."""
    data = tomllib.loads(Path(config).read_text())
    library = data.get("library", {})
    cells = list(library.get("cells", []))
    if library.get("layout"):
        return cells, cells
    laid = [cell["name"] for cell in data.get("cell", []) if cell.get("layout") and cell["name"] in cells]
    return cells, laid


def netlists(config="signoff/albis.toml"):
    """The netlists that a configuration simulates, in words."""
    cells, laid = drawn(config)
    if not cells:
        raise ValueError(f"{config} lists no cells")
    if not laid:
        return "the schematics of every leaf"
    if len(laid) == len(cells):
        return "the project's extraction of every leaf"
    names = ", ".join(laid[:-1]) + " and " + laid[-1] if len(laid) > 1 else laid[0]
    return f"the project's extraction of the drawn {names}, the schematics elsewhere"


def hold(folder, out):
    """Baseline error 1 us after a hold at VDD, from build/hold/CORNER/CASE_sample_N."""
    lines = ["# Recovery after a hold at VDD", "",
             f"Made by `make hold` on {stamp()}, on the netlists that signoff/albis.toml simulates "
             f"({netlists()}). Both outputs and both "
             "FDA outputs were held at VDD from 1 us for the time given, then released over 100 ns. "
             "Each figure is the larger baseline error of OUTP and OUTN 1 us after the release, "
             "against the pins' set values, over 30 fixed-seed mismatch samples.", "",
             "| Corner | Hold | Samples | Largest error (mV) | Mean of the larger error (mV) | Largest error before the hold (mV) |",
             "|---|---|---|---|---|---|"]
    for corner_folder in sorted(Path(folder).iterdir()):
        if not corner_folder.is_dir():
            continue
        after = sampled(corner_folder, "error_mv")
        before_p = sampled(corner_folder, "rest_p_mv")
        before_n = sampled(corner_folder, "rest_n_mv")
        for case in sorted(after, key=lambda name: float(re.sub(r"[^0-9.]", "", name.split("thold_")[-1]) or 0)):
            rest = worst(np.concatenate([before_p[case], before_n[case]]))
            duration = case.split("thold_")[-1]
            print(f"records: hold {corner_folder.name} {duration}: {worst(after[case]):.2f} mV", flush=True)
            lines.append(f"| {corner_folder.name} | {duration}s | {after[case].size} | "
                         f"{worst(after[case]):.2f} | {after[case].mean():.2f} | {rest:.2f} |")
    Path(out).write_text("\n".join(lines) + "\n")


def mismatch(folder, out, plot):
    """Baseline spread in every mode, from build/mismatch/MODE/CORNER: 200 samples in the positive mode, 30 in the others."""
    lines = ["# Baseline mismatch", "",
             f"Made by `make mismatch` on {stamp()}, from the baseline testbench on the netlists "
             f"that signoff/albis.toml simulates ({netlists()}), with fixed-seed mismatch samples: 200 at "
             "each corner in the positive mode and 30 in each other mode, whose pins `python3 -m albis.modes "
             "MODE --pins` gives. Errors are each output's rest level against its pin's set value. The limit "
             "is 30 mV as mean plus or minus 3 sigma.", "",
             "| Mode | Corner | Output | Samples | Mean (mV) | Sigma (mV) | Mean and 3 sigma (mV) |",
             "|---|---|---|---|---|---|---|"]
    histograms = {}
    found = {mode.name: Path(folder, mode.name) for mode in MODES}
    for name, mode_folder in found.items():
        if not mode_folder.is_dir():
            raise FileNotFoundError(f"{mode_folder} is missing")
        for corner_folder in sorted(path for path in mode_folder.iterdir() if path.is_dir()):
            runs = corner_folder / "spec" / "baseline"
            for output, figure in (("OUTP", "error_p_mv"), ("OUTN", "error_n_mv")):
                groups = sampled(runs, figure, nominal=True)
                if len(groups) != 1:
                    raise ValueError(f"{runs} holds samples of {len(groups)} cases, one expected")
                values = next(iter(groups.values()))
                mean, sigma, edge = spread(values)
                print(f"records: mismatch {name} {corner_folder.name} {output}: "
                      f"{mean:.2f} +- 3 x {sigma:.2f} mV", flush=True)
                lines.append(f"| {name} | {corner_folder.name} | {output} | {values.size} | "
                             f"{mean:.2f} | {sigma:.2f} | {edge:.2f} |")
                if name == "positive":
                    histograms[(corner_folder.name, output)] = values
    Path(out).write_text("\n".join(lines) + "\n")
    if plot:
        draw_histograms(histograms, plot)


def draw_histograms(histograms, out):
    plt = pyplot()
    corners = sorted({corner for corner, _ in histograms})
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.6), sharey=True)
    for axis, output in zip(axes, ("OUTP", "OUTN")):
        for corner in corners:
            axis.hist(histograms[(corner, output)], bins=20, histtype="step", label=corner)
        axis.axvline(-30, color="grey", linestyle=":")
        axis.axvline(30, color="grey", linestyle=":")
        axis.set_xlabel(f"{output} baseline error (mV)")
    axes[0].set_ylabel("samples")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"records: wrote {out}", flush=True)


def crossings(folder, out):
    """What each testbench printed at the crossings, from build/crossings/BENCH.log."""
    lines = ["# Crossings", "",
             f"Made by `make crossings` on {stamp()}, with `signoff sim benches/blocks.toml BENCH "
             "--corner CORNER` on the netlists that signoff/albis.toml simulates. The corners are "
             "defined in benches/blocks.toml. Each section holds what signoff printed for one "
             "testbench: its figures at each crossing and whether the specification's rows that "
             "use them were met there. An exit status of 1 means that a row was missed.", ""]
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise FileNotFoundError(f"no testbench logs in {folder}")
    for log in logs:
        text = log.read_text(errors="replace").strip()
        if "== exit" not in text:
            raise ValueError(f"{log} holds no finished run")
        lines += [f"## {log.stem}", "", "```", text, "```", ""]
        print(f"records: crossings {log.stem}", flush=True)
    Path(out).write_text("\n".join(lines))


def quad_mismatch(folder, out):
    """Four-channel baselines over mismatch samples, from build/quad_mismatch/CORNER.

    Each corner's folder is signoff's output folder, and CORNER.exit beside it holds
    signoff's exit status.
    """
    lines = ["# Four-channel baseline mismatch", "",
             f"Made by `make quad-mismatch` on {stamp()}, with `signoff sim signoff/albis.toml "
             "quad_baseline --corner CORNER --samples 30` on the netlists that signoff/albis.toml "
             f"simulates ({netlists()}). "
             "Each sample draws the mismatch of all four channels, with the front ends at 1.188, "
             "1.196, 1.204 and 1.212 V and the baseline pins through the board and bond-wire model. "
             "Errors are each output's rest level against its pin's set value. The rows quad_baseline_p "
             "and quad_baseline_n hold the worst channel within 15 mV without mismatch, and the "
             "specification's limit for one channel is 30 mV as mean plus or minus 3 sigma.", "",
             "| Corner | Output | Samples | Worst channel, largest (mV) | Samples past 15 mV | "
             "Every channel: mean (mV) | Sigma (mV) | Mean and 3 sigma (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    statuses = []
    corner_folders = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if not corner_folders:
        raise FileNotFoundError(f"no corner folders in {folder}")
    for corner_folder in corner_folders:
        runs = corner_folder / "spec" / "quad_baseline"
        for output, side in (("OUTP", "p"), ("OUTN", "n")):
            worst_values = np.concatenate(list(sampled(runs, f"error_{side}_mv", nominal=True).values()))
            channels = np.concatenate([np.concatenate(list(sampled(runs, f"error_{side}{channel}_mv", nominal=True).values()))
                                       for channel in range(1, 5)])
            mean, sigma, edge = spread(channels)
            past = int(np.sum(np.abs(worst_values) > 15))
            print(f"records: quad mismatch {corner_folder.name} {output}: worst {worst(worst_values):.2f} mV, "
                  f"{mean:.2f} +- 3 x {sigma:.2f} mV", flush=True)
            lines.append(f"| {corner_folder.name} | {output} | {worst_values.size} | {worst(worst_values):.2f} | "
                         f"{past} | {mean:.2f} | {sigma:.2f} | {edge:.2f} |")
        status = (corner_folder.parent / f"{corner_folder.name}.exit").read_text().strip()
        statuses.append(f"{status} at {corner_folder.name}")
    lines += ["", "The last three columns take the four channels of every sample together. Beside the "
              "samples, signoff runs the rows once without mismatch and exits with 1 when one is missed, "
              f"which the target records rather than stops at. It exited with {', '.join(statuses)}.", ""]
    Path(out).write_text("\n".join(lines))


CAPACITANCE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    """A SPICE capacitance such as 100n or 0 in farads."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"{text} is not a capacitance")
    return float(match[1]) * CAPACITANCE.get(match[2], 1.0)


def crosstalk(folder, out, command):
    """Crosstalk against the baseline pins' decoupling, from the runs of quad_pulse with --at cdec=..."""
    rows = []
    for log in sorted(Path(folder).glob("*/run.log")):
        match = re.search(r"_cdec_([^_]+)$", log.parent.name)
        if not match:
            raise ValueError(f"{log.parent.name} is not a run with cdec set")
        found = figures(log)
        values = [found.get(name, [None])[-1] for name in ("crosstalk_one_pct", "crosstalk_three_pct", "vdiff_peak")]
        if None in values:
            raise ValueError(f"{log} lacks a figure of quad_pulse")
        rows.append((farads(match[1]), match[1], *values))
    if not rows:
        raise FileNotFoundError(f"no run.log under {folder}")
    lines = ["# Crosstalk against decoupling", "",
             f"Made by `make crosstalk` on {stamp()}, with `{command}` on the netlists that "
             "signoff/albis.toml simulates. Channel 1 takes a full-scale pulse (0.7 V, 250 ns peaking), "
             "then channels 1 to 3 take one together, while channel 4 stays quiet. Crosstalk is the largest "
             "excursion of channel 4's OUTP - OUTN from its rest level, in % of 1.4 V. Each baseline pin is "
             "driven through 10 Ohm and decoupled at the pin by the capacitance given, with 10 mOhm of ESR, "
             "then reaches the pad through 1 nH and 0.2 Ohm and each channel through 2 Ohm, and the supply "
             "comes through 1 nH and 0.2 Ohm on VDD and on VSS. Where the table says none, the capacitor "
             "is 0 F and carries no current. The rows quad_crosstalk_one and quad_crosstalk_three allow "
             "0.1 %, so the run without decoupling misses them.", "",
             "| Decoupling at VBLP and VBLN | One neighbour (%) | Three neighbours (%) | Channel 1 step (V) |",
             "|---|---|---|---|"]
    for value, text, one, three, step in sorted(rows):
        name = "none" if value == 0 else re.sub(r"([fpnum]?)$", r" \1F", text, count=1)
        print(f"records: crosstalk with {name}: {one:.4f} %, {three:.4f} %", flush=True)
        lines.append(f"| {name} | {one:.4f} | {three:.4f} | {step:.4f} |")
    Path(out).write_text("\n".join(lines) + "\n")


def corners(table, verdict, seconds, out):
    """The specification's table from a whole signoff run."""
    text = Path(table).read_text().strip()
    if not text.startswith("|"):
        raise ValueError(f"{table} holds no table")
    minutes, rest = divmod(int(seconds), 60)
    lines = ["# Corners", "",
             f"Made by `make corners` on {stamp()}: `signoff run signoff/albis.toml` took "
             f"{minutes} min {rest:02d} s and ended with `{verdict}`. The table is the one that "
             f"signoff wrote. Every row simulates {netlists()}.", "", text, ""]
    Path(out).write_text("\n".join(lines))
    print(f"records: wrote {out}", flush=True)


def layout(folder, cells, gds, out):
    """Size, area, wiring and checks of each drawn leaf, from signoff's report in folder/CELL."""
    import klayout.db as db

    lines = ["# Drawn leaves", "",
             f"Made by `make extract` on {stamp()}, with `signoff run signoff/CELL.toml --only drc,lvs,pex` "
             "on each drawn leaf. The size is the bounding box of build/layout/CELL.gds, the area is "
             "signoff's figure CELL.area_um2 and the wiring is the capacitance that signoff's pex check "
             "finds in the project's extraction (CELL.wiring_fF).", "",
             "| Leaf | Size (um) | Area (um2) | Wiring (fF) | DRC | LVS | pex |", "|---|---|---|---|---|---|---|"]
    for cell in cells:
        path = Path(folder) / cell / "report.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        report = json.loads(path.read_text())
        checks = report.get("checks", {})
        status = []
        for check in ("drc", "lvs", "pex"):
            if check not in checks:
                raise ValueError(f"{path} has no {check} check")
            status.append(checks[check]["status"])
        figures = report.get("figures", {})
        values = []
        for name in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
            if name not in figures:
                raise ValueError(f"{path} has no figure {name}")
            values.append(float(figures[name]))
        drawing = db.Layout()
        drawing.read(str(Path(gds) / f"{cell}.gds"))
        box = drawing.top_cell().dbbox()
        print(f"records: {cell} {box.width():.2f} x {box.height():.2f} um, {values[0]:.0f} um2, "
              f"{values[1]:.1f} fF, {' '.join(status)}", flush=True)
        lines.append(f"| {cell} | {box.width():.2f} x {box.height():.2f} | {values[0]:.0f} | {values[1]:.1f} | "
                     + " | ".join(status) + " |")
    Path(out).write_text("\n".join(lines) + "\n")


MARGINS = (("pm_fda", "loop_fda", "pm_dm_deg"), ("pm_cm", "loop_fda", "pm_cm_deg"),
           ("pm_nip", "loop_ni", "pm_p_deg"), ("pm_nin", "loop_ni", "pm_n_deg"))
NETLISTS = (("schematic", "schematics"), ("signoff", "signoff's extraction"), ("own", "project's extraction"))


def margins(folder, out):
    """Phase margins on each netlist, from build/margins/NETLIST/spec/BENCH/CORNER/run.log."""
    corners = ("tt", "ss_cold", "ss_hot", "ff_hot")
    lines = ["# Phase margins and extraction", "",
             f"Made by `make margins` on {stamp()}, with `signoff sim signoff/albis.toml loop_fda loop_ni` "
             "on three netlists of the drawn leaves: their schematics (`--schematic`), signoff's "
             "extraction of the leaves with MOS, which sets pre_layout=0 on every finger (their variables "
             "emptied, the networks on the project's extraction), and the project's extraction, signoff's "
             "netlist with each device's fingers merged, pre_layout=1 and floating nets at 1e12 Ohm, "
             f"which every row simulates ({netlists()}). Margins in deg.", "",
             "| Row | Netlist | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row, bench, name in MARGINS:
        for netlist, words in NETLISTS:
            values = []
            for corner in corners:
                found = figures(Path(folder) / netlist / "spec" / bench / corner / "run.log").get(name)
                if not found:
                    raise ValueError(f"{netlist} {bench} at {corner} prints no {name}")
                values.append(f"{found[-1]:.1f}")
            lines.append(f"| {row} | {words} | " + " | ".join(values) + " |")
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"records: wrote {out}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Write a record of runs made outside CI.")
    commands = parser.add_subparsers(dest="record", required=True)
    for record in ("hold", "mismatch", "crossings", "margins"):
        command = commands.add_parser(record)
        command.add_argument("folder")
        command.add_argument("out")
        if record == "mismatch":
            command.add_argument("--plot")
    command = commands.add_parser("quad")
    command.add_argument("kind", choices=("mismatch", "crosstalk"))
    command.add_argument("folder")
    command.add_argument("out")
    command.add_argument("--command", help="the command that made the crosstalk runs")
    command = commands.add_parser("layout")
    command.add_argument("folder", help="signoff's output folders, one for each cell")
    command.add_argument("out")
    command.add_argument("--cells", nargs="+", required=True)
    command.add_argument("--gds", default="build/layout")
    command = commands.add_parser("corners")
    command.add_argument("table")
    command.add_argument("out")
    command.add_argument("--verdict", required=True)
    command.add_argument("--seconds", type=float, required=True)
    args = parser.parse_args()
    if args.record == "quad" and args.kind == "crosstalk" and not args.command:
        parser.error("quad crosstalk needs --command")
    if args.record == "hold":
        hold(args.folder, args.out)
    elif args.record == "mismatch":
        mismatch(args.folder, args.out, args.plot)
    elif args.record == "crossings":
        crossings(args.folder, args.out)
    elif args.record == "margins":
        margins(args.folder, args.out)
    elif args.record == "quad" and args.kind == "mismatch":
        quad_mismatch(args.folder, args.out)
    elif args.record == "quad":
        crosstalk(args.folder, args.out, args.command)
    elif args.record == "layout":
        layout(args.folder, args.cells, args.gds, args.out)
    else:
        corners(args.table, args.verdict, args.seconds, args.out)


if __name__ == "__main__":
    main()
