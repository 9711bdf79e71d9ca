"""Signal ranges in each mode."""

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

from albis.modes import MODES
from albis.records import CORNERS, netlists, stamp
from albis.records import figures as printed

NETLISTS = ("schematic", "extracted")
TIGHT = 0.1
LINEAR = 0.98
RNET = Path("build/extracted/albis_fda_rnet.kit.spice")

TITLE = re.compile(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C")
FOLDER = re.compile(r"^(" + "|".join(CORNERS) + r")_")
PARAM = re.compile(r"^\.param (\w+)=(\S+)\s*$")


@dataclass(frozen=True)
class Item:
    words: str
    devices: tuple
    nodes: tuple


def devices(stages, names):
    return tuple((stage, name) for stage in stages for name in names)


ITEMS = (
    Item("FDA input pair and tail",
         devices(["fda"], ["xmt1", "xmi1", "xmi2"]),
         (("sump", "max"), ("sump", "min"), ("sumn", "max"), ("fda_tail", "max"))),
    Item("FDA fold sinks and NMOS cascodes",
         devices(["fda"], ["xmf1", "xmf2", "xmf3", "xmf4", "xmf5", "xmf6", "xmc1", "xmc2"]),
         (("fda_foldp", "min"), ("fda_foldn", "min"), ("fda_gnp", "min"), ("fda_gnn", "min"))),
    Item("FDA loads and PMOS cascodes",
         devices(["fda"], ["xml1", "xml2", "xmc3", "xmc4"]),
         (("fda_gpp", "max"), ("fda_gpn", "max"))),
    Item("FDA class-AB output stage",
         devices(["fda"], ["xmo1", "xmo2", "xmo3", "xmo4", "xma1", "xma2", "xma3", "xma4"]),
         (("outp_f", "max"), ("outp_f", "min"), ("outn_f", "max"), ("outn_f", "min"))),
    Item("NI input pairs and tails",
         devices(["nip", "nin"], ["xmt", "xm1", "xm2"]),
         (("nip_tail", "max"), ("nin_tail", "max"))),
    Item("NI fold sinks and NMOS cascodes",
         devices(["nip", "nin"], ["xm3", "xm4", "xm5", "xm6"]),
         (("nip_fn1", "min"), ("nip_fn2", "min"), ("nin_fn1", "min"), ("nin_fn2", "min"),
          ("nip_gn", "min"), ("nin_gn", "min"))),
    Item("NI mirrors and PMOS cascodes",
         devices(["nip", "nin"], ["xm7", "xm8", "xm9", "xm10"]),
         (("nip_gp", "max"), ("nin_gp", "max"))),
    Item("NI class-AB output stages",
         devices(["nip", "nin"], ["xm11", "xm12", "xm13", "xm14"]),
         (("outp", "max"), ("outp", "min"), ("outn", "max"), ("outn", "min"))),
)

STAGES = {"fda": "FDA", "nip": "NI on OUTP", "nin": "NI on OUTN"}
SLOPES = (("OUTP - OUTN", ("vdiff",)), ("FDA outputs", ("outp_f", "outn_f")), ("NI outputs", ("outp", "outn")))


@dataclass
class Run:
    path: Path
    corner: str
    vdd: float
    params: dict
    figures: dict

    def value(self, name):
        if name not in self.figures:
            raise ValueError(f"{self.path} prints no {name}")
        return self.figures[name]


def figures(log):
    """Figures printed or measured in a run's log, the last of each name."""
    return {name: values[-1] for name, values in printed(log, measured=True).items()}


def header(deck):
    """Process, supply and parameters of a run, from the head of the deck signoff wrote."""
    lines = Path(deck).read_text(errors="replace").splitlines()
    title = TITLE.match(lines[0]) if lines else None
    if not title:
        raise ValueError(f"{deck} does not begin with signoff's corner line")
    params = {}
    for line in lines[1:]:
        if line.startswith((".subckt", ".include cells.spice")):
            break
        match = PARAM.match(line)
        if match:
            params[match[1]] = float(match[2])
    return title[1], float(title[2]), params


def load(folder):
    """Every run under FOLDER/MODE/NETLIST/spec/ranges, keyed by mode, netlist, corner and pulse."""
    runs = {}
    for mode in MODES:
        for netlist in NETLISTS:
            base = Path(folder) / mode.name / netlist / "spec" / "ranges"
            for deck in sorted(base.glob("*/run.sp")):
                process, vdd, params = header(deck)
                named = FOLDER.match(deck.parent.name)
                if not named or not named[1].startswith(process):
                    raise ValueError(f"{deck} is run at {process}, and its folder names no corner of that process")
                corner = named[1]
                for name, wanted in (("vblp", mode.vblp), ("vbln", mode.vbln)):
                    if abs(params.get(name, float("nan")) - wanted) > 1e-9:
                        raise ValueError(f"{deck} sets {name}={params.get(name)}, not the {mode.name} mode's {wanted}")
                if params.get("devices", 1.0) != (1.0 if netlist == "schematic" else 0.0):
                    raise ValueError(f"{deck} sets devices={params.get('devices')} on the {netlist} netlist")
                key = (mode.name, netlist, corner, params.get("amp"))
                runs[key] = Run(deck.parent, corner, vdd, params, figures(deck.parent / "run.log"))
    missing = [key for key in expected() if key not in runs]
    if missing:
        raise FileNotFoundError("no run for " + ", ".join(
            f"{mode} {netlist} {corner} amp={amp}" for mode, netlist, corner, amp in missing))
    return runs


def expected():
    return [(mode.name, netlist, corner, amplitude)
            for mode in MODES for netlist in NETLISTS for corner in CORNERS for amplitude in mode.ends()]


def least(run, item, window):
    """Least Vds - Vdsat over an item's devices in a window, with its device."""
    return min((run.value(f"{window}_margin_{stage}_{name}"), stage, name) for stage, name in item.devices)


def device_name(stage, name):
    return f"{STAGES[stage]} {name[1:].upper()}"


def status(margin):
    if margin < 0:
        return "fails"
    if margin < TIGHT:
        return "tight"
    return "holds"


def margins(runs, mode):
    """For each item, the worst corner and pulse of the full-scale window, with its rest and double figures."""
    rows = []
    for item in ITEMS:
        cases = [(least(runs[(mode.name, "schematic", corner, amplitude)], item, "full"), corner, amplitude)
                 for corner in CORNERS for amplitude in mode.ends()]
        (margin, stage, name), corner, amplitude = min(cases)
        worst = runs[(mode.name, "schematic", corner, amplitude)]
        rest = least(worst, item, "rest")[0]
        doubles = [(least(runs[(mode.name, "schematic", other, pulse)], item, "double"), other)
                   for other in CORNERS for pulse in mode.ends()]
        (double, double_stage, double_name), double_corner = min(doubles)
        rows.append(dict(item=item, corner=corner, amplitude=amplitude, margin=margin,
                         device=device_name(stage, name), rest=rest, double=double,
                         vds=worst.value(f"rest_vds_{stage}_{name}"),
                         vdsat=worst.value(f"rest_vdsat_{stage}_{name}"),
                         double_device=device_name(double_stage, double_name), double_corner=double_corner,
                         status=status(margin)))
    return rows


def node_levels(runs, mode, row):
    """An item's node extremes at its worst corner on both netlists, and the largest gap at any corner."""
    lines = []
    for node, extreme in row["item"].nodes:
        name = f"full_{node}_{extreme}"
        schematic = runs[(mode.name, "schematic", row["corner"], row["amplitude"])].value(name)
        extracted = runs[(mode.name, "extracted", row["corner"], row["amplitude"])].value(name)
        gaps = [runs[(mode.name, "extracted", corner, amplitude)].value(name)
                - runs[(mode.name, "schematic", corner, amplitude)].value(name)
                for corner in CORNERS for amplitude in mode.ends()]
        lines.append((node.upper().replace("FDA_", "FDA ").replace("NIP_", "NI on OUTP ")
                      .replace("NIN_", "NI on OUTN "), extreme, schematic, extracted, max(gaps, key=abs)))
    return lines


def headroom(run, window, waves):
    """Least ratio of the step's slope to the window's, over the waves and both directions."""
    ratios = []
    for wave in waves:
        for extreme in ("max", "min"):
            pulse = run.value(f"{window}_slope_{wave}_{extreme}")
            step = run.value(f"step_slope_{wave}_{extreme}")
            if pulse * step <= 0:
                raise ValueError(f"{run.path}: the step and the pulse of {wave} slope apart ({step}, {pulse})")
            ratios.append((step / pulse, abs(pulse), abs(step)))
    return min(ratios)


def largest(run, window, wave):
    return max(abs(run.value(f"{window}_slope_{wave}_max")), abs(run.value(f"{window}_slope_{wave}_min")))


def slew(runs, mode):
    """Slopes of the full-scale pulse against the step's, at the corner with the least headroom."""
    cases = []
    for corner in CORNERS:
        for amplitude in mode.ends():
            run = runs[(mode.name, "extracted", corner, amplitude)]
            cases.append((headroom(run, "full", ("vdiff",))[0], corner, amplitude, run))
    _, corner, amplitude, run = min(cases, key=lambda case: case[0])
    stages = [(words, *headroom(run, "full", waves)) for words, waves in SLOPES]
    linear = largest(run, "full", "vdiff") / (peak_gain(run, amplitude, "full") * largest(run, "full", "fe"))
    double = headroom(run, "double", ("vdiff",))[0]
    double_linear = (largest(run, "double", "vdiff")
                     / (peak_gain(run, amplitude, "double") * largest(run, "double", "fe")))
    limited = linear < LINEAR or stages[0][1] <= 1
    return dict(corner=corner, amplitude=amplitude, stages=stages, linear=linear, double=double,
                double_linear=double_linear, limited=limited)


def peak_gain(run, amplitude, window):
    rest = run.value("vdiff_rest")
    scale = 2 if window == "double" else 1
    extreme = run.value(f"{window}_vdiff_max" if amplitude > 0 else f"{window}_vdiff_min")
    return (extreme - rest) / (scale * amplitude)


def front_end(runs, mode):
    """IN's extremes on the extraction, at the corner where IN comes nearest a rail."""
    cases = []
    for corner in CORNERS:
        for amplitude in mode.ends():
            run = runs[(mode.name, "extracted", corner, amplitude)]
            top = run.vdd - run.value("full_in_max")
            bottom = run.value("full_in_min")
            cases.append((min(top, bottom), corner, amplitude, run))
    room, corner, amplitude, run = min(cases, key=lambda case: case[0])
    fe = run.value("full_fe_max") if amplitude > 0 else run.value("full_fe_min")
    return dict(corner=corner, amplitude=amplitude, vdd=run.vdd, fe=fe, room=room,
                high=run.value("full_in_max"), low=run.value("full_in_min"),
                sump=run.value("full_sump_max"), gain=peak_gain(run, amplitude, "full"),
                double_high=run.value("double_in_max"), double_low=run.value("double_in_min"),
                double_gain=peak_gain(run, amplitude, "double"))


def in_devices(path=RNET):
    """Devices of the extracted FDA network with a terminal on IN, each with its model."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and "IN" in fields[1:-1]:
            model = next(field for field in reversed(fields) if "=" not in field)
            found.append(f"{fields[0]} ({model})")
    if not found:
        raise ValueError(f"no device on IN in {path}")
    return found


def millivolts(value):
    return f"{value * 1e3:.0f}"


def pulse_words(mode):
    return " and ".join(f"{amplitude:+g} V" for amplitude in mode.ends())


def record(folder, out, seconds):
    """Write runs/ranges.md from the runs under folder."""
    commands_file = Path(folder) / "commands.txt"
    if not commands_file.is_file():
        raise FileNotFoundError(f"{commands_file} is missing")
    commands = [line for line in commands_file.read_text().splitlines() if line.strip()]
    runs = load(folder)
    print(f"ranges: read {len(runs)} runs", flush=True)
    table = {mode.name: margins(runs, mode) for mode in MODES}
    minutes, rest = divmod(int(round(seconds)), 60)

    # Describe the run
    lines = ["# Signal ranges in each mode", "",
             f"Made by `make ranges` on {stamp()}. The target took {minutes} min {rest} s and ran these commands:", ""]
    lines += [f"    {command}" for command in commands]
    lines += ["",
              "The device margins come from the schematics of every leaf (`--schematic`), because the "
              "extracted devices are renumbered and their operating points can't be probed. The node levels, "
              "the slopes and the peak at IN come from the transistors with every leaf extracted "
              f"({netlists()}), the netlists that signoff/albis.toml simulates (`--at devices=0`). "
              "The node table compares the two netlists.", "",
              "A device's margin is its least Vds - Vdsat (the PSP model's vds and vdss) over the full-scale "
              "pulse, from 0.5 us before it to 2.9 us after its start. An item's margin is the least over its "
              f"devices, at the worst of the corners {', '.join(CORNERS)} and of the mode's full-scale pulses. "
              f"Under {TIGHT * 1e3:.0f} mV an item is tight, and below zero a device leaves saturation, "
              "so the item fails. The rest column is the same item at the same corner before the pulse, so "
              "rest minus margin is what the signal takes. The last two columns, at twice full scale, are "
              "for information.", ""]

    # List the items that fail or are tight
    findings = [(mode, row) for mode in MODES for row in table[mode.name] if row["status"] != "holds"]
    lines += ["## Items that fail or are tight", ""]
    if findings:
        lines += ["| Mode | Item | Status | Corner | Margin (mV) | Device | Item at rest (mV) | "
                  "Taken by the pulse (mV) | Device's Vds at rest (mV) | Device's Vdsat at rest (mV) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for mode, row in findings:
            lines.append(f"| {mode.name} | {row['item'].words} | {row['status']} | {row['corner']} | "
                         f"{millivolts(row['margin'])} | {row['device']} | {millivolts(row['rest'])} | "
                         f"{millivolts(row['rest'] - row['margin'])} | {millivolts(row['vds'])} | "
                         f"{millivolts(row['vdsat'])} |")
    else:
        lines.append(f"Every item holds at least {TIGHT * 1e3:.0f} mV in every mode.")
    lines.append("")

    # Tabulate the margins
    lines += ["## Margins per mode", ""]
    for mode in MODES:
        lines += [f"### {mode.name.capitalize()}", "",
                  f"VBLP {mode.vblp:g} V, VBLN {mode.vbln:g} V, full-scale pulses of {pulse_words(mode)} at the front end.", "",
                  "| Item | Worst corner | Margin (mV) | Device | At rest (mV) | Status | Twice full scale (mV) | Device there |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in table[mode.name]:
            lines.append(f"| {row['item'].words} | {row['corner']} | {millivolts(row['margin'])} | {row['device']} | "
                         f"{millivolts(row['rest'])} | {row['status']} | {millivolts(row['double'])} "
                         f"({row['double_corner']}) | {row['double_device']} |")
        lines.append("")

    # Compare the node levels
    lines += ["## Node levels on both netlists", "",
              "Each item's nodes at its worst corner over the full-scale pulse, on the schematics and on the "
              "extraction, with the largest difference (extraction minus schematics) at any corner.", ""]
    for mode in MODES:
        lines += [f"### {mode.name.capitalize()}", "",
                  "| Item | Node | Worst corner | Schematics (V) | Extraction (V) | Largest difference (mV) |",
                  "|---|---|---|---|---|---|"]
        for row in table[mode.name]:
            for node, extreme, schematic, extracted, gap in node_levels(runs, mode, row):
                lines.append(f"| {row['item'].words} | {node} {extreme} | {row['corner']} | {schematic:.3f} | "
                             f"{extracted:.3f} | {gap * 1e3:+.1f} |")
        lines.append("")

    # Tabulate the peak at IN
    reached = ", ".join(in_devices())
    lines += ["## Front end's peak at IN", "",
              f"In {RNET}, besides wiring capacitance, IN is a terminal of {reached} only. That is the first "
              "segment of the input resistor, a poly resistor with no junction on IN, so nothing can clamp IN. "
              "The front end's 1 kOhm and the input resistor divide the source's pulse, so IN stays below the "
              "source's peak. The table gives the corner at which IN comes nearest a rail, and the peak of "
              "OUTP - OUTN over the source's pulse (2 is the nominal gain).", "",
              "| Mode | Corner | Source's peak (V) | IN high (V) | IN low (V) | VDD (V) | Room to the nearer rail (mV) | "
              "SUMP high (V) | Peak gain | At twice full scale: IN high (V) | IN low (V) | Peak gain |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for mode in MODES:
        peak = front_end(runs, mode)
        lines.append(f"| {mode.name} | {peak['corner']} | {peak['fe']:.3f} | {peak['high']:.3f} | {peak['low']:.3f} | "
                     f"{peak['vdd']:.1f} | {millivolts(peak['room'])} | {peak['sump']:.3f} | {peak['gain']:.4f} | "
                     f"{peak['double_high']:.3f} | {peak['double_low']:.3f} | {peak['double_gain']:.4f} |")
    lines.append("")

    # Tabulate the slopes
    lines += ["## Slew", "",
              "The deck follows the full-scale pulse with a step of the same height and 5 ns edges, the fastest "
              "edge of that height that the chain passes. Where the step is too small to steer the input pairs "
              "fully (the bipolar mode's 0.35 V), its slope stays below the slew rate. Headroom is the least "
              "ratio of the step's slope to the pulse's, in the same direction, over the waves named. Linear is "
              "the pulse's largest slope of OUTP - OUTN over the source's, divided by the peak gain, so a pulse "
              f"that keeps its shape gives 1. A peak counts as slew-limited if linear is below {LINEAR} or the "
              "headroom of OUTP - OUTN is 1 or less. Where the outputs clip at twice full scale, the peak gain "
              "falls and linear rises above 1. Each mode is shown at its corner of least headroom, on the "
              "extraction.", "",
              "| Mode | Corner | Wave | Pulse (V/us) | Step (V/us) | Headroom | Linear | Slew-limited | "
              "Twice full scale: headroom | Linear |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for mode in MODES:
        found = slew(runs, mode)
        for index, (words, ratio, pulse, step) in enumerate(found["stages"]):
            if index == 0:
                lines.append(f"| {mode.name} | {found['corner']} | {words} | {pulse:.1f} | {step:.1f} | {ratio:.2f} | "
                             f"{found['linear']:.3f} | {'yes' if found['limited'] else 'no'} | "
                             f"{found['double']:.2f} | {found['double_linear']:.3f} |")
            else:
                lines.append(f"| | | {words} | {pulse:.1f} | {step:.1f} | {ratio:.2f} | | | | |")
    lines.append("")

    Path(out).write_text("\n".join(lines) + "\n")
    print(f"ranges: wrote {out}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Signal ranges of the converter in each mode.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("modes", help="print each mode's name, VBLP, VBLN and full-scale pulses")
    command = commands.add_parser("record", help="write the record from the runs")
    command.add_argument("folder")
    command.add_argument("out")
    command.add_argument("--seconds", type=float, required=True)
    args = parser.parse_args()
    if args.command == "modes":
        for mode in MODES:
            print(f"{mode.name} {mode.vblp:g} {mode.vbln:g} " + ",".join(f"{amplitude:g}" for amplitude in mode.ends()))
    else:
        record(args.folder, args.out, args.seconds)


if __name__ == "__main__":
    main()
