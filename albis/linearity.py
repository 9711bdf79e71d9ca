"""Linearity sweep and pile-up of the behavioural model."""

import argparse
import io
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import time as now

import numpy as np
from scipy.signal import find_peaks

from albis import ngspice, raw, records
from albis.inl import FULL_SCALE, inl, pulse_train, worst
from albis.model import OSDI, PARAMETERS, model_deck, read_parameters
from albis.plot import pyplot
from albis.pulse import crrc4, peak, vertex

PEAKING = 250e-9
SPACING = 2.5e-6

# Sweep and the eight amplitudes of benches/inl.sp
SWEEP = 0.005 * np.arange(141)
SWEEP_START = 2e-6
EIGHT = 0.1 * np.arange(8)
EIGHT_START, EIGHT_STOP = 2e-6, 22e-6

# Pile-up trains
AMPLITUDE = 0.35
RATES = [0.1e6, 0.5e6, 1e6, 2e6]
COUNT = 300
SEED = 1
LONE_START = 1e-6
TRAIN_START = 6e-6
QUIET = (0.2e-6, 0.9e-6)
TICK = 2e-9
TAIL = 2.5e-6
WINDOW = 50e-9
PROMINENCE = 0.1

MARKERS = ["o", "s", "^", "D"]
UNITS = {"gain": ("V/V", 1), "rin": ("kOhm", 1e-3), "f0": ("MHz", 1e-6), "q": ("", 1),
         "slew_rate": ("V/us", 1e-6), "c3": ("1/V^2", 1), "density": ("nV/rtHz", 1e9)}


def train_source(amplitudes, start):
    """A B-source of pulses one SPACING apart from `start`, written as benches/inl.sp writes its train."""
    terms = "\n".join(f"+ + {amplitude:.6g} * crrc4(t - {index} * spacing)"
                      for index, amplitude in enumerate(amplitudes) if amplitude)
    return f""".param spacing={SPACING:g}
.func train(t) {{0
{terms}}}
bfe fe 0 v = {{vfe}} + train(time - {start:g})"""


def poisson_starts(rate, count=COUNT, seed=SEED, first=TRAIN_START):
    """Start times of a Poisson train: `count` exponential gaps of mean 1 / rate after `first`.

    The starts are rounded to the 2 ns grid of the PWL source, so that the
    vertices of overlapping pulses coincide.
    """
    gaps = np.random.default_rng(seed).exponential(1 / rate, count)
    return np.round((first + np.cumsum(gaps)) / TICK) * TICK


def superpose(time, starts, amplitude=AMPLITUDE):
    """The ideal sum of equal CR-RC4 pulses at `time`, above the front-end level."""
    time = np.asarray(time, dtype=float)
    total = np.zeros_like(time)
    for start in starts:
        low, high = np.searchsorted(time, [start, start + TAIL])
        total[low:high] += amplitude * crrc4(time[low:high] - start, PEAKING)
    return total


def vertices(starts):
    """PWL times in whole ticks: 2 ns over each pulse's first 600 ns, 10 ns over its tail."""
    offsets = np.concatenate([np.arange(0, 300), np.arange(300, round(TAIL / TICK) + 1, 5)])
    ticks = np.rint(np.asarray(starts) / TICK).astype(np.int64)
    return np.unique((ticks[:, None] + offsets[None, :]).ravel())


def pileup_record(starts):
    """The lone pulse and the train as PWL vertices (times and volts above the front-end level)."""
    pulses = np.concatenate([[LONE_START], starts])
    ticks = np.concatenate([[0], vertices(pulses)])
    time = ticks * TICK
    return time, superpose(time, pulses)


def pileup_source(time, values):
    lines = "\n".join(f"+ {moment:.10g} {value:.9g}" for moment, value in zip(time, values))
    return f"vbase base 0 {{vfe}}\nvtrain fe base pwl(\n{lines}\n+ )"


