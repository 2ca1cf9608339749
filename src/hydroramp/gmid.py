"""gm/ID sizing from the tables under data/gmid, which design/gmid_tables.py writes (doc/gmid.md)."""
from __future__ import annotations

import math
import numbers
import os
from dataclasses import dataclass
from fractions import Fraction

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "slow_cold", "fast_hot")
L_LIMITS = (Fraction("0.13"), Fraction(10))     # µm, the kit's range for both devices
W_MIN = Fraction("0.15")                        # µm
GRID = Fraction(1, 200)                         # 5 nm, in µm
TABLE_W = 5                                     # µm, the one finger of W that the tables were swept with
FOLDER = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "data", "gmid")
COLUMNS = ("l_um", "vgs_v", "id_w", "gm_id", "gm_gds", "ft_hz", "vth_v", "vdsat_v", "gds_w", "cgg_w",
           "cgd_w", "cjd_w", "cjs_w")
# Blended in their logarithm between two table Ls, because they scale roughly as a power of L. The voltages are
# blended linearly.
SCALED = ("id_w", "gm_gds", "ft_hz", "gds_w", "cgg_w", "cgd_w", "cjd_w", "cjs_w")
LEAKAGE_COLUMNS = ("device", "corner", "l_um", "leakage_a_per_square")
LEAKAGE_FILE = "leakage.csv"


class GmidError(ValueError):
    """A request outside the tables or a table that cannot be read. Names what and the limit, or the file and
    line."""


@dataclass(frozen=True)
class Point:
    """One operating point, per µm of width (pmos values are magnitudes)."""
    l_um: float       # channel length, µm
    vgs_v: float      # |VGS|, V
    id_w: float       # drain current, A/µm
    gm_id: float      # 1/V
    gm_gds: float     # intrinsic gain
    ft_hz: float      # gm / (2 pi Cgg), Hz
    vth_v: float      # V
    vdsat_v: float    # V
    gds_w: float      # S/µm
    cgg_w: float      # gate capacitance with overlaps, F/µm
    cgd_w: float      # gate-drain capacitance, overlap and intrinsic, F/µm
    cjd_w: float      # drain junction at |VDS| 0.6 V, F/µm, for the kit's ad = W · 0.34 µm
    cjs_w: float      # source junction at VSB 0, F/µm, for the kit's as = W · 0.34 µm


# Tables

_CACHE: dict = {}


def _rows(path: str, columns: tuple, numeric: tuple) -> list:
    """The data rows of a table file as (line number, {column: value}), every column of `columns` present and
    every cell of `numeric` a finite number. Lines starting with '#' are comments."""
    try:
        st = os.stat(path)
        key = (path, st.st_mtime_ns, st.st_size, columns)
        if key in _CACHE:
            return _CACHE[key]
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except FileNotFoundError:
        raise GmidError(f"{path}: missing table file; python3 design/gmid_tables.py (make gmid) writes it") \
            from None
    except (OSError, UnicodeDecodeError) as e:
        raise GmidError(f"{path}: unreadable table file: {e}") from None
    header, out = None, []
    for n, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        cells = [c.strip() for c in line.split(",")]
        if header is None:
            header = cells
            for c in columns:
                if c not in header:
                    raise GmidError(f"{path}: line {n}: header has no column '{c}' (columns: {line.strip()})")
            dup = sorted({c for c in header if header.count(c) > 1})
            if dup:
                raise GmidError(f"{path}: line {n}: header repeats column '{dup[0]}'")
            continue
        if len(cells) != len(header):
            kind = "short" if len(cells) < len(header) else "long"
            raise GmidError(f"{path}: line {n}: {kind} row, {len(cells)} of {len(header)} cells")
        row = dict(zip(header, cells))
        for c in numeric:
            try:
                v = float(row[c])
            except ValueError:
                v = math.nan
            if not math.isfinite(v):
                raise GmidError(f"{path}: line {n}: column '{c}': {row[c]!r} is not a finite number")
            row[c] = v
        out.append((n, row))
    if header is None:
        raise GmidError(f"{path}: line {len(lines) + 1}: empty table, no header row")
    if not out:
        raise GmidError(f"{path}: line {len(lines) + 1}: no data rows after the header")
    _CACHE[key] = out
    return out


