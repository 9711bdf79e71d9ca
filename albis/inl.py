"""INL of peak output against input amplitude."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from albis import raw
from albis.modes import GAIN
from albis.pulse import peak

# A measured train must reach both ends of its programmed range within this
# share of the span, and hold this many pulses clear of zero by the same share.
SPAN_TOLERANCE = 0.02
CLEAR_PULSES = 3

# The specification's positive mode
FULL_SCALE = GAIN * 0.7


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to pick from")
    return float(values[np.argmax(np.abs(values))])


def inl(amplitudes, peaks, full_scale=FULL_SCALE):
    """Worst deviation from the least-squares line, in percent of full scale, and the line."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if amplitudes.size < 3 or amplitudes.size != peaks.size:
        raise ValueError("an INL fit needs three or more pairs of equal count")
    slope, offset = np.polyfit(amplitudes, peaks, 1)
    residual = peaks - (slope * amplitudes + offset)
    return 100.0 * abs(worst(residual)) / full_scale, slope, offset


def polarity(time, source, start, stop, quiet):
    """Sign of the source's largest excursion from its level over `quiet`, +1 when flat."""
    level = np.mean(source[(time >= quiet[0]) & (time <= quiet[1])])
    excursion = source[(time >= start) & (time <= stop)] - level
    return -1 if -excursion.min() > excursion.max() else 1


def pulse_train(path, start, spacing, count, quiet_time=0.3e-6):
    """Signed input and output peaks of a train of pulses, one every `spacing` from `start`.

    Each pulse is measured with the sign of its source's largest excursion, so
    a train may hold pulses of either sign in any order.
    """
    traces = raw.read(path, ["time", "v(fe)", "v(outp)", "v(outn)"])
    time = np.real(traces["time"])
    source = np.real(traces["v(fe)"])
    output = np.real(traces["v(outp)"] - traces["v(outn)"])
    inputs, outputs = [], []
    for index in range(count):
        begin = start + index * spacing
        quiet = (begin - quiet_time, begin - 0.02e-6)
        window = (begin, begin + spacing - quiet_time - 0.05e-6)
        sign = polarity(time, source, *window, quiet)
        inputs.append(peak(time, source, *window, quiet, sign)[0])
        outputs.append(peak(time, output, *window, quiet, sign)[0])
    return np.array(inputs), np.array(outputs)


def programmed(path):
    """First and last amplitude that the testbench programmed, from its nodes afirst and alast."""
    traces = raw.read(path, ["time", "v(afirst)", "v(alast)"])
    return float(np.real(traces["v(afirst)"][0])), float(np.real(traces["v(alast)"][0]))


def check_train(inputs, first, last):
    """Raise ValueError unless the inputs span the programmed range with enough pulses clear of zero."""
    span = abs(last - first)
    if span == 0:
        raise ValueError("the programmed range is empty")
    tolerance = SPAN_TOLERANCE * span
    inputs = np.asarray(inputs, dtype=float)
    if abs(inputs.min() - min(first, last)) > tolerance or abs(inputs.max() - max(first, last)) > tolerance:
        raise ValueError(f"measured inputs {inputs.min():.4f} to {inputs.max():.4f} V do not span "
                         f"the programmed {min(first, last):.4f} to {max(first, last):.4f} V")
    clear = int(np.sum(np.abs(inputs) > tolerance))
    if clear < CLEAR_PULSES:
        raise ValueError(f"only {clear} measured inputs are clear of zero, {CLEAR_PULSES} are needed")


def main():
    parser = argparse.ArgumentParser(description="INL of a pulse train in a raw file.")
    parser.add_argument("--raw", default="inl.raw")
    parser.add_argument("--start", type=float, required=True, help="first pulse start (s)")
    parser.add_argument("--spacing", type=float, required=True, help="pulse spacing (s)")
    parser.add_argument("--count", type=int, required=True)
    args = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", "."), args.raw)

    # Measure the train and check it against its programmed range
    first, last = programmed(path)
    full_scale = GAIN * abs(last - first)
    inputs, outputs = pulse_train(path, args.start, args.spacing, args.count)
    for amplitude, height in zip(inputs, outputs):
        print(f"inl: input {amplitude:.5f} V, output {height:.5f} V", file=sys.stderr)
    try:
        check_train(inputs, first, last)
    except ValueError as error:
        sys.exit(f"inl: {error}")

    # Fit and report against the mode's own full scale
    percent, slope, _ = inl(inputs, outputs, full_scale)
    print(f"inl: programmed {first:.4f} to {last:.4f} V, full scale {full_scale:.4f} V", file=sys.stderr)
    print(f"inl_slope = {slope:.6g}")
    print(f"inl_pct = {percent:.6g}")


if __name__ == "__main__":
    main()
