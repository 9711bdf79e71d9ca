"""Parameters of the behavioural model, fitted to the transistors at one corner."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from albis import ngspice, noise, raw
from albis.modes import MODES
from albis.pulse import peak

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "albis.osdi"
SOURCE_RESISTANCE = 1e3

# Stimulus: a full-scale step for the slew limit, then four pulses. The pulses
# of 0.1 and 0.5 V fit the cubic term, and those of 0.35 and 0.7 V compare the
# model with the transistors.
STEP = 0.7
STEP_UP, STEP_DOWN, EDGE = 2e-6, 3e-6, 1e-9
PULSES = [0.1, 0.35, 0.5, 0.7]
FIT_PULSES = [0.1, 0.5]
COMPARED = [0.35, 0.7]
FIRST_PULSE, SPACING = 4.5e-6, 2.5e-6
STOP = FIRST_PULSE + len(PULSES) * SPACING
PARAMETERS = ["gain", "rin", "f0", "q", "slew_rate", "c3", "density"]

# First pulse of a mode's train
MODE_FIRST = 2e-6


def stimulus():
    """The front end's source as a B-source expression of time."""
    ramp = (f"{STEP} * (min(max((time - {STEP_UP}) / {EDGE}, 0), 1)"
            f" - min(max((time - {STEP_DOWN}) / {EDGE}, 0), 1))")
    pulses = " + ".join(f"{amplitude} * crrc4(time - {FIRST_PULSE + index * SPACING})"
                        for index, amplitude in enumerate(PULSES))
    return f"{{vfe}} + {ramp} + {pulses}"


def mode_amplitudes(mode):
    """Half and full scale of each side of a mode's pulse range that is not zero."""
    return [end * scale for end in mode.ends() for scale in (0.5, 1.0)]


def train(amplitudes, first=MODE_FIRST):
    """A B-source expression of pulses one SPACING apart from `first`, on the front-end level."""
    pulses = " + ".join(f"{amplitude:.6g} * crrc4(time - {first + index * SPACING:.6g})"
                        for index, amplitude in enumerate(amplitudes))
    return f"{{vfe}} + {pulses}"


def train_stop(amplitudes, first=MODE_FIRST):
    return first + len(amplitudes) * SPACING


def pins(mode):
    """The line that sets a mode's pin levels, placed after the fixture's own, which it overrides."""
    return f".param vblp={mode.vblp:g} vbln={mode.vbln:g}\n"


def selected_mode(text):
    """The mode that SIGNOFF_MODE names by its index in albis.modes.MODES, or None where it is unset."""
    if text is None or text == "":
        return None
    try:
        number = float(text)
    except ValueError:
        number = None
    if number is None or not number.is_integer() or not 0 <= number < len(MODES):
        raise ValueError(f"mode {text!r} is not an index of albis.modes.MODES (0 to {len(MODES) - 1})")
    return MODES[int(number)]


def transistor_decks(header, netlist):
    """The ac and noise deck, and the transient deck, of the converter on transistors."""
    common = f""".include {header}
.include {netlist}
.include {ROOT}/spice/albis.spice
.include {ROOT}/benches/fixture.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {{vdd}}
iref 0 iref 10u
"""
    small = f"""* ALBIS model fit, frequency response and noise
{common}vfesrc fe 0 dc {{vfe}} ac 1
xdut in inref vblp vbln iref outp outn vdd 0 albis

* The noise analysis runs first, since it finds no data once a save list is set.
.control
noise v(outp, outn) vfesrc dec 50 1k 100meg
setplot noise1
write fit_noise.raw onoise_spectrum
save v(outp) v(outn) v(in) v(inref) v(fe)
ac dec 50 10k 1g
write fit_ac.raw v(fe) v(in) v(inref) v(outp) v(outn)
.endc
.end
"""
    large = f"""* ALBIS model fit, step and pulses
{common}bfe fe 0 v = {stimulus()}
xdut in inref vblp vbln iref outp outn vdd 0 albis

.control
save v(outp) v(outn) v(fe)
tran 1n {STOP}
write fit_tran.raw v(fe) v(outp) v(outn)
.endc
.end
"""
    return small, large


def transistor_mode_deck(header, netlist, mode):
    """The transient deck of the converter on transistors with a mode's pins and pulses."""
    amplitudes = mode_amplitudes(mode)
    return f"""* ALBIS model comparison, {mode.name} mode
.include {header}
.include {netlist}
.include {ROOT}/spice/albis.spice
.include {ROOT}/benches/fixture.spice
{pins(mode)}.option method=gear reltol=1e-4

vsupply vdd 0 {{vdd}}
iref 0 iref 10u
bfe fe 0 v = {train(amplitudes)}
xdut in inref vblp vbln iref outp outn vdd 0 albis

.control
save v(outp) v(outn) v(fe) v(vblp) v(vbln)
tran 1n {train_stop(amplitudes):.6g}
write mode_tran.raw v(fe) v(outp) v(outn) v(vblp) v(vbln)
.endc
.end
"""


