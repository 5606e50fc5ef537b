import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from plot import cell_size, main  # noqa: E402


def layout_with(boxes, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(68, 20)
    for index in range(tops):
        cell = layout.create_cell(f"top{index}")
        for x1, y1, x2, y2 in boxes:
            cell.shapes(metal).insert(db.DBox(x1, y1, x2, y2))
    return layout


def test_size_of_two_boxes():
    name, width, height, area = cell_size(layout_with([(0, 0, 10, 2), (4, -3, 5, 1)]))
    assert name == "top0"
    assert width == pytest.approx(10.0)
    assert height == pytest.approx(5.0)
    assert area == pytest.approx(50.0)


def test_width_and_height_not_swapped():
    _, width, height, _ = cell_size(layout_with([(0, 0, 3, 7)]))
    assert (width, height) == pytest.approx((3.0, 7.0))


def test_two_top_cells_fail():
    with pytest.raises(ValueError):
        cell_size(layout_with([(0, 0, 1, 1)], tops=2))


def test_empty_top_cell_fails():
    with pytest.raises(ValueError):
        cell_size(layout_with([]))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SystemExit):
        main(["plot.py", str(tmp_path / "none.gds"), str(tmp_path / "out.png")])


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(RuntimeError):
        main(["plot.py", str(garbled), str(tmp_path / "out.png")])
