"""The overload record: parsing of quad_overload's runs on a small fake folder."""

import pytest

from albis import overload

FIGURES = {"excursion_pct": 0.2, "excursion_mv": 2.8, "error_1us_pct": -0.17, "error_1us_mv": -2.38,
           "error_5us_pct": -0.11, "error_5us_mv": -1.54, "vblp_move_mv": -1.4, "vbln_move_mv": 1.4,
           "outp1_over_v": 2.25, "outn1_over_v": 0.147, "room1_mv": 147, "over_v": 1.8, "recovery1_us": 0.04}


def write_run(folder, corner, cdec, scale=1.0, drop=(), text=""):
    case = folder / corner / "spec" / "quad_overload" / f"{corner}_cdec_{cdec}"
    case.mkdir(parents=True)
    lines = [f"{name} = {value * scale if name.endswith('pct') else value}" for name, value in FIGURES.items()
             if name not in drop]
    (case / "run.log").write_text("\n".join(lines) + "\n" + text)
    (folder / f"{corner}.exit").write_text("0\n")


def fake(folder, corners=overload.CORNERS):
    for corner in corners:
        write_run(folder, corner, "1u")
        write_run(folder, corner, "10u", scale=0.2)


def table_rows(path):
    return [line for line in path.read_text().splitlines() if line.startswith("| ") and "Corner" not in line]


def test_record_has_a_row_for_each_corner_and_decoupling(tmp_path):
    print("overload: record of a fake run", flush=True)
    fake(tmp_path)
    out = tmp_path / "overload.md"
    overload.record(tmp_path, out, "signoff sim benches/blocks.toml quad_overload --corner C")
    rows = table_rows(out)
    assert len(rows) == 8
    assert rows[0].startswith("| tt | 1 uF | 0.2000 |")
    assert rows[1].startswith("| tt | 10 uF | 0.0400 |")
    text = out.read_text()
    assert "10 uF is the smallest decoupling run that keeps its largest excursion within 0.1 %" in text
    assert "10 uF is the smallest decoupling run that keeps its error 1 us after release within 0.1 %" in text
    assert "At no corner does an output of channel 1 come within 50 mV of a rail" in text


def test_none_of_the_decouplings_is_said_plainly(tmp_path):
    for corner in overload.CORNERS:
        write_run(tmp_path, corner, "1u", scale=2)
        write_run(tmp_path, corner, "10u", scale=1)
    out = tmp_path / "overload.md"
    overload.record(tmp_path, out, "signoff sim")
    assert "none of the decouplings run (1 uF and 10 uF) keeps its largest excursion" in out.read_text()


def test_channel_that_never_recovers_is_recorded(tmp_path):
    fake(tmp_path, corners=("tt",))
    case = tmp_path / "tt" / "spec" / "quad_overload" / "tt_cdec_1u"
    case.joinpath("run.log").unlink()
    case.rmdir()
    write_run(tmp_path, "tt", "1u", drop=("recovery1_us",),
              text="quad_overload: channel 1 did not recover: OUTP or OUTN is still 45 mV from its rest level\n")
    out = tmp_path / "overload.md"
    overload.record(tmp_path, out, "signoff sim", corners=("tt",))
    assert "none within the run" in table_rows(out)[0]


def test_missing_figure_fails(tmp_path):
    fake(tmp_path, corners=("tt",))
    write_run(tmp_path, "ss_cold", "1u", drop=("error_5us_mv",))
    with pytest.raises(ValueError, match="error_5us_mv"):
        overload.record(tmp_path, tmp_path / "overload.md", "signoff sim", corners=("tt", "ss_cold"))


def test_missing_recovery_without_its_failure_print_fails(tmp_path):
    write_run(tmp_path, "tt", "1u", drop=("recovery1_us",))
    with pytest.raises(ValueError, match="recovery1_us"):
        overload.record(tmp_path, tmp_path / "overload.md", "signoff sim", corners=("tt",))


def test_missing_corner_folder_fails(tmp_path):
    fake(tmp_path, corners=("tt", "ss_cold", "ss_hot"))
    with pytest.raises(FileNotFoundError, match="ff_hot"):
        overload.record(tmp_path, tmp_path / "overload.md", "signoff sim")


def test_run_without_cdec_fails(tmp_path):
    (tmp_path / "tt" / "spec" / "quad_overload" / "tt").mkdir(parents=True)
    (tmp_path / "tt.exit").write_text("0\n")
    with pytest.raises(ValueError, match="cdec"):
        overload.record(tmp_path, tmp_path / "overload.md", "signoff sim", corners=("tt",))
