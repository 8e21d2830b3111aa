import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from clasp import kit_rules

ROOT = Path(__file__).resolve().parents[1]


def write_gds(path, shapes, children=()):
    layers = kit_rules.kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layers[layer])).insert(db.DBox(*box))
    for name, child_shapes, offsets in children:
        child = layout.create_cell(name)
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layers[layer])).insert(db.DBox(*box))
        for x, y in offsets:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def check(capsys, path, *options):
    code = kit_rules.main([str(path), *options])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2].startswith("lu_b_violations = ")
    assert lines[-1].startswith("wide_metal_violations = ")
    latchup = int(lines[-2].split("=")[1])
    spacing = int(lines[-1].split("=")[1])
    markers = lines[:-2]
    assert sum(line.startswith("LU.b ") for line in markers) == latchup
    assert len(markers) == latchup + spacing
    assert code == (1 if latchup or spacing else 0)
    return latchup, spacing, markers


def fails(capsys, argv):
    code = kit_rules.main(argv)
    captured = capsys.readouterr()
    assert code == 2
    assert "violations" not in captured.out
    assert captured.err.startswith("clasp.kit_rules: ")


def tie(x, y):
    return [("Activ.drawing", (x, y, x + 1, y + 1)),
            ("pSD.drawing", (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            ("Cont.drawing", (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(*box):
    return [("Activ.drawing", box)]


def metal(layer, *boxes):
    return [(layer, box) for box in boxes]


# latch-up

def test_lu_b_flags_n_plus_beyond_the_tie(tmp_path, capsys):
    shapes = tie(0, 0)
    shapes += nplus(10, 0, 12, 2)
    shapes += nplus(15, 5, 30, 6)
    shapes += nplus(26, 0, 28, 2)
    shapes += nplus(16, 16, 17, 17)
    shapes += [("NWell.drawing", (30, -3, 36, 3))] + tie(32, 0) + nplus(34, -2, 35, -1)
    latchup, spacing, markers = check(capsys, write_gds(tmp_path / "far.gds", shapes))
    assert (latchup, spacing) == (3, 0)

    # the strip from x = 15 to 30 leaves the reach of the tie's corner (1, 1) at x = 20.365 on its top edge
    strip = [line for line in markers if " 5.500 " in line]
    assert len(strip) == 1
    assert float(strip[0].split()[3]) == pytest.approx((20.365 + 30) / 2, abs=0.005)


def test_lu_b_without_a_tie(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 2) + nplus(5, 0, 7, 2) + nplus(0, 5, 2, 7)
    shapes += [("Activ.drawing", (3, 0, 4, 1)), ("pSD.drawing", (2.8, -0.2, 4.2, 1.2))]
    shapes += [("PWell.block", (-10, -10, -0.5, 10))] + tie(-3, 0) + nplus(-6, 0, -5, 1)
    latchup, spacing, _ = check(capsys, write_gds(tmp_path / "untied.gds", shapes))
    assert (latchup, spacing) == (4, 0)


def test_lu_b_clean(tmp_path, capsys):
    shapes = tie(0, 0) + nplus(10, 0, 12, 2) + nplus(2, 3, 19, 4)
    shapes += [("NWell.drawing", (48, -2, 54, 4))] + nplus(50, 0, 52, 2)
    assert check(capsys, write_gds(tmp_path / "near.gds", shapes))[:2] == (0, 0)


def test_lu_b_counts_every_instance(tmp_path, capsys):
    children = [("FINGER", nplus(0, 0, 2, 2), [(10, 0), (30, 0), (40, 0)])]
    path = write_gds(tmp_path / "cells.gds", tie(0, 0), children)
    assert check(capsys, path)[:2] == (2, 0)


# wide metal

def test_metal1_wide_spacing(tmp_path, capsys):
    shapes = metal("Metal1.drawing",
                   (0, 0, 0.5, 20), (0.7, 0, 0.86, 5), (-0.36, 15, -0.2, 15.8), (-0.37, 2, -0.21, 5),
                   (10, 0, 10.3, 10), (10.5, 0, 10.8, 10),
                   (20, 0, 20.32, 10), (20.52, 0, 20.68, 10),
                   (30, 0, 30.5, 10), (30.34, 10, 30.5, 20), (30.7, 9.5, 30.86, 20))
    latchup, spacing, markers = check(capsys, write_gds(tmp_path / "m1.gds", shapes))
    assert (latchup, spacing) == (0, 3)
    assert all(line.startswith("M1.e Metal1 at ") for line in markers)


def test_metal1_wide_spacing_clean(tmp_path, capsys):
    shapes = metal("Metal1.drawing",
                   (0, 0, 0.5, 20), (0.72, 0, 0.88, 10), (-0.36, 5, -0.2, 5.9),
                   (10, 0, 10.3, 10), (10.5, 0, 10.8, 10))
    assert check(capsys, write_gds(tmp_path / "m1_clean.gds", shapes))[:2] == (0, 0)


def test_metal1_gap_between_very_wide_lines_breaks_both_rules(tmp_path, capsys):
    shapes = metal("Metal1.drawing", (0, 0, 12, 15), (12.2, 0, 24, 15))
    _, spacing, markers = check(capsys, write_gds(tmp_path / "m1_both.gds", shapes))
    assert spacing == 2
    assert sorted(line.split()[0] for line in markers) == ["M1.e", "M1.f"]


def test_metal3_wide_spacing(tmp_path, capsys):
    shapes = metal("Metal3.drawing",
                   (0, 0, 0.4, 10), (-0.42, 0, -0.22, 2), (0.62, 4, 0.82, 6),
                   (10, 0, 10.39, 10), (10.61, 0, 10.81, 10),
                   (20, 0, 20.4, 10), (20.63, 0, 21.03, 10))
    latchup, spacing, markers = check(capsys, write_gds(tmp_path / "m3.gds", shapes))
    assert (latchup, spacing) == (0, 3)
    assert all(line.startswith("M3.e Metal3 at ") for line in markers)


def test_metal3_wide_spacing_clean(tmp_path, capsys):
    shapes = metal("Metal3.drawing", (0, 0, 0.4, 10), (-0.44, 0, -0.24, 5), (0.64, 4, 0.84, 9))
    assert check(capsys, write_gds(tmp_path / "m3_clean.gds", shapes))[:2] == (0, 0)


def test_metal2_very_wide_spacing(tmp_path, capsys):
    shapes = metal("Metal2.drawing",
                   (0, 0, 12, 15), (12.4, 0, 24, 15),
                   (0, 30, 12, 45), (12.5, 30, 13.5, 41),
                   (0, 60, 12, 68), (12.4, 60, 24, 68),
                   (0, 80, 9, 100), (9.4, 80, 10.4, 100))
    latchup, spacing, markers = check(capsys, write_gds(tmp_path / "m2.gds", shapes))
    assert (latchup, spacing) == (0, 2)
    assert all(line.startswith("M2.f Metal2 at ") for line in markers)


def test_metal2_very_wide_spacing_clean(tmp_path, capsys):
    shapes = metal("Metal2.drawing", (0, 0, 12, 15), (12.6, 0, 24, 15))
    assert check(capsys, write_gds(tmp_path / "m2_clean.gds", shapes))[:2] == (0, 0)


def test_topmetal2_wide_spacing(tmp_path, capsys):
    shapes = metal("TopMetal2.drawing",
                   (0, 0, 6, 60), (10, 0, 12.1, 55), (-5, 0, -3, 40),
                   (100, 0, 105, 60), (108, 0, 110, 60),
                   (200, 0, 206, 60), (210.5, 4, 212.5, 56))
    latchup, spacing, markers = check(capsys, write_gds(tmp_path / "tm2.gds", shapes))
    assert (latchup, spacing) == (0, 2)
    assert all(line.startswith("TM2.bR TopMetal2 at ") for line in markers)


def test_topmetal2_wide_spacing_clean(tmp_path, capsys):
    shapes = metal("TopMetal2.drawing", (0, 0, 6, 60), (11, 0, 13, 60))
    assert check(capsys, write_gds(tmp_path / "tm2_clean.gds", shapes))[:2] == (0, 0)


# inputs that cannot be checked

def test_missing_file(tmp_path, capsys):
    fails(capsys, [str(tmp_path / "missing.gds")])


def test_unreadable_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n" * 8)
    fails(capsys, [str(path)])


def test_empty_top_cell(tmp_path, capsys):
    fails(capsys, [str(write_gds(tmp_path / "empty.gds", []))])


def test_several_top_cells(tmp_path, capsys):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    for name in ("ONE", "TWO"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    fails(capsys, [str(path)])
    fails(capsys, [str(path), "--top", "THREE"])
    assert check(capsys, path, "--top", "TWO")[:2] == (0, 0)


def test_missing_layer_table(tmp_path, capsys, monkeypatch):
    path = write_gds(tmp_path / "near.gds", tie(0, 0) + nplus(10, 0, 12, 2))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fails(capsys, [str(path)])
    monkeypatch.delenv("PDK_ROOT")
    fails(capsys, [str(path)])


def test_command_line(tmp_path):
    shapes = tie(0, 0) + nplus(10, 0, 12, 2) + metal("Metal1.drawing", (0, 0, 0.5, 20), (0.7, 0, 0.86, 5))
    path = write_gds(tmp_path / "near.gds", shapes)
    result = subprocess.run([sys.executable, "-m", "clasp.kit_rules", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-2:] == ["lu_b_violations = 0", "wide_metal_violations = 1"]

    result = subprocess.run([sys.executable, "-m", "clasp.kit_rules", str(tmp_path / "missing.gds")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert result.stdout == ""
