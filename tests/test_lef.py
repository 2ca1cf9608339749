"""LEF writer: size, a PIN on labelled metal only, OBS for all other metal (an unlabelled pin shape too)."""
import klayout.db as db

from hydroramp.layout import lef
from hydroramp.layout import layers as L


KEEP = []


def cell():
    ly = db.Layout()
    KEEP.append(ly)  # the cell lives as long as its layout
    ly.dbu = 0.001
    c = ly.create_cell("t")
    c.shapes(ly.layer(*L.METAL1)).insert(db.Box(0, 0, 1000, 300))
    c.shapes(ly.layer(*L.METAL1_PIN)).insert(db.Box(0, 0, 300, 300))
    c.shapes(ly.layer(*L.METAL1_TEXT)).insert(db.Text("a", db.Trans(db.Point(150, 150))))
    c.shapes(ly.layer(*L.METAL2)).insert(db.Box(2000, 1000, 2500, 2000))
    # An unlabelled pin shape, as the SG13_dev PCells draw: it is no pin, and its metal goes to OBS.
    c.shapes(ly.layer(*L.METAL2_PIN)).insert(db.Box(2000, 1000, 2500, 1500))
    return c


def test_lef_size_pin_obs():
    text = lef.write(cell(), "# test\n")
    assert "SIZE 2.500 BY 2.000 ;" in text
    pin = text[text.index("PIN a"):text.index("END a")]
    assert "LAYER Metal1 ;" in pin and "RECT 0.000 0.000 0.300 0.300 ;" in pin
    obs = text[text.index("  OBS"):]
    assert "RECT 0.300 0.000 1.000 0.300 ;" in obs
    assert "LAYER Metal2 ;" in obs and "RECT 2.000 1.000 2.500 2.000 ;" in obs
    assert text.count("PIN ") == 1


def test_lef_same_bytes_twice():
    assert lef.write(cell(), "# t\n") == lef.write(cell(), "# t\n")
