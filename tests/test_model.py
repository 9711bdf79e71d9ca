"""Fits of the behavioural model's parameters."""

import numpy as np
import pytest

from albis import model, model_modes, modes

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


@pytest.mark.parametrize("name, wanted", [("positive", [0.35, 0.7]), ("negative", [-0.35, -0.7]),
                                          ("bipolar", [0.175, 0.35, -0.175, -0.35]), ("wide", [0.7, 1.4])])
def test_mode_amplitudes_are_half_and_full_scale(name, wanted):
    print(f"model: amplitudes of the {name} mode", flush=True)
    assert model.mode_amplitudes(modes.mode(name)) == pytest.approx(wanted)


@pytest.mark.parametrize("text, name", [("0", "positive"), ("1.0", "negative"), ("2", "bipolar"), ("3.0", "wide")])
def test_mode_index_selects_the_mode(text, name):
    assert model.selected_mode(text).name == name


def test_no_mode_leaves_the_comparison_out():
    assert model.selected_mode(None) is None
    assert model.selected_mode("") is None


@pytest.mark.parametrize("text", ["4", "-1", "1.5", "wide", "nan", "inf"])
def test_unknown_mode_fails(text):
    with pytest.raises(ValueError):
        model.selected_mode(text)


def test_model_deck_sets_the_mode_pins_after_the_fixture():
    values = {key: 1.0 for key in model.PARAMETERS}
    plain = model.model_deck("plain", values, "bfe fe 0 v = {vfe}", "tran 1n 1u")
    assert ".param vblp" not in plain and "v(vblp)" not in plain
    assert "save v(outp) v(outn) v(fe)\ntran 1n 1u\nwrite plain.raw v(fe) v(outp) v(outn)\n" in plain
    wide = model.model_deck("wide", values, "bfe fe 0 v = {vfe}", "tran 1n 1u", mode=modes.mode("wide"))
    assert wide.index("fixture.spice") < wide.index(".param vblp=0.5 vbln=1.9")
    assert "write wide.raw v(fe) v(outp) v(outn) v(vblp) v(vbln)" in wide


def test_mode_train_peaks_keep_their_signs(simulated):
    bipolar = modes.mode("bipolar")
    heights = model.mode_peaks(simulated / "mode_train.raw", bipolar, model.mode_amplitudes(bipolar))
    assert heights == pytest.approx([0.35, 0.7, -0.351, -0.7], abs=2e-5)


def test_mode_train_on_other_pins_fails(simulated):
    bipolar = modes.mode("bipolar")
    with pytest.raises(ValueError, match="vblp sits at 0.85"):
        model.mode_peaks(simulated / "mode_wrong_pins.raw", bipolar, model.mode_amplitudes(bipolar))


def write_mode_run(folder, corner, index, error=0.17, gain=2.3):
    """A run folder of the model bench as signoff leaves it, with peaks twice the pulses less 0.2 %."""
    mode = modes.MODES[index]
    where = folder / f"{corner}_mode_{index}.0"
    where.mkdir()
    lines = ["model: fitting"]
    for number, amplitude in enumerate(model.mode_amplitudes(mode), 1):
        lines += [f"mode_pulse{number}_v = {amplitude:g}", f"mode_pulse{number}_transistors_v = {2 * amplitude:g}",
                  f"mode_pulse{number}_model_v = {1.996 * amplitude:g}", f"mode_pulse{number}_error_pct = -0.2"]
    lines += [f"mode_index = {index}", "mode_error_pct = 0.2", f"error_pct = {error}"]
    (where / "command.log").write_text("\n".join(lines) + "\n")
    values = {key: 1.0 for key in model.PARAMETERS}
    model.write_parameters(dict(values, gain=gain), where / "model_parameters.txt")
    return where


def test_mode_record_holds_every_mode_and_corner(tmp_path):
    print("model_modes: record of eight runs", flush=True)
    for corner in ("tt", "ss_cold"):
        for index in range(len(modes.MODES)):
            write_mode_run(tmp_path, corner, index)
    runs = model_modes.collect(tmp_path, ["tt", "ss_cold"])
    assert len(runs) == 8
    assert [pulse[0] for pulse in runs[("ss_cold", "bipolar")][2]] == pytest.approx([0.175, 0.35, -0.175, -0.35])
    record = tmp_path / "model_modes.md"
    model_modes.write_record(record, runs, ["tt", "ss_cold"], 215)
    text = record.read_text()
    assert text.count("\n| wide |") == 4 and text.count("\n| bipolar |") == 8
    assert "It took 3 min 35 s." in text and "0.170 % at tt" in text


def test_mode_record_without_a_run_fails(tmp_path):
    for index in range(len(modes.MODES) - 1):
        write_mode_run(tmp_path, "tt", index)
    with pytest.raises(FileNotFoundError, match="tt wide"):
        model_modes.collect(tmp_path, ["tt"])


def test_mode_record_with_a_lost_figure_fails(tmp_path):
    for index in range(len(modes.MODES)):
        where = write_mode_run(tmp_path, "tt", index)
    log = where / "command.log"
    log.write_text(log.read_text().replace("mode_pulse2_model_v", "mode_pulse2_modelled_v"))
    with pytest.raises(ValueError, match="prints no mode_pulse2_model_v"):
        model_modes.collect(tmp_path, ["tt"])


def test_mode_record_with_different_fits_fails(tmp_path):
    for index in range(len(modes.MODES)):
        write_mode_run(tmp_path, "tt", index, gain=2.31 if index == 2 else 2.3)
    with pytest.raises(ValueError, match="same fit"):
        model_modes.collect(tmp_path, ["tt"])
