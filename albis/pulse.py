"""CR-RC4 pulses and their peaks."""

import numpy as np


def crrc4(time, peaking):
    """CR-RC4 shape of unit height that starts at time 0 and peaks at `peaking`."""
    tau = peaking / 4.0
    x = np.clip(np.asarray(time, dtype=float) / tau, 0.0, None)
    return x**4 * np.exp(4.0 - x) / 256.0


def peak(time, wave, start, stop, baseline, sign=1):
    """Height and time of a pulse's extreme in [start, stop], above its baseline.

    The baseline is the mean of the wave over `baseline` (a (from, to) pair of
    times before the pulse). `sign` is the expected polarity: a pulse of the
    other sign gives a height near zero or below, never its magnitude.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not (time[0] <= baseline[0] < baseline[1] <= start < stop <= time[-1]):
        raise ValueError(f"windows {baseline} and ({start}, {stop}) do not lie in order within the record")
    quiet = (time >= baseline[0]) & (time <= baseline[1])
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if quiet.sum() < 2 or inside.size < 3:
        raise ValueError("too few samples in the baseline or pulse window")
    level = np.mean(wave[quiet])
    signed = sign * (wave[inside] - level)
    top = int(np.argmax(signed))

    # Refine with a parabola through the three samples around the top
    if 0 < top < inside.size - 1:
        index = inside[top - 1:top + 2]
        a, b, c = np.polyfit(time[index] - time[index[1]], signed[top - 1:top + 2], 2)
        if a < 0:
            offset = -b / (2 * a)
            if abs(offset) <= max(abs(time[index[2]] - time[index[1]]), abs(time[index[0]] - time[index[1]])):
                return sign * (c - b * b / (4 * a)), time[index[1]] + offset
    return sign * signed[top], time[inside[top]]
