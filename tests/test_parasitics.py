"""The parasitics table: its reader on small tables, the block's wiring on a hand-made case, and one
extraction again against the committed rows."""
import csv
import io
import os
import re
import subprocess
import sys

import pytest

from conftest import script

from hydroramp import parasitics
from hydroramp.blocks import Block, Instance, ota
from hydroramp.parasitics import ParasiticsError
from hydroramp.record import Record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REC = Record("sg13_lv_nmos", "0.5", "2.5", fingers=3, pattern="ABBA", dummies=1, ring="ptap")
OTHER = Record("sg13_lv_nmos", "0.5", "2.5", fingers=4, pattern="ABBA", dummies=1, ring="ptap")
KEY = parasitics.cell_key("mos", REC)
RECORDS = dict(ota.RECORDS, ota_cascode=("mos", REC))
BLOCK_KEY = parasitics.block_key(RECORDS)


@pytest.fixture(scope="module")
def generator():
    return script("design/parasitics.py", "design_parasitics")


def table_text(rows):
    buf = io.StringIO()
    csv.writer(buf, lineterminator="\n").writerows([parasitics.COLUMNS] + rows)
    return "# a small table\n" + buf.getvalue()


ROWS = [
    [KEY, "area", "da", "sg13_lv_nmos", "0.68"],
    [KEY, "cap", "da", "db", "1.5e-15"],
    [KEY, "cap", "da", "vss", "3e-16"],
    [KEY, "perimeter", "da", "sg13_lv_nmos", "6.72"],
    [BLOCK_KEY, "wiring", "fold_a", "vss", "1.2e-14"],
]


def small(tmp_path, rows=ROWS, text=None):
    path = tmp_path / "ota.csv"
    path.write_text(text if text is not None else table_text(rows))
    return str(path)


# --- reader -----------------------------------------------------------------------------------------------

def test_small_table_reads(tmp_path):
    table = parasitics.load(small(tmp_path))
    assert parasitics.cell_caps(table, "mos", REC) == {("da", "db"): 1.5e-15, ("da", "vss"): 3e-16}
    assert parasitics.junction(table, "mos", REC) == {("da", "sg13_lv_nmos"): (0.68, 6.72)}
    assert parasitics.wiring(table, RECORDS) == {("fold_a", "vss"): 1.2e-14}


def test_block_key_is_stable():
    assert re.fullmatch(r"ota [0-9a-f]{12}", BLOCK_KEY)
    assert parasitics.block_key(dict(reversed(list(RECORDS.items())))) == BLOCK_KEY
    assert parasitics.block_key(ota.RECORDS) != BLOCK_KEY


def test_missing_rows_name_the_record_and_the_command(tmp_path):
    table = parasitics.load(small(tmp_path))
    command = re.escape("python3 design/parasitics.py --records FILE")
    with pytest.raises(ParasiticsError, match=rf"no cap rows for {re.escape(parasitics.cell_key('mos', OTHER))}; "
                                              rf"{command} makes them"):
        parasitics.cell_caps(table, "mos", OTHER)
    with pytest.raises(ParasiticsError, match=rf"no area rows for mos .*{command}"):
        parasitics.junction(table, "mos", OTHER)
    with pytest.raises(ParasiticsError, match=rf"no wiring rows for ota [0-9a-f]{{12}} \(ota_cascode mos .*{command}"):
        parasitics.wiring(table, ota.RECORDS)


def test_missing_file(tmp_path):
    with pytest.raises(ParasiticsError, match=r"ota.csv: missing table file; python3 design/parasitics.py"):
        parasitics.load(str(tmp_path / "ota.csv"))


def replace(i, row):
    return ROWS[:i] + [row] + ROWS[i + 1:]


@pytest.mark.parametrize("text,line,what", [
    (table_text(ROWS).replace("key,kind,net,other,value", "key,kind,net,value"), 2, r"header 'key,kind,net,value'"),
    ("# comments only\n", 2, r"empty table, no header row"),
    (table_text(replace(1, [KEY, "cap", "da", "db"])), 4, r"unparsed line, 4 of 5 cells"),
    (table_text(ROWS) + '"mos {"device": 1,cap,da,db,1e-15\n', 8, r"unparsed line"),
    (table_text(ROWS).replace("\n" + BLOCK_KEY, "\n\n" + BLOCK_KEY), 7, r"unparsed line, 0 of 5 cells"),
    (table_text(replace(1, [KEY, "cap", "da", "db", "1.5f"])), 4, r"value '1.5f' is not a finite number"),
    (table_text(replace(1, [KEY, "cap", "da", "db", "nan"])), 4, r"value 'nan' is not a finite number"),
    (table_text(replace(1, [KEY, "capacitance", "da", "db", "1e-15"])), 4, r"kind 'capacitance'"),
    (table_text(replace(1, [KEY, "cap", "db", "da", "1e-15"])), 4, r"nets db and da, two nets in sorted order"),
    (table_text(replace(1, ["mos {}", "cap", "da", "db", "1e-15"])), 4, r"key 'mos \{\}': PART and a record"),
    (table_text(replace(4, ["ota 12", "wiring", "fold_a", "vss", "1e-14"])), 7, r"key 'ota 12': a block key"),
    (table_text(ROWS[:3] + ROWS[4:]), 3, r"area of net da, sg13_lv_nmos without its perimeter row"),
    (table_text(ROWS + [[KEY, "cap", "da", "vss", "4e-16"]]), 8, r"duplicate row, the same key, kind, net and "
                                                                 r"other as line 5"),
])
def test_garbled_table(tmp_path, text, line, what):
    path = small(tmp_path, text=text)
    with pytest.raises(ParasiticsError, match=rf"^{re.escape(path)}: line {line}: {what}"):
        parasitics.load(path)