def _check_names(device: str, corner: str) -> None:
    if device not in DEVICES:
        raise GmidError(f"device {device!r}: no gm/ID table; tables exist for {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise GmidError(f"corner {corner!r}: no gm/ID table; tables exist for {', '.join(CORNERS)}")


def _table(device: str, corner: str, folder) -> tuple:
    """(path, {l: [(line, row), ...] in rising VGS})."""
    _check_names(device, corner)
    path = os.path.join(folder or FOLDER, f"{device}_{corner}.csv")
    by_l: dict = {}
    for n, row in _rows(path, COLUMNS, COLUMNS):
        by_l.setdefault(row["l_um"], []).append((n, row))
    for l, rows in by_l.items():
        if len(rows) < 2:
            raise GmidError(f"{path}: line {rows[0][0]}: L {l:g} µm has one row; a sweep needs two or more")
        for (_, a), (n, b) in zip(rows, rows[1:]):
            if not b["vgs_v"] > a["vgs_v"]:
                raise GmidError(f"{path}: line {n}: vgs_v {b['vgs_v']:g} does not rise within L {l:g} µm")
        for n, r in rows:
            if not r["id_w"] > 0:
                raise GmidError(f"{path}: line {n}: column 'id_w': {r['id_w']:g}, a drain current above 0")
    return path, dict(sorted(by_l.items()))


def _length(l, device: str) -> float:
    if isinstance(l, bool) or not isinstance(l, numbers.Real):
        raise GmidError(f"L {l!r}: a length in µm (number)")
    lo, hi = L_LIMITS
    if not (math.isfinite(float(l)) and lo <= Fraction(l) <= hi):
        raise GmidError(f"L {l} µm: {float(lo):g} to {float(hi):g} µm for {device}")
    return float(l)


def _neighbours(l: float, ls: list, path: str) -> list:
    """The table L equal to l, or the two table Ls either side of it."""
    for t in ls:
        if math.isclose(t, l, rel_tol=1e-9):
            return [t]
    if not ls[0] < l < ls[-1]:
        raise GmidError(f"L {l:g} µm: {path} covers {ls[0]:g} to {ls[-1]:g} µm")
    i = next(i for i, t in enumerate(ls) if t > l)
    return [ls[i - 1], ls[i]]


def _branch(rows: list) -> list:
    """The rows from the gm/ID peak up to the top of the VGS sweep."""
    peak = max(range(len(rows)), key=lambda k: rows[k][1]["gm_id"])
    return [r for _, r in rows[peak:]]


def _at(branch: list, gm_id: float) -> dict:
    """The row at `gm_id` on one L's branch, linear in VGS between the two rows either side of it."""
    for a, b in zip(branch, branch[1:]):
        if a["gm_id"] >= gm_id >= b["gm_id"]:
            t = (a["gm_id"] - gm_id) / (a["gm_id"] - b["gm_id"]) if a["gm_id"] != b["gm_id"] else 0.0
            return {c: a[c] + t * (b[c] - a[c]) for c in COLUMNS}
    return dict(branch[-1]) if branch[-1]["gm_id"] == gm_id else dict(branch[0])


def _blend(c: str, a: float, b: float, u: float) -> float:
    if c in SCALED and a > 0 and b > 0:
        return math.exp(math.log(a) + u * (math.log(b) - math.log(a)))
    return a + u * (b - a)


def lookup(device: str, corner: str, l, gm_id, folder=None) -> Point:
    """The operating point of `device` at `corner`, channel length `l` µm and `gm_id` 1/V, per µm of width.

    The point lies on the branch of each table L above its gm/ID peak, where gm/ID falls as |VGS| rises
    (weak to strong inversion); the lower branch, where leakage holds ID up near VGS = 0, is never used.
    Within one L the point is linear in VGS between the two rows either side of gm_id; between two table Ls it
    is blended in log L from the points at those Ls. Raises GmidError outside the tables."""
    _check_names(device, corner)
    length = _length(l, device)
    if isinstance(gm_id, bool) or not isinstance(gm_id, numbers.Real) or not math.isfinite(float(gm_id)):
        raise GmidError(f"gm/ID {gm_id!r}: a number in 1/V")
    g = float(gm_id)
    path, table = _table(device, corner, folder)
    ls = _neighbours(length, list(table), path)
    branches = [_branch(table[t]) for t in ls]
    peak = min(b[0]["gm_id"] for b in branches)
    low = max(min(r["gm_id"] for r in b) for b in branches)
    where = f"L {length:g} µm ({device}, {corner}" + (
        ")" if len(ls) == 1 else f", between the tables' L {ls[0]:g} and {ls[1]:g} µm)")
    if g > peak:
        raise GmidError(f"gm/ID {g:g} 1/V at {where}: above the table's peak {peak:.6g} 1/V")
    if g < low:
        raise GmidError(f"gm/ID {g:g} 1/V at {where}: below the table's smallest {low:.6g} 1/V")
    points = [_at(b, g) for b in branches]
    if len(points) == 1:
        p = points[0]
    else:
        u = (math.log(length) - math.log(ls[0])) / (math.log(ls[1]) - math.log(ls[0]))
        p = {c: _blend(c, points[0][c], points[1][c], u) for c in COLUMNS}
    p["l_um"], p["gm_id"] = length, g
    return Point(**p)


def width(device: str, gm_id, id, l, corner: str, folder=None) -> Fraction:
    """The total width in µm that carries drain current `id` (A) at `gm_id` (1/V) and length `l` (µm):
    W = ID / (ID/W) from `lookup`, rounded to the nearest point of the 5 nm grid. The caller splits it into
    fingers of the kit's 0.15 to 10 µm."""
    if isinstance(id, bool) or not isinstance(id, numbers.Real) or not (math.isfinite(float(id)) and id > 0):
        raise GmidError(f"ID {id!r}: a drain current above 0 A")
    p = lookup(device, corner, l, gm_id, folder)
    w = Fraction(float(id) / p.id_w)
    rounded = round(w / GRID) * GRID
    if rounded < W_MIN:
        raise GmidError(f"W {float(w):.6g} µm for ID {float(id):g} A at gm/ID {float(gm_id):g} 1/V, L {l} µm "
                        f"({device}, {corner}) rounds to {float(rounded):g} µm: below {float(W_MIN):g} µm")
    return rounded


def leakage(device: str, corner: str, l, folder=None) -> float:
    """Drain current at VGS = 0 and |VDS| 0.6 V of one square (W = L), A; between two table Ls blended in
    log L of its logarithm."""
    _check_names(device, corner)
    length = _length(l, device)
    path = os.path.join(folder or FOLDER, LEAKAGE_FILE)
    found = {}
    for n, row in _rows(path, LEAKAGE_COLUMNS, ("l_um", "leakage_a_per_square")):
        if row["device"] == device and row["corner"] == corner:
            if not row["leakage_a_per_square"] > 0:
                raise GmidError(f"{path}: line {n}: column 'leakage_a_per_square': "
                                f"{row['leakage_a_per_square']:g}, a table holds positive values")
            found[row["l_um"]] = row["leakage_a_per_square"]
    if not found:
        raise GmidError(f"{path}: no rows for {device} at {corner}")
    ls = _neighbours(length, sorted(found), path)
    if len(ls) == 1:
        return found[ls[0]]
    u = (math.log(length) - math.log(ls[0])) / (math.log(ls[1]) - math.log(ls[0]))
    return _blend("id_w", found[ls[0]], found[ls[1]], u)
