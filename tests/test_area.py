"""Unit tests of scripts/area.py on small layouts written here: boxes and wordline labels only."""

import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import area  # noqa: E402

WIDTH, HEIGHT, ROW = 5000, 60000, 1500


def column(path, columns=1, row=ROW, words=("RWL", "WWL"), height=HEIGHT):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column")
    layer = layout.layer(68, 20)
    label = layout.layer(68, 5)
    top.shapes(layer).insert(db.Box(0, 0, columns * WIDTH, height))
    for index in range(area.ROWS):
        # mirrored pairs: a track at 300 nm from the pair's shared boundary, on either side of it
        pair, flipped = divmod(index, 2)
        y = 20000 + 2 * pair * row + (2 * row - 300 if flipped else 300)
        for word in words:
            top.shapes(label).insert(db.Text(f"{word}{index}", db.Trans(WIDTH // 2, y)))
    layout.write(str(path))


def folder(tmp_path, **replica):
    column(tmp_path / area.GDS["column"])
    column(tmp_path / area.GDS["column3"], columns=3)
    column(tmp_path / area.GDS["replica"], **{"words": ("RWL",), **replica})
    return tmp_path


def test_figures_of_a_regular_column(tmp_path):
    values = area.figures(folder(tmp_path))
    assert values["cell_um2"] == pytest.approx(5.0 * 1.5)
    assert values["column_um2_per_bit"] == pytest.approx(5.0 * 60.0 / 16)
    assert values["column_width_um"] == pytest.approx(5.0)
    assert values["column_height_um"] == pytest.approx(60.0)


def test_a_replica_off_the_data_rows_fails(tmp_path):
    with pytest.raises(ValueError):
        area.figures(folder(tmp_path, row=ROW + 100))
    with pytest.raises(ValueError):
        area.figures(folder(tmp_path, height=HEIGHT + 1000))


def test_a_missing_or_unreadable_layout_fails(tmp_path):
    folder(tmp_path)
    (tmp_path / area.GDS["column3"]).unlink()
    sys.argv = ["area.py", "--gds", str(tmp_path)]
    assert area.main() == 1
    (tmp_path / area.GDS["column3"]).write_text("not a layout")
    assert area.main() == 1
