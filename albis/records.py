"""Records of runs made outside CI: corners, mismatch, hold recovery and crossings."""

import argparse
import datetime
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from albis.inl import worst

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


def figures(log):
    """Figures that a deck printed as 'name = number', each name with its values in order."""
    path = Path(log)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            continue
        found.setdefault(match[1], []).append(value)
    return found


def sampled(folder, name):
    """One figure from every sample's run.log under folder, grouped by the run's case.

    A run folder is named CASE_sample_N. Every sample must print the figure once.
    """
    groups = {}
    logs = sorted(Path(folder).glob("*/run.log"))
    if not logs:
        raise FileNotFoundError(f"no run.log under {folder}")
    for log in logs:
        match = SAMPLE.search(log.parent.name)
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
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    if done.returncode != 0:
        return "unknown"
    return done.stdout.strip() + (" with uncommitted changes" if state.stdout.strip() else "")


def stamp():
    return f"{datetime.date.today().isoformat()}, commit {commit()}"


def hold(folder, out):
    """Baseline error 1 us after a hold at VDD, from build/hold/CORNER/CASE_sample_N."""
    lines = ["# Recovery after a hold at VDD", "",
             f"Made by `make hold` on {stamp()}, on the netlists that signoff/albis.toml simulates "
             "(the extracted albis_fda where its layout is set, the schematics elsewhere). Both outputs and both "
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
    """Baseline spread of 200 samples a corner, from build/mismatch/CORNER."""
    lines = ["# Baseline mismatch", "",
             f"Made by `make mismatch` on {stamp()}, from the baseline testbench on the netlists "
             "that signoff/albis.toml simulates (the extracted albis_fda where its layout is set, "
             "the schematics elsewhere), 200 fixed-seed mismatch samples at each corner. Errors are "
             "each output's rest level against its pin's set value. The limit is 30 mV as mean "
             "plus or minus 3 sigma.", "",
             "| Corner | Output | Samples | Mean (mV) | Sigma (mV) | Mean and 3 sigma (mV) |",
             "|---|---|---|---|---|---|"]
    histograms = {}
    for corner_folder in sorted(Path(folder).iterdir()):
        if not corner_folder.is_dir():
            continue
        for output, name in (("OUTP", "error_p_mv"), ("OUTN", "error_n_mv")):
            groups = sampled(corner_folder, name)
            values = np.concatenate(list(groups.values()))
            mean, sigma, edge = spread(values)
            print(f"records: mismatch {corner_folder.name} {output}: {mean:.2f} +- 3 x {sigma:.2f} mV", flush=True)
            lines.append(f"| {corner_folder.name} | {output} | {values.size} | {mean:.2f} | {sigma:.2f} | {edge:.2f} |")
            histograms[(corner_folder.name, output)] = values
    Path(out).write_text("\n".join(lines) + "\n")
    if plot:
        draw_histograms(histograms, plot)


def draw_histograms(histograms, out):
    os.environ.setdefault("MPLCONFIGDIR", str(Path("build/matplotlib").resolve()))
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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


def corners(table, verdict, seconds, out):
    """The specification's table from a whole signoff run."""
    text = Path(table).read_text().strip()
    if not text.startswith("|"):
        raise ValueError(f"{table} holds no table")
    minutes, rest = divmod(int(seconds), 60)
    lines = ["# Corners", "",
             f"Made by `make corners` on {stamp()}: `signoff run signoff/albis.toml` took "
             f"{minutes} min {rest:02d} s and ended with `{verdict}`. The table is the one that "
             "signoff wrote. albis_fda is simulated from its extracted layout in every row and the "
             "other blocks from their schematics, which is why signoff's status reads "
             "'on the schematic'.", "", text, ""]
    Path(out).write_text("\n".join(lines))
    print(f"records: wrote {out}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Write a record of runs made outside CI.")
    commands = parser.add_subparsers(dest="record", required=True)
    for record in ("hold", "mismatch", "crossings"):
        command = commands.add_parser(record)
        command.add_argument("folder")
        command.add_argument("out")
        if record == "mismatch":
            command.add_argument("--plot")
    command = commands.add_parser("corners")
    command.add_argument("table")
    command.add_argument("out")
    command.add_argument("--verdict", required=True)
    command.add_argument("--seconds", type=float, required=True)
    args = parser.parse_args()
    if args.record == "hold":
        hold(args.folder, args.out)
    elif args.record == "mismatch":
        mismatch(args.folder, args.out, args.plot)
    elif args.record == "crossings":
        crossings(args.folder, args.out)
    else:
        corners(args.table, args.verdict, args.seconds, args.out)


if __name__ == "__main__":
    main()
