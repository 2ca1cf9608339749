"""OTA sizing: budgets in, the OTA's cell records out, with the predicted gain, GBW, phase margin and offset."""
from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from fractions import Fraction

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "src"))

from hydroramp import gmid  # noqa: E402
from hydroramp.blocks import ota  # noqa: E402
from hydroramp.record import Record, fmt_um  # noqa: E402

PMOS, NMOS = "sg13_lv_pmos", "sg13_lv_nmos"

# Budgets
SUPPLY_A = 3.0e-6                   # the OTA's supply current at fast_hot
OFFSET_SIGMA_V = 1.1e-3             # the OTA's share of the core's 1.8 mV offset sigma
PAIR_COEFFICIENT_VUM = {PMOS: 3.1e-3, NMOS: 5.5e-3}   # sqrt(2) times the kit's per-device coefficient

# Loads of the integrator loop, as the ota_loop bench's stand-ins give them
INT_CAP_F = 0.9e-12
VIRTUAL_GROUND_F = 50e-15           # int_cap's bottom plate and the switches at inn
OUTPUT_F = 130e-15                  # int_cap's shield ring and the comparator's input at out

# Finger widths are rounded to a 50 nm design grid, so that a table made again leaves the records as they are
DESIGN_GRID_UM = Fraction(50, 1000)


@dataclass(frozen=True)
class Choice:
    """One device group: its current is set by the topology, its gm/ID and L are the design's choice."""
    cell: str
    part: str
    device: str
    gm_id: float                    # 1/V at tt
    l: Fraction                     # µm
    fingers: int                    # repeats of the motif
    pattern: str
    dummies: int
    ring: str


# Currents
TAIL_A = 0.4e-6                     # both input devices
BRANCH_A = 0.064e-6                 # each output branch: cascode and load

# Device groups
CHOICES = (
    Choice("ota_in_pair", "pair", PMOS, 30.7, Fraction(2), 2, "ABBA", 1, "ntap"),
    Choice("ota_tail", "mos", PMOS, 16.0, Fraction(4), 8, "A", 1, "ntap"),
    Choice("ota_sink", "pair", NMOS, 25.4, Fraction(10), 4, "ABBA", 1, "ptap"),
    Choice("ota_cascode", "mos", NMOS, 29.4, Fraction(5, 2), 2, "ABBA", 1, "ptap"),
    Choice("ota_load", "mirror", PMOS, 23.4, Fraction(2), 2, "ABBA", 1, "ntap"),
)


def current(cell: str) -> float:
    """Drain current of one device of the group."""
    return {"ota_in_pair": TAIL_A / 2, "ota_tail": TAIL_A, "ota_sink": TAIL_A / 2 + BRANCH_A,
            "ota_cascode": BRANCH_A, "ota_load": BRANCH_A}[cell]


def record(c: Choice) -> Record:
    """The group's record: the width from the tables at tt, split into its fingers on the grid."""
    total = gmid.width(c.device, c.gm_id, current(c.cell), c.l, "tt")
    count = c.pattern.count("A") * c.fingers
    w = round(total / count / DESIGN_GRID_UM) * DESIGN_GRID_UM
    return Record(c.device, fmt_um(w), fmt_um(c.l), fingers=c.fingers, pattern=c.pattern, dummies=c.dummies,
                  ring=c.ring)


def records() -> dict:
    return {c.cell: (c.part, record(c)) for c in CHOICES}


def device_width(rec: Record) -> float:
    """Total width of one letter's device, µm."""
    return float(rec.w) * rec.count("A")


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


def at_density(device: str, corner: str, l, id_w: float) -> tuple:
    """(table point, at the peak) at a current density, by bisection in gm/ID on the branch above the peak.
    A density below the peak's gives the peak point, flagged, because the tables' leakage at |VDS| 0.6 V caps
    gm/ID there; a density above the table's strongest inversion fails."""
    peak = _edge(device, corner, l, 10.0, 100.0)
    low = _edge(device, corner, l, peak, 0.0)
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


@dataclass(frozen=True)
class Prediction:
    corner: str
    gain_db: float
    gbw_hz: float                   # loop unity-gain frequency in the integrator
    pm_deg: float
    offset_sigma_v: float
    supply_a: float
    fold_pole_hz: float
    mirror_pole_hz: float
    at_peak: tuple                  # groups whose density lies below the tables' gm/ID peak


