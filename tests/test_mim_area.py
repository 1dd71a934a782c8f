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


NETLIST = """* extracted
.subckt top A B
X1 A B cap_cmim l=10u w=20u
X2 A B cap_cmim w=2.0u l=3.0u
X3 A B rhigh l=10u w=0.5u
.ends
.subckt other A B
X1 A B cap_cmim l=100u w=100u
.ends
"""


def test_netlist_area_of_one_cell(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    assert mim_area.netlist_mim_um2(path, "top") == pytest.approx(206.0)
    assert mim_area.netlist_mim_um2(path, "other") == pytest.approx(10000.0)


def test_netlist_without_the_cell_or_sizes_fails(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    with pytest.raises(mim_area.AreaError):
        mim_area.netlist_mim_um2(path, "nokit")
    path.write_text(NETLIST.replace("w=20u", ""))
    with pytest.raises(mim_area.AreaError):
        mim_area.netlist_mim_um2(path, "top")
    with pytest.raises(mim_area.AreaError):
        mim_area.netlist_mim_um2(tmp_path / "none.spice", "top")


def test_gds_and_netlist_must_agree(tmp_path, capsys):
    gds = write_gds(tmp_path / "top.gds", [(0, 0, 10, 20), (20, 0, 22, 3)])
    netlist = tmp_path / "n.spice"
    netlist.write_text(NETLIST)
    assert mim_area.main([str(gds), "--netlist", str(netlist)]) == 0
    assert "netlist_mim_um2 = 206.0" in capsys.readouterr().out
    netlist.write_text(NETLIST.replace("l=10u w=20u", "l=5u w=20u"))
    assert mim_area.main([str(gds), "--netlist", str(netlist)]) == 1
