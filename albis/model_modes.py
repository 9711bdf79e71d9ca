"""Behavioural model against the transistors in every mode."""

import argparse
import re
import sys
from pathlib import Path
from time import time as now

import numpy as np

from albis import records
from albis.model import PARAMETERS, mode_amplitudes, read_parameters
from albis.modes import MODES

FOLDER = re.compile(r"^(?P<corner>.+)_mode_(?P<index>\d+(?:\.0*)?)$")
COMMAND = "signoff sim signoff/albis.toml model --corner tt,ss_cold --at mode=0,1,2,3 -j 4"


def mode_run(folder):
    """Corner, mode, locked figure, parameters and compared pulses of one run folder."""
    match = FOLDER.match(folder.name)
    if not match:
        raise ValueError(f"{folder.name} is not a run folder of the model bench with a mode")
    index = int(float(match["index"]))
    if not 0 <= index < len(MODES):
        raise ValueError(f"{folder.name}: no mode of index {index}")
    mode = MODES[index]
    found = records.figures(folder / "command.log")

    def one(name):
        values = found.get(name)
        if not values:
            raise ValueError(f"{folder / 'command.log'} prints no {name}")
        return values[-1]

    if one("mode_index") != index:
        raise ValueError(f"{folder / 'command.log'} ran mode {one('mode_index'):g}, not {index}")
    pulses = []
    for number, amplitude in enumerate(mode_amplitudes(mode), 1):
        if abs(one(f"mode_pulse{number}_v") - amplitude) > 1e-9:
            raise ValueError(f"{folder / 'command.log'}: pulse {number} is not the {amplitude:g} V of the {mode.name} mode")
        pulses.append((amplitude, one(f"mode_pulse{number}_transistors_v"), one(f"mode_pulse{number}_model_v"),
                       one(f"mode_pulse{number}_error_pct")))
    if f"mode_pulse{len(pulses) + 1}_v" in found:
        raise ValueError(f"{folder / 'command.log'} holds more pulses than the {mode.name} mode compares")
    return match["corner"], mode, one("error_pct"), read_parameters(folder / "model_parameters.txt"), pulses


def collect(folder, corners):
    """Every corner's and mode's run under signoff's folder of the model bench."""
    runs = {}
    for path in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else ():
        if path.is_dir() and FOLDER.match(path.name):
            corner, mode, locked, values, pulses = mode_run(path)
            runs[(corner, mode.name)] = (locked, values, pulses)
    if missing := [f"{corner} {mode.name}" for corner in corners for mode in MODES if (corner, mode.name) not in runs]:
        raise FileNotFoundError(f"{folder} holds no run of {', '.join(missing)}")

    # Check that the four runs of a corner made the same fit
    for corner in corners:
        first, *others = [runs[(corner, mode.name)] for mode in MODES]
        for other in others:
            if abs(other[0] - first[0]) > 1e-6 or any(
                    not np.isclose(other[1][key], first[1][key], rtol=1e-9, atol=0) for key in PARAMETERS):
                raise ValueError(f"the runs at {corner} did not make the same fit in the positive mode")
    return runs


def write_record(out, runs, corners, seconds):
    timing = ""
    if seconds is not None:
        minutes, rest = divmod(int(seconds), 60)
        timing = f" It took {minutes} min {rest:02d} s."
    locked = " and ".join(f"{runs[(corner, MODES[0].name)][0]:.3f} % at {corner}" for corner in corners)
    largest = max(abs(pulse[3]) for corner in corners for mode in MODES for pulse in runs[(corner, mode.name)][2])
    lines = ["# Behavioural model in every mode", "",
             f"Made by `make model-modes` on {records.stamp()}, with `{COMMAND}`.{timing} The figures come from "
             f"the transistors, on the netlists that signoff/albis.toml simulates ({records.netlists()}), and from "
             "the behavioural model (model/albis.va) fitted to them. Each run first fits the model in the positive "
             "mode, exactly as the locked row `model` does, and then drives the transistors and the model with the "
             "mode's pins and a train of CR-RC4 pulses of 250 ns peaking, 2.5 us apart, at half and full scale of "
             "each side of the mode's range. The parameter `mode` is the index of the mode in albis/modes.py.", "",
             "A peak is the height of OUTP - OUTN above its level just before the pulse, with the pulse's sign. "
             "The error is the model's peak against the transistors' peak. The largest error is "
             f"{largest:.3f} %. The locked row's figure in the same runs is {locked}.", "",
             "| Mode | VBLP (V) | VBLN (V) | Corner | Front-end pulse (V) | Transistors' peak (V) | Model's peak (V) | Error (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for mode in MODES:
        for corner in corners:
            for amplitude, measured, modelled, error in runs[(corner, mode.name)][2]:
                lines.append(f"| {mode.name} | {mode.vblp:.2f} | {mode.vbln:.2f} | {corner} | {amplitude:+.3f} | "
                             f"{measured:+.5f} | {modelled:+.5f} | {error:+.3f} |")
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"model_modes: wrote {out}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Record the behavioural model against the transistors in every mode.")
    parser.add_argument("folder", help="signoff's folder of the model bench, with a CORNER_mode_N folder for each run")
    parser.add_argument("record")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    parser.add_argument("--since", type=float,
                        help="the target's start (seconds since the epoch), for the record's run time")
    args = parser.parse_args()

    print(f"model_modes: reading {args.folder}", flush=True)
    try:
        runs = collect(args.folder, args.corners)
    except (OSError, ValueError) as error:
        print(f"model_modes: {error}", file=sys.stderr)
        raise SystemExit(1) from None
    for (corner, name), (_, _, pulses) in sorted(runs.items()):
        worst = max(abs(pulse[3]) for pulse in pulses)
        print(f"model_modes: {name} at {corner}, largest error {worst:.3f} %", flush=True)
    write_record(args.record, runs, args.corners, now() - args.since if args.since else None)


if __name__ == "__main__":
    main()
