"""Reading the ranges runs."""

import shutil
from pathlib import Path

import pytest

from albis import ranges
from albis.modes import mode

CASES = Path(__file__).parent / "cases"


def make_run(folder, deck="ranges_head.txt", log="ranges_run.log"):
    folder.mkdir(parents=True)
    shutil.copy(CASES / deck, folder / "run.sp")
    shutil.copy(CASES / log, folder / "run.log")
    return folder


def test_figures_read_measures_and_prints():
    print("ranges: printed figures", flush=True)
    found = ranges.figures(CASES / "ranges_run.log")
    assert found["vdiff_rest"] == pytest.approx(-1.396103)
    assert found["full_margin_fda_xmt1"] == pytest.approx(0.08873912)
    assert found["full_margin_fda_xmi2"] == 1.75
    assert found["step_slope_vdiff_max"] == pytest.approx(52.94632)
    assert "full_margin_fda_xmt2" not in found
    assert "note" not in found


def test_header_reads_corner_and_parameters():
    print("ranges: deck header", flush=True)
    process, vdd, params = ranges.header(CASES / "ranges_head.txt")
    assert (process, vdd) == ("ss", 3.0)
    assert params == {"vdd": 3.0, "amp": 1.4, "devices": 0.0, "vbln": 1.9, "vblp": 0.5}


def test_mode_ends_lie_away_from_the_baseline():
    assert mode("positive").ends() == [0.7]
    assert mode("negative").ends() == [-0.7]
    assert mode("bipolar").ends() == [0.35, -0.35]
    assert mode("wide").ends() == [1.4]


def test_missing_margin_fails(tmp_path):
    print("ranges: missing figures", flush=True)
    folder = make_run(tmp_path / "run")
    run = ranges.Run(folder, "ss_cold", 3.0, {}, ranges.figures(folder / "run.log"))
    with pytest.raises(ValueError, match="full_margin_fda_xmt2"):
        run.value("full_margin_fda_xmt2")
    margin, stage, name = ranges.least(run, ranges.ITEMS[0], "full")
    assert (margin, stage, name) == (pytest.approx(0.08873912), "fda", "xmt1")
    with pytest.raises(ValueError):
        ranges.least(run, ranges.ITEMS[1], "full")


def test_missing_runs_fail(tmp_path):
    print("ranges: missing runs", flush=True)
    make_run(tmp_path / "wide" / "extracted" / "spec" / "ranges" / "ss_cold_amp_1.4_devices_0.0_vbln_1.9_vblp_0.5")
    with pytest.raises(FileNotFoundError, match="no run for positive schematic tt"):
        ranges.load(tmp_path)


def test_run_in_the_wrong_mode_fails(tmp_path):
    make_run(tmp_path / "positive" / "extracted" / "spec" / "ranges" / "ss_cold_amp_1.4_devices_0.0_vbln_1.9_vblp_0.5")
    with pytest.raises(ValueError, match="positive mode"):
        ranges.load(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ranges.figures(tmp_path / "run.log")


def test_devices_on_in_leave_out_wiring():
    print("ranges: devices on IN", flush=True)
    assert ranges.in_devices(CASES / "ranges_rnet.txt") == ["X68 (rppd)"]
