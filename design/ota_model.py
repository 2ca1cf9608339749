"""Small-signal model of the folded-cascode OTA in its integrator loop, from the gm/ID tables."""
from __future__ import annotations

import functools
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "src"))

from hydroramp import cells, gmid, parasitics  # noqa: E402
from hydroramp.blocks import ota  # noqa: E402
from hydroramp.parasitics import GROUND, ParasiticsError  # noqa: E402

PMOS, NMOS = "sg13_lv_pmos", "sg13_lv_nmos"
PAIR_COEFFICIENT_VUM = {PMOS: 3.1e-3, NMOS: 5.5e-3}   # sqrt(2) times the kit's per-device coefficient

# Corners as signoff/adc_core.limits.toml sets them: temperature °C, supply V
CORNERS = {"tt": (27, 1.2), "slow_cold": (-40, 1.14), "fast_hot": (125, 1.26)}
BOLTZMANN_V_PER_K = 8.617333e-5

# The integrator loop as benches/ota_loop.sp holds it
INT_CAP_F = 0.9e-12                 # out to inn
VIRTUAL_GROUND_F = 50e-15           # inn to vss: int_cap's bottom plate and the reset switch
OUTPUT_F = 130e-15                  # out to vss: int_cap's shield ring and the comparator's input
HOLD_OHM = 100e6                    # across int_cap, for the operating point
FREQUENCIES_HZ = np.logspace(0, 9, 9 * 100 + 1)

# Nets with a voltage of their own, and the loop's side of the break at out; every other net is an AC ground
NODES = ("inn", "tail", "fold_a", "fold_b", "ref", "xload_mid_a", "xload_mid_b", "out")
LOAD = "load"

# Weak inversion's gm/ID is 1/(n UT). The tables' peak gives n 1.22 at tt and slow_cold; at fast_hot their
# leakage holds the peak below it.
SLOPE = 1.22

# The bulk's share of the gate's coupling to the channel. With EKV's saturation charges it splits the
# intrinsic gate capacitance between source and bulk, and it sets gmb. PSP's cgs and cgb at the tables' bias
# give 0.11 to 0.15 for both devices at every corner, gm/ID 10 to 30.
DEPLETION = 0.125

# The drain's part of the gate's charge on the source side: a third in weak inversion, 0.4 in strong. The drain
# current lags the gate by it.
DRAIN_SHARE = 0.35

# The tables' |VDS|, where cjd_w holds; cjs_w holds at 0 V
TABLE_VDS = 0.6

# The kit's diffusion of a schematic device (sg13g2_moslv_mod.lib)
Z1_UM, Z2_UM, W_MIN_UM = 0.34, 0.38, 0.15


class ModelError(ValueError):
    """A loop gain that never falls through 1, or that does not start as negative feedback."""


@dataclass(frozen=True)
class Prediction:
    gain_db: float                  # open-loop DC gain
    ugf_hz: float                   # where the loop gain falls through 1
    pm_deg: float
    offset_sigma_v: float
    fold_pole_hz: float             # output cascode's gm over the capacitance at fold_b
    mirror_pole_hz: float           # mirror device's gm over the capacitance at ref


@dataclass(frozen=True)
class Device:
    """One device in the block's nets, with its small-signal values."""
    cell: str
    name: str
    d: str
    g: str
    s: str
    b: str
    gm: float
    gmb: float
    gds: float
    cgs: float                      # overlap and intrinsic
    cgb: float
    cgd: float
    cm: float                       # the drain's part of cgs, as a transcapacitance
    cjd: float
    cjs: float


def currents(tail_a: float, branch_a: float) -> dict:
    """Drain current of each device of each cell."""
    return {"ota_tail": tail_a, "ota_in_pair": tail_a / 2, "ota_sink": tail_a / 2 + branch_a,
            "ota_cascode": branch_a, "ota_load": branch_a}


# Table points

def _edge(device: str, corner: str, l, inside: float, outside: float) -> float:
    """The gm/ID where the table ends, between one it holds and one it does not."""
    for _ in range(50):
        mid = (inside + outside) / 2
        try:
            gmid.lookup(device, corner, l, mid)
            inside = mid
        except gmid.GmidError:
            outside = mid
    return inside


@functools.cache
def _branch(device: str, corner: str, l) -> tuple:
    """(peak, lowest) gm/ID of the table's branch above the peak."""
    peak = _edge(device, corner, l, 10.0, 100.0)
    return peak, _edge(device, corner, l, peak, 0.0)


