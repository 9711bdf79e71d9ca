"""INL fit and worst-value picks."""

import numpy as np
import pytest

from albis import inl


def test_worst_keeps_sign_in_both_orders():
    print("worst: two orders", flush=True)
    assert inl.worst([0.1, -0.3]) == -0.3
    assert inl.worst([-0.3, 0.1]) == -0.3
    assert inl.worst([0.2, -0.05, 0.4]) == 0.4
    assert inl.worst([0.4, -0.05, 0.2]) == 0.4


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        inl.worst([])


def test_straight_line_has_no_inl():
    amplitudes = np.arange(8) * 0.1
    percent, slope, offset = inl.inl(amplitudes, 2 * amplitudes + 0.01)
    assert percent == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(2.0)
    assert offset == pytest.approx(0.01)


def test_single_error_against_hand_value():
    amplitudes = np.arange(8) * 0.1
    peaks = 2 * amplitudes
    peaks[3] += 0.007
    percent, _, _ = inl.inl(amplitudes, peaks)
    assert percent == pytest.approx(0.434524, rel=1e-4)


def test_pulse_train_from_raw(simulated):
    inputs, outputs = inl.pulse_train(simulated / "pulse_train.raw", 2e-6, 2.5e-6, 8)
    assert inputs == pytest.approx(np.arange(8) * 0.1, abs=1e-5)
    assert outputs[3] == pytest.approx(0.607, abs=1e-4)
    percent, slope, _ = inl.inl(inputs, outputs)
    assert percent == pytest.approx(0.434524, rel=2e-3)
    assert slope == pytest.approx(2.0, rel=1e-3)


# Trains of tests/cases: name, programmed first and last amplitude, INL and slope tolerance
SIGNED_TRAINS = [("negative_rising", 0.0, -0.7, 0.434524, 1e-3), ("negative_falling", 0.0, -0.7, 0.434524, 1e-3),
                 ("mixed_rising", -0.35, 0.35, 0.363095, 1e-2), ("mixed_falling", -0.35, 0.35, 0.363095, 1e-2)]


@pytest.mark.parametrize("name, first, last, expected, slope_tolerance", SIGNED_TRAINS)
def test_signed_train_keeps_its_inl(simulated, name, first, last, expected, slope_tolerance):
    print(f"inl: {name}", flush=True)
    inputs, outputs = inl.pulse_train(simulated / f"{name}.raw", 2e-6, 2.5e-6, 8)
    assert sorted(inputs) == pytest.approx(min(first, last) + np.arange(8) * 0.1, abs=1e-5)
    inl.check_train(inputs, first, last)
    percent, slope, _ = inl.inl(inputs, outputs)
    assert percent == pytest.approx(expected, rel=2e-3)
    assert slope == pytest.approx(2.0, rel=slope_tolerance)


def test_train_read_with_one_sign_fails():
    print("inl: a negative train read as positive", flush=True)
    with pytest.raises(ValueError, match="do not span"):
        inl.check_train(np.zeros(8), 0.0, -0.7)


def test_train_short_of_its_range_fails():
    with pytest.raises(ValueError, match="do not span"):
        inl.check_train(np.arange(8) * 0.05, 0.0, 0.7)


def test_train_with_two_pulses_clear_of_zero_fails():
    with pytest.raises(ValueError, match="clear of zero"):
        inl.check_train([0.0, 0.001, -0.7, 0.0, 0.7], -0.7, 0.7)


def test_empty_range_fails():
    with pytest.raises(ValueError, match="empty"):
        inl.check_train([0.0, 0.0, 0.0], 0.3, 0.3)
