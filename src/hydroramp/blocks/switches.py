"""The reset T-switch across the integrating capacitor, with a half-width dummy at virtual ground."""
from __future__ import annotations

from ..parts import mos
from ..record import Record
from . import Block, wiring

NAME = "switches"
PORTS = ("virtual_ground", "ramp", "vstart", "gate_ground", "gate_middle", "gate_ramp", "gate_dummy", "vss")
PARTS = {"mos": mos}

# Records written by design/switches.py (python3 design/switches.py --check holds them equal)
RECORDS = {
    "switches_ground": ("mos", Record("sg13_lv_nmos", "0.3", "0.13", fingers=1, pattern="A", dummies=0,
                                      ring="ptap")),
    "switches_dummy": ("mos", Record("sg13_lv_nmos", "0.15", "0.13", fingers=1, pattern="A", dummies=0,
                                     ring="ptap")),
    "switches_middle": ("mos", Record("sg13_lv_nmos", "0.3", "0.13", fingers=1, pattern="A", dummies=0,
                                      ring="ptap")),
    "switches_ramp": ("mos", Record("sg13_lv_nmos", "0.3", "0.13", fingers=1, pattern="A", dummies=0,
                                    ring="ptap")),
}


def block(records: dict = None) -> Block:
    """The T-switch from its cells' records (cell -> (part, record)); the design's own by default.

    In reset the ground and ramp devices conduct and short int_cap. At release the ground device opens
    first, then the middle device pulls the middle node to vstart, then the ramp device opens, so that the
    ground device holds no drain-source voltage while the ramp runs. The dummy's drain and source are both
    on virtual ground."""
    inst = wiring(dict(RECORDS if records is None else records), PARTS)

    instances = (
        inst("ramp_switch", "switches_ramp", da="ramp", sa="middle", g="gate_ramp", vss="vss"),
        inst("middle_switch", "switches_middle", da="middle", sa="vstart", g="gate_middle", vss="vss"),
        inst("ground_switch", "switches_ground", da="virtual_ground", sa="middle", g="gate_ground", vss="vss"),
        inst("dummy", "switches_dummy", da="virtual_ground", sa="virtual_ground", g="gate_dummy", vss="vss"),
    )

    # One cell a row. The ground switch has its gate below its virtual-ground bus and the dummy, mirrored,
    # has its gate above, so that every switched stub lies below or above virtual ground's span.
    rows = ((("ramp_switch", "R0"),), (("middle_switch", "R0"),), (("ground_switch", "R0"),), (("dummy", "MX"),))

    # Virtual ground between vss tracks, and the dummy's gate nearest the cells, where its track starts above
    # virtual ground's stubs. The ground device's gate runs between the middle device's gate and vstart, three
    # tracks from the ramp and the middle node, which are joined to virtual ground while that gate falls.
    tracks = ("ramp", "middle", "vss", "gate_ramp", "gate_middle", "gate_ground", "vstart",
              "vss", "virtual_ground", "vss", "gate_dummy")
    return Block(NAME, PORTS, instances, rows, rings=("ptap",), tracks=tracks)
