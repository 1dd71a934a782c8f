import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import readme_tables  # noqa: E402

LIMITS = """
[[spec]]
name = "vout"
figure = "dc.vout"
cell = "gelroot_ldo"
min = 0.975
max = 1.025
unit = "V"
"""

OWN = """
include = "signoff/case.limits.toml"

[[spec]]
name = "peak"
figure = "loop_rep.peak_db"
max = -6
unit = "dB"

[[spec]]
name = "margin"
figure = "loop_x.pm_deg"
min = 45
unit = "deg"
"""


def make_case(tmp_path, values):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "case.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "case.toml").write_text(OWN)
    spec = tmp_path / "runs" / "case" / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,extracted" for row, where, value in values]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def rows_of(text):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines()[2:]}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_margin_in_both_orders(tmp_path, order):
    values = [("vout", "tt", 1.001), ("vout", "ss_hot", 1.020), ("vout", "ff_hot", 0.990),
              ("peak", "tt iload=0", -9.5), ("peak", "ff_cold iload=0.005", -7.0),
              ("margin", "tt iload=0", 60.0), ("margin", "ff_hot iload=0", 49.7)]
    root = make_case(tmp_path, values[::order])
    rows = rows_of(readme_tables.table(("signoff/case.toml",), root / "runs", root))
    assert rows["vout"][3] == "1.02 (ss_hot)" and rows["vout"][4] == "0.005"
    assert rows["vout"][2] == "1.001" and rows["vout"][6] == "extracted"
    assert rows["peak"][3] == "-7 (ff_cold iload=0.005)" and rows["peak"][4] == "1"
    assert rows["margin"][3] == "49.7 (ff_hot iload=0)" and rows["margin"][4] == "4.7"
    assert rows["margin"][6] == "extracted blocks"
    assert all(row[5] == "met" for row in rows.values())


def test_missed_row_shows_negative_margin(tmp_path):
    root = make_case(tmp_path, [("vout", "tt", 1.03), ("peak", "tt", -3.0), ("margin", "tt", 50)])
    rows = rows_of(readme_tables.table(("signoff/case.toml",), root / "runs", root))
    assert rows["vout"][4] == "-0.005" and rows["vout"][5] == "missed"
    assert rows["peak"][4] == "-3" and rows["peak"][5] == "missed"


def test_row_without_value_is_open(tmp_path):
    root = make_case(tmp_path, [("vout", "tt", 1.0), ("peak", "tt", -9.0)])
    rows = rows_of(readme_tables.table(("signoff/case.toml",), root / "runs", root))
    assert rows["margin"][5] == "open"


def test_missing_run_fails(tmp_path):
    root = make_case(tmp_path, [])
    (root / "runs" / "case" / "spec" / "values.csv").unlink()
    with pytest.raises(readme_tables.TableError, match="missing"):
        readme_tables.table(("signoff/case.toml",), root / "runs", root)


def test_garbled_value_fails(tmp_path):
    root = make_case(tmp_path, [("vout", "tt", "one volt")])
    with pytest.raises(readme_tables.TableError, match="not understood"):
        readme_tables.table(("signoff/case.toml",), root / "runs", root)


def test_markers_are_required():
    with pytest.raises(readme_tables.TableError, match="markers"):
        readme_tables.fill("no markers here\n", {"results": "| a |"})
    text = "head\n<!-- BEGIN results -->\nold\n<!-- END results -->\ntail\n"
    assert readme_tables.fill(text, {"results": "| new |"}) == \
        "head\n<!-- BEGIN results -->\n| new |\n<!-- END results -->\ntail\n"


def test_source_of_each_kind_of_row():
    assert readme_tables.source({"figure": "model.dc_error_delta_mv", "cell": "gelroot_ldo"}) == "model and extracted"
    assert readme_tables.source({"figure": "model.vout", "cell": "gelroot_ldo"}) == "model"
    assert readme_tables.source({"figure": "mim.mim_area_um2", "cell": "gelroot_dual"}) == "drawn layout"
    assert readme_tables.source({"figure": "loop_x.pm_deg"}) == "extracted blocks"
    assert readme_tables.source({"figure": "dc.vout", "cell": "gelroot_ldo"}) == "extracted"
