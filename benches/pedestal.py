"""Pedestal of the reset T-switch: eq. X and XI beside an ngspice transient of the OTA and the switches.

A command bench on the switches cell. It reads the netlist that signoff supplies ($SIGNOFF_NETLIST), takes the
set of terms in benches/pedestal_terms.inc that matches the model form of its switch devices (pre_layout=1 on
the schematic, pre_layout=0 extracted), adds the extracted capacitance between each phase net and virtual
ground to eq. XI's overlap term, and prints the prediction term by term. It then runs two transients in
$SIGNOFF_DIR, the dummy's gate held off and the dummy driven against the ground device's gate.

Figures, each 'name = number':
  pedestal_mv       the output's step from the reset level to the line fitted over the late window, taken back
                    to the end of the ground device's edge, dummy held off
  predicted_mv      eq. X plus eq. XI with the extracted couplings
  ratio             predicted over measured, or 0 when the output never settles
  residual_mv       the same step with the dummy driven, and residual_predicted_mv its prediction
  leakage_pa        the current into virtual ground after release, int_cap times the output's fall rate
  dummy_leakage_pa  what the dummy adds to that current while it is held on
  injection_mv, feedthrough_mv, others_mv, overlap_ff, coupling_<phase>_ff   the prediction's terms
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TERMS = os.path.join(ROOT, "benches", "pedestal_terms.inc")
BIAS = os.path.join(ROOT, "benches", "ota_bias.inc")

# Stand-ins round the switches and the OTA, as the core will wire them
INT_CAP_F = 0.887e-12           # int_cap out to virtual ground, lib_caps_a16 at tt
BOTTOM_F = 43e-15               # int_cap's bottom plate to vss
SHIELD_F = 100e-15              # int_cap's top plate to its TopMetal1 shield, as ota_loop has it
COMPARATOR_F = 30e-15           # the comparator's input, as ota_loop has it
VSTART_V = 0.28

# Phases: the ground device opens first, then the middle node goes to vstart, then the ramp device opens
RELEASE_S = 2e-6                # the ground device's gate starts to fall
EDGE_S = 10e-9
STEP_S = 60e-9                  # from one edge's start to the next
LAST_EDGE_S = RELEASE_S + 2 * STEP_S + EDGE_S

# The late line is taken back to the instant virtual ground floats, the end of the ground device's edge. The
# input pair's gate leakage (about 34 pA at tt) moves the output by 5 uV between it and the last edge.
FLOATS_S = RELEASE_S + EDGE_S
RESET_WINDOW_S = (RELEASE_S - 0.5e-6, RELEASE_S - 0.05e-6)
LATE_WINDOW_S = (LAST_EDGE_S + 4e-6, LAST_EDGE_S + 8e-6)
STOP_S = LATE_WINDOW_S[1] + 0.2e-6

# The block's phase ports and the sense of each edge at release: -1 falls, +1 rises, 0 held
PHASES = ("gate_ground", "gate_middle", "gate_ramp", "gate_dummy")
SENSE = {"gate_ground": -1, "gate_middle": +1, "gate_ramp": -1, "gate_dummy": 0}
SENSE_DRIVEN = dict(SENSE, gate_dummy=+1)
VIRTUAL_GROUND = "virtual_ground"
BLOCK = "switches"

# Settled: lines fitted over the two halves of the late window meet at that instant within this share of the
# step, or within the floor
SETTLE_SHARE = 0.02
SETTLE_FLOOR_V = 2e-6

# Sets of terms and the pre_layout value of the devices that each serves
SETS = {"schematic": 1, "extracted": 0}
DEVICE_TERMS = ("w", "l", "lp_cox", "vgs", "vth", "overlap")
SHARED_TERMS = ("k", "int_cap", "vstart")


class BenchError(Exception):
    """A netlist, include or run that the bench cannot use. One line."""


# Terms

def read_terms(path: str = TERMS) -> dict:
    """The include's parameters, name -> float. Every line is a comment, blank or '.param NAME = NUMBER'."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise BenchError(f"{path}: the terms include cannot be read ({e.strerror})") from None
    terms = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
        value = _number(match[2]) if match else None
        if value is None or not math.isfinite(value):
            raise BenchError(f"{path} line {number}: not '.param NAME = NUMBER': {line[:80]}")
        terms[match[1]] = value
    missing = [n for n in SHARED_TERMS if n not in terms]
    missing += [f"{s}_{d}_{t}" for s in SETS for d in ("ground", "dummy") for t in DEVICE_TERMS
                if f"{s}_{d}_{t}" not in terms]
    if missing:
        raise BenchError(f"{path}: no term {' '.join(missing)}")
    return terms