@functools.cache
def at_density(device: str, corner: str, l, id_w: float) -> tuple:
    """(table point, at the peak) at a current density, by bisection in gm/ID on the branch above the peak.
    A density below the peak's gives the peak point, flagged; a density above the table's strongest inversion
    fails."""
    peak, low = _branch(device, corner, l)
    top = gmid.lookup(device, corner, l, peak)
    if id_w <= top.id_w:
        return top, True
    if id_w > gmid.lookup(device, corner, l, low).id_w:
        raise gmid.GmidError(f"{device} {corner} L {l} µm: density {id_w:.4g} A/µm lies outside the table")
    lo, hi = low, peak
    for _ in range(60):
        mid = (lo + hi) / 2
        if gmid.lookup(device, corner, l, mid).id_w > id_w:
            lo = mid
        else:
            hi = mid
    return gmid.lookup(device, corner, l, (lo + hi) / 2), False


def junction(p: gmid.Point, area: float, reverse_v: float) -> float:
    """A diffusion's junction capacitance at a reverse bias, log-linear in it between the tables' source at 0 V
    and drain at TABLE_VDS; area in µm²."""
    return p.cjs_w * (p.cjd_w / p.cjs_w) ** (reverse_v / TABLE_VDS) * area / Z1_UM


def small_signal(cell: str, name: str, nets: tuple, p: gmid.Point, corner: str, current: float, w: float,
                 ad: float, as_: float, drain_v: float) -> Device:
    """A device from its table point, width (µm), diffusion (µm²) and the drain junction's reverse bias."""
    overlap = p.cgd_w * w
    intrinsic = (p.cgg_w - 2 * p.cgd_w) * w

    # EKV's saturation charges at the inversion level of gm/ID
    weak = 1 / (SLOPE * BOLTZMANN_V_PER_K * (CORNERS[corner][0] + 273.15))
    q = max(weak / p.gm_id - 1, 0.0)
    c = q * (2 * q + 3) / (3 * (q + 1) ** 2)
    source = intrinsic * c / (c + DEPLETION * (1 - c))

    gm = p.gm_id * current
    return Device(cell, name, *nets, gm=gm, gmb=gm * DEPLETION / (1 - DEPLETION), gds=p.gds_w * w,
                  cgs=overlap + source, cgb=intrinsic - source, cgd=overlap, cm=DRAIN_SHARE * source,
                  cjd=junction(p, ad, drain_v), cjs=junction(p, as_, 0.0))


# Devices

def kit_diffusion(w: float, ng: int) -> tuple:
    """(ad, as) in µm² that the kit gives a schematic device of total width w µm in ng fingers."""
    finger = max(w / ng, W_MIN_UM)
    if ng % 2:
        area = finger * (Z1_UM + (ng - 1) / 2 * Z2_UM)
        return area, area
    return finger * Z2_UM / 2 * ng, finger * (2 * Z1_UM + max(0, (ng - 2) / 2) * Z2_UM)


def block_net(inst, net: str) -> str:
    """A cell's net in the block: a port by the instance's port map, an inner net as x<instance>_<net>."""
    ports = dict(inst.nets)
    if net in ports:
        return ports[net]
    return GROUND if net == GROUND else f"x{inst.name}_{net}"


def extracted_scale(table, inst, schematic: dict) -> dict:
    """Extracted over schematic diffusion of each net of one cell. schematic: cell net -> µm². A signal net
    with diffusion in one and none in the other fails."""
    extracted = {}
    for (net, _), (area, _) in parasitics.junction(table, inst.part, inst.record).items():
        extracted[net] = extracted.get(net, 0.0) + area
    differ = sorted(n for n in set(extracted) ^ set(schematic) if block_net(inst, n) in NODES)
    if differ:
        raise ParasiticsError(f"{table.path}: {inst.cell}: diffusion on {' '.join(differ)} in only one of the "
                              f"schematic and the extraction")
    return {net: extracted.get(net, 0.0) / area for net, area in schematic.items()}