def train_figures(time, wave, starts, lone_start=LONE_START, quiet=QUIET):
    """Peak shift and loss of a pulse train that follows a lone pulse.

    The lone pulse at `lone_start` gives the isolated height (above the mean of
    the record over `quiet`) and its time to peak. Every maximum of the record
    that stands out by PROMINENCE of the isolated height (scipy's prominence)
    is assigned to the one pulse whose expected peak time (start plus the time
    to peak) is nearest. A pulse is found when a maximum assigned to it lies
    within WINDOW of its expected peak time, and its height is then the highest
    such maximum. Otherwise it is lost, as when two pulses merge into one peak.

    Returns the mean and the largest (signed) shift of the found pulses' heights
    against the isolated height in %, the fraction lost in %, the count found,
    and the isolated height and time to peak.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0 or starts[0] < lone_start + 2 * SPACING:
        raise ValueError("the train must hold pulses and leave the lone pulse alone")
    height, moment = peak(time, wave, lone_start, lone_start + SPACING - 0.35e-6, quiet)
    if height <= 0:
        raise ValueError("the lone pulse has no positive peak")
    delay = moment - lone_start
    level = np.mean(wave[(time >= quiet[0]) & (time <= quiet[1])])

    # Find the maxima that stand out
    indices, _ = find_peaks(wave - level, prominence=PROMINENCE * height)
    crests = np.array([vertex(time, wave, index) for index in indices]).reshape(-1, 2)
    heights, moments = crests[:, 0] - level, crests[:, 1]

    # Assign each maximum to the nearest expected peak
    expected = starts + delay
    found = np.full(starts.size, np.nan)
    for value, when in zip(heights, moments):
        nearest = int(np.argmin(np.abs(expected - when)))
        if abs(expected[nearest] - when) <= WINDOW:
            found[nearest] = np.fmax(found[nearest], value)
    kept = found[np.isfinite(found)]
    if kept.size == 0:
        raise ValueError("no pulse of the train was found")
    shifts = 100 * (kept - height) / height
    return {"mean": float(shifts.mean()), "largest": worst(shifts),
            "lost": 100 * (starts.size - kept.size) / starts.size, "found": int(kept.size),
            "height": float(height), "delay": float(delay)}


def ideal_figures(starts, step=1e-9):
    """Train figures of the ideal superposition, sampled every `step`."""
    time = np.arange(0, starts[-1] + 3e-6, step)
    return train_figures(time, superpose(time, np.concatenate([[LONE_START], starts])), starts)


def curve(amplitudes, peaks):
    """Worst INL (% of 1.4 V) and each point's deviation from the least-squares line (%)."""
    percent, slope, offset = inl(amplitudes, peaks)
    deviation = 100 * (np.asarray(peaks) - (slope * np.asarray(amplitudes) + offset)) / FULL_SCALE
    return percent, deviation


def expect(inputs, amplitudes, what):
    """Fail unless the measured source peaks are the amplitudes asked for, within 0.1 mV."""
    if np.max(np.abs(np.asarray(inputs) - amplitudes)) > 1e-4:
        raise ValueError(f"the source peaks of {what} are not the amplitudes of its stimulus")


def transistors(folder):
    """The transistors' eight points from the inl bench's raw file, checked against its log."""
    inputs, outputs = pulse_train(folder / "inl.raw", EIGHT_START, SPACING, EIGHT.size)
    expect(inputs, EIGHT, folder / "inl.raw")
    percent, deviation = curve(inputs, outputs)
    logged = records.figures(folder / "inl.log").get("inl_pct")
    if not logged:
        raise ValueError(f"{folder / 'inl.log'} prints no inl_pct")
    if abs(logged[-1] - percent) > 1e-3 * max(percent, 1e-3):
        raise ValueError(f"inl_pct of {logged[-1]:g} % in the log and {percent:g} % from inl.raw disagree")
    return {"inputs": inputs, "outputs": outputs, "inl": logged[-1], "deviation": deviation}


def simulate(jobs, folder):
    """Run (name, text) decks two at a time, each in its own folder, and return the raw files."""
    def one(job):
        name, text = job
        where = folder / name
        where.mkdir(parents=True, exist_ok=True)
        sys.stdout.write(f"linearity: ngspice {where / name}.sp\n")
        sys.stdout.flush()
        ngspice.run(name, text, osdi=[OSDI], where=where)
        return where / f"{name}.raw"

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip([name for name, _ in jobs], pool.map(one, jobs)))


