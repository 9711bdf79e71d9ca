"""Output noise integration."""

import argparse
import os
from pathlib import Path

import numpy as np

from albis import raw

BAND = (1e4, 1e7)


def integrate(frequency, density, low=BAND[0], high=BAND[1]):
    """RMS of a noise density (V/rtHz) over [low, high].

    Between sweep points the power density is taken as a power law of
    frequency, which is exact for white, 1/f and single-pole slopes, so a
    log-spaced sweep needs no fine grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.abs(np.asarray(density)) ** 2
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise ValueError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(power <= 0):
        raise ValueError("a noise density of zero or less can't be integrated on a log scale")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power)))
    ratio = grid[1:] / grid[:-1]
    slope = np.log(level[1:] / level[:-1]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    pieces = np.where(flat, level[:-1] * grid[:-1] * np.log(ratio),
                      level[:-1] * grid[:-1] * (ratio**exponent - 1) / exponent)
    return float(np.sqrt(np.sum(pieces)))


def total(path):
    traces = raw.read(path, ["frequency", "onoise_spectrum"])
    return integrate(np.real(traces["frequency"]), traces["onoise_spectrum"])


def main():
    parser = argparse.ArgumentParser(description="Integrated output noise of .noise raw files.")
    parser.add_argument("--own", default="noise_own.raw")
    parser.add_argument("--pins", default="noise_pins.raw")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"vn_uv = {total(folder / args.own) * 1e6:.6g}")
    print(f"vn_pins_uv = {total(folder / args.pins) * 1e6:.6g}")


if __name__ == "__main__":
    main()