def _number(text: str):
    try:
        return float(text)
    except ValueError:
        return None


# Netlist

@dataclass
class Device:
    name: str
    model: str
    nets: tuple                 # d g s b, as nets of the block (extracted pieces by their net's name)
    w: float
    l: float
    pre_layout: int


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text: str) -> float:
    """A SPICE number such as 0.3u, 1.5e-17 or '0.13u'. Raises BenchError otherwise."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip("'\"").lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def _cards(text: str) -> list:
    """Whole cards, continuations joined, comments dropped."""
    out = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckts(text: str) -> dict:
    """name -> (ports, cards) of every .subckt in the text."""
    found, current = {}, None
    for card in _cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(card)
    return found


def base_net(net: str) -> str:
    """An extracted piece's net: Magic names the pieces of net n n__label0xt1, n__a_1924_740n0 and so on."""
    return net.split("__")[0].lower()


def devices(text: str, block: str = BLOCK) -> list:
    """The kit MOS devices under `block`, with their nets as the block's nets."""
    found = subckts(text)
    if block not in found:
        raise BenchError(f"the netlist holds no .subckt {block}")

    def walk(name, mapping, path):
        _, cards = found[name]
        for card in cards:
            if card[0].lower() != "x":
                continue
            words = card.split()
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            model = positional[-1].lower()
            nodes = [mapping.get(n.lower(), n.lower()) for n in positional[:-1]]
            if model in found:
                ports = found[model][0]
                if len(ports) != len(nodes):
                    raise BenchError(f"{card[:60]}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                yield from walk(model, dict(zip((p.lower() for p in ports), nodes)), path + [words[0]])
            elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                if len(nodes) != 4:
                    raise BenchError(f"{card[:60]}: a MOS with {len(nodes)} nodes")
                try:
                    w, l = spice_number(params["w"]), spice_number(params["l"])
                except KeyError as e:
                    raise BenchError(f"{card[:60]}: no {e.args[0]}") from None
                pre = params.get("pre_layout", "1").strip("'\"")
                if pre not in ("0", "1"):
                    raise BenchError(f"{card[:60]}: pre_layout={pre}")
                yield Device(".".join(path + [words[0]]).lower(), model, tuple(base_net(n) for n in nodes), w, l,
                             int(pre))
            else:
                raise BenchError(f"{card[:60]}: {model} is neither a cell of the netlist nor a kit MOS")

    ports = [p.lower() for p in found[block][0]]
    return list(walk(block, {p: p for p in ports}, []))


def form(devs: list) -> str:
    """The set of terms that the devices' model form takes: 'schematic' or 'extracted'."""
    kinds = {d.pre_layout for d in devs}
    if not devs:
        raise BenchError(f"no kit MOS device under {BLOCK}")
    if len(kinds) != 1:
        raise BenchError("the switch devices mix pre_layout=0 and pre_layout=1")
    pre = kinds.pop()
    return next(name for name, value in SETS.items() if value == pre)


def device_by_gate(devs: list, gate: str) -> Device:
    hits = [d for d in devs if d.nets[1] == gate]
    if len(hits) != 1:
        raise BenchError(f"{len(hits)} devices with their gate on {gate}, not one")
    return hits[0]


def couplings(text: str, block: str = BLOCK) -> dict:
    """Extracted capacitance from each phase net to virtual ground in `block`, F (0 on a schematic)."""
    found = subckts(text)
    if block not in found:
        raise BenchError(f"the netlist holds no .subckt {block}")
    out = {p: 0.0 for p in PHASES}
    for card in found[block][1]:
        words = card.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise BenchError(f"a capacitor card with no value: {card[:60]}")
        a, b = base_net(words[1]), base_net(words[2])
        value = spice_number(words[3])
        for phase in PHASES:
            if {a, b} == {phase, VIRTUAL_GROUND}:
                out[phase] += value
    return out


# Prediction

def predict(terms: dict, chosen: str, coupling: dict, swing: float, sense: dict = SENSE) -> dict:
    """Eq. X and XI for the ground device, and eq. XI for each phase's extracted coupling, in V at the output.
    A falling gate takes charge from virtual ground, which the OTA returns through int_cap: the output rises."""
    t = {name: terms[f"{chosen}_ground_{name}"] for name in DEVICE_TERMS}
    hold = terms["int_cap"]
    injection = terms["k"] * t["lp_cox"] * (t["vgs"] - t["vth"]) / hold
    overlap = t["overlap"] + coupling["gate_ground"]
    feedthrough = swing * overlap / (overlap + hold)
    others = 0.0
    for phase in PHASES[1:]:
        c = coupling[phase]
        others -= sense[phase] * swing * c / (c + hold)
    if sense["gate_dummy"] > 0:
        d = {name: terms[f"{chosen}_dummy_{name}"] for name in DEVICE_TERMS}
        c = d["overlap"]
        others -= d["lp_cox"] * (d["vgs"] - d["vth"]) / hold + swing * c / (c + hold)
    return {"injection": injection, "feedthrough": feedthrough, "others": others,
            "total": injection + feedthrough + others, "overlap": overlap}


# Transient

def phase_sources(swing: float, sense: dict) -> str:
    """PWL sources of the four phases, each edge EDGE_S long, in the order of release."""
    starts = {"gate_ground": RELEASE_S, "gate_middle": RELEASE_S + STEP_S, "gate_ramp": RELEASE_S + 2 * STEP_S,
              "gate_dummy": RELEASE_S}
    lines = []
    for phase in PHASES:
        s = sense[phase]
        if s == 0:
            lines.append(f"V{phase} {phase} 0 0")
            continue
        before, after = (swing, 0.0) if s < 0 else (0.0, swing)
        t0 = starts[phase]
        lines.append(f"V{phase} {phase} 0 pwl(0 {before} {t0:.4e} {before} {t0 + EDGE_S:.4e} {after})")
    return "\n".join(lines)


def deck(header: str, netlist: str, swing: float, sense: dict, data: str) -> str:
    """The transient: the OTA with its bias stand-in, the switches, and int_cap and the output's loads."""
    return "\n".join([
        "pedestal: the reset switch opens with the OTA in the integrator",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{BIAS}"',
        "Vdd vdd 0 {vdd}",
        "Xbias vbp vbpc vbn vbnc vdd 0 ota_bias",
        f"Vstart vstart 0 {VSTART_V}",
        "Xota vstart inn out vbp vbpc vbn vbnc vdd 0 ota",
        "Xswitches inn out vstart gate_ground gate_middle gate_ramp gate_dummy 0 switches",
        f"Cint out inn {INT_CAP_F:.4e}",
        f"Cbottom inn 0 {BOTTOM_F:.4e}",
        f"Cshield out 0 {SHIELD_F:.4e}",
        f"Ccmp out 0 {COMPARATOR_F:.4e}",
        phase_sources(swing, sense),
        ".options reltol=1e-5",
        ".control",
        f"tran 2n {STOP_S:.4e} 0 5n",
        f"wrdata {data} v(out)",
        ".endc",
        ".end",
    ])


def simulate(folder: str, name: str, header: str, netlist: str, swing: float, sense: dict):
    """Run one transient in `folder`; (times, output) as lists. A failed run raises BenchError."""
    data = os.path.join(folder, f"{name}.data")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(deck(header, netlist, swing, sense, data) + "\n")
    if os.path.exists(data):
        os.remove(data)
    try:
        run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=1800,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past 1800 s on {path}") from None
    with open(os.path.join(folder, f"{name}.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    failed = [line for line in (run.stdout + run.stderr).splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", line)]
    if run.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {path}: {(failed or [f'exit {run.returncode}'])[0].strip()[:160]}")
    return read_data(data)


def read_data(path: str):
    """wrdata's columns: time and the output. An empty, short or garbled file raises BenchError."""
    times, values = [], []
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise BenchError(f"{path}: no waveform ({e.strerror})") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            t, v = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise BenchError(f"{path} line {number}: not two numbers: {line[:60]}") from None
        times.append(t)
        values.append(v)
    if len(times) < 10:
        raise BenchError(f"{path}: {len(times)} points")
    return times, values


# Measurement

@dataclass
class Step:
    reset_level: float          # V, the mean over the reset window
    level: float                # V, the late line taken back to the instant virtual ground floats
    slope: float                # V/s of the late line
    settled: bool

    @property
    def step(self) -> float:
        return self.level - self.reset_level


def _fit(times, values, t0, t1):
    """Least-squares line over [t0, t1]: (value at 0, slope). Raises BenchError for fewer than 5 points."""
    pts = [(t, v) for t, v in zip(times, values) if t0 <= t <= t1]
    if len(pts) < 5:
        raise BenchError(f"{len(pts)} points from {t0:.3e} to {t1:.3e} s")
    n = len(pts)
    mt = sum(t for t, _ in pts) / n
    mv = sum(v for _, v in pts) / n
    stt = sum((t - mt) ** 2 for t, _ in pts)
    slope = sum((t - mt) * (v - mv) for t, v in pts) / stt
    return mv - slope * mt, slope


def _mean(times, values, t0, t1):
    """Time-weighted mean over [t0, t1], because the solver's steps are uneven."""
    pts = [(t, v) for t, v in zip(times, values) if t0 <= t <= t1]
    if len(pts) < 2:
        raise BenchError(f"{len(pts)} points from {t0:.3e} to {t1:.3e} s")
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (pts[-1][0] - pts[0][0])


def measure(times, values, reset=RESET_WINDOW_S, late=LATE_WINDOW_S, edge=FLOATS_S) -> Step:
    """The step from the reset level to the late line taken back to `edge`, and whether it settled."""
    reset_level = _mean(times, values, *reset)
    origin, slope = _fit(times, values, *late)
    middle = (late[0] + late[1]) / 2
    first, second = _fit(times, values, late[0], middle), _fit(times, values, middle, late[1])
    level = origin + slope * edge
    apart = abs((first[0] + first[1] * edge) - (second[0] + second[1] * edge))
    settled = apart <= max(SETTLE_SHARE * abs(level - reset_level), SETTLE_FLOOR_V)
    return Step(reset_level, level, slope, settled)


# Bench

def figures(netlist_text: str, terms: dict, swing: float) -> tuple:
    """(the chosen set, its devices' check, the couplings, the prediction) for a netlist's switches."""
    devs = devices(netlist_text)
    chosen = form(devs)
    for role, gate in (("ground", "gate_ground"), ("dummy", "gate_dummy")):
        d = device_by_gate(devs, gate)
        w, l = terms[f"{chosen}_{role}_w"], terms[f"{chosen}_{role}_l"]
        if abs(d.w - w) > 1e-9 * w or abs(d.l - l) > 1e-9 * l:
            raise BenchError(f"the {role} device is {d.w * 1e6:g}/{d.l * 1e6:g} um, and the terms are for "
                             f"{w * 1e6:g}/{l * 1e6:g} um: run design/switches.py --terms")
        if VIRTUAL_GROUND not in (d.nets[0], d.nets[2]):
            raise BenchError(f"the {role} device {d.name} does not touch {VIRTUAL_GROUND}")
    coupling = couplings(netlist_text)
    return chosen, coupling, predict(terms, chosen, coupling, swing)


def ratio(predicted: float, held: Step, driven: Step) -> float:
    """Predicted over measured; 0, which fails the row, when either run's output never settled."""
    if not (held.settled and driven.settled) or held.step == 0:
        return 0.0
    return predicted / held.step


def main() -> int:
    try:
        netlist = os.environ["SIGNOFF_NETLIST"]
        header = os.environ["SIGNOFF_HEADER"]
        folder = os.environ["SIGNOFF_DIR"]
        swing = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        print(f"Error: pedestal: ${e.args[0]} is not set (run by signoff)", file=sys.stderr)
        return 2
    try:
        with open(netlist) as f:
            text = f.read()
        terms = read_terms()
        chosen, coupling, prediction = figures(text, terms, swing)
        residual = predict(terms, chosen, coupling, swing, SENSE_DRIVEN)
        print(f"* terms: the {chosen} set (pre_layout={SETS[chosen]})")
        held = measure(*simulate(folder, "held", header, netlist, swing, SENSE))
        driven = measure(*simulate(folder, "driven", header, netlist, swing, SENSE_DRIVEN))
    except (BenchError, OSError) as e:
        print(f"Error: pedestal: {e}", file=sys.stderr)
        return 1
    hold = terms["int_cap"]
    print(f"pedestal_mv = {held.step * 1e3:.6g}")
    print(f"predicted_mv = {prediction['total'] * 1e3:.6g}")
    print(f"ratio = {ratio(prediction['total'], held, driven):.6g}")
    print(f"residual_mv = {driven.step * 1e3:.6g}")
    print(f"residual_predicted_mv = {residual['total'] * 1e3:.6g}")
    print(f"injection_mv = {prediction['injection'] * 1e3:.6g}")
    print(f"feedthrough_mv = {prediction['feedthrough'] * 1e3:.6g}")
    print(f"others_mv = {prediction['others'] * 1e3:.6g}")
    print(f"overlap_ff = {prediction['overlap'] * 1e15:.6g}")
    for phase in PHASES:
        print(f"coupling_{phase.split('_')[1]}_ff = {coupling[phase] * 1e15:.6g}")
    print(f"leakage_pa = {-held.slope * hold * 1e12:.6g}")
    print(f"dummy_leakage_pa = {-(driven.slope - held.slope) * hold * 1e12:.6g}")
    print(f"settled = {int(held.settled and driven.settled)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
