"""INL of peak output against input amplitude."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from albis import raw
from albis.pulse import peak

FULL_SCALE = 1.4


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


def pulse_train(path, start, spacing, count, quiet_time=0.3e-6):
    """Input and output peaks of a train of pulses, one every `spacing` from `start`."""
    traces = raw.read(path, ["time", "v(fe)", "v(outp)", "v(outn)"])
    time = np.real(traces["time"])
    source = np.real(traces["v(fe)"])
    output = np.real(traces["v(outp)"] - traces["v(outn)"])
    inputs, outputs = [], []
    for index in range(count):
        begin = start + index * spacing
        quiet = (begin - quiet_time, begin - 0.02e-6)
        window = (begin, begin + spacing - quiet_time - 0.05e-6)
        inputs.append(peak(time, source, *window, quiet)[0])
        outputs.append(peak(time, output, *window, quiet)[0])
    return np.array(inputs), np.array(outputs)


def main():
    parser = argparse.ArgumentParser(description="INL of a pulse train in a raw file.")
    parser.add_argument("--raw", default="inl.raw")
    parser.add_argument("--start", type=float, required=True, help="first pulse start (s)")
    parser.add_argument("--spacing", type=float, required=True, help="pulse spacing (s)")
    parser.add_argument("--count", type=int, required=True)
    args = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", "."), args.raw)
    inputs, outputs = pulse_train(path, args.start, args.spacing, args.count)
    for amplitude, height in zip(inputs, outputs):
        print(f"inl: input {amplitude:.5f} V, output {height:.5f} V", file=sys.stderr)
    percent, slope, _ = inl(inputs, outputs)
    print(f"inl_slope = {slope:.6g}")
    print(f"inl_pct = {percent:.6g}")


if __name__ == "__main__":
    main()
