"""Raw files that are cut short or garbled must fail."""

import pytest

from albis import raw
from albis.noise import total


def test_whole_file_reads(simulated):
    traces = raw.read(simulated / "crrc4_pulse.raw", ["time", "v(pos)"])
    assert len(traces["time"]) > 1000


def test_truncated_file_fails(simulated, tmp_path):
    data = (simulated / "crrc4_pulse.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(raw.RawFileError):
        raw.read(cut, ["time", "v(pos)"])


def test_garbled_header_fails(simulated, tmp_path):
    data = (simulated / "bare_noise.raw").read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(raw.RawFileError):
        total(garbled)


def test_garbled_body_fails(simulated, tmp_path):
    garbled = tmp_path / "junk.raw"
    garbled.write_bytes(b"\x89 not a raw file \x00\x01" * 50)
    with pytest.raises(raw.RawFileError):
        raw.read(garbled, ["time", "v(pos)"])


def test_missing_trace_fails(simulated):
    with pytest.raises(raw.RawFileError):
        raw.read(simulated / "crrc4_pulse.raw", ["time", "v(nothing)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawFileError):
        raw.read(tmp_path / "absent.raw", ["time"])