def model_deck(name, values, source, analysis, noise=False, mode=None):
    """A deck of the model on the converter's fixture, driven by the `source` line at node fe.

    A transient writes the source and both outputs to NAME.raw, and a noise
    analysis (noise set) its output spectrum. A mode sets the pins, which the
    transient then writes as well.
    """
    settings = " ".join(f"{key}={values[key]:.9g}" for key in PARAMETERS)
    pin_nodes = " v(vblp) v(vbln)" * (mode is not None)
    if noise:
        control = f"{analysis}\nsetplot noise1\nwrite {name}.raw onoise_spectrum"
    else:
        control = (f"save v(outp) v(outn) v(fe){pin_nodes}\n{analysis}\n"
                   f"write {name}.raw v(fe) v(outp) v(outn){pin_nodes}")
    return f"""* ALBIS model, {name}
.include {ROOT}/model/albis_model.spice
.include {ROOT}/benches/fixture.spice
{pins(mode) if mode else ""}.param vdd=3.3
.option method=gear reltol=1e-4

vsupply vdd 0 {{vdd}}
{source}
xdut in inref vblp vbln 0 outp outn vdd 0 albis_model {settings}

.control
{control}
.endc
.end
"""


def pole_pair(frequency, gain, f0, q):
    """Response of a gain with a pole pair of natural frequency f0 and quality factor q."""
    s = 1j * np.asarray(frequency, dtype=float) / f0
    return gain / (1 + s / q + s * s)


def poles(f0, q):
    """The two poles (Hz, negative real part) of a pole pair."""
    root = np.sqrt(complex(1 - 4 * q * q))
    return f0 * (-1 + root) / (2 * q), f0 * (-1 - root) / (2 * q)


def fit_poles(frequency, response, drop_db=6.0):
    """Gain, f0 and q of the pole pair whose magnitude fits a response down to `drop_db` below its low end.

    The phase is left out, because the chain's excess phase is a delay that moves
    a pulse in time and not in height.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if frequency.size < 10 or frequency.size != magnitude.size:
        raise ValueError("a pole fit needs ten or more points of equal count")
    if not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise ValueError("the response holds values that are not finite, or none at its low end")
    inside = magnitude >= magnitude[0] * 10 ** (-drop_db / 20)
    last = int(np.argmin(inside)) if not inside.all() else inside.size
    if last < 5 or inside.all():
        raise ValueError(f"the response does not fall by {drop_db:g} dB within the sweep, or falls too soon")
    band, wanted = frequency[:last], magnitude[:last]
    corner = band[int(np.argmin(np.abs(wanted - magnitude[0] / np.sqrt(2))))]

    def residual(x):
        return np.log(np.abs(pole_pair(band, x[0], np.exp(x[1]), np.exp(x[2]))) / wanted)

    fit = least_squares(residual, [magnitude[0], np.log(corner), np.log(0.7)], method="lm", xtol=1e-12, ftol=1e-12)
    if not fit.success:
        raise ValueError(f"the pole fit did not converge: {fit.message}")
    return float(fit.x[0]), float(np.exp(fit.x[1])), float(np.exp(fit.x[2]))


def cubic(amplitudes, peaks):
    """Linear and cubic coefficients k1, k3 of peak = k1 a + k3 a^3, least squares."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if amplitudes.size < 2 or amplitudes.size != peaks.size:
        raise ValueError("a cubic fit needs two or more pairs of equal count")
    matrix = np.column_stack((amplitudes, amplitudes**3))
    (k1, k3), *_ = np.linalg.lstsq(matrix, peaks, rcond=None)
    return float(k1), float(k3)


