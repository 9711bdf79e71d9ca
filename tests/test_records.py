"""Records: printed figures, sample groups and spreads."""

import numpy as np
import pytest

from albis import records


def write_log(folder, name, text):
    folder = folder / name
    folder.mkdir()
    (folder / "run.log").write_text(text)


def test_figures_read_printed_values(tmp_path):
    print("records: printed figures", flush=True)
    log = tmp_path / "run.log"
    log.write_text("error_mv = 2.958e+00\nrest_p_mv = -1.5\nnote = none\nerror_mv = 3.5\n"
                   "late_p              =  8.49e-01 from= 1e-06\n")
    found = records.figures(log)
    assert found["error_mv"] == [2.958, 3.5]
    assert found["rest_p_mv"] == [-1.5]
    assert "note" not in found
    assert "late_p" not in found


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        records.figures(tmp_path / "run.log")


def test_samples_group_by_case(tmp_path):
    print("records: sample groups", flush=True)
    write_log(tmp_path, "ss_cold_thold_5u_sample_1", "error_mv = 4\n")
    write_log(tmp_path, "ss_cold_thold_5u_sample_2", "error_mv = -6\n")
    write_log(tmp_path, "ss_cold_thold_0.5u_sample_1", "error_mv = 1\n")
    groups = records.sampled(tmp_path, "error_mv")
    assert sorted(groups) == ["ss_cold_thold_0.5u", "ss_cold_thold_5u"]
    assert list(groups["ss_cold_thold_5u"]) == [4, -6]


def test_sample_without_figure_fails(tmp_path):
    write_log(tmp_path, "tt_sample_1", "error_mv = 4\n")
    write_log(tmp_path, "tt_sample_2", "ngspice: timestep too small\n")
    with pytest.raises(ValueError):
        records.sampled(tmp_path, "error_mv")


def test_folder_that_is_no_sample_fails(tmp_path):
    write_log(tmp_path, "tt", "error_mv = 4\n")
    with pytest.raises(ValueError):
        records.sampled(tmp_path, "error_mv")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        records.sampled(tmp_path, "error_mv")


def test_spread_takes_the_farther_edge_in_both_signs():
    print("records: spread", flush=True)
    mean, sigma, edge = records.spread([1, 2, 3, 4, 5])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(np.sqrt(2.5))
    assert edge == pytest.approx(3 + 3 * np.sqrt(2.5))
    mean, sigma, edge = records.spread([-5, -4, -3, -2, -1])
    assert edge == pytest.approx(-3 - 3 * np.sqrt(2.5))


def test_spread_of_one_sample_fails():
    with pytest.raises(ValueError):
        records.spread([1.0])


def test_crossing_log_without_exit_fails(tmp_path):
    (tmp_path / "pulse.log").write_text("== ss_cold_bcs\npulse ss_cold_bcs: vdiff_peak=0.69\n")
    with pytest.raises(ValueError):
        records.crossings(tmp_path, tmp_path / "out.md")


def test_quad_records_read_every_channel_and_decoupling(tmp_path):
    print("records: four-channel mismatch and crosstalk", flush=True)
    runs = tmp_path / "mismatch" / "tt" / "spec" / "quad_baseline"
    runs.mkdir(parents=True)
    for sample, offset in ((1, 0.0), (2, 20.0)):
        text = "".join(f"error_{side}{channel}_mv = {offset + channel}\n"
                       for side in "pn" for channel in range(1, 5))
        write_log(runs, f"tt_sample_{sample}", text + f"error_p_mv = {offset + 4}\nerror_n_mv = {-offset - 4}\n")
    write_log(runs, "tt", "error_p_mv = 4\nerror_n_mv = -4\n")
    (tmp_path / "mismatch" / "tt.exit").write_text("1\n")
    records.quad_mismatch(tmp_path / "mismatch", tmp_path / "quad_mismatch.md")
    table = (tmp_path / "quad_mismatch.md").read_text()
    assert "| tt | OUTP | 2 | 24.00 | 1 | 12.50 |" in table
    assert "| tt | OUTN | 2 | -24.00 | 1 | 12.50 |" in table
    assert "exited with 1 at tt" in table

    for name, one in (("tt_cdec_1u", 0.004), ("tt_cdec_0", 0.2), ("tt_cdec_100n", 0.02)):
        write_log(tmp_path, name, f"crosstalk_one_pct = {one}\ncrosstalk_three_pct = {3 * one}\nvdiff_peak = 1.4\n")
    records.crosstalk(tmp_path, tmp_path / "crosstalk.md", "signoff sim")
    rows = [line for line in (tmp_path / "crosstalk.md").read_text().splitlines() if line.startswith("| ")]
    assert [row.split(" | ")[0] for row in rows[1:]] == ["| none", "| 100 nF", "| 1 uF"]
    assert "| 0.2000 | 0.6000 |" in rows[1]


def margin_logs(folder, skip=None):
    for netlist, offset in (("schematic", 0.0), ("signoff", 8.0), ("own", 1.0)):
        for corner, base in (("tt", 62.0), ("ss_cold", 66.0), ("ss_hot", 65.0), ("ff_hot", 58.0)):
            for bench, text in (("loop_fda", "pm_dm_deg = {a}\npm_cm_deg = {b}\n"),
                                ("loop_ni", "pm_p_deg = {a}\npm_n_deg = {b}\n")):
                if (netlist, bench, corner) == skip:
                    text = "ngspice: timestep too small\n"
                path = folder / netlist / "spec" / bench / corner
                path.mkdir(parents=True)
                (path / "run.log").write_text(text.format(a=base + offset, b=base + offset - 3.0))