def test_committed_table_holds_the_catalogue():
    table = parasitics.load()
    for cell, (part, rec) in ota.RECORDS.items():
        assert parasitics.cell_caps(table, part, rec), cell
        assert parasitics.junction(table, part, rec), cell
    assert parasitics.wiring(table, ota.RECORDS)
    with open(parasitics.FILE) as f:
        assert f.readline().startswith("# generated by design/parasitics.py and must not be edited")


# --- wiring -----------------------------------------------------------------------------------------------

FAKE_BLOCK = """* blk, extracted by Magic
.subckt blk x y z vss
X0 x__a1 z y__t0 vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
Rw0 x x__a1 2.5
Cw0 x__a1 y 1.5f
Cw1 x y__t0 1e-15
Cw2 xia_m__p0 x 1.2e-15
Cw3 y vss 9e-15
Cw4 y z 4e-15
Cw5 x z 0.7e-15
Cw6 x x__a1 1e-15
Cw7 untied_substrate z 2e-16
.ends blk
"""


CELL_CAPS = {
    "fake_a": {("m", "p"): 1e-15, ("p", "q"): 2e-15, ("q", "vss"): 3e-15, ("m", "q"): 0.3e-15},
    "fake_b": {("p", "q"): 4e-15, ("p", "vss"): 5e-15},
}


def fake_block():
    def inst(name, cell, **nets):
        return Instance(name, cell, "mos", REC, tuple(nets.items()))
    instances = (inst("ia", "fake_a", p="x", q="y"), inst("ib", "fake_b", p="y", q="z"))
    return Block("blk", ("x", "y", "z", "vss"), instances, ((("ia", "R0"), ("ib", "R0")),))


def test_wiring_of_a_hand_made_block(tmp_path, generator):
    """Two cells, their caps mapped through the port maps: ia's m is xia_m, both cells' caps to vss add up, a
    pair equal in block and cells drops out, a cell pair the block lacks goes negative, and the substrate,
    the pieces of a net and a net's cap to itself are as in a cell's extraction."""
    path = tmp_path / "blk.spice"
    path.write_text(FAKE_BLOCK)
    block_caps = generator.read_extracted(str(path)).caps
    got = generator.wiring(fake_block(), CELL_CAPS, block_caps)
    expected = {("x", "y"): 0.5e-15, ("x", "xia_m"): 0.2e-15, ("vss", "y"): 1e-15, ("x", "z"): 0.7e-15,
                ("xia_m", "y"): -0.3e-15, ("vss", "z"): 0.2e-15}
    assert sorted(got) == sorted(expected)
    for pair, value in expected.items():
        assert got[pair] == pytest.approx(value, rel=1e-9, abs=1e-24), pair


def test_wiring_names_an_unknown_net(tmp_path, generator):
    path = tmp_path / "blk.spice"
    path.write_text(FAKE_BLOCK.replace("Cw5 x z", "Cw5 x stray__n0"))
    block_caps = generator.read_extracted(str(path)).caps
    with pytest.raises(generator.GeneratorError, match=r"block blk: extracted nets stray are neither"):
        generator.wiring(fake_block(), CELL_CAPS, block_caps)


def test_unparsed_netlist_line_fails(tmp_path, generator):
    path = tmp_path / "blk.spice"
    path.write_text(FAKE_BLOCK.replace("Rw0 x x__a1 2.5", "L0 x x__a1 1n"))
    with pytest.raises(generator.GeneratorError, match=r"blk.spice: line 4: unparsed line 'L0 x x__a1 1n'"):
        generator.read_extracted(str(path))


# --- extraction again -------------------------------------------------------------------------------------

def test_extraction_again_matches_the_committed_rows(tmp_path):
    """The generator on the catalogue's records into a copy of the committed table, with one row of another
    record beside them: the ota_cascode's cap rows within 1 % of the committed ones, the other record's row
    kept."""
    committed = parasitics.load()
    copy = tmp_path / "ota.csv"
    foreign = [parasitics.cell_key("mos", OTHER), "cap", "da", "db", "1e-15"]
    with open(parasitics.FILE) as f:
        copy.write_text(f.read() + table_text([foreign]).split("\n", 2)[2])
    p = subprocess.run([sys.executable, os.path.join(ROOT, "design", "parasitics.py"), "--table", str(copy)],
                       capture_output=True, text=True, timeout=900, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    again = parasitics.load(str(copy))
    part, rec = ota.RECORDS["ota_cascode"]
    want, got = parasitics.cell_caps(committed, part, rec), parasitics.cell_caps(again, part, rec)
    assert sorted(got) == sorted(want)
    for pair, value in want.items():
        assert got[pair] == pytest.approx(value, rel=0.01), pair
    assert parasitics.cell_caps(again, "mos", OTHER) == {("da", "db"): 1e-15}
