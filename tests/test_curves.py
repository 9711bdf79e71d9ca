"""Corner frequency of the datasheet's frequency response."""

import numpy as np
import pytest

from albis.curves import corner_frequency


def test_one_pole_corner_and_gain():
    hertz = np.logspace(4, 9, 251)
    response = 2.0 / (1 + 1j * hertz / 20e6)
    gain, corner = corner_frequency(hertz, response)
    print(f"curves: one pole at 20 MHz read {corner / 1e6:.3f} MHz, gain {gain:.4f}")
    assert gain == pytest.approx(2.0, rel=1e-3)
    assert corner == pytest.approx(20e6, rel=0.01)


def test_two_poles_give_the_lower_corner():
    hertz = np.logspace(4, 9, 251)
    response = 1.0 / ((1 + 1j * hertz / 10e6) * (1 + 1j * hertz / 100e6))
    _, corner = corner_frequency(hertz, response)
    assert corner == pytest.approx(9.9e6, rel=0.02)


def test_flat_response_fails():
    hertz = np.logspace(4, 9, 51)
    with pytest.raises(ValueError):
        corner_frequency(hertz, np.ones_like(hertz))


def test_sweep_short_of_the_reference_fails():
    hertz = np.logspace(6, 9, 51)
    with pytest.raises(ValueError):
        corner_frequency(hertz, 1 / (1 + 1j * hertz / 1e7))
