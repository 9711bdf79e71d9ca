"""Pile-up, INL and the inputs of the linearity record."""

import shutil
import sys

import numpy as np
import pytest
from scipy.optimize import minimize_scalar

from albis import linearity, raw
from albis.pulse import crrc4

PEAKING = 250e-9
FIRST = 10e-6


def two_pulses(gap, step=0.5e-9):
    """A record of the lone pulse, then two unit pulses `gap` apart on a 1.2 V level."""
    starts = np.array([FIRST, FIRST + gap])
    time = np.arange(0, FIRST + 4e-6, step)
    wave = 1.2 + crrc4(time - linearity.LONE_START, PEAKING)
    for start in starts:
        wave += crrc4(time - start, PEAKING)
    return time, wave, starts


def summed_peak(starts, low, high):
    """Largest value of the sum of unit pulses within [low, high], by a bounded search."""
    found = minimize_scalar(lambda moment: -sum(float(crrc4(moment - start, PEAKING)) for start in starts),
                            bounds=(low, high), method="bounded", options={"xatol": 1e-14})
    return -found.fun


def test_two_resolved_pulses_shift_each_other():
    print("linearity: two pulses 400 ns apart", flush=True)
    time, wave, starts = two_pulses(400e-9)
    first = summed_peak(starts, starts[0] + 200e-9, starts[0] + 300e-9)
    second = summed_peak(starts, starts[1] + 200e-9, starts[1] + 300e-9)
    figures = linearity.train_figures(time, wave, starts)
    assert figures["height"] == pytest.approx(1.0, abs=1e-6)
    assert figures["delay"] == pytest.approx(PEAKING, abs=0.1e-9)
    assert figures["lost"] == 0 and figures["found"] == 2
    assert figures["mean"] == pytest.approx(50 * (first + second - 2), abs=1e-4)
    assert figures["largest"] == pytest.approx(100 * (max(first, second) - 1), abs=1e-4)


def test_two_merged_pulses_lose_one():
    print("linearity: two pulses 100 ns apart", flush=True)
    time, wave, starts = two_pulses(100e-9)
    merged = summed_peak(starts, starts[0] + 200e-9, starts[1] + 300e-9)
    figures = linearity.train_figures(time, wave, starts)
    assert figures["lost"] == 50 and figures["found"] == 1
    assert figures["mean"] == pytest.approx(100 * (merged - 1), abs=1e-4)
    assert figures["largest"] == figures["mean"]


@pytest.mark.parametrize("gap, lost", [(265e-9, 50), (285e-9, 0)])
def test_pulses_merge_below_275_ns(gap, lost):
    time, wave, starts = two_pulses(gap)
    assert linearity.train_figures(time, wave, starts)["lost"] == lost


def test_poisson_train_repeats_for_its_seed():
    print("linearity: Poisson trains", flush=True)
    train = linearity.poisson_starts(1e6, 300, seed=1)
    assert np.array_equal(train, linearity.poisson_starts(1e6, 300, seed=1))
    assert not np.array_equal(train, linearity.poisson_starts(1e6, 300, seed=2))
    assert train.size == 300 and np.all(np.diff(train) >= 0)
    assert np.allclose(train / linearity.TICK, np.round(train / linearity.TICK))
    assert np.mean(np.diff(train)) == pytest.approx(1e-6, rel=0.2)


def test_pwl_vertices_hold_every_peak():
    starts = linearity.poisson_starts(2e6, 20)
    time, values = linearity.pileup_record(starts)
    assert np.all(np.diff(time) > 0)
    peaks = np.searchsorted(time, starts + PEAKING)
    assert time[peaks] == pytest.approx(starts + PEAKING, abs=1e-15)
    assert values[peaks[0]] >= 0.35


def test_inl_of_a_straight_line_is_zero():
    amplitudes = linearity.SWEEP
    percent, deviation = linearity.curve(amplitudes, 2 * amplitudes + 0.01)
    assert percent == pytest.approx(0, abs=1e-9)
    assert np.max(np.abs(deviation)) == pytest.approx(0, abs=1e-9)


def test_inl_of_a_cubic():
    print("linearity: INL of a cubic transfer", flush=True)
    amplitudes = linearity.SWEEP
    peaks = 2 * amplitudes - 0.01 * amplitudes**3
    slope = np.mean((amplitudes - amplitudes.mean()) * (peaks - peaks.mean())) / np.var(amplitudes)
    residual = peaks - peaks.mean() - slope * (amplitudes - amplitudes.mean())
    percent, deviation = linearity.curve(amplitudes, peaks)
    assert percent == pytest.approx(100 * np.max(np.abs(residual)) / 1.4, rel=1e-9)
    assert deviation == pytest.approx(100 * residual / 1.4, abs=1e-12)
    # the ends bend away from the line the same way, the middle the other way
    assert deviation[0] < 0 and deviation[-1] < 0 and deviation[70] > 0


@pytest.fixture
def corner_folder(simulated, tmp_path):
    """A corner folder with valid inputs: the pulse-train case as the transistors' run."""
    folder = tmp_path / "tt"
    folder.mkdir()
    shutil.copy(simulated / "pulse_train.raw", folder / "inl.raw")
    (folder / "inl.log").write_text("inl: input 0.10000 V, output 0.20000 V\ninl_pct = 0.434524\n")
    (folder / "model_parameters.txt").write_text(
        "gain = 2.35\nrin = 5664\nf0 = 2.3e7\nq = 0.68\nslew_rate = 5e7\nc3 = -7.6e-05\ndensity = 4.95e-08\n")
    return folder


def test_transistors_read_their_eight_points(corner_folder):
    measured = linearity.transistors(corner_folder)
    assert measured["inl"] == pytest.approx(0.434524)
    assert measured["inputs"] == pytest.approx(linearity.EIGHT, abs=1e-5)


def test_missing_parameter_file_fails(corner_folder):
    (corner_folder / "model_parameters.txt").unlink()
    with pytest.raises(FileNotFoundError):
        linearity.corner(corner_folder)


def test_garbled_parameter_line_fails(corner_folder):
    path = corner_folder / "model_parameters.txt"
    path.write_text(path.read_text().replace("q = 0.68", "q 0.68"))
    with pytest.raises(ValueError, match="can't read"):
        linearity.corner(corner_folder)


def test_truncated_raw_fails(corner_folder):
    data = (corner_folder / "inl.raw").read_bytes()
    (corner_folder / "inl.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(raw.RawFileError):
        linearity.corner(corner_folder)


@pytest.mark.parametrize("log", ["inl_pct = 0.4x\n", "inl_slope = 2\n", "inl_pct = 0.5\n"])
def test_unread_or_disagreeing_log_fails(corner_folder, log):
    (corner_folder / "inl.log").write_text(log)
    with pytest.raises(ValueError):
        linearity.corner(corner_folder)


def test_failed_corner_is_recorded(tmp_path, monkeypatch):
    print("linearity: a corner without inputs", flush=True)
    record = tmp_path / "linearity.md"
    monkeypatch.setattr(sys, "argv", ["linearity", str(tmp_path), "--corners", "tt", "--record", str(record),
                                      "--inl-plot", str(tmp_path / "inl.png"),
                                      "--pileup-plot", str(tmp_path / "pileup.png")])
    with pytest.raises(SystemExit) as stopped:
        linearity.main()
    assert stopped.value.code == 1
    text = record.read_text()
    assert "## Failures" in text and "model_parameters.txt" in text
    assert not (tmp_path / "inl.png").exists()
