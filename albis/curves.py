"""The datasheet's curves: pulse response, frequency response and output noise."""

import argparse
from pathlib import Path

import numpy as np

from albis import noise, raw
from albis.plot import pyplot
from albis.pulse import peak
from albis.records import netlists, stamp


def amplitude_of(folder):
    """The pulse amplitude in a run folder's name, such as tt_amp_0.35."""
    try:
        return float(folder.name.split("_amp_")[1])
    except (IndexError, ValueError):
        raise ValueError(f"{folder} does not name a pulse amplitude") from None


def pulses(folders, out, caption):
    """Differential output of each pulse run, against its own rest level."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    steps = []
    for folder in sorted(folders, key=amplitude_of):
        traces = raw.read(folder / "pulse.raw", ["time", "v(fe)", "v(outp)", "v(outn)"])
        time = np.real(traces["time"])
        differential = np.real(traces["v(outp)"] - traces["v(outn)"])
        height, _ = peak(time, differential, 2e-6, 4.4e-6, (1.5e-6, 1.95e-6))
        steps.append((amplitude_of(folder), height))
        rest = np.mean(differential[(time > 1.5e-6) & (time < 1.95e-6)])
        keep = time > 1.5e-6
        axis.plot(time[keep] * 1e6, differential[keep] - rest, label=f"{amplitude_of(folder):g} V in, {height:.4f} V out")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUTP - OUTN step (V)")
    axis.set_title(caption, fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"curves: wrote {out}", flush=True)
    return steps


def corner_frequency(hertz, response, reference=1e5):
    """Low-frequency gain (at `reference`) and the -3 dB frequency, interpolated in log frequency."""
    hertz = np.asarray(hertz, dtype=float)
    gain = 20 * np.log10(np.abs(np.asarray(response)))
    if hertz.size < 3 or not hertz[0] <= reference <= hertz[-1]:
        raise ValueError(f"the sweep does not reach {reference:g} Hz")
    low = gain[int(np.argmin(np.abs(hertz - reference)))]
    below = np.flatnonzero((gain < low - 3) & (hertz > reference))
    if below.size == 0:
        raise ValueError("the response never falls by 3 dB")
    first = below[0]
    share = (low - 3 - gain[first - 1]) / (gain[first] - gain[first - 1])
    corner = np.exp(np.log(hertz[first - 1]) + share * np.log(hertz[first] / hertz[first - 1]))
    return 10 ** (low / 20), float(corner)


def frequency(path, out, caption):
    """Gain and phase from the front end's source to OUTP - OUTN."""
    traces = raw.read(path, ["frequency", "v(outp)", "v(outn)"])
    hertz = np.real(traces["frequency"])
    response = traces["v(outp)"] - traces["v(outn)"]
    gain = 20 * np.log10(np.abs(response))
    level, corner = corner_frequency(hertz, response)
    low = 20 * np.log10(level)
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 3.8), dpi=100, sharex=True)
    top.semilogx(hertz, gain)
    top.set_ylabel("gain (dB)")
    top.set_ylim(low - 30, low + 6)
    top.set_title(caption, fontsize=8)
    bottom.semilogx(hertz, np.degrees(np.unwrap(np.angle(response))))
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"curves: wrote {out}", flush=True)
    return level, corner


def noise_density(own, pins, out, caption):
    """Output noise density, alone and with 15 nV/rtHz on each reference pin."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    totals = []
    for path, label in ((own, "converter with its 1 kOhm source"), (pins, "with 15 nV/rtHz on INREF, VBLP, VBLN")):
        traces = raw.read(path, ["frequency", "onoise_spectrum"])
        hertz = np.real(traces["frequency"])
        density = np.abs(traces["onoise_spectrum"])
        total = noise.integrate(hertz, density)
        totals.append(total)
        axis.loglog(hertz, density * 1e9, label=f"{label}, {total * 1e6:.1f} uV rms")
    axis.axvspan(1e4, 1e7, color="0.9", zorder=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUTP - OUTN (nV/rtHz)")
    axis.set_title(caption, fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"curves: wrote {out}", flush=True)
    return totals


def main():
    parser = argparse.ArgumentParser(description="Plot the datasheet's curves from signoff sim runs at one corner.")
    parser.add_argument("--pulse", type=Path, required=True, help="the pulse bench's folder, holding CORNER_amp_A runs")
    parser.add_argument("--ac", type=Path, required=True, help="the ac bench's run folder")
    parser.add_argument("--noise", type=Path, required=True, help="the noise bench's run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    args = parser.parse_args()

    where = f"{args.corner}, extracted leaves (make curves)"
    folders = sorted(args.pulse.glob(f"{args.corner}_amp_*"))
    if len(folders) < 3:
        raise SystemExit(f"curves: fewer than three pulse runs in {args.pulse}")
    steps = pulses(folders, args.doc / "pulse_response.png", f"Pulse response, 250 ns peaking, {where}")
    gain, corner = frequency(args.ac / "ac.raw", args.doc / "frequency_response.png",
                             f"Front-end source to OUTP - OUTN, {where}")
    own, pins = noise_density(args.noise / "noise_own.raw", args.noise / "noise_pins.raw",
                              args.doc / "noise_density.png", f"Output noise density, {where}")

    lines = ["# Curves", "",
             f"Made by `make curves` on {stamp()}, with `signoff sim signoff/albis.toml BENCH --corner {args.corner}` "
             "for the pulse bench at three amplitudes and for the ac and noise benches, on the netlists that "
             f"signoff/albis.toml simulates ({netlists()}). The plots are "
             "doc/pulse_response.png, doc/frequency_response.png and doc/noise_density.png.", "",
             "| Figure | Value |", "|---|---|"]
    lines += [f"| Step of OUTP - OUTN for {amplitude:g} V | {height:.5f} V |" for amplitude, height in steps]
    lines += [f"| Gain at 100 kHz | {gain:.4f} |", f"| -3 dB bandwidth | {corner / 1e6:.2f} MHz |",
              f"| Noise, 10 kHz to 10 MHz | {own * 1e6:.1f} uV rms |",
              f"| Noise with 15 nV/rtHz on each reference pin | {pins * 1e6:.1f} uV rms |"]
    args.record.write_text("\n".join(lines) + "\n")
    print(f"curves: wrote {args.record}", flush=True)


if __name__ == "__main__":
    main()
