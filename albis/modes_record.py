"""Records of the modes: transfer curves, pin currents and mode changes."""

import argparse
import re
from pathlib import Path

import numpy as np

from albis.inl import inl
from albis.modes import MODES, mode
from albis.plot import pyplot
from albis.records import CORNERS, figures, netlists, stamp

TRAIN_POINT = re.compile(r"^inl: input (\S+) V, output (\S+) V$")
TRAIN_RANGE = re.compile(r"^inl: programmed (\S+) to (\S+) V")
PIN_FIGURES = ("vblp_rest_ua", "vblp_low_ua", "vblp_high_ua", "vbln_rest_ua", "vbln_low_ua", "vbln_high_ua")


def only_run(folder, bench):
    """The run.log of the single run under a signoff output folder."""
    logs = sorted(Path(folder, "spec", bench).glob("*/run.log"))
    if len(logs) != 1:
        raise FileNotFoundError(f"{folder} holds {len(logs)} runs of {bench}, one expected")
    return logs[0]


def transfer(folder):
    """Input and output peaks of each mode's INL train, from the post logs of the INL runs."""
    found = {}
    for log in sorted(Path(folder).glob("*/post.log")):
        points, programmed = [], None
        for line in log.read_text().splitlines():
            if match := TRAIN_POINT.match(line):
                points.append((float(match[1]), float(match[2])))
            elif match := TRAIN_RANGE.match(line):
                programmed = (float(match[1]), float(match[2]))
        if programmed is None or len(points) != 8:
            raise ValueError(f"{log} holds no whole train")
        named = [candidate for candidate in MODES if np.allclose((candidate.first, candidate.last), programmed)]
        if len(named) != 1:
            raise ValueError(f"{log} programs {programmed}, which is no mode's range")
        found[named[0].name] = np.array(points)
    missing = [candidate.name for candidate in MODES if candidate.name not in found]
    if missing:
        raise FileNotFoundError(f"no INL train of {', '.join(missing)} under {folder}")
    return found


def pin_currents(folder):
    """Largest rest and pulse currents of each pin in each mode, over every corner and pulse end."""
    table = {}
    for candidate in MODES:
        rows = []
        for index, _ in enumerate(candidate.ends()):
            for corner in CORNERS:
                found = figures(only_run(Path(folder, f"{candidate.name}_{index}", corner), "pulse"))
                missing = [name for name in PIN_FIGURES if name not in found]
                if missing:
                    raise ValueError(f"{candidate.name} at {corner} prints no {', '.join(missing)}")
                rows.append({name: found[name][-1] for name in PIN_FIGURES} | {"corner": corner})
        table[candidate.name] = rows
    return table


def mode_changes(folder):
    """Each mode change's settling at every corner, for the pins moved together and one after the other."""
    changes = []
    for change in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
        source, target = change.name.split("_to_")
        mode(source), mode(target)
        for corner in CORNERS:
            for log in sorted(change.glob(f"{corner}/*/spec/modechange/*/run.log")):
                found = figures(log)
                tp = re.search(r"_tp_([^_]+)", log.parent.name)
                tn = re.search(r"_tn_([^_]+)", log.parent.name)
                if not (tp and tn) or "settled_by_end" not in found or "worst_after_mv" not in found:
                    raise ValueError(f"{log} lacks a figure or its pin times")
                settled = found["settled_by_end"][-1] == 1
                if settled and "settle_us" not in found:
                    raise ValueError(f"{log} settled but prints no settle_us")
                order = "together" if tp[1] == tn[1] else ("VBLP first" if float(tp[1][:-1]) < float(tn[1][:-1]) else "VBLN first")
                changes.append({"source": source, "target": target, "corner": corner, "order": order,
                                "settle_us": found["settle_us"][-1] if settled else None,
                                "worst_mv": found["worst_after_mv"][-1],
                                "final_mv": found["final_error_mv"][-1]})
    if not changes:
        raise FileNotFoundError(f"no mode change runs under {folder}")
    return changes