def largest_slope(time, wave, start, stop, sign=1):
    """Largest rate of change of one sign within [start, stop] (V/s)."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 3:
        raise ValueError("too few samples in the slope window")
    slope = np.diff(wave[inside]) / np.diff(time[inside])
    return float(np.max(sign * slope))


def differential(path):
    traces = raw.read(path, ["time", "v(fe)", "v(outp)", "v(outn)"])
    return np.real(traces["time"]), np.real(traces["v(outp)"] - traces["v(outn)"])


def pulse_peaks(time, wave):
    """Height of each pulse of the stimulus above the level just before it."""
    heights = []
    for index in range(len(PULSES)):
        begin = FIRST_PULSE + index * SPACING
        heights.append(peak(time, wave, begin, begin + SPACING - 0.35e-6, (begin - 0.3e-6, begin - 0.02e-6))[0])
    return dict(zip(PULSES, heights))


def step_slope(time, wave):
    return largest_slope(time, wave, STEP_UP - 10e-9, STEP_UP + 0.5e-6)


def density_at(path, low=1e5, high=1e6):
    """Median output density (V/rtHz) over [low, high], and the integrated noise (V)."""
    traces = raw.read(path, ["frequency", "onoise_spectrum"])
    frequency = np.real(traces["frequency"])
    spectrum = np.abs(traces["onoise_spectrum"])
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 3:
        raise ValueError(f"{path}: too few noise points in {low:g} to {high:g} Hz")
    return float(np.median(spectrum[inside])), noise.integrate(frequency, spectrum)


def run_model(name, values, stop=STOP):
    ngspice.run(name, model_deck(name, values, f"bfe fe 0 v = {stimulus()}", f"tran 1n {stop}"), osdi=[OSDI])
    return differential(ngspice.folder() / f"{name}.raw")


def fit_slew(values, wanted):
    """Slew rate of the model whose step reaches the transistors' largest slope."""

    def miss(log_rate):
        trial = dict(values, slew_rate=float(np.exp(log_rate)))
        return step_slope(*run_model("slew_trial", trial, STEP_DOWN)) / wanted - 1

    linear = dict(values, slew_rate=wanted * 1e3)
    if step_slope(*run_model("slew_trial", linear, STEP_DOWN)) <= wanted:
        print(f"model: the linear model's step is no faster than {wanted:.4g} V/s, so no slew limit binds", file=sys.stderr)
        return wanted * 1e3
    rate = float(np.exp(brentq(miss, np.log(wanted * 0.5), np.log(wanted * 1e3), xtol=1e-3, maxiter=40)))
    return rate


def fit(folder):
    """Fit every parameter from the transistors' runs in `folder`."""
    traces = raw.read(folder / "fit_ac.raw", ["frequency", "v(fe)", "v(in)", "v(inref)", "v(outp)", "v(outn)"])
    frequency = np.real(traces["frequency"])
    source = traces["v(fe)"]
    pin = traces["v(in)"] - traces["v(inref)"]
    output = traces["v(outp)"] - traces["v(outn)"]

    # input resistance at 100 kHz, from the current through the 1 kOhm source
    index = int(np.argmin(np.abs(frequency - 1e5)))
    rin = float(np.real(SOURCE_RESISTANCE * pin[index] / (source[index] - traces["v(in)"][index])))
    if not 100 < rin < 1e6:
        raise ValueError(f"input resistance {rin:g} Ohm is not plausible")

    # gain and poles from the source, with the model's resistive divider taken out
    gain_source, f0, q = fit_poles(frequency, output / source)
    values = {"gain": gain_source * (rin + SOURCE_RESISTANCE) / rin, "rin": rin, "f0": f0, "q": q}
    values["density"], vn = density_at(folder / "fit_noise.raw")

    # cubic term from the fitting pulses, in the model's own output units
    time, wave = differential(folder / "fit_tran.raw")
    peaks = pulse_peaks(time, wave)
    k1, k3 = cubic(FIT_PULSES, [peaks[amplitude] for amplitude in FIT_PULSES])
    values["c3"] = k3 / k1**3

    values["slew_rate"] = fit_slew(dict(values, slew_rate=1.0), step_slope(time, wave))
    return values, peaks, vn, gain_source, step_slope(time, wave)


def compare(values, peaks):
    """Largest peak error of the model against the transistors, in % of the transistors' peak."""
    time, wave = run_model("model_tran", values)
    model_peaks = pulse_peaks(time, wave)
    errors = {amplitude: 100 * (model_peaks[amplitude] - peaks[amplitude]) / peaks[amplitude] for amplitude in COMPARED}
    return max(abs(error) for error in errors.values()), model_peaks, errors


def mode_peaks(path, mode, amplitudes):
    """Signed peak of each pulse of a mode's train, after a check that the pins are the mode's."""
    traces = raw.read(path, ["time", "v(fe)", "v(outp)", "v(outn)", "v(vblp)", "v(vbln)"])
    for pin, wanted in (("v(vblp)", mode.vblp), ("v(vbln)", mode.vbln)):
        level = float(np.median(np.real(traces[pin])))
        if abs(level - wanted) > 0.01:
            raise ValueError(f"{path}: {pin[2:-1]} sits at {level:.4f} V, not the {mode.name} mode's {wanted:g} V")
    time = np.real(traces["time"])
    wave = np.real(traces["v(outp)"] - traces["v(outn)"])
    heights = []
    for index, amplitude in enumerate(amplitudes):
        begin = MODE_FIRST + index * SPACING
        heights.append(peak(time, wave, begin, begin + SPACING - 0.35e-6, (begin - 0.3e-6, begin - 0.02e-6),
                            sign=1 if amplitude > 0 else -1)[0])
    return heights


