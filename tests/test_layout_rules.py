"""Own LU.b and wide-metal checks on small known-answer layouts."""

from pathlib import Path

import klayout.db as db
import pytest

from potq import layout_rules

CASES = Path(__file__).resolve().parent / "cases"
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "TopMetal2": (134, 0),
}


def build(case, folder, top="case"):
    """GDS of a rectangle list: one 'LAYER x1 y1 x2 y2' line per shape, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for number, line in enumerate((CASES / case).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        name, *numbers = line.split()
        if name not in LAYERS or len(numbers) != 4:
            raise ValueError(f"{case} line {number}: {line!r}")
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(db.DBox(*map(float, numbers)))
    path = folder / f"{Path(case).stem}.gds"
    layout.write(str(path))
    return path


def test_lu_b_within_reach(tmp_path):
    figures, violations = layout_rules.check(build("lu_b_pass.rects", tmp_path), "case")
    assert figures["lu_b_max_um"] == pytest.approx(16.0, abs=0.02)
    assert not [line for line in violations if line.startswith("LU.b")]


def test_lu_b_strip_5um_over(tmp_path):
    figures, violations = layout_rules.check(build("lu_b_fail.rects", tmp_path), "case")
    assert figures["lu_b_max_um"] == pytest.approx(25.0, abs=0.02)
    assert any(line.startswith("LU.b") for line in violations)


def test_wide_metal_at_limits(tmp_path):
    figures, violations = layout_rules.check(build("wide_metal_pass.rects", tmp_path), "case")
    assert violations == []
    assert figures["m2_e_count"] == 0
    assert figures["tm2_wide_count"] == 0


def test_wide_metal_under_limits(tmp_path):
    figures, violations = layout_rules.check(build("wide_metal_fail.rects", tmp_path), "case")
    assert figures["m2_e_count"] == 1
    assert figures["m2_e_min_um"] == pytest.approx(0.22, abs=1e-6)
    assert figures["m1_e_count"] == 1
    assert figures["m1_e_min_um"] == pytest.approx(0.20, abs=1e-6)
    assert figures["tm2_wide_count"] == 1
    assert figures["tm2_wide_min_um"] == pytest.approx(4.9, abs=1e-6)
    assert figures["m3_e_count"] == 0
    assert len(violations) == 3


def test_cli_status(tmp_path, capsys):
    assert layout_rules.main([str(build("wide_metal_pass.rects", tmp_path)), "case"]) == 0
    assert layout_rules.main([str(build("wide_metal_fail.rects", tmp_path)), "case"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path):
    assert layout_rules.main([str(tmp_path / "absent.gds"), "case"]) == 2
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check(tmp_path / "absent.gds", "case")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    assert layout_rules.main([str(garbled), "case"]) == 2


def test_wrong_top_cell_fails(tmp_path):
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check(build("lu_b_pass.rects", tmp_path), "core")


def test_no_tie_reads_infinite(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 5, 2))
    path = tmp_path / "no_tie.gds"
    layout.write(str(path))
    figures, violations = layout_rules.check(path, "case")
    assert figures["lu_b_max_um"] == float("inf")
    assert violations
