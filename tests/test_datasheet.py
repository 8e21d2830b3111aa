import hashlib

import numpy as np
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


# trim bench samples and the trim record

UNTRIMMED = [-1.0, 0.5, 2.0]
WIDE = [0.1, 0.4, 0.7]
CODES = [(-32, 31), (3, 19), (4, 7)]
RISE = [100.0, 120.0, 110.0]


def sample_figures(index):
    figures = {
        "code": CODES[index][0], "code_n": CODES[index][1], "offset_untrimmed_mv": UNTRIMMED[index],
        "offset_untrimmed_search_mv": UNTRIMMED[index], "offset_untrimmed_wide_mv": 3.0 + index,
        "offset_mv": 0.2, "offset_wide_mv": WIDE[index], "offset_ends_mv": 0.5, "settle_rise_ns": RISE[index],
        "settle_fall_ns": 90.0, "step_mv": 0.5, "peak_idd_ma": 1.1,
    }
    for level in datasheet.LEVELS:
        figures[f"untrimmed_{level}_mv"] = UNTRIMMED[index] + level / 1000
        figures[f"residual_{level}_mv"] = WIDE[index] * (1 if level == 650 else 0.5)
    return figures


def trim_run(tmp_path, numbers=(1, 2, 3), change=None):
    for index, number in enumerate(numbers):
        folder = tmp_path / "trim" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        figures = sample_figures(index)
        if change and number in change:
            figures = change[number](figures)
        lines = ["ngspice output", *(f"{name} = {value:.6g}" for name, value in figures.items())]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_trim_samples_give_mean_sigma_and_range(tmp_path):
    samples = datasheet.trim_runs(trim_run(tmp_path), 3)
    lines = datasheet.section_offsets(samples)
    assert "| line offset at thr = 0.275 V | before trim | +0.50 mV | 1.50 mV | -1.00 to +2.00 mV |" in lines
    assert ("| worst residual over thr = 0.2 to 0.8 V in 0.05 V steps | after both trims | 0.400 mV | 0.300 mV "
            "| 0.100 to 0.700 mV |") in lines
    assert ("| line offset at thr = 0.8 V, where the NMOS pair's code is searched | before trim | +1.30 mV | 1.50 mV "
            "| -0.20 to +2.80 mV |") in lines
    assert "| NMOS pair's code (n5..n0), searched at thr = 0.8 V | +19.0 | 12.0 | +7 to +31 |" in lines
    assert any(line.startswith("| settling of the 0.2 to 0.8 V step") and "| 110.0 ns | 10.0 ns | 100.0 to 120.0 ns |"
               in line for line in lines)
    assert lines[-1] == "1 of the 3 samples ended a search at a rail (code -32 or +31)."


def test_trim_samples_are_taken_in_number_order(tmp_path):
    numbers = [2, 10, 1] + list(range(3, 10))
    run = tmp_path
    for number in numbers:
        folder = run / "trim" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        figures = sample_figures(0) | {"offset_untrimmed_mv": float(number)}
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    samples = datasheet.trim_runs(run, 10)
    assert [values["offset_untrimmed_mv"] for values in samples] == list(range(1, 11))


@pytest.mark.parametrize("numbers, count", [((1, 3), 3), ((1, 2, 3), 30), ((0, 1, 2), 3)])
def test_a_missing_trim_sample_fails(tmp_path, numbers, count):
    with pytest.raises(DatasheetError):
        datasheet.trim_runs(trim_run(tmp_path, numbers), count)


@pytest.mark.parametrize("name", ["code_n", "residual_650_mv", "untrimmed_800_mv", "offset_wide_mv", "settle_fall_ns"])
def test_a_sample_without_a_figure_fails(tmp_path, name):
    def drop(figures):
        return {key: value for key, value in figures.items() if key != name}

    with pytest.raises(DatasheetError, match=name):
        datasheet.trim_runs(trim_run(tmp_path, change={2: drop}), 3)


def test_a_sample_with_a_figure_not_a_number_fails(tmp_path):
    with pytest.raises(DatasheetError, match="offset_mv"):
        datasheet.trim_runs(trim_run(tmp_path, change={3: lambda figures: figures | {"offset_mv": float("nan")}}), 3)


def test_offset_plot_is_written(tmp_path):
    samples = datasheet.trim_runs(trim_run(tmp_path), 3)
    datasheet.offset_plot(samples, 0.8, tmp_path)
    assert (tmp_path / "offset_thr.png").stat().st_size > 1000