def traces(path):
    """Time, source and OUTP - OUTN of a model run."""
    found = raw.read(path, ["time", "v(fe)", "v(outp)", "v(outn)"])
    return np.real(found["time"]), np.real(found["v(fe)"]), np.real(found["v(outp)"] - found["v(outn)"])


def corner(folder, count=COUNT, seed=SEED):
    """Every figure of one corner from build/linearity/CORNER."""
    values = read_parameters(folder / "model_parameters.txt")
    measured = transistors(folder)
    if not OSDI.is_file():
        raise FileNotFoundError(f"{OSDI} is missing; run make build/model/albis.osdi")
    trains = {rate: poisson_starts(rate, count, seed) for rate in RATES}

    # Write and run the model decks
    jobs = [("sweep", model_deck("sweep", values, train_source(SWEEP, SWEEP_START),
                           f"tran 2n {SWEEP_START + SWEEP.size * SPACING:.6g}")),
            ("eight", model_deck("eight", values, train_source(EIGHT, EIGHT_START), f"tran 2n {EIGHT_STOP:g}"))]
    sources = {}
    for rate, starts in trains.items():
        name = f"pileup_{rate / 1e6:g}mhz".replace(".", "p")
        sources[rate] = (name, *pileup_record(starts))
        jobs.append((name, model_deck(name, values, pileup_source(*sources[rate][1:]),
                                f"tran 2n {starts[-1] + 3e-6:.9g} 0 10n")))
    raws = simulate(jobs, folder / "runs")

    # Measure the sweep and the eight amplitudes
    inputs, outputs = pulse_train(raws["sweep"], SWEEP_START, SPACING, SWEEP.size)
    expect(inputs, SWEEP, raws["sweep"])
    sweep_inl, sweep_deviation = curve(inputs, outputs)
    print(f"linearity: {folder.name} sweep, worst INL {sweep_inl:.5f} %", flush=True)
    eight_inputs, eight_outputs = pulse_train(raws["eight"], EIGHT_START, SPACING, EIGHT.size)
    expect(eight_inputs, EIGHT, raws["eight"])
    eight_inl, eight_deviation = curve(eight_inputs, eight_outputs)
    print(f"linearity: {folder.name} eight amplitudes, model {eight_inl:.5f} %, transistors {measured['inl']:.5f} %",
          flush=True)

    # Compare the model's pile-up with the ideal superposition's
    pileup = []
    for rate, starts in trains.items():
        name, pwl_time, pwl_values = sources[rate]
        time, source, output = traces(raws[name])
        carried = np.interp(pwl_time, time, source) - np.mean(source[(time >= QUIET[0]) & (time <= QUIET[1])])
        if np.max(np.abs(carried - pwl_values)) > 1e-6:
            raise ValueError(f"{name}: the simulated source departs from the PWL vertices")
        ideal = ideal_figures(starts)
        model = train_figures(time, output, starts)
        print(f"linearity: {folder.name} {rate / 1e6:g} MHz, source {ideal['mean']:+.3f} % and "
              f"{ideal['lost']:.1f} % lost, model {model['mean']:+.3f} % and {model['lost']:.1f} % lost", flush=True)
        pileup.append((rate, starts.size, ideal, model))

    return {"values": values, "transistors": measured,
            "sweep": (inputs, outputs, sweep_inl, sweep_deviation),
            "eight": (eight_inputs, eight_outputs, eight_inl, eight_deviation), "pileup": pileup}


def parameter_rows(values):
    rows = ["| Parameter | Value | Unit |", "|---|---|---|"]
    for key in PARAMETERS:
        unit, scale = UNITS[key]
        rows.append(f"| {key} | {values[key] * scale:.5g} | {unit} |")
    return rows