def compare_mode(values, mode, header, netlist):
    """Transistors' and model's peaks, and the model's error in %, at each of a mode's amplitudes."""
    amplitudes = mode_amplitudes(mode)
    ngspice.run("mode_tran", transistor_mode_deck(header, netlist, mode))
    deck = model_deck("mode_model", values, f"bfe fe 0 v = {train(amplitudes)}",
                      f"tran 1n {train_stop(amplitudes):.6g}", mode=mode)
    ngspice.run("mode_model", deck, osdi=[OSDI])
    folder = ngspice.folder()
    transistors = mode_peaks(folder / "mode_tran.raw", mode, amplitudes)
    model = mode_peaks(folder / "mode_model.raw", mode, amplitudes)
    return [(amplitude, measured, modelled, 100 * (modelled - measured) / measured)
            for amplitude, measured, modelled in zip(amplitudes, transistors, model)]


def write_parameters(values, path):
    """The fitted parameters, one "name = value" a line."""
    lines = [f"{key} = {values[key]:.9g}" for key in PARAMETERS]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters written by write_parameters; every one must be there."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        if not _ or name.strip() not in PARAMETERS:
            raise ValueError(f"{path}: can't read the line {line!r}")
        values[name.strip()] = float(value)
    if missing := [key for key in PARAMETERS if key not in values]:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values


def main():
    parser = argparse.ArgumentParser(description="Fit the behavioural model at one corner and compare it with the transistors.")
    parser.parse_args()
    if not OSDI.is_file():
        raise SystemExit(f"model: {OSDI} is missing; run make model")
    folder = ngspice.folder()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise SystemExit("model: SIGNOFF_NETLIST is not set or missing")
    try:
        mode = selected_mode(os.environ.get("SIGNOFF_MODE"))
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None

    print("model: transistors, frequency response and noise", file=sys.stderr)
    small, large = transistor_decks(ngspice.header(), netlist)
    ngspice.run("fit_small", small)
    print("model: transistors, step and pulses", file=sys.stderr)
    ngspice.run("fit_large", large)

    print("model: fitting", file=sys.stderr)
    values, peaks, vn, gain_source, slope = fit(folder)
    error, model_peaks, errors = compare(values, peaks)
    noise_deck = model_deck("model_noise", values, "vfesrc fe 0 dc {vfe} ac 1",
                            "noise v(outp, outn) vfesrc dec 50 1k 100meg", noise=True)
    ngspice.run("model_noise", noise_deck, osdi=[OSDI])
    model_density, model_vn = density_at(folder / "model_noise.raw")
    write_parameters(values, folder / "model_parameters.txt")

    for amplitude in COMPARED:
        print(f"model: {amplitude} V pulse, transistors {peaks[amplitude]:.5f} V, model {model_peaks[amplitude]:.5f} V,"
              f" {errors[amplitude]:+.3f} %", file=sys.stderr)

    # Compare in the mode that SIGNOFF_MODE names
    if mode is not None:
        print(f"model: {mode.name} mode, transistors and model", file=sys.stderr)
        compared = compare_mode(values, mode, ngspice.header(), netlist)
        for number, (amplitude, measured, modelled, difference) in enumerate(compared, 1):
            print(f"model: {mode.name} mode, {amplitude:+g} V pulse, transistors {measured:.5f} V,"
                  f" model {modelled:.5f} V, {difference:+.3f} %", file=sys.stderr)
            print(f"mode_pulse{number}_v = {amplitude:.6g}")
            print(f"mode_pulse{number}_transistors_v = {measured:.6g}")
            print(f"mode_pulse{number}_model_v = {modelled:.6g}")
            print(f"mode_pulse{number}_error_pct = {difference:.6g}")
        print(f"mode_index = {MODES.index(mode)}")
        print(f"mode_error_pct = {max(abs(row[3]) for row in compared):.6g}")
    print(f"gain_source = {gain_source:.6g}")
    print(f"gain = {values['gain']:.6g}")
    print(f"rin_kohm = {values['rin'] / 1e3:.6g}")
    print(f"f0_mhz = {values['f0'] / 1e6:.6g}")
    print(f"q = {values['q']:.6g}")
    print(f"step_slope_v_us = {slope / 1e6:.6g}")
    print(f"slew_v_us = {values['slew_rate'] / 1e6:.6g}")
    print(f"c3 = {values['c3']:.6g}")
    print(f"density_nv = {values['density'] * 1e9:.6g}")
    print(f"vn_uv = {vn * 1e6:.6g}")
    print(f"model_vn_uv = {model_vn * 1e6:.6g}")
    print(f"peak_full_v = {peaks[0.7]:.6g}")
    print(f"error_pct = {error:.6g}")


if __name__ == "__main__":
    main()
