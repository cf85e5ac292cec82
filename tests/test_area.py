# ----------------------------------------------------------------------------
# test_area.py  Macro area from a small hierarchy and GDS
# ----------------------------------------------------------------------------

import os
import shutil

import klayout.db as db
import pytest

from tools import area
from tools.area import AreaError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def draw_box(path, name, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))


@pytest.fixture
def demo(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "build/layout").mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "area_top.spice"), tmp_path / "cells")
    shutil.copy(os.path.join(CASES, "area_demo.toml"), tmp_path / "demo.toml")
    draw_box(tmp_path / "build/layout/area_wide.gds", "area_wide", 3.0, 2.0)
    return tmp_path


def rows_of(root):
    rows = area.area_rows(str(root), "demo.toml", "area_top", os.path.join(CASES, "area_cells.lef"))
    return {row[0]: row for row in rows}


def test_drawn_box_and_device_area(demo):
    rows = rows_of(demo)
    assert rows["area_wide"][1:3] == [2, "drawn"]
    assert rows["area_wide"][3] == pytest.approx(6.0)
    assert rows["area_wide"][4] == pytest.approx(12.0)
    assert rows["area_pair"][1:3] == [3, "device area"]
    assert rows["area_pair"][3] == pytest.approx(2.89)
    assert rows["area_pair"][5] == "1 area_leaf, 2 transistors"
    assert rows["area_top"][4] == pytest.approx(12.0 + 3 * 2.89)
    assert rows["sky130_fd_sc_hd__dlxtp_1"][4] == pytest.approx(256 * 5.52 * 2.72)


def test_table_is_written_with_its_run(demo):
    path = demo / "area.csv"
    area.write_csv(area.area_rows(str(demo), "demo.toml", "area_top",
                                  os.path.join(CASES, "area_cells.lef")), "run x", str(path))
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# run x", "block,instances,basis,each_um2,total_um2,contains"]
    assert lines[2] == "area_wide,2,drawn,6.00,12.00,1 transistor"


def test_missing_gds_fails(demo):
    (demo / "build/layout/area_wide.gds").unlink()
    with pytest.raises(AreaError, match="area_wide.gds: no such file, though demo.toml lists area_wide"):
        rows_of(demo)


@pytest.mark.parametrize("old, new", [("W=2.0 L=0.50", "W=2.0 L=0.5x"), ("W=2.0 L=0.50", "W=2.0")])
def test_garbled_device_line_fails(demo, old, new):
    path = demo / "cells/area_top.spice"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(AreaError, match=r"area_top.spice:22: device without a readable W and L"):
        rows_of(demo)


def test_unknown_subcircuit_fails(demo):
    path = demo / "cells/area_top.spice"
    path.write_text(path.read_text().replace("VSS area_leaf", "VSS area_lost"))
    with pytest.raises(AreaError, match="no subcircuit area_lost"):
        rows_of(demo)
