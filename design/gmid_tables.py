#!/usr/bin/env python3
"""The gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps (doc/gmid.md)."""
import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_NGSPICE = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
LIBRARY = os.path.join(KIT_NGSPICE, "models", "cornerMOSlv.lib")
OSDI = os.path.join(KIT_NGSPICE, "osdi", "psp103.osdi")
LIBRARY_NAME = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}      # polarity
CORNERS = {"tt": ("mos_tt", 27), "slow_cold": ("mos_ss", -40), "fast_hot": ("mos_ff", 125)}
LENGTHS = ("0.13", "0.26", "0.5", "1", "2", "4", "8", "10")   # µm
W_UM = 5
NG = 1
VDS = 0.6
VGS_MAX_MV = 1200
STEP_MV = 5
STEPS = VGS_MAX_MV // STEP_MV
AD_UM = 0.34      # the kit's drain and source length of one finger: ad = as = W · 0.34 µm for ng 1
COLUMNS = ("l_um", "vgs_v", "id_w", "gm_id", "gm_gds", "ft_hz", "vth_v", "vdsat_v", "gds_w", "cgg_w",
           "cgd_w", "cjd_w", "cjs_w")
UNITS = ("µm", "V", "A/µm", "1/V", "1", "Hz", "V", "V", "S/µm", "F/µm", "F/µm", "F/µm", "F/µm")
PARAMS = ("gm", "gds", "vth", "vdss", "cgg", "cgsol", "cgdol", "cgd", "cjd", "cjs")


class TableError(RuntimeError):
    pass


def fmt(x: float) -> str:
    """Six significant digits; a negative zero is written as 0."""
    s = f"{x:.6g}"
    return "0" if s == "-0" else s


