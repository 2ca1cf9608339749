"""Reset-switch sizing: budgets in, the T-switch's records and the pedestal's terms out."""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from fractions import Fraction

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "src"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from hydroramp.blocks import switches  # noqa: E402
from hydroramp.record import Record, RecordError, fmt_um  # noqa: E402
from gmid_tables import LIBRARY, TableError, read_raw, spiceinit, unrunnable  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import pedestal  # noqa: E402

NMOS = "sg13_lv_nmos"
TERMS = pedestal.TERMS

# Budgets
LSB_V = 0.6 / 256
PEDESTAL_V = 0.25 * LSB_V            # the predicted pedestal, 0.59 mV
RESET_SETTLE_S = 5e-6                # the reset_settle row
SWITCH_SHARE = 0.1                   # of the reset time, for int_cap's own settling through the switch
SETTLE_DECADES = 0.6 / 1e-3          # from the ramp's end at 0.9 V to within 1 mV of the reset level

# The integrator round the switch, as the pedestal bench stands it in
INT_CAP_F = pedestal.INT_CAP_F
VSTART_V = pedestal.VSTART_V
K = 0.5                              # the channel charge's share that virtual ground takes

# Corners of the operating points: (library section, temperature, vdd)
CORNERS = {"tt": ("mos_tt", 27, 1.2), "slow_cold": ("mos_ss", -40, 1.14)}

# Model forms: the schematic's devices and those of signoff's extracted netlists
SETS = {"schematic": 1, "extracted": 0}

# Ground-device sizes tried, W and L in µm, smallest first. The smallest device has no drawable dummy (half of
# 0.15 µm), so 0.3/0.13 µm is the smallest with one.
CANDIDATES = (("0.15", "0.13"), ("0.3", "0.13"), ("0.6", "0.13"), ("0.3", "0.26"), ("1", "0.13"), ("0.5", "0.5"))

# The gate is swept from vss to vdd in this many steps, for the overlap's mean over the swing
SWEEP_STEPS = 24


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Terms:
    """Eq. X and XI terms of one device from operating points at tt."""
    w: float                         # m
    l: float                         # m
    lp_cox: float                    # F, the model's W·L·Cox
    vgs: float                       # V, on, with its source at vstart
    vth: float                       # V, at that point
    overlap: float                   # F, mean gate-to-virtual-ground overlap over the gate's swing


def predicted(ground: Terms, dummy: Terms = None, swing: float = 1.2, driven: bool = False) -> float:
    """The pedestal as the pedestal bench predicts it from these terms, with no wiring: the dummy held off, or
    driven."""
    named = {"k": K, "int_cap": INT_CAP_F, "vstart": VSTART_V}
    for role, t in (("ground", ground), ("dummy", dummy)):
        if t is not None:
            named.update({f"design_{role}_{field}": getattr(t, field) for field in pedestal.DEVICE_TERMS})
    sense = pedestal.SENSE_DRIVEN if driven else pedestal.SENSE
    return pedestal.predict(named, "design", {p: 0.0 for p in pedestal.PHASES}, swing, sense)["total"]