def test_margins_table_has_each_netlist_and_corner(tmp_path):
    print("records: margins on three netlists", flush=True)
    margin_logs(tmp_path)
    out = tmp_path / "margins.md"
    records.margins(tmp_path, out)
    rows = [line for line in out.read_text().splitlines() if line.startswith("| pm_")]
    assert len(rows) == 12
    assert rows[0] == "| pm_fda | schematics | 62.0 | 66.0 | 65.0 | 58.0 |"
    assert rows[1] == "| pm_fda | signoff's extraction | 70.0 | 74.0 | 73.0 | 66.0 |"
    assert rows[5] == "| pm_cm | project's extraction | 60.0 | 64.0 | 63.0 | 56.0 |"


def test_margins_without_a_figure_fail(tmp_path):
    margin_logs(tmp_path, skip=("signoff", "loop_ni", "ff_hot"))
    with pytest.raises(ValueError):
        records.margins(tmp_path, tmp_path / "margins.md")


def test_netlists_name_the_drawn_leaves(tmp_path):
    print("records: the netlists a configuration simulates", flush=True)
    config = tmp_path / "config.toml"
    head = '[library]\ncells = ["a", "b", "c"]\nschematic = "x"\n'
    config.write_text(head)
    assert records.netlists(config) == "the schematics of every leaf"
    config.write_text(head + '[[cell]]\nname = "c"\nlayout = "c.gds"\n[[cell]]\nname = "a"\nlayout = "a.gds"\n'
                      '[[cell]]\nname = "b"\nparasitics = "c"\n')
    assert records.netlists(config) == "the project's extraction of the drawn c and a, the schematics elsewhere"
    config.write_text(head + "".join(f'[[cell]]\nname = "{name}"\nlayout = "{name}.gds"\n' for name in "bac"))
    assert records.netlists(config) == "the project's extraction of every leaf"


def test_netlists_of_a_configuration_without_cells_fail(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[library]\nschematic = "x"\n')
    with pytest.raises(ValueError):
        records.netlists(config)


def drawn_leaf(tmp_path, checks, figures):
    import json

    import klayout.db as db
    (tmp_path / "runs" / "leaf").mkdir(parents=True)
    (tmp_path / "runs" / "leaf" / "report.json").write_text(json.dumps({"checks": checks, "figures": figures}))
    drawing = db.Layout()
    top = drawing.create_cell("leaf")
    top.shapes(drawing.layer(8, 0)).insert(db.DBox(0, 0, 12.5, 4.0))
    drawing.write(str(tmp_path / "leaf.gds"))


def test_layout_record_takes_size_area_and_wiring(tmp_path):
    print("records: a drawn leaf's size, area and wiring", flush=True)
    checks = {name: {"status": "pass"} for name in ("drc", "lvs", "pex")}
    drawn_leaf(tmp_path, checks, {"leaf.area_um2": 50.0, "leaf.wiring_fF": 12.34})
    records.layout(tmp_path / "runs", ["leaf"], tmp_path, tmp_path / "layout.md")
    row = (tmp_path / "layout.md").read_text().splitlines()[-1]
    assert row == "| leaf | 12.50 x 4.00 | 50 | 12.3 | pass | pass | pass |"


def test_layout_record_without_pex_fails(tmp_path):
    checks = {name: {"status": "pass"} for name in ("drc", "lvs")}
    drawn_leaf(tmp_path, checks, {"leaf.area_um2": 50.0, "leaf.wiring_fF": 12.34})
    with pytest.raises(ValueError):
        records.layout(tmp_path / "runs", ["leaf"], tmp_path, tmp_path / "layout.md")


def test_layout_record_of_a_leaf_never_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        records.layout(tmp_path, ["leaf"], tmp_path, tmp_path / "layout.md")


def test_mismatch_record_reads_every_mode(tmp_path):
    print("records: baseline mismatch in every mode", flush=True)
    for mode in ("positive", "negative", "bipolar", "wide"):
        runs = tmp_path / "mismatch" / mode / "tt" / "spec" / "baseline"
        runs.mkdir(parents=True)
        for sample, error in ((1, 1.0), (2, 3.0)):
            write_log(runs, f"tt_sample_{sample}", f"error_p_mv = {error}\nerror_n_mv = {-error}\n")
        write_log(runs, "tt_vbln_1.2_vblp_1.2", "error_p_mv = 50\nerror_n_mv = 50\n")
    records.mismatch(tmp_path / "mismatch", tmp_path / "mismatch.md", None)
    table = (tmp_path / "mismatch.md").read_text()
    assert "| wide | tt | OUTP | 2 | 2.00 | 1.41 | 6.24 |" in table
    assert "| negative | tt | OUTN | 2 | -2.00 | 1.41 | -6.24 |" in table


def test_mismatch_record_needs_every_mode(tmp_path):
    (tmp_path / "mismatch" / "positive").mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        records.mismatch(tmp_path / "mismatch", tmp_path / "mismatch.md", None)
