"""The folded-cascode OTA: pmos input pair, nmos folding sinks and cascodes, pmos cascode mirror, tail source."""
from __future__ import annotations

from ..parts import mirror, mos, pair
from ..record import Record
from . import Block, wiring

NAME = "ota"
PORTS = ("inp", "inn", "out", "vbp", "vbpc", "vbn", "vbnc", "vdd", "vss")
PARTS = {"pair": pair, "mirror": mirror, "mos": mos}

# Records written by design/ota.py (python3 design/ota.py --check holds them equal)
RECORDS = {
    "ota_in_pair": ("pair", Record("sg13_lv_pmos", "9.15", 8, fingers=2, pattern="ABBA", dummies=1, ring="ntap")),
    "ota_tail": ("mos", Record("sg13_lv_pmos", "0.5", 4, fingers=8, pattern="A", dummies=1, ring="ntap")),
    "ota_sink": ("pair", Record("sg13_lv_nmos", "5.45", 10, fingers=1, pattern="ABBA", dummies=1, ring="ptap")),
    "ota_cascode": ("mos", Record("sg13_lv_nmos", "0.55", 2, fingers=2, pattern="ABBA", dummies=1, ring="ptap")),
    "ota_load": ("mirror", Record("sg13_lv_pmos", "0.3", 3, fingers=1, pattern="ABBA", dummies=1, ring="ntap")),
}


def block(records: dict = None) -> Block:
    """The OTA from its cells' records (cell -> (part, record)); the design's own by default.

    Pair letter A takes inp and folds into fold_a, whose cascode feeds the mirror's reference; B takes inn and
    folds into fold_b under the output. A rise of inp takes current from fold_a, so out rises."""
    inst = wiring(dict(RECORDS if records is None else records), PARTS)

    instances = (
        inst("tail_source", "ota_tail", da="tail", sa="vdd", g="vbp", vdd="vdd"),
        inst("in_pair", "ota_in_pair", da="fold_a", db="fold_b", ga="inp", gb="inn", s="tail", vdd="vdd"),
        inst("sink", "ota_sink", da="fold_a", db="fold_b", ga="vbn", gb="vbn", s="vss", vss="vss"),
        inst("cascode", "ota_cascode", da="ref", db="out", sa="fold_a", sb="fold_b", g="vbnc", vss="vss"),
        inst("load", "ota_load", ref="ref", out="out", cas="vbpc", vdd="vdd"),
    )

    # Placement, nmos at the bottom beside vss, pmos above
    rows = ((("sink", "R0"),), (("cascode", "R0"),), (("in_pair", "R0"),), (("load", "R0"), ("tail_source", "R0")))

    # The folding nodes nearest the cells, with vss tracks between and beside them
    tracks = ("vdd", "vbp", "vbpc", "vbn", "vbnc", "inp", "inn", "out", "ref", "tail",
              "vss", "fold_a", "vss", "fold_b", "vss")
    return Block(NAME, PORTS, instances, rows, rings=("ptap",), tracks=tracks)
