"""Fits of the behavioural model's parameters."""

import numpy as np
import pytest

from albis import model

FREQUENCY = np.logspace(4, 9, 251)


def sorted_poles(pair):
    return sorted(pair, key=lambda pole: (pole.real, pole.imag))


@pytest.mark.parametrize("first, second", [(-5e6, -40e6), (-10e6 + 15e6j, -10e6 - 15e6j)])
def test_fit_poles_recovers_two_poles(first, second):
    print(f"model: pole fit of {first:g} and {second:g} Hz", flush=True)
    s = 1j * FREQUENCY
    response = 2.5 * first * second / ((s - first) * (s - second))
    gain, f0, q = model.fit_poles(FREQUENCY, response)
    assert gain == pytest.approx(2.5, rel=1e-3)
    for found, wanted in zip(sorted_poles(model.poles(f0, q)), sorted_poles([complex(first), complex(second)])):
        assert abs(found - wanted) < 0.01 * abs(wanted)


def test_fit_poles_needs_the_response_to_fall():
    with pytest.raises(ValueError):
        model.fit_poles(FREQUENCY, np.full(FREQUENCY.size, 2.0))


def test_cubic_recovers_k1_and_k3():
    print("model: cubic fit", flush=True)
    for amplitudes in ([0.1, 0.5], np.arange(8) * 0.1):
        amplitudes = np.asarray(amplitudes)
        k1, k3 = model.cubic(amplitudes, 2.0 * amplitudes - 0.012 * amplitudes**3)
        assert k1 == pytest.approx(2.0, rel=1e-9)
        assert k3 == pytest.approx(-0.012, rel=1e-6)


def test_parameters_read_back(tmp_path):
    values = {key: float(index + 1) for index, key in enumerate(model.PARAMETERS)}
    values["c3"] = -7.63153213e-05
    path = tmp_path / "model_parameters.txt"
    model.write_parameters(values, path)
    assert model.read_parameters(path) == pytest.approx(values)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("gain = 2.3\nrin = 5664\nf0 = 2.3e7\nq = 0.68\nslew_rate = 5e7\nc3 = -7e-5\n")
    with pytest.raises(ValueError, match="no value for density"):
        model.read_parameters(path)


@pytest.mark.parametrize("line", ["q 0.68", "quality = 0.68", "q = 0.6.8", "q ="])
def test_garbled_parameter_line_fails(tmp_path, line):
    path = tmp_path / "model_parameters.txt"
    path.write_text(f"gain = 2.3\nrin = 5664\nf0 = 2.3e7\n{line}\nslew_rate = 5e7\nc3 = -7e-5\ndensity = 5e-8\n")
    with pytest.raises(ValueError):
        model.read_parameters(path)