def plot_transfer(curves, out):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=100)
    for candidate in MODES:
        points = curves[candidate.name]
        percent, slope, offset = inl(points[:, 0], points[:, 1], candidate.full_scale)
        line = axes[0].plot(points[:, 0], points[:, 1], "o-", markersize=3, label=f"{candidate.name}")
        residual = points[:, 1] - (slope * points[:, 0] + offset)
        axes[1].plot(points[:, 0], 100 * residual / candidate.full_scale, "o-", markersize=3,
                     color=line[0].get_color(), label=f"{candidate.name}, {percent:.4f} %")
    axes[0].set_xlabel("pulse at the front end (V)")
    axes[0].set_ylabel("OUTP - OUTN peak (V)")
    axes[1].set_xlabel("pulse at the front end (V)")
    axes[1].set_ylabel("deviation (% of full scale)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"modes: wrote {out}", flush=True)


def write(folder, out, plot):
    folder = Path(folder)
    curves = transfer(folder / "inl")
    currents = pin_currents(folder / "pins")
    changes = mode_changes(folder / "change")

    lines = ["# Modes", "",
             f"Made by `make modes` on {stamp()}, on the netlists that signoff/albis.toml simulates "
             f"({netlists()}). The pins and ranges of each mode are those of albis/modes.py.", "",
             "## Transfer at tt", "",
             "Each mode's eight INL pulses, from `signoff sim signoff/albis.toml inl --corner tt`. The peaks are "
             "measured with the sign of each pulse, and the INL is the worst deviation from the least-squares "
             "line in % of the mode's full scale.", "",
             "| Mode | VBLP (V) | VBLN (V) | Pulses at IN (V) | Full scale (V) | Slope | INL (%) |",
             "|---|---|---|---|---|---|---|"]
    for candidate in MODES:
        points = curves[candidate.name]
        percent, slope, _ = inl(points[:, 0], points[:, 1], candidate.full_scale)
        print(f"modes: {candidate.name} slope {slope:.5f}, INL {percent:.5f} %", flush=True)
        lines.append(f"| {candidate.name} | {candidate.vblp:g} | {candidate.vbln:g} | {candidate.first:g} to "
                     f"{candidate.last:g} | {candidate.full_scale:g} | {slope:.5f} | {percent:.5f} |")

    lines += ["", "## Pin currents", "",
              "Current that each pin's source drives into the converter (negative where the pin sinks it), "
              "from `signoff sim signoff/albis.toml pulse` at each corner with the mode's pins and a pulse to each "
              "end of its range. Rest is the mean before the pulse, and the range covers the pulse. The figures "
              "are the extremes over the four corners.", "",
              "| Mode | VBLP at rest (uA) | VBLP over the pulse (uA) | VBLN at rest (uA) | VBLN over the pulse (uA) |",
              "|---|---|---|---|---|"]
    for candidate in MODES:
        rows = currents[candidate.name]
        def span(name):
            values = [row[name] for row in rows]
            return min(values), max(values)
        rest_p, rest_n = span("vblp_rest_ua"), span("vbln_rest_ua")
        low_p, high_p = min(row["vblp_low_ua"] for row in rows), max(row["vblp_high_ua"] for row in rows)
        low_n, high_n = min(row["vbln_low_ua"] for row in rows), max(row["vbln_high_ua"] for row in rows)
        lines.append(f"| {candidate.name} | {rest_p[0]:.1f} to {rest_p[1]:.1f} | {low_p:.1f} to {high_p:.1f} | "
                     f"{rest_n[0]:.1f} to {rest_n[1]:.1f} | {low_n:.1f} to {high_n:.1f} |")

    lines += ["", "## Mode changes", "",
              "From `signoff sim benches/blocks.toml modechange` at each corner: each pin ramps to its new level "
              "in 100 ns, either both at 2 us or one 10 us before the other. Settling is the time after the "
              "later pin arrives until both outputs stay within 30 mV of their pins' set values, 0 where they "
              "never leave it. Worst is the largest error after that arrival, and final the error at 60 us. A "
              "change that is still outside 30 mV at 60 us reads 'not settled'.", "",
              "| From | To | Pins | Corner | Settling (us) | Worst (mV) | Final (mV) |",
              "|---|---|---|---|---|---|---|"]
    for change in changes:
        settle = "not settled" if change["settle_us"] is None else f"{change['settle_us']:.3f}"
        lines.append(f"| {change['source']} | {change['target']} | {change['order']} | {change['corner']} | "
                     f"{settle} | {change['worst_mv']:.1f} | {change['final_mv']:.1f} |")
    stuck = [change for change in changes if change["settle_us"] is None]
    together = [change["settle_us"] for change in changes if change["order"] == "together"]
    if any(value is None for value in together):
        lines += ["", "A change with the pins moved together did not settle."]
    else:
        lines += ["", f"With the pins moved together, every change settles within {1e3 * max(together):.0f} ns."]
    if stuck:
        cases = "; ".join(f"{change['source']} to {change['target']}, {change['order']}, {change['corner']}, "
                          f"{change['final_mv']:.0f} mV at 60 us" for change in stuck)
        lines.append(f"These changes with one pin ahead of the other left the outputs outside 30 mV: {cases}.")
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"modes: wrote {out}", flush=True)
    if plot:
        plot_transfer(curves, plot)


def main():
    parser = argparse.ArgumentParser(description="Write runs/modes.md from build/modes.")
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--plot")
    args = parser.parse_args()
    write(args.folder, args.out, args.plot)


if __name__ == "__main__":
    main()