def deck(device: str, corner: str) -> str:
    section, temp = CORNERS[corner]
    sign = DEVICES[device]
    lines = [f"* gm/ID sweep of {device} at {corner}",
             f".lib {LIBRARY} {section}",
             f".temp {temp}",
             f"vg g 0 0"]
    for i, l in enumerate(LENGTHS):
        lines.append(f"vd{i} d{i} 0 {sign * VDS}")
        lines.append(f"x{i} d{i} g 0 0 {device} w={W_UM}u l={l}u ng={NG}")
    vectors = [f"i(vd{i})" for i in range(len(LENGTHS))]
    vectors += [f"@n.x{i}.n{device}[{p}]" for i in range(len(LENGTHS)) for p in PARAMS]
    stop = sign * VGS_MAX_MV / 1000
    step = sign * STEP_MV / 1000
    lines += [".control",
              "set filetype=ascii",
              "save " + " ".join(vectors),
              f"dc vg 0 {stop} {step}",
              "write sweep.raw " + " ".join(vectors),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def read_raw(path: str) -> dict:
    """The vectors of an ngspice ASCII raw file, name (lower case) -> list of floats."""
    with open(path) as f:
        lines = f.read().splitlines()
    names, values, n_vars, n_points = [], None, None, None
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.startswith("No. Variables:"):
            n_vars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            n_points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for j in range(n_vars):
                name = lines[i + 1 + j].split()[1].lower()
                if name.startswith("v(@") and name.endswith(")"):     # a voltage-valued device parameter
                    name = name[2:-1]
                names.append(name)
            i += n_vars
        elif line.startswith("Values:"):
            tokens = " ".join(lines[i + 1:]).split()
            values = [[] for _ in names]
            k = 0
            for _ in range(n_points):
                k += 1                      # the point's index
                for v in range(n_vars):
                    values[v].append(float(tokens[k]))
                    k += 1
            break
        i += 1
    if values is None:
        raise TableError(f"{path}: no values")
    return dict(zip(names, values))


def sweep(device: str, corner: str, work: str) -> dict:
    """Run one device and corner; return l (str) -> list of rows (dicts of floats), one a VGS step."""
    with open(os.path.join(work, "sweep.sp"), "w") as f:
        f.write(deck(device, corner))
    raw = os.path.join(work, "sweep.raw")
    if os.path.exists(raw):
        os.remove(raw)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, env=env, capture_output=True, text=True,
                       timeout=600)
    if p.returncode != 0 or not os.path.exists(raw):
        raise TableError(f"ngspice failed on {device} {corner}:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    vec = read_raw(raw)
    sign = DEVICES[device]
    out = {}
    for i, l in enumerate(LENGTHS):
        inner = f"@n.x{i}.n{device}"
        ids = vec[f"i(vd{i})"]
        if len(ids) != STEPS + 1:
            raise TableError(f"{device} {corner}: {len(ids)} points, expected {STEPS + 1}")
        rows = []
        for k in range(STEPS + 1):
            p_ = {name: vec[f"{inner}[{name}]"][k] for name in PARAMS}
            i_d = -sign * ids[k]            # the current into the drain, for nmos; out of it, for pmos
            if not i_d > 0:
                raise TableError(f"{device} {corner} L {l}: drain current {i_d} at step {k}")
            cgg = p_["cgg"] + p_["cgsol"] + p_["cgdol"]
            rows.append({
                "l_um": float(l), "vgs_mv": k * STEP_MV, "id": i_d, "gm": p_["gm"], "gds": p_["gds"],
                "vth": p_["vth"], "vdsat": p_["vdss"], "cgg": cgg,
                "cgd": p_["cgdol"] + abs(p_["cgd"]), "cjd": p_["cjd"], "cjs": p_["cjs"],
            })
        out[l] = rows
    return out


def header(device: str, corner: str) -> list:
    section, temp = CORNERS[corner]
    return [
        "# generated by design/gmid_tables.py (make gmid); do not edit",
        f"# {device}, corner {corner}: {LIBRARY_NAME} section {section}, temperature {temp} °C",
        f"# |VDS| {VDS} V, VBS 0, |VGS| 0 to {VGS_MAX_MV / 1000} V in {STEP_MV} mV steps; W {W_UM} µm, ng {NG};"
        " currents, conductances and capacitances per µm of width",
        "# id_w: drain terminal current; cgg_w: intrinsic and overlap gate capacitance; ft = gm / (2 pi cgg);"
        " pmos values are magnitudes",
        "# cgd_w: overlap and intrinsic gate-drain capacitance; cjd_w, cjs_w: drain junction at the table's |VDS|"
        f" and source junction at VSB 0, for the kit's diffusion of ng 1 (ad = as = W · {AD_UM} µm);"
        f" for a diffusion of area A, C = cj_w · A / {AD_UM} µm",
        "# near VGS 0 leakage holds id_w up: gm_id rises to a peak first, and is negative where gate-drain"
        " tunnelling falls as |VGS| rises; hydroramp.gmid reads the branch above the peak",
        "# units: " + ", ".join(f"{c} {u}" for c, u in zip(COLUMNS, UNITS)),
    ]


def table_text(device: str, corner: str, data: dict) -> str:
    lines = header(device, corner) + [",".join(COLUMNS)]
    for l in LENGTHS:
        for r in data[l]:
            lines.append(",".join([
                l, f"{r['vgs_mv'] / 1000:.3f}", fmt(r["id"] / W_UM), fmt(r["gm"] / r["id"]),
                fmt(r["gm"] / r["gds"]), fmt(r["gm"] / (2 * math.pi * r["cgg"])), fmt(r["vth"]),
                fmt(r["vdsat"]), fmt(r["gds"] / W_UM), fmt(r["cgg"] / W_UM), fmt(r["cgd"] / W_UM),
                fmt(r["cjd"] / W_UM), fmt(r["cjs"] / W_UM)]))
    return "\n".join(lines) + "\n"


def leakage_text(results: dict) -> str:
    lines = [
        "# generated by design/gmid_tables.py (make gmid); do not edit",
        f"# drain current at VGS 0, |VDS| {VDS} V, VBS 0, times L/W: the leakage of one square, A;"
        f" W {W_UM} µm, ng {NG}",
        f"# {LIBRARY_NAME}: " + ", ".join(f"{c} section {s} at {t} °C" for c, (s, t) in CORNERS.items()),
        "device,corner,l_um,leakage_a_per_square",
    ]
    for device in DEVICES:
        for corner in CORNERS:
            for l in LENGTHS:
                r = results[device, corner][l][0]
                lines.append(f"{device},{corner},{l},{fmt(r['id'] * float(l) / W_UM)}")
    return "\n".join(lines) + "\n"


def unrunnable() -> str | None:
    """Why ngspice cannot run the kit's models here, or None."""
    for path in (LIBRARY, OSDI):
        if not os.path.isfile(path):
            return f"{path} is missing (PDK_ROOT {PDK_ROOT})"
    if shutil.which("ngspice") is None:
        return "ngspice is not on PATH"
    return None


def spiceinit(work: str) -> None:
    """The start-up file that loads PSP103 into ngspice runs in `work`."""
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(f"set ngbehavior=hsa\nset num_threads=1\nosdi '{OSDI}'\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "data", "gmid"), help="folder of the tables")
    args = ap.parse_args(argv)
    why = unrunnable()
    if why:
        print(f"gmid_tables: {why}", file=sys.stderr)
        return 2
    results = {}
    with tempfile.TemporaryDirectory(prefix="gmid_tables_") as work:
        spiceinit(work)
        try:
            for device in DEVICES:
                for corner in CORNERS:
                    results[device, corner] = sweep(device, corner, work)
        except TableError as e:
            print(f"gmid_tables: {e}", file=sys.stderr)
            return 1
    texts = {f"{d}_{c}.csv": table_text(d, c, results[d, c]) for d, c in results}
    texts["leakage.csv"] = leakage_text(results)
    os.makedirs(args.out, exist_ok=True)
    for name, text in texts.items():       # written under temporary names, then moved into place together
        with open(os.path.join(args.out, name + ".tmp"), "w", newline="\n") as f:
            f.write(text)
    for name in texts:
        os.replace(os.path.join(args.out, name + ".tmp"), os.path.join(args.out, name))
        print(f"wrote {os.path.relpath(os.path.join(args.out, name))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
