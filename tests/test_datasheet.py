import hashlib

import pytest

from clasp import datasheet
from clasp.datasheet import DatasheetError, pending, spec_table, stale_inputs
from clasp.waves import printed

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_spec_table_reads_each_row(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEAD + "| phase margin | at least 55 | 62.345 | deg | ff_hot vthr=0.35 | 62.345 | 67.141 | met on the schematic |\n"
                    "| model unity-gain bandwidth | at most 10 |  | % |  |  |  | not measured |\n")
    table = spec_table(path)
    assert table["phase margin"]["worst"] == "62.345"
    assert table["phase margin"]["where"] == "ff_hot vthr=0.35"
    assert table["model unity-gain bandwidth"]["status"] == "not measured"


@pytest.mark.parametrize("body", ["", "| phase margin | at least 55 | 62.345 | deg |\n"])
def test_garbled_spec_table_fails(tmp_path, body):
    path = tmp_path / "table.md"
    path.write_text(HEAD + body)
    with pytest.raises(DatasheetError):
        spec_table(path)


def test_printed_reads_figures_and_skips_prose(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("code = -3\noffset_untrimmed_mv = -1.25e0\nnote: code = many\n")
    assert printed(path) == {"code": -3.0, "offset_untrimmed_mv": -1.25}


def test_stale_inputs_finds_a_changed_source(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "a.sp").write_text("kept")
    (tmp_path / "b.sp").write_text("changed")
    report = {"inputs": {"a.sp": hashlib.sha256(b"kept").hexdigest(), "b.sp": hashlib.sha256(b"before").hexdigest(),
                         "build/x.gds": "0"}}
    assert stale_inputs(report) == ["b.sp"]


def test_pending_lists_rows_and_skips_comments(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open rows\nclasp:spec:model_ugb   the model is not built\n\n")
    assert pending(path)[2] == "| clasp:spec:model_ugb | the model is not built |"


def test_record_without_a_column_fails(tmp_path):
    path = tmp_path / "rejection.csv"
    path.write_text("corner,frequency_hz,transistors_db\ntt,10,88.8\n")
    with pytest.raises(DatasheetError):
        datasheet.read_record(path, ["corner", "frequency_hz", "transistors_db", "model_db"])


def test_rejection_table_needs_a_point_at_one_megahertz(tmp_path):
    path = tmp_path / "rejection.csv"
    rows = [f"{corner},{frequency},{90 - index},{90 - index}" for corner in datasheet.CORNERS
            for index, frequency in enumerate([10, 1e5, 5e6])]
    path.write_text("corner,frequency_hz,transistors_db,model_db\n" + "\n".join(rows) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.section_rejection(path)


def test_record_table_keeps_only_the_first_table_when_asked(tmp_path):
    record = tmp_path / "record.md"
    record.write_text("# r\n\n| a | b |\n|---|---|\n| 1 | 2 |\n\ntext\n\n| c |\n|---|\n| 3 |\n")
    assert datasheet.record_table(record, first=True) == ["| a | b |", "|---|---|", "| 1 | 2 |"]
    assert len(datasheet.record_table(record)) == 6


def test_record_without_a_commit_fails(tmp_path):
    record = tmp_path / "record.md"
    record.write_text("Made by `make x` on a tree.\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.made_on(record)
    record.write_text("Made by `make x`, on the tree of commit abc1234 with uncommitted changes.\n")
    assert datasheet.made_on(record) == "commit abc1234 with uncommitted changes"
    record.write_text("Made by `make x`, on the tree of commit abc1234. The run took 21 min.\n")
    assert datasheet.made_on(record) == "commit abc1234"