def corner_section(name, figures):
    measured = figures["transistors"]
    _, _, sweep_inl, _ = figures["sweep"]
    _, eight_outputs, eight_inl, eight_deviation = figures["eight"]
    lines = [f"## {name}", "", "Model parameters, from `signoff sim signoff/albis.toml model`:", "",
             *parameter_rows(figures["values"]), "",
             "| Stimulus | Model INL (%) | Transistors' INL (%) |", "|---|---|---|",
             f"| {SWEEP.size} amplitudes, 0 to 0.7 V in 5 mV steps | {sweep_inl:.5f} | |",
             f"| Eight amplitudes of benches/inl.sp | {eight_inl:.5f} | {measured['inl']:.5f} |", "",
             "| Input (V) | Transistors' peak (V) | Model's peak (V) | Transistors' deviation (%) | Model's deviation (%) |",
             "|---|---|---|---|---|"]
    for index, amplitude in enumerate(measured["inputs"]):
        lines.append(f"| {amplitude:.3f} | {measured['outputs'][index]:.5f} | {eight_outputs[index]:.5f} | "
                     f"{measured['deviation'][index]:+.5f} | {eight_deviation[index]:+.5f} |")
    lines += ["", "| Rate (MHz) | Pulses | Source: mean shift (%) | Source: largest shift (%) | Source: lost (%) | "
              "Model: mean shift (%) | Model: largest shift (%) | Model: lost (%) |",
              "|---|---|---|---|---|---|---|---|"]
    for rate, count, ideal, model in figures["pileup"]:
        lines.append(f"| {rate / 1e6:g} | {count} | {ideal['mean']:+.3f} | {ideal['largest']:+.2f} | "
                     f"{ideal['lost']:.1f} | {model['mean']:+.3f} | {model['largest']:+.2f} | {model['lost']:.1f} |")
    return lines + [""]


def write_record(out, command, seconds, corners, results, failures, count, seed):
    timing = ""
    if seconds is not None:
        minutes, rest = divmod(int(seconds), 60)
        timing = f" It took {minutes} min {rest:02d} s."
    lines = ["# Linearity and pile-up of the behavioural model", "",
             f"Made by `make linearity` on {records.stamp()}.{timing} For {' and '.join(corners)}, the target "
             "fits the behavioural model (model/albis.va) to the transistors with `signoff sim signoff/albis.toml model "
             "--corner CORNER`, runs the transistors' INL testbench with `signoff sim signoff/albis.toml inl "
             f"--corner CORNER`, and then runs `{command}`.", "",
             "The model is simulated on the converter's fixture (front end through 1 kOhm, reference pins "
             "through 10 Ohm, link loads) with CR-RC4 pulses of 250 ns peaking on the 1.2 V front-end level. "
             "A peak is the height of OUTP - OUTN above its level just before the pulse, and each input "
             "amplitude is the peak of the source pulse. INL is the largest deviation from the least-squares "
             "line, in % of 1.4 V. The sweep holds 141 pulses 2.5 us apart. The eight amplitudes are those "
             "of benches/inl.sp, and the model is driven there by the same stimulus as the transistors.", "",
             f"Each pile-up train holds {count} pulses of 0.35 V with exponential gaps of the mean rate given "
             f"(numpy default_rng, seed {seed}), after a lone pulse that sets the isolated peak and its time to "
             "peak. The shift of a pulse is its peak above the rest level against the isolated peak, in %. "
             f"A pulse is lost when the record has no maximum that stands out by {PROMINENCE:.0%} of the isolated "
             f"peak within {WINDOW * 1e9:.0f} ns of the pulse's expected peak time (its start plus the time to "
             "peak), counting each maximum for the pulse whose expected peak time is nearest. Two pulses of the "
             "ideal shape that start less than about 275 ns apart merge in this way. The source columns are "
             "measured on the ideal superposition of the pulses and give the pile-up of the train alone. The "
             "model columns are measured on the model's output, which is driven by that superposition as a "
             "PWL source.", ""]
    for name, figures in results.items():
        lines += corner_section(name, figures)
    if failures:
        lines += ["## Failures", "", "The run exited with 1 because of the following:", ""]
        lines += [f"- {failure}" for failure in failures] + [""]
    Path(out).write_text("\n".join(lines))
    print(f"linearity: wrote {out}", flush=True)


