"""The reset T-switch: its wiring, and no switched net beside or across virtual ground in its layout."""
import dataclasses
import os

import pytest

import klayout.db as db

from conftest import GDS
from hydroramp import cells
from hydroramp.blocks import switches
from hydroramp.checks.gds import View
from hydroramp.layout import block as blockdraw
from hydroramp.layout import layers as L
from test_block_layout import fake

SWITCHED = ("gate_ground", "gate_middle", "gate_ramp", "gate_dummy")
VIRTUAL_GROUND = "virtual_ground"

# Two tracks apart, so that a vss track lies between: 2 x 0.7 um pitch less the 0.3 um track
BESIDE_NM = 1100


# Wiring

def nets_of(name):
    inst = switches.block().instance(name)
    return dict(inst.nets)


def test_catalogue_block_is_checked():
    cells.check_block(switches.NAME)


def test_ground_device_joins_virtual_ground_to_the_middle_node():
    assert nets_of("ground_switch") == {"da": VIRTUAL_GROUND, "sa": "middle", "g": "gate_ground", "vss": "vss"}


def test_middle_node_goes_to_vstart_and_the_ramp():
    assert nets_of("middle_switch") == {"da": "middle", "sa": "vstart", "g": "gate_middle", "vss": "vss"}
    assert nets_of("ramp_switch") == {"da": "ramp", "sa": "middle", "g": "gate_ramp", "vss": "vss"}


def test_dummy_sits_on_virtual_ground_with_its_own_gate():
    assert nets_of("dummy") == {"da": VIRTUAL_GROUND, "sa": VIRTUAL_GROUND, "g": "gate_dummy", "vss": "vss"}


def test_dummy_is_half_the_ground_device():
    ground = switches.RECORDS["switches_ground"][1]
    dummy = switches.RECORDS["switches_dummy"][1]
    assert dummy.w * 2 == ground.w and dummy.l == ground.l and dummy.fingers == ground.fingers


def test_every_phase_is_a_port():
    assert set(SWITCHED) <= set(switches.PORTS)


# Layout

def offenders(view):
    """Switched nets with Metal2 or Metal3 within BESIDE_NM of virtual ground's on the same metal, or over or
    under it on the other."""
    def shapes(name, lp):
        net = view.l2n.netlist().circuit_by_name(view.top.name).net_by_name(name)
        if net is None:
            return db.Region()
        return view.l2n.shapes_of_net(net, view._metal[lp], True).merged()

    ground = {lp: shapes(VIRTUAL_GROUND, lp) for lp in (L.METAL2, L.METAL3)}
    assert not ground[L.METAL2].is_empty() and not ground[L.METAL3].is_empty(), "no virtual ground drawn"
    out = []
    for name in SWITCHED:
        other = {lp: shapes(name, lp) for lp in (L.METAL2, L.METAL3)}
        beside = any(not ground[lp].separation_check(other[lp], BESIDE_NM).is_empty() for lp in other)
        across = not (ground[L.METAL2] & other[L.METAL3]).is_empty() or \
            not (ground[L.METAL3] & other[L.METAL2]).is_empty()
        if beside or across:
            out.append(name)
    return out


def test_drawn_switches_keep_switched_nets_off_virtual_ground(built):
    folder = built("switches")
    assert offenders(View(os.path.join(folder, "switches.gds"))) == []


def standin_cells(layout):
    """Stand-ins of the four cells: a Metal2 bus a port in a ptap ring, the gate lowest and, as across a real
    row, two unwired buses' room from the drain and source."""
    return {cell: fake(layout, cell, ["g", "row_a", "row_b", "sa", "da"]) for cell in switches.RECORDS}


def drawn(tmp_path, block):
    layout = db.Layout()
    cell, _, _ = blockdraw.draw(layout, block, standin_cells(layout))
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    path = str(tmp_path / "switches.gds")
    layout.write(path, opt)
    return View(path)


def test_standin_block_passes(tmp_path):
    assert offenders(drawn(tmp_path, switches.block())) == []


def test_gate_track_beside_virtual_ground_is_found(tmp_path):
    block = switches.block()
    tracks = tuple(t for t in block.tracks if t != "gate_ground")
    at = tracks.index(VIRTUAL_GROUND)
    beside = dataclasses.replace(block, tracks=tracks[:at] + ("gate_ground",) + tracks[at:])
    assert offenders(drawn(tmp_path, beside)) == ["gate_ground"]


def test_dummy_gate_crossing_virtual_ground_is_found(tmp_path):
    block = switches.block()
    tracks = tuple(t for t in block.tracks if t != "gate_dummy")
    crossing = dataclasses.replace(block, tracks=("gate_dummy",) + tracks)
    assert "gate_dummy" in offenders(drawn(tmp_path, crossing))
