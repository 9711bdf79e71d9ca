"""Four channels under overload: the quiet channel's baseline against the pins' decoupling (make overload)."""

import argparse
import re
from pathlib import Path

from albis.records import CORNERS, figures, farads, netlists, stamp

NAMES = ("excursion_pct", "excursion_mv", "error_1us_pct", "error_1us_mv", "error_5us_pct", "error_5us_mv",
         "vblp_move_mv", "vbln_move_mv", "outp1_over_v", "outn1_over_v", "room1_mv", "over_v")
# Channel 1 counts as railed where an output comes closer than this to VDD or ground
# (railed outputs of the converter sit about 10 mV from the rail).
RAILED_MV = 50
NO_RECOVERY = "quad_overload: channel 1 did not recover"
LIMIT_PCT = 0.1


def run(log):
    """The figures of one run of quad_overload. recovery1_us is None where the deck said channel 1 never recovered."""
    found = figures(log)
    values = {}
    for name in NAMES:
        if not found.get(name):
            raise ValueError(f"{log} prints no {name}")
        values[name] = found[name][-1]
    if found.get("recovery1_us"):
        values["recovery1_us"] = found["recovery1_us"][-1]
    elif NO_RECOVERY in Path(log).read_text(errors="replace"):
        values["recovery1_us"] = None
    else:
        raise ValueError(f"{log} prints no recovery1_us and no failure to recover")
    return values


def corner_runs(folder, corner):
    """The runs of one corner, from signoff's output folder build/overload/CORNER, by decoupling in farads."""
    runs_folder = Path(folder) / corner / "spec" / "quad_overload"
    if not runs_folder.is_dir():
        raise FileNotFoundError(f"{runs_folder} is missing")
    runs = {}
    for case in sorted(path for path in runs_folder.iterdir() if path.is_dir()):
        match = re.search(r"_cdec_([^_]+)$", case.name)
        if not match:
            raise ValueError(f"{case} is not a run with cdec set")
        runs[farads(match[1])] = (match[1], run(case / "run.log"))
    if not runs:
        raise FileNotFoundError(f"no runs under {runs_folder}")
    return runs


def exit_status(folder, corner):
    path = Path(folder) / f"{corner}.exit"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return path.read_text().strip()


def capacitance(text):
    return re.sub(r"([fpnum]?)$", r" \1F", text, count=1)


def railed(table):
    """Whether the overload took channel 1 onto a rail, in words."""
    onto = [corner for corner, runs in table.items() if any(v["room1_mv"] < RAILED_MV for _, v in runs.values())]
    room = min(v["room1_mv"] for runs in table.values() for _, v in runs.values())
    if not onto:
        return (f"At no corner does an output of channel 1 come within {RAILED_MV} mV of a rail (the least room is "
                f"{room:.0f} mV), so the overloaded channels stay linear, and the figures "
                "are those of the extra current that the overloaded channels draw from the pins at that swing.")
    linear = [corner for corner in table if corner not in onto]
    text = f"An output of channel 1 comes within {RAILED_MV} mV of a rail at {', '.join(onto)}"
    if linear:
        text += f", and at {', '.join(linear)} both stay further off (the least room there is " + \
            f"{min(v['room1_mv'] for corner in linear for _, v in table[corner].values()):.0f} mV)"
    return text + "."


def verdict(table):
    """The last sentence: which decoupling keeps the quiet channel within 0.1 % at every corner."""
    values = sorted({value for runs in table.values() for value in runs})
    words = {value: capacitance(text) for runs in table.values() for value, (text, _) in runs.items()}

    def worst(value, name):
        return max(abs(runs[value][1][name]) for runs in table.values())

    def smallest(name):
        held = [value for value in values if worst(value, name) <= LIMIT_PCT]
        return held[0] if held else None

    run_words = ", ".join(words[value] for value in values[:-1]) + " and " + words[values[-1]] if len(values) > 1 else words[values[0]]
    parts = []
    for name, what in (("excursion_pct", "its largest excursion"), ("error_1us_pct", "its error 1 us after release")):
        value = smallest(name)
        if value is None:
            parts.append(f"none of the decouplings run ({run_words}) keeps {what} within {LIMIT_PCT:g} % of 1.4 V "
                         f"at every corner: with {words[values[-1]]} it reaches {worst(values[-1], name):.3f} %")
            continue
        below = [other for other in values if other < value]
        text = (f"{words[value]} is the smallest decoupling run that keeps {what} within {LIMIT_PCT:g} % of 1.4 V "
                f"at every corner (at most {worst(value, name):.3f} %)")
        if below:
            text += f", where {words[below[-1]]} gives up to {worst(below[-1], name):.3f} %"
        parts.append(text)
    return "For the quiet channel, " + "; and ".join(parts) + "."