def deck(sizes: list, corner: str, pre_layout: int, raw: str) -> str:
    """One device a size with drain and source at vstart, the gate swept from 0 to vdd."""
    section, temp, vdd = CORNERS[corner]
    lines = [f"* switch operating points at {corner}, pre_layout={pre_layout}",
             f".lib {LIBRARY} {section}", f".temp {temp}",
             "vg g 0 0", f"vs s 0 {VSTART_V}"]
    names = []
    for i, (w, l) in enumerate(sizes):
        lines.append(f"x{i} s g s 0 {NMOS} w={w}u l={l}u ng=1 pre_layout={pre_layout}")
        names += [f"@n.x{i}.n{NMOS}[{p}]" for p in ("lp_cox", "vth", "vgs", "gds", "cgdol", "cgsol")]
    lines += [".control", "set filetype=ascii", "save " + " ".join(names),
              f"dc vg 0 {vdd} {vdd / SWEEP_STEPS:.6g}", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_points(sizes: list, corner: str, pre_layout: int, work: str) -> list:
    """Per size: {name: [value at each gate step]}."""
    raw = os.path.join(work, "switch.raw")
    with open(os.path.join(work, "switch.sp"), "w") as f:
        f.write(deck(sizes, corner, pre_layout, raw))
    if os.path.exists(raw):
        os.remove(raw)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=work, env=env, capture_output=True, text=True,
                         timeout=600)
    if run.returncode != 0 or not os.path.exists(raw):
        raise SizingError(f"ngspice failed at {corner}:\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    try:
        vec = read_raw(raw)
    except TableError as e:
        raise SizingError(str(e)) from None
    out = []
    for i in range(len(sizes)):
        values = {p: vec[f"@n.x{i}.n{NMOS}[{p}]"] for p in ("lp_cox", "vth", "vgs", "gds", "cgdol", "cgsol")}
        if any(len(v) != SWEEP_STEPS + 1 for v in values.values()):
            raise SizingError(f"{corner}: {len(values['vth'])} gate steps, expected {SWEEP_STEPS + 1}")
        out.append(values)
    return out


def terms(size: tuple, op: dict, both_sides: bool = False) -> Terms:
    """A device's terms: the on point at the sweep's end and the overlap's mean over the swing."""
    overlap = op["cgdol"]
    if both_sides:
        overlap = [a + b for a, b in zip(op["cgdol"], op["cgsol"])]
    mean = (sum(overlap) - (overlap[0] + overlap[-1]) / 2) / (len(overlap) - 1)
    return Terms(float(size[0]) * 1e-6, float(size[1]) * 1e-6, op["lp_cox"][-1], op["vgs"][-1], op["vth"][-1],
                 mean)


def on_resistance(op: dict) -> float:
    return 1.0 / op["gds"][-1]


def half(size: tuple) -> tuple:
    """The dummy's size: half the width at the same length. A width the record refuses raises RecordError."""
    w = Fraction(size[0]) / 2
    Record(NMOS, fmt_um(w), size[1])
    return fmt_um(w), size[1]


def record(size: tuple) -> Record:
    return Record(NMOS, size[0], size[1], fingers=1, pattern="A", dummies=0, ring="ptap")


@dataclass(frozen=True)
class Candidate:
    size: tuple
    pedestal: float                  # V, predicted at tt on the schematic
    resistance: float                # Ω, ground and ramp devices in series at slow_cold
    drawable: bool                   # its half-width dummy is a record the library accepts


def study(work: str) -> list:
    tt = operating_points(list(CANDIDATES), "tt", 1, work)
    slow = operating_points(list(CANDIDATES), "slow_cold", 1, work)
    out = []
    for size, op, op_slow in zip(CANDIDATES, tt, slow):
        try:
            half(size)
            drawable = True
        except RecordError:
            drawable = False
        out.append(Candidate(size, predicted(terms(size, op)), 2 * on_resistance(op_slow), drawable))
    return out


def resistance_budget() -> float:
    """The series on-resistance that lets int_cap settle within its share of the reset time."""
    import math
    return SWITCH_SHARE * RESET_SETTLE_S / (math.log(SETTLE_DECADES) * INT_CAP_F)


def choose(candidates: list) -> Candidate:
    """The least predicted pedestal among the drawable sizes within both budgets; the first on a tie."""
    fit = [c for c in candidates if c.drawable and c.pedestal <= PEDESTAL_V and c.resistance <= resistance_budget()]
    if not fit:
        raise SizingError("no size meets the pedestal and settling budgets")
    return min(fit, key=lambda c: c.pedestal)


def records(size: tuple) -> dict:
    """The four cells: the ground, middle and ramp devices of one size, and the half-width dummy."""
    return {"switches_ground": ("mos", record(size)), "switches_dummy": ("mos", record(half(size))),
            "switches_middle": ("mos", record(size)), "switches_ramp": ("mos", record(size))}


def fmt(x: float) -> str:
    s = f"{x:.6g}"
    return "0" if s == "-0" else s


def terms_text(size: tuple, work: str) -> str:
    """The include: each set's terms of the ground device and its dummy, from operating points at tt."""
    lines = ["* pedestal_terms: generated by design/switches.py (python3 design/switches.py --terms) from the "
             "switches' records; do not edit",
             "* Eq. X and XI terms of the reset switch at tt, read from PSP103 operating points with the source and",
             f"* drain at vstart ({VSTART_V} V) and the gate at vdd: lp_cox is the model's W L Cox, vgs and vth the "
             "on point,",
             "* overlap the mean gate-to-virtual-ground overlap capacitance over the gate's swing from vss to vdd",
             "* (the dummy's on both sides, since its drain and source are both on virtual ground). Lengths in m,",
             "* capacitances in F. The schematic set is for pre_layout=1, the extracted set for pre_layout=0,",
             "* the model form that signoff's extracted netlists instance.",
             f".param k = {fmt(K)}",
             f".param int_cap = {fmt(INT_CAP_F)}",
             f".param vstart = {fmt(VSTART_V)}"]
    dummy = half(size)
    for name, pre in SETS.items():
        ground_op, dummy_op = operating_points([size, dummy], "tt", pre, work)
        lines.append(f"* {name}: pre_layout={pre}")
        for role, t in (("ground", terms(size, ground_op)), ("dummy", terms(dummy, dummy_op, both_sides=True))):
            for field in ("w", "l", "lp_cox", "vgs", "vth", "overlap"):
                lines.append(f".param {name}_{role}_{field} = {fmt(getattr(t, field))}")
    return "\n".join(lines) + "\n"


# Study

OTA_CELLS = ("ota_tail", "ota_in_pair", "ota_sink", "ota_cascode", "ota_load", "ota")


def study_netlist(size: tuple, pre_layout: int) -> str:
    """The switches of one size, flat, beside the OTA's committed schematic."""
    dummy = half(size)
    lines = [".subckt switches virtual_ground ramp vstart gate_ground gate_middle gate_ramp gate_dummy vss"]
    for name, (d, g, s), (w, l) in (("ramp", ("ramp", "gate_ramp", "middle"), size),
                                     ("middle", ("middle", "gate_middle", "vstart"), size),
                                     ("ground", ("virtual_ground", "gate_ground", "middle"), size),
                                     ("dummy", ("virtual_ground", "gate_dummy", "virtual_ground"), dummy)):
        lines.append(f"x{name} {d} {g} {s} vss {NMOS} w={w}u l={l}u ng=1 pre_layout={pre_layout}")
    lines.append(".ends switches")
    for cell in OTA_CELLS:
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as f:
            lines.append(f.read())
    return "\n".join(lines) + "\n"


def study_header(work: str) -> str:
    section, temp, vdd = CORNERS["tt"]
    path = os.path.join(work, "header.spice")
    with open(path, "w") as f:
        f.write(f".lib {LIBRARY} {section}\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def pedestals(size: tuple, work: str) -> list:
    """Per model form: (form, predicted, measured with the dummy held off, measured with it driven), in V."""
    header = study_header(work)
    dummy = half(size)
    out = []
    for name, pre in SETS.items():
        ground_op, dummy_op = operating_points([size, dummy], "tt", pre, work)
        ground, spare = terms(size, ground_op), terms(dummy, dummy_op, both_sides=True)
        netlist = os.path.join(work, f"study_{name}.spice")
        with open(netlist, "w") as f:
            f.write(study_netlist(size, pre))
        swing = CORNERS["tt"][2]
        try:
            held = pedestal.measure(*pedestal.simulate(work, "held", header, netlist, swing, pedestal.SENSE))
            driven = pedestal.measure(*pedestal.simulate(work, "driven", header, netlist, swing,
                                                         pedestal.SENSE_DRIVEN))
        except pedestal.BenchError as e:
            raise SizingError(f"{size[0]}/{size[1]} um, {name}: {e}") from None
        if not (held.settled and driven.settled):
            raise SizingError(f"{size[0]}/{size[1]} um, {name}: the output did not settle")
        out.append((name, predicted(ground, swing=swing), held.step,
                    predicted(ground, spare, swing, driven=True), driven.step))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--terms", action="store_true", help=f"write {os.path.relpath(TERMS, ROOT)}")
    ap.add_argument("--study", action="store_true",
                    help="simulate the pedestal of every size tried on the schematic models of both forms")
    ap.add_argument("--check", action="store_true",
                    help="fail unless hydroramp.blocks.switches and the terms include hold what this sizing gives")
    a = ap.parse_args(argv)
    why = unrunnable()
    if why:
        print(f"switches: {why}", file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory(prefix="switches_") as work:
        spiceinit(work)
        try:
            candidates = study(work)
            best = choose(candidates)
            text = terms_text(best.size, work)
            studied = [(c, pedestals(c.size, work)) for c in candidates if c.drawable] if a.study else []
        except (SizingError, RecordError) as e:
            print(f"switches: {e}", file=sys.stderr)
            return 1

    # Sizes tried
    print(f"budgets: pedestal {PEDESTAL_V * 1e3:.3f} mV, series on-resistance {resistance_budget() / 1e3:.1f} kOhm")
    print("ground device   pedestal   on-resistance (slow_cold, two in series)   dummy")
    for c in candidates:
        mark = "  chosen" if c is best else ""
        print(f"  {c.size[0]:>4}/{c.size[1]:<5} um  {c.pedestal * 1e3:6.3f} mV  {c.resistance / 1e3:8.2f} kOhm"
              f"   {'drawable' if c.drawable else 'not drawable'}{mark}")
    if studied:
        print("pedestal at tt, schematic models: predicted, measured (dummy held off) and their ratio;"
              " residual predicted and measured with the dummy driven")
        for c, rows in studied:
            for form, predicted, measured, residual, driven in rows:
                print(f"  {c.size[0]:>4}/{c.size[1]:<5} um  pre_layout={SETS[form]}  {predicted * 1e3:6.3f} mV"
                      f"  {measured * 1e3:6.3f} mV  ratio {predicted / measured:5.3f}"
                      f"  residual {residual * 1e3:7.3f} / {driven * 1e3:7.3f} mV")
    recs = records(best.size)
    for cell, (part, rec) in recs.items():
        print(f"{cell}: {part} {rec.to_json()}")

    if a.terms:
        with open(TERMS + ".tmp", "w", newline="\n") as f:
            f.write(text)
        os.replace(TERMS + ".tmp", TERMS)
        print(f"wrote {os.path.relpath(TERMS, ROOT)}")
    if a.check:
        bad = False
        if recs != switches.RECORDS:
            for cell in recs:
                if recs[cell] != switches.RECORDS.get(cell):
                    print(f"check: {cell} is {switches.RECORDS.get(cell)} in hydroramp.blocks.switches, "
                          f"sized {recs[cell]}")
            bad = True
        try:
            with open(TERMS) as f:
                held = f.read()
        except OSError as e:
            print(f"check: {TERMS} cannot be read ({e.strerror})")
            return 1
        if held != text:
            print(f"check: {os.path.relpath(TERMS, ROOT)} differs from what --terms writes")
            bad = True
        if bad:
            return 1
        print("check: records and terms as sized")
    return 0


if __name__ == "__main__":
    sys.exit(main())
