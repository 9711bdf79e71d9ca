"""Tables of the datasheet and the README."""

import pytest

from albis import datasheet

ROOT = datasheet.Path(__file__).resolve().parent.parent


def test_tables_read_every_table_and_skip_rules():
    text = "intro\n| A | B |\n|---|---|\n| 1 | 2 |\n\nmore\n| C |\n|:-:|\n| 3 |\n"
    assert datasheet.tables(text) == [[["A", "B"], ["1", "2"]], [["C"], ["3"]]]


def test_record_without_stamp_fails(tmp_path):
    path = tmp_path / "run.md"
    path.write_text("# Run\n\n| A |\n|---|\n| 1 |\n")
    with pytest.raises(ValueError):
        datasheet.record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.record(tmp_path / "absent.md")


def test_missing_signoff_run_stops_with_one_line(tmp_path, capsys):
    status = datasheet.main(["--signoff", str(tmp_path / "signoff"), "--out", str(tmp_path / "sheet.md")])
    error = capsys.readouterr().err
    assert status == 1
    assert error.count("\n") == 1 and "make corners" in error
    assert not (tmp_path / "sheet.md").exists()


def test_readme_table_is_the_datasheets():
    readme = (ROOT / "README.md").read_text()
    inside = readme.split(datasheet.README_START)[1].split(datasheet.README_END)[0]
    sheet = (ROOT / "doc" / "datasheet.md").read_text()
    print("datasheet: comparing the README's results table with doc/datasheet.md")
    assert datasheet.tables(inside)[0] in datasheet.tables(sheet)
