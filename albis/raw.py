"""ngspice raw files."""

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    """A raw file that is missing, cut short or not a raw file."""


def read(path, names):
    """The named traces of a binary ngspice raw file, as numpy arrays.

    The first name is taken as the axis (time or frequency). Any fault of the
    file raises RawFileError, so a broken run never turns into a number.
    """
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        traces = {name: np.asarray(raw.get_trace(name).get_wave()) for name in names}
    except Exception as error:
        raise RawFileError(f"{path}: {type(error).__name__}: {error}") from error
    lengths = {len(wave) for wave in traces.values()}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise RawFileError(f"{path}: traces of unequal or too short length")
    for name, wave in traces.items():
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: {name} holds values that are not finite")
    axis = np.real(traces[names[0]])
    if np.any(np.diff(axis) <= 0):
        raise RawFileError(f"{path}: {names[0]} does not rise monotonically")
    return traces
