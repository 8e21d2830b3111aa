import math
import csv

import pytest

from clasp import fit, records
from clasp.measure import MeasureError
from clasp.record_trim import FIELDS, SEEDS, model_offsets, offsets
from synthetic import frequencies


def write_run(folder, rows, seeds=None):
    place = folder / "spec" / "model_trim" / "tt"
    place.mkdir(parents=True)
    (place / "header.spice").write_text("* header\n")
    parameters = {name: 1.0 for name, *_ in records.PARAMETERS}
    printed = {"seeds": len(rows) if seeds is None else seeds, "ugb_error_pct": 0.3, **parameters}
    (place / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))
    (place / "spread.txt").write_text("-0.29 2.01 0.1 1.9 typed in\n")
    with open(place / "trim_record.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(FIELDS)
        writer.writerows(rows)
    return place


RESIDUALS = len(FIELDS) - FIELDS.index("residual_200_mv")


def seed_row(seed, offset, offset_n, code, code_n, residual):
    rail = int(code in (-32, 31) or code_n in (-32, 31))
    return [seed, offset, offset_n, offset, offset_n, code, code_n, rail, *residual]


def seed_rows(count):
    return [seed_row(seed, 0.1, -0.2, 0, -1, [-0.15] * RESIDUALS) for seed in range(1, count + 1)]


def test_a_complete_run_gives_its_worst_and_its_misses(tmp_path):
    rows = seed_rows(SEEDS)
    # seed 18 ends the pmos search at a rail, seed 41 misses at the top of the range only
    rows[17] = seed_row(18, 17.2, 0.3, 31, 0, [1.45] + [0.2] * (RESIDUALS - 1))
    rows[40] = seed_row(41, -0.6, 3.1, -1, 6, [0.2] * (RESIDUALS - 1) + [-1.6])
    write_run(tmp_path / "run", rows)
    records.trim_record(tmp_path / "run", tmp_path / "out", "make record-trim")
    text = (tmp_path / "out" / "trim.md").read_text()
    assert "The worst residual from 0.2 to 0.8 V is 1.600 mV" in text
    assert "2 of 200 seeds miss it, and 1 end a search at a rail" in text
    assert "| 18 | +17.200, +0.300 | +31, +0 | 1.450 |" in text
    assert "| 41 | -0.600, +3.100 | -1, +6 | 1.600 |" in text
    assert "| +6 | 0 | 1 |" in text

    # the worst of each threshold keeps its sign, whichever sign is larger
    worst = {line.split(" | ")[0]: line.split(" | ")[3] for line in text.splitlines() if line.startswith("| 0.")}
    assert worst["| 0.2"] == "+1.450 |"
    assert worst["| 0.8"] == "-1.600 |"
    assert worst["| 0.5"] == "+0.200 |"
    assert (tmp_path / "out" / "trim.csv").read_text().startswith(",".join(FIELDS))


def test_a_row_with_the_old_columns_fails(tmp_path):
    rows = seed_rows(SEEDS)
    rows[3] = [4, 0.1, 0.1, 0, 0, -0.15, -0.16, -0.17]
    write_run(tmp_path / "run", rows)
    with pytest.raises(MeasureError):
        records.trim_record(tmp_path / "run", tmp_path / "out", "make record-trim")


def test_a_short_run_writes_no_record(tmp_path):
    write_run(tmp_path / "run", seed_rows(12))
    with pytest.raises(MeasureError):
        records.trim_record(tmp_path / "run", tmp_path / "out", "make record-trim")
    assert not (tmp_path / "out").exists()


def test_a_run_that_printed_more_seeds_than_it_wrote_fails(tmp_path):
    write_run(tmp_path / "run", seed_rows(SEEDS), seeds=SEEDS + 1)
    with pytest.raises(MeasureError):
        records.trim_record(tmp_path / "run", tmp_path / "out", "make record-trim")


def test_a_run_without_its_table_fails(tmp_path):
    place = write_run(tmp_path / "run", seed_rows(SEEDS))
    (place / "trim_record.csv").unlink()
    with pytest.raises(MeasureError):
        records.trim_record(tmp_path / "run", tmp_path / "out", "make record-trim")


def test_offsets_are_fixed_by_their_seeds():
    spreads = {"offset_untrimmed_mv": (-0.29, 2.01), "untrimmed_800_mv": (0.5, 1.0)}
    first = offsets(spreads, 200)
    assert first == offsets(spreads, 200)
    assert len(set(first)) == 200
    assert sum(draw[0] for draw in first) / 200 == pytest.approx(-0.29, abs=3 * 2.01 / 200**0.5)
    assert sum(draw[1] for draw in first) / 200 == pytest.approx(0.5, abs=3 * 1.0 / 200**0.5)


def test_model_offsets_leave_the_drawn_line_errors_at_both_thresholds():
    parameters = {"a0": 12e3, "handover_mid": 0.45, "handover_width": 0.036, "gm_ratio": 1.05}
    vos, vos_n = model_offsets(1.5e-3, -2.0e-3, parameters)
    for threshold, drawn in ((0.275, 1.5e-3), (0.8, -2.0e-3)):
        share = 0.5 * (1 - math.tanh((threshold - 0.45) / 0.072))
        gain = 12e3 * (share + 1.05 * (1 - share))
        # closed loop at code -1/2: line - thr = (gain (blended vos) - thr) / (1 + gain)
        blended = share * vos + (1 - share) * vos_n
        assert (gain * blended - threshold) / (1 + gain) == pytest.approx(drawn, abs=1e-12)
    # the nmos pair's share at 0.275 V is small, so vos stays near the plain answer
    assert vos == pytest.approx((1.5e-3 * (1 + 12e3) + 0.275) / 12e3, rel=0.02)


def write_ac(folder, rejection_db):
    """loop_gain.txt and rejection.txt as the model bench's ac deck writes them, with a flat rejection."""
    folder.mkdir(parents=True)
    frequency = frequencies(10, 1e9, 40)
    loop = fit.two_pole(frequency, 12e3, 2.1e3, 48e6)
    # v(line1) = -T and v(sense1) = 1 across the injection source
    rows = ["frequency re_line im_line re_sense im_sense"]
    rows += [f"{f:.9g} {-t.real:.9g} {-t.imag:.9g} 1 0" for f, t in zip(frequency, loop)]
    (folder / "loop_gain.txt").write_text("\n".join(rows) + "\n")
    frequency = frequencies(10, 100e6, 20)
    level = 10 ** (-rejection_db / 20)
    (folder / "rejection.txt").write_text("frequency re im\n" + "".join(f"{f:.9g} {level:.9g} 0\n" for f in frequency))


def write_model_run(folder, corner, rejection_db):
    place = folder / "spec" / "model" / corner
    place.mkdir(parents=True)
    (place / "header.spice").write_text("* header\n")
    figures = {"ugb_error_pct": 0.7, **{name: 1.0 for name, *_ in records.PARAMETERS}}
    (place / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    for name, value in rejection_db.items():
        write_ac(place / name, value)
    return place


REJECTION = {"transistors": 89.0, "model": 88.5, "transistors_top": 84.0, "model_top": 86.0}


def test_the_rejection_record_holds_both_thresholds(tmp_path):
    write_model_run(tmp_path / "tt", "tt", REJECTION)
    write_model_run(tmp_path / "ss_cold", "ss_cold", REJECTION | {"model_top": 83.0})
    records.rejection_record([tmp_path / "tt", tmp_path / "ss_cold"], tmp_path / "out", "make record-rejection")
    text = (tmp_path / "out" / "rejection.md").read_text()
    assert "| tt | 0.275 | 89.0 | 88.5 |" in text
    assert "| tt | 0.8 | 84.0 | 86.0 |" in text
    assert "| ss_cold | 0.8 | 84.0 | 83.0 |" in text
    assert "| 10 | 89.0 | 88.5 | 84.0 | 86.0 |" in text
    low = (tmp_path / "out" / "rejection.csv").read_text().splitlines()
    top = (tmp_path / "out" / "rejection_top.csv").read_text().splitlines()
    assert low[0] == top[0] == "corner,frequency_hz,transistors_db,model_db"
    assert low[1] == "tt,10,89.000,88.500"
    assert top[1] == "tt,10,84.000,86.000"
    assert any(line.startswith("ss_cold,") and line.endswith(",84.000,83.000") for line in top)


def test_a_rejection_run_without_its_top_threshold_fails(tmp_path):
    place = write_model_run(tmp_path / "tt", "tt", REJECTION)
    (place / "model_top" / "rejection.txt").unlink()
    with pytest.raises(OSError):
        records.rejection_record([tmp_path / "tt"], tmp_path / "out", "make record-rejection")
    assert not (tmp_path / "out").exists()


def test_a_rejection_run_with_other_frequencies_at_the_top_fails(tmp_path):
    place = write_model_run(tmp_path / "tt", "tt", REJECTION)
    rows = (place / "model_top" / "rejection.txt").read_text().splitlines()
    rows[1:] = [f"{float(row.split()[0]) * 1.1:.9g} {' '.join(row.split()[1:])}" for row in rows[1:]]
    (place / "model_top" / "rejection.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        records.rejection_record([tmp_path / "tt"], tmp_path / "out", "make record-rejection")