def save(figure, out):
    # Quantize to 32 colours, which keeps a line plot at a few kB
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(32, method=Image.Quantize.FASTOCTREE).save(out, optimize=True)
    print(f"linearity: wrote {out}", flush=True)


def plot_inl(results, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    for index, (name, figures) in enumerate(results.items()):
        color = f"C{index}"
        inputs, _, _, deviation = figures["sweep"]
        measured = figures["transistors"]
        axis.plot(inputs, deviation, color=color, linewidth=1, label=f"model, {name}")
        axis.plot(measured["inputs"], measured["deviation"], MARKERS[index % len(MARKERS)], color=color,
                  markersize=5, fillstyle="none", label=f"transistors, {name}")
    axis.set_xlabel("input amplitude (V)")
    axis.set_ylabel("deviation (% of 1.4 V)")
    axis.set_title("INL, behavioural model's sweep and transistors' points (make linearity)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    save(figure, out)


def plot_pileup(results, out):
    plt = pyplot()
    figure, (shift_axis, lost_axis) = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100)
    source_drawn = False
    for index, (name, figures) in enumerate(results.items()):
        rates = np.array([row[0] for row in figures["pileup"]]) / 1e6
        ideal = [row[2] for row in figures["pileup"]]
        model = [row[3] for row in figures["pileup"]]
        if not source_drawn:
            shift_axis.plot(rates, [row["mean"] for row in ideal], "k+--", linewidth=1, label="ideal source")
            lost_axis.plot(rates, [row["lost"] for row in ideal], "k+--", linewidth=1, label="ideal source")
            source_drawn = True
        style = dict(marker=MARKERS[index % len(MARKERS)], color=f"C{index}", markersize=5 + 2 * index,
                     fillstyle="none", linewidth=1, label=f"model, {name}")
        shift_axis.plot(rates, [row["mean"] for row in model], **style)
        lost_axis.plot(rates, [row["lost"] for row in model], **style)
    shift_axis.set_ylabel("mean peak shift (%)")
    lost_axis.set_ylabel("pulses lost (%)")
    for axis in (shift_axis, lost_axis):
        axis.set_xlabel("mean rate (MHz)")
        axis.grid(True, alpha=0.3)
    shift_axis.legend(fontsize=7)
    figure.suptitle("Pile-up of 0.35 V pulses, behavioural model and ideal source (make linearity)", fontsize=9)
    figure.tight_layout()
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description="Linearity sweep and pile-up of the behavioural model.")
    parser.add_argument("folder", help="holds CORNER/model_parameters.txt, inl.raw and inl.log for each corner")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    parser.add_argument("--record", default="runs/linearity.md")
    parser.add_argument("--inl-plot", default="doc/linearity_inl.png")
    parser.add_argument("--pileup-plot", default="doc/pileup.png")
    parser.add_argument("--count", type=int, default=COUNT, help="pulses in each pile-up train")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--since", type=float,
                        help="the target's start (seconds since the epoch), for the record's run time")
    args = parser.parse_args()

    # Leave the start time out of the recorded command
    words = sys.argv[1:]
    command = " ".join(["python -m albis.linearity"] + [word for index, word in enumerate(words)
                        if not word.startswith("--since") and not (index and words[index - 1] == "--since")])

    results, failures = {}, []
    for name in args.corners:
        print(f"linearity: corner {name}", flush=True)
        try:
            results[name] = corner(Path(args.folder) / name, args.count, args.seed)
        except Exception as error:
            failures.append(f"{name}: {type(error).__name__}: {error}")
            print(f"linearity: {failures[-1]}", file=sys.stderr, flush=True)

    # Plot the corners that ran
    for draw, out in ((plot_inl, args.inl_plot), (plot_pileup, args.pileup_plot)) if results else ():
        try:
            draw(results, out)
        except Exception as error:
            failures.append(f"plot {out}: {type(error).__name__}: {error}")

    seconds = now() - args.since if args.since else None
    write_record(args.record, command, seconds, args.corners, results, failures, args.count, args.seed)
    if failures:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
