"""Drawing helpers: every shape the project draws lands on the 5 nm grid, or the build stops."""
import klayout.db as db
import pytest

from hydroramp.layout import layers as L
from hydroramp.layout.shapes import box, snap


def test_snap_floors_to_the_grid():
    assert [snap(v) for v in (0, 4, 5, 792, -1, -5, -6)] == [0, 0, 5, 790, -5, -5, -10]


@pytest.mark.parametrize("coords", [(0, 0, 452, 300), (1, 0, 300, 300), (0, -3, 300, 300)])
def test_off_grid_shape_refused(coords):
    ly = db.Layout()
    c = ly.create_cell("t")
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        box(c, L.METAL1, *coords)
    assert c.bbox().empty()


def test_on_grid_shape_drawn():
    ly = db.Layout()
    c = ly.create_cell("t")
    box(c, L.METAL1, 450, 0, 0, 300)
    assert c.bbox() == db.Box(0, 0, 450, 300)