def devices(records: dict, tail_a: float, branch_a: float, corner: str, table=None, vout=0.6) -> list:
    """Every device of the block at its current density. With `table`, the extracted diffusion in place of the
    schematic's, shared out over the terminals of each net as the schematic shares it. The drain junctions on
    out are taken at the output's level `vout`, every other at the tables' bias."""
    drawn = currents(tail_a, branch_a)
    supply = CORNERS[corner][1]
    out = []
    for inst in ota.block(records).instances:
        mos = cells.PARTS[inst.part].devices(inst.record)
        areas = {m.name: kit_diffusion(float(m.w), m.ng) for m in mos}

        # Extracted diffusion
        if table is not None:
            schematic = {}
            for m in mos:
                schematic[m.d] = schematic.get(m.d, 0.0) + areas[m.name][0]
                schematic[m.s] = schematic.get(m.s, 0.0) + areas[m.name][1]
            scale = extracted_scale(table, inst, schematic)
            areas = {m.name: (areas[m.name][0] * scale[m.d], areas[m.name][1] * scale[m.s]) for m in mos}

        for m in mos:
            w = float(m.w)
            point, _ = at_density(m.model, corner, m.l, drawn[inst.cell] / w)
            nets = tuple(block_net(inst, n) for n in (m.d, m.g, m.s, m.b))
            drain_v = TABLE_VDS if nets[0] != "out" else vout if m.model == NMOS else supply - vout
            out.append(small_signal(inst.cell, m.name, nets, point, corner, drawn[inst.cell], w, *areas[m.name],
                                    drain_v))
    return out


# Network

class Network:
    """Conductances, capacitances and transcapacitances between the nets in `nodes`; any other net is an AC
    ground."""

    def __init__(self, nodes):
        self.index = {n: k for k, n in enumerate(nodes)}
        self.g = np.zeros((len(nodes), len(nodes)))
        self.c = np.zeros((len(nodes), len(nodes)))
        self.m = np.zeros((len(nodes), len(nodes)))

    def _add(self, matrix, row: str, column: str, value: float) -> None:
        if row in self.index and column in self.index:
            matrix[self.index[row], self.index[column]] += value

    def _controlled(self, matrix, out: str, back: str, plus: str, minus: str, value: float) -> None:
        for row, column, sign in ((out, plus, 1), (out, minus, -1), (back, plus, -1), (back, minus, 1)):
            self._add(matrix, row, column, sign * value)

    def conductance(self, a: str, b: str, value: float) -> None:
        self._controlled(self.g, a, b, a, b, value)

    def capacitance(self, a: str, b: str, value: float) -> None:
        self._controlled(self.c, a, b, a, b, value)

    def transconductance(self, out: str, back: str, plus: str, minus: str, value: float) -> None:
        """A current value (v(plus) - v(minus)) that leaves `out` and enters `back`."""
        self._controlled(self.g, out, back, plus, minus, value)

    def transcapacitance(self, out: str, back: str, plus: str, minus: str, value: float) -> None:
        """A current j omega value (v(plus) - v(minus)) that leaves `out` and enters `back`."""
        self._controlled(self.m, out, back, plus, minus, value)

    def capacitance_at(self, node: str) -> float:
        """Every capacitor on the node, added up."""
        return self.c[self.index[node], self.index[node]]


def network(parts: list, records: dict, table=None) -> Network:
    """The OTA's devices, with `table` its extracted cell and wiring capacitances, and the loop's elements."""
    net = Network(NODES + (LOAD,))
    for d in parts:
        net.transconductance(d.d, d.s, d.g, d.s, d.gm)
        net.transconductance(d.d, d.s, d.b, d.s, d.gmb)
        net.conductance(d.d, d.s, d.gds)
        net.capacitance(d.g, d.s, d.cgs)
        net.capacitance(d.g, d.b, d.cgb)
        net.capacitance(d.g, d.d, d.cgd)
        net.transcapacitance(d.s, d.d, d.g, d.s, d.cm)
        net.capacitance(d.d, d.b, d.cjd)
        net.capacitance(d.s, d.b, d.cjs)

    # Extracted cells and wiring
    if table is not None:
        for inst in ota.block(records).instances:
            for (a, b), value in parasitics.cell_caps(table, inst.part, inst.record).items():
                net.capacitance(block_net(inst, a), block_net(inst, b), value)
        for (a, b), value in parasitics.wiring(table, records).items():
            net.capacitance(a, b, value)

    # Integrator loop
    net.capacitance(LOAD, "inn", INT_CAP_F)
    net.conductance(LOAD, "inn", 1 / HOLD_OHM)
    net.capacitance("inn", GROUND, VIRTUAL_GROUND_F)
    net.capacitance(LOAD, GROUND, OUTPUT_F)
    return net


