"""Noise integration against a resistor's thermal noise."""

import numpy as np
import pytest

from albis import noise


def test_white_density_by_hand():
    frequency = np.logspace(3, 8, 251)
    density = np.full(frequency.size, 50e-9)
    assert noise.integrate(frequency, density) == pytest.approx(50e-9 * np.sqrt(1e7 - 1e4), rel=1e-6)


def test_sweep_must_cover_the_band():
    frequency = np.logspace(5, 8, 100)
    with pytest.raises(ValueError):
        noise.integrate(frequency, np.ones(frequency.size))


def test_bare_resistor(simulated):
    assert noise.total(simulated / "bare_noise.raw") == pytest.approx(28.773e-6, rel=2e-3)


def test_resistor_behind_a_pole(simulated):
    assert noise.total(simulated / "filtered_noise.raw") == pytest.approx(11.004e-6, rel=2e-3)