def record_rows(seeds=(1, 2, 3)):
    """Seed 1 is worst at 0.65 V and negative, seed 2 at 0.2 V and positive, seed 3 at a rail."""
    rows = []
    for seed in seeds:
        row = {"seed": seed, "offset_mv": 1.0 * seed, "offset_n_mv": -1.0 * seed, "untrimmed_mv": 1.0 * seed,
               "untrimmed_n_mv": -2.0 * seed, "code": 2 * seed, "code_n": -seed, "rail": 0}
        row |= {f"residual_{level}_mv": 0.1 for level in datasheet.LEVELS}
        rows.append(row)
    rows[0]["residual_650_mv"] = -0.9
    rows[1]["residual_200_mv"] = 0.3
    rows[2] |= {"code_n": -32, "rail": 1}
    return rows


def write_record(path, rows, columns=None):
    columns = columns or datasheet.RECORD_COLUMNS
    lines = [",".join(columns)] + [",".join(str(row.get(name, "")) for name in columns) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trim_record_reads_both_codes_and_the_whole_range(tmp_path):
    lines = datasheet.section_trim_record(write_record(tmp_path / "trim.csv", record_rows()), 0.8)
    assert "| seeds | 3 |" in lines
    assert "| untrimmed offset of the NMOS pair (before trim), mean and sigma | -4.00 mV, 2.00 mV |" in lines
    assert "| residual after both trims, worst over thr = 0.2 to 0.8 V, mean and sigma | -0.167 mV, 0.643 mV |" in lines
    assert "| largest residual after both trims, thr = 0.2 to 0.8 V | 0.900 mV |" in lines
    assert "| largest residual after both trims, thr = 0.2, 0.275, 0.35 V | 0.300 mV |" in lines
    assert "| seeds above 0.8 mV anywhere from 0.2 to 0.8 V | 1 |" in lines
    assert "| PMOS pair's codes found | +2 to +6 |" in lines
    assert "| NMOS pair's codes found | -32 to -1 |" in lines
    assert "| seeds with a search that ended at a rail (-32 or +31) | 1 |" in lines
    datasheet.trim_record_plot(tmp_path / "trim.csv", 0.8, tmp_path)
    assert (tmp_path / "trim_residual.png").stat().st_size > 1000


def test_worst_residual_keeps_its_sign_in_either_order():
    columns = {f"residual_{level}_mv": np.zeros(2) for level in datasheet.LEVELS}
    columns["residual_200_mv"] = np.array([0.4, -0.6])
    columns["residual_800_mv"] = np.array([-0.6, 0.4])
    assert list(datasheet.worst(columns, datasheet.LEVELS)) == [-0.6, -0.6]
    assert list(datasheet.worst(columns, datasheet.NARROW)) == [0.4, -0.6]


@pytest.mark.parametrize("column", ["code_n", "untrimmed_n_mv", "rail", "residual_800_mv", "residual_450_mv"])
def test_trim_record_without_a_column_fails(tmp_path, column):
    columns = [name for name in datasheet.RECORD_COLUMNS if name != column]
    with pytest.raises(DatasheetError):
        datasheet.section_trim_record(write_record(tmp_path / "trim.csv", record_rows(), columns), 0.8)


def test_trim_record_of_the_first_revision_fails(tmp_path):
    path = tmp_path / "trim.csv"
    path.write_text("seed,offset_mv,untrimmed_mv,code,rail,residual_200_mv,residual_275_mv,residual_350_mv\n"
                    "1,0.4,0.4,0,0,0.16,0.15,0.15\n")
    with pytest.raises(DatasheetError):
        datasheet.trim_record(path)


def test_trim_record_with_a_blank_cell_or_a_missing_seed_fails(tmp_path):
    rows = record_rows()
    rows[1]["residual_500_mv"] = ""
    with pytest.raises(DatasheetError):
        datasheet.trim_record(write_record(tmp_path / "blank.csv", rows))
    with pytest.raises(DatasheetError):
        datasheet.trim_record(write_record(tmp_path / "gap.csv", record_rows((1, 2, 4))))
    with pytest.raises(DatasheetError):
        datasheet.trim_record(write_record(tmp_path / "repeat.csv", record_rows((1, 2, 2))))


def test_every_offset_row_says_when_it_is_taken():
    offsets = [row["name"] for row in datasheet.rows(datasheet.ROOT / "signoff" / "clasp.toml")
               if "offset" in row["about"] or "offset" in row["figure"] or "line error" in row["about"]]
    assert "trim_residual_wide" in offsets and "macro_trimmed_offset_top" in offsets
    assert sorted(offsets) == sorted(datasheet.OFFSETS)