def loop_gain(net: Network, frequencies: np.ndarray) -> np.ndarray:
    """Middlebrook's loop gain at the break between the OTA's output and the loop, as ota_loop measures it.
    A voltage source from LOAD (+) to out (-) carries the break: run one drives it with 1 V, run two holds it
    at 0 V and drives 1 A into LOAD."""
    n = len(net.index)
    load, out = net.index[LOAD], net.index["out"]
    g = np.zeros((n + 1, n + 1))
    g[:n, :n] = net.g
    g[load, n], g[out, n], g[n, load], g[n, out] = 1, -1, 1, -1
    c = np.zeros((n + 1, n + 1))
    c[:n, :n] = net.c + net.m
    drive = np.zeros((n + 1, 2))
    drive[n, 0], drive[load, 1] = 1, 1
    matrices = g + 2j * math.pi * frequencies[:, None, None] * c
    solved = np.linalg.solve(matrices, np.broadcast_to(drive, (len(frequencies), n + 1, 2)))
    tv = -solved[:, out, 0] / solved[:, load, 0]
    ti = solved[:, n, 1] / (1 - solved[:, n, 1])
    return (tv * ti - 1) / (tv + ti + 2)


def crossing(frequencies: np.ndarray, t: np.ndarray) -> tuple:
    """(unity-gain frequency, phase margin) where |t| first falls through 1, the phase unwrapped from the
    first frequency; interpolated in log frequency."""
    magnitude = np.log(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    below = np.nonzero(magnitude < 0)[0]
    if magnitude[0] <= 0 or not below.size:
        raise ModelError(f"the loop gain does not fall through 1 within {frequencies[0]:g} to "
                         f"{frequencies[-1]:g} Hz")
    if abs(phase[0]) > 45:
        raise ModelError(f"the loop gain's phase at {frequencies[0]:g} Hz is {phase[0]:.0f} degrees: no negative "
                         f"feedback")
    k = below[0]
    u = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    log_f = np.log(frequencies)
    return math.exp(log_f[k - 1] + u * (log_f[k] - log_f[k - 1])), 180 + phase[k - 1] + u * (phase[k] - phase[k - 1])


def dc_gain(net: Network) -> float:
    """|v(out) / v(inn)| at DC, inp held and the loop left out."""
    keep = [k for name, k in net.index.items() if name not in ("inn", LOAD)]
    v = np.linalg.solve(net.g[np.ix_(keep, keep)], -net.g[keep, net.index["inn"]])
    return abs(v[keep.index(net.index["out"])])


def offset_sigma(records: dict, parts: list) -> float:
    """Input-referred offset sigma: the pair, and the sink and load pairs through their gm over the pair's."""
    gm = {(d.cell, d.name): d.gm for d in parts}

    def sigma(cell):
        rec = records[cell][1]
        return PAIR_COEFFICIENT_VUM[rec.device] / math.sqrt(float(rec.w) * rec.count("A") * float(rec.l))

    pair = gm["ota_in_pair", "ma"]
    terms = [sigma("ota_in_pair"), sigma("ota_sink") * gm["ota_sink", "ma"] / pair,
             sigma("ota_load") * gm["ota_load", "ma"] / pair]
    return math.sqrt(sum(t * t for t in terms))


def predict(records: dict, tail_a: float, branch_a: float, corner: str, table=None, vout=0.6) -> Prediction:
    """The OTA in the integrator loop at `corner`: records as cell -> (part, Record), the tail current and each
    output branch's in A, the output's level in V. With a parasitics table the extracted cells, diffusion and
    wiring are added; a record set without rows raises ParasiticsError."""
    parts = devices(records, tail_a, branch_a, corner, table, vout)
    net = network(parts, records, table)
    ugf, pm = crossing(FREQUENCIES_HZ, loop_gain(net, FREQUENCIES_HZ))
    gm = {(d.cell, d.name): d.gm for d in parts}
    fold = gm["ota_cascode", "mb"] / (2 * math.pi * net.capacitance_at("fold_b"))
    mirror = gm["ota_load", "ma"] / (2 * math.pi * net.capacitance_at("ref"))
    return Prediction(20 * math.log10(dc_gain(net)), ugf, pm, offset_sigma(records, parts), fold, mirror)