def predict(recs: dict, corner: str) -> Prediction:
    """Small-signal prediction from the tables at each group's current density (|VDS| of the tables, 0.6 V)."""
    point, width, peaked = {}, {}, []
    for c in CHOICES:
        rec = recs[c.cell][1]
        width[c.cell] = device_width(rec)
        point[c.cell], at_peak = at_density(c.device, corner, c.l, current(c.cell) / width[c.cell])
        if at_peak:
            peaked.append(c.cell)

    def gm(cell):
        return point[cell].gm_id * current(cell)

    def gds(cell):
        return point[cell].gds_w * width[cell]

    def cgg(cell):
        return point[cell].cgg_w * width[cell]

    # Gain: the cascoded sink against the cascoded mirror
    down = gm("ota_cascode") / gds("ota_cascode") / (gds("ota_sink") + gds("ota_in_pair"))
    up = gm("ota_load") / gds("ota_load") / gds("ota_load")
    gain = gm("ota_in_pair") * down * up / (down + up)

    # Integrator loop: feedback factor and the load int_cap leaves at the output
    c_in = cgg("ota_in_pair") + VIRTUAL_GROUND_F
    beta = INT_CAP_F / (INT_CAP_F + c_in)
    c_load = OUTPUT_F + INT_CAP_F * c_in / (INT_CAP_F + c_in)
    ugf = gm("ota_in_pair") * beta / (2 * math.pi * c_load)

    # Non-dominant poles: the folding node (the cascode's gate capacitance, junctions left out) and the mirror
    fold = gm("ota_cascode") / (2 * math.pi * cgg("ota_cascode"))
    mirror = gm("ota_load") / (2 * math.pi * 2 * cgg("ota_load"))
    pm = 90 - math.degrees(math.atan(ugf / fold) + math.atan(ugf / mirror) - math.atan(ugf / (2 * mirror)))

    # Offset: the pair, and the sink and load pairs through their gm over the input pair's
    recs_of = {c.cell: recs[c.cell][1] for c in CHOICES}

    def sigma(cell):
        rec = recs_of[cell]
        return PAIR_COEFFICIENT_VUM[rec.device] / math.sqrt(width[cell] * float(rec.l))

    terms = [sigma("ota_in_pair"), sigma("ota_sink") * gm("ota_sink") / gm("ota_in_pair"),
             sigma("ota_load") * gm("ota_load") / gm("ota_in_pair")]
    offset = math.sqrt(sum(t * t for t in terms))
    return Prediction(corner, 20 * math.log10(gain), ugf, pm, offset, TAIL_A + 2 * BRANCH_A, fold, mirror,
                      tuple(peaked))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="design/ota.py", description=__doc__)
    ap.add_argument("--check", action="store_true", help="exit 1 unless the block's records are these")
    a = ap.parse_args(argv)
    recs = records()

    # Records
    print("cell         part    record")
    for cell, (part, rec) in recs.items():
        print(f"{cell:12s} {part:7s} {rec.to_json()}")

    # Predictions
    print("\ncorner     gain_db  gbw_khz  pm_deg  offset_sigma_mv  supply_ua  fold_pole_khz  mirror_pole_khz")
    predictions = []
    for corner in ("tt", "slow_cold", "fast_hot"):
        p = predict(recs, corner)
        predictions.append(p)
        print(f"{corner:10s} {p.gain_db:7.1f}  {p.gbw_hz / 1e3:7.0f}  {p.pm_deg:6.1f}  {p.offset_sigma_v * 1e3:15.3f}"
              f"  {p.supply_a * 1e6:9.2f}  {p.fold_pole_hz / 1e3:13.0f}  {p.mirror_pole_hz / 1e3:15.0f}"
              + (f"  at the tables' peak: {' '.join(p.at_peak)}" if p.at_peak else ""))

    # Budgets
    rc = 0
    if TAIL_A + 2 * BRANCH_A > SUPPLY_A:
        print(f"over budget: supply {(TAIL_A + 2 * BRANCH_A) * 1e6:.2f} uA > {SUPPLY_A * 1e6:.2f} uA")
        rc = 1
    tt = predictions[0]
    if tt.offset_sigma_v > OFFSET_SIGMA_V:
        print(f"over budget: offset sigma {tt.offset_sigma_v * 1e3:.3f} mV > {OFFSET_SIGMA_V * 1e3:.1f} mV")
        rc = 1
    if a.check:
        if recs != ota.RECORDS:
            for cell in recs:
                if recs[cell] != ota.RECORDS.get(cell):
                    print(f"check: {cell} is {ota.RECORDS.get(cell)} in hydroramp.blocks.ota, sized {recs[cell]}")
            rc = 1
        else:
            print("\ncheck: hydroramp.blocks.ota holds these records")
    return rc


if __name__ == "__main__":
    sys.exit(main())