def record(folder, out, command, corners=CORNERS, seconds=None):
    table = {corner: corner_runs(folder, corner) for corner in corners}
    statuses = [f"{exit_status(folder, corner)} at {corner}" for corner in corners]
    took = ""
    if seconds is not None:
        minutes, rest = divmod(int(seconds), 60)
        took = f" The target took {minutes} min {rest:02d} s."
    levels = {v["over_v"] for runs in table.values() for _, v in runs.values()}
    if len(levels) != 1:
        raise ValueError(f"the runs overload by different levels: {sorted(levels)}")
    over = levels.pop()
    lines = ["# Four channels under overload", "",
             f"Made by `make overload` on {stamp()}, with `{command}` for each corner C of "
             f"{', '.join(corners)}, on the netlists that signoff/albis.toml simulates ({netlists()}), "
             f"and written by `python -m albis.overload`.{took} The testbench is benches/quad_overload.sp, in positive "
             "mode (VBLP 0.85 V, VBLN 1.55 V), with the same pin, pad and supply network as benches/quad_pulse.sp "
             "(runs/crosstalk.md). The front-end sources of channels 1 to 3 rise together from their baselines by "
             f"{over:g} V, {over / 0.7:.1f} times the front end's full scale of 0.7 V, with 50 ns edges, and hold it for 3 us "
             "before falling back; the release is the end of the falling edge. Channel 4 stays quiet. Each baseline "
             "pin is driven through 10 Ohm and decoupled at the pin by the capacitance given, with 10 mOhm of ESR, "
             "then reaches the pad through 1 nH and 0.2 Ohm and each channel through 2 Ohm, and the supply comes "
             "through 1 nH and 0.2 Ohm on VDD and on VSS; each output drives 5 pF to ground and 100 kOhm across.", "",
             "The largest excursion is that of channel 4's OUTP - OUTN from its rest level (its mean over the 0.5 us "
             "before the overload) from the overload's start to 5.1 us after release, in % of 1.4 V. The "
             "errors 1 and 5 us after release keep their sign. The pads' moves are the largest moves of VBLP and "
             "VBLN at the pad, sign kept. Channel 1's recovery is the time after release from which both its OUTP "
             "and OUTN stay within 30 mV of their rest levels. Its outputs in the middle of the overload show how "
             "far it was driven (at rest they sit near 0.85 and 1.55 V), and its room is then the nearer of OUTP's "
             "distance below the board's VDD and OUTN's above ground.", "",
             "| Corner | Decoupling | Largest excursion (%) | Error at 1 us (%) | (mV) | Error at 5 us (%) | (mV) "
             "| VBLP pad move (mV) | VBLN pad move (mV) | Channel 1 OUTP, OUTN in overload (V) | Channel 1 room to a rail (mV) "
             "| Channel 1 recovery (us) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for value in sorted(table[corner]):
            text, v = table[corner][value]
            recovery = "none within the run" if v["recovery1_us"] is None else f"{v['recovery1_us']:.3f}"
            print(f"overload: {corner} {text}: {v['excursion_pct']:.4f} %, {v['error_1us_pct']:.4f} % at 1 us, "
                  f"{v['error_5us_pct']:.4f} % at 5 us", flush=True)
            lines.append(f"| {corner} | {capacitance(text)} | {v['excursion_pct']:.4f} | "
                         f"{v['error_1us_pct']:.4f} | {v['error_1us_mv']:.3f} | {v['error_5us_pct']:.4f} | "
                         f"{v['error_5us_mv']:.3f} | {v['vblp_move_mv']:.3f} | {v['vbln_move_mv']:.3f} | "
                         f"{v['outp1_over_v']:.3f}, {v['outn1_over_v']:.3f} | {v['room1_mv']:.0f} | {recovery} |")
    lines += ["", f"signoff exited with {', '.join(statuses)}; no row of the specification reads this testbench. "
              + railed(table) + " " + verdict(table), ""]
    Path(out).write_text("\n".join(lines))
    print(f"overload: wrote {out}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Write runs/overload.md from the runs of quad_overload.")
    parser.add_argument("folder", help="build/overload, with one signoff output folder and CORNER.exit a corner")
    parser.add_argument("out")
    parser.add_argument("--command", required=True, help="the signoff command, with C for the corner")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--seconds", type=float, help="how long the make target took")
    args = parser.parse_args()
    record(args.folder, args.out, args.command, args.corners, args.seconds)


if __name__ == "__main__":
    main()
