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
    signed = sign * (wave - level)
    top = int(np.argmax(signed[inside]))

    # Refine with a parabola through the three samples around the top
    if 0 < top < inside.size - 1:
        height, moment = vertex(time, signed, inside[top])
        return sign * height, moment
    return sign * signed[inside[top]], time[inside[top]]


def vertex(time, wave, index):
    """Value and time of the parabola's top through the samples around a local maximum.

    Where the three samples bend the wrong way, or the top would fall beyond a
    neighbouring sample, the sample itself is returned.
    """
    if not 0 < index < len(wave) - 1:
        return wave[index], time[index]
    around = slice(index - 1, index + 2)
    a, b, c = np.polyfit(time[around] - time[index], wave[around], 2)
    if a >= 0:
        return wave[index], time[index]
    offset = -b / (2 * a)
    if abs(offset) > max(time[index + 1] - time[index], time[index] - time[index - 1]):
        return wave[index], time[index]
    return c - b * b / (4 * a), time[index] + offset
