"""Peak finding on CR-RC4 pulses."""

import numpy as np
import pytest

from albis import raw
from albis.pulse import crrc4, peak

QUIET = (0.5e-6, 0.99e-6)


@pytest.fixture(scope="module")
def pulses(simulated):
    return raw.read(simulated / "crrc4_pulse.raw", ["time", "v(pos)", "v(neg)"])


def test_shape_peaks_at_peaking_time():
    time = np.linspace(0, 1e-6, 100001)
    shape = crrc4(time, 250e-9)
    assert shape.max() == pytest.approx(1.0, abs=1e-9)
    assert time[shape.argmax()] == pytest.approx(250e-9, abs=1e-11)
    assert crrc4(-1e-9, 250e-9) == 0.0


def test_positive_pulse_height_and_time(pulses):
    height, when = peak(pulses["time"], pulses["v(pos)"], 1e-6, 2.9e-6, QUIET, sign=1)
    assert height == pytest.approx(0.35, abs=0.35e-3)
    # the peak follows the rising edge by the peaking time
    assert when == pytest.approx(1.25e-6, abs=2e-9)


def test_negative_pulse_keeps_its_sign(pulses):
    height, when = peak(pulses["time"], pulses["v(neg)"], 1e-6, 2.9e-6, QUIET, sign=-1)
    assert height == pytest.approx(-0.35, abs=0.35e-3)
    assert when == pytest.approx(1.25e-6, abs=2e-9)


def test_swapped_sign_reads_near_zero(pulses):
    height, _ = peak(pulses["time"], pulses["v(neg)"], 1e-6, 2.9e-6, QUIET, sign=1)
    assert abs(height) < 1e-3


def test_baseline_is_taken_before_the_pulse(pulses):
    time, wave = pulses["time"], pulses["v(pos)"]
    with pytest.raises(ValueError):
        peak(time, wave, 1e-6, 2.0e-6, (2.1e-6, 2.5e-6), sign=1)


def test_time_reversed_pulse_peaks_late():
    time = np.linspace(0, 3e-6, 3001)
    forward = 1.2 + 0.35 * crrc4(time - 1e-6, 250e-9)
    backward = forward[::-1]
    _, when = peak(time, backward, 1e-6, 2.9e-6, QUIET, sign=1)
    assert abs(when - 1.25e-6) > 0.2e-6
