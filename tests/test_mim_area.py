import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mim_area  # noqa: E402


def write_gds(path, boxes, layer=(36, 0), child_boxes=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    index = layout.layer(*layer)
    for box in boxes:
        top.shapes(index).insert(db.DBox(*box))
    if child_boxes:
        child = layout.create_cell("child")
        for box in child_boxes:
            child.shapes(index).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(100.0, 0.0)))
    layout.write(str(path))
    return path


def test_known_area(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [(0, 0, 10, 20)])
    assert mim_area.mim_area_um2(gds) == pytest.approx(200.0)


def test_overlap_counted_once_and_children_counted(tmp_path):
    gds = write_gds(tmp_path / "b.gds", [(0, 0, 10, 10), (5, 0, 15, 10)], child_boxes=[(0, 0, 4, 5)])
    assert mim_area.mim_area_um2(gds) == pytest.approx(150.0 + 20.0)


def test_other_layers_ignored(tmp_path):
    gds = write_gds(tmp_path / "c.gds", [(0, 0, 10, 10)], layer=(36, 2))
    assert mim_area.mim_area_um2(gds) == 0.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(mim_area.AreaError):
        mim_area.mim_area_um2(tmp_path / "none.gds")
    assert mim_area.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout at all")
    with pytest.raises(mim_area.AreaError):
        mim_area.mim_area_um2(bad)


def test_printed_figure(tmp_path, capsys):
    gds = write_gds(tmp_path / "d.gds", [(0, 0, 2, 3)])
    assert mim_area.main([str(gds)]) == 0
    assert capsys.readouterr().out.strip() == "mim_area_um2 = 6.0"
