"""The parameter record: one record per primitive instance.

Pure Python with no third-party import, so that the KLayout process can load it too.
Lengths are in µm on input and held as integer nanometres, so that grid checks are exact
and two equal records compare equal.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, asdict
from fractions import Fraction

MOS_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CAP_DEVICES = ("cap_cmim",)
DEVICES = MOS_DEVICES + CAP_DEVICES
RINGS = ("none", "ptap", "ntap", "double")
LETTERS = "ABCDEFGH"

# (min µm, max µm) per device kind and field.
LIMITS = {
    "mos": {"w": (Fraction("0.15"), Fraction(10)), "l": (Fraction("0.13"), Fraction(10))},
    "cap": {"w": (Fraction("2.4"), Fraction(30)), "l": (Fraction("2.4"), Fraction(30))},
}
GRID_NM = 5
DECIMAL = re.compile(r"[0-9]+(\.[0-9]+)?\Z")
NARROW_GRID_NM = 10          # a MOS finger under 0.3 µm: the PCell places no contacts off this grid
NARROW_W = Fraction("0.3")
FINGERS = (1, 64)
DUMMIES = (0, 4)
CAP_MIN_UNITS = 16           # the smallest capacitor of a matched array
CAP_ROW_LETTERS = 2          # letters a cap motif row may hold: one top-plate wire above the row, one below
CAP_RINGS = ("none",)
CAP_DUMMY = "."              # a dummy unit in a cap array's rows; D is a letter there
MIM_AREA_UM2 = 174800        # MIM.gR, the kit's recommended total MIM area, which sign-off's DRC applies


class RecordError(ValueError):
    """A record that breaks a rule. Names the field, the value and the limit."""

    def __init__(self, field: str, value, limit: str):
        self.field, self.value, self.limit = field, value, limit
        super().__init__(f"record field '{field}' = {value!r}: {limit}")


def _um(field: str, value) -> Fraction:
    """A length in µm as an exact fraction; floats go through their shortest repr."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise RecordError(field, value, "a length in µm (number)")
    # Fraction also reads '1/2', ' 1 ' and '1_5', so a string must be a plain decimal
    if isinstance(value, str) and not DECIMAL.match(value):
        raise RecordError(field, value, "a length in µm, as a number or a plain decimal string such as '1.235'")
    try:
        return Fraction(str(value))
    except (ValueError, ZeroDivisionError):
        raise RecordError(field, value, "a length in µm (number)") from None


def _int(field: str, value, lo: int, hi: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise RecordError(field, value, f"an integer from {lo} to {hi}")
    if not lo <= value <= hi:
        raise RecordError(field, value, f"from {lo} to {hi}")
    return value


def fmt_um(x: Fraction) -> str:
    """Shortest decimal form of a length in µm, for netlists and PCell strings ('2', '0.13')."""
    nm = x * 1000
    assert nm.denominator == 1
    return f"{int(nm) / 1000:.3f}".rstrip("0").rstrip(".")


def motif_rows(pattern: str) -> list[str]:
    return pattern.split("/")


def _check_pattern(pattern: str, is_cap: bool, matched: bool) -> None:
    if not isinstance(pattern, str) or not pattern:
        raise RecordError("pattern", pattern, "a motif of letters A to H")
    rows = motif_rows(pattern)
    if not is_cap and len(rows) != 1:
        raise RecordError("pattern", pattern, "one row for a MOS part ('/' splits cap rows only)")
    for r in rows:
        if not r or any(c not in LETTERS for c in r):
            raise RecordError("pattern", pattern, "letters A to H only, rows split by '/'")
        if len(r) != len(rows[0]):
            raise RecordError("pattern", pattern, "every row as long as the first")
    if not matched:
        return
    # Matched letters balanced about the centre: each letter's positions have their mean
    # at the centre of the motif (rows and columns alike).
    h, w = len(rows), len(rows[0])
    for letter in sorted(set(pattern) - {"/"}):
        pos = [(y, x) for y, r in enumerate(rows) for x, c in enumerate(r) if c == letter]
        cy = Fraction(sum(p[0] for p in pos), len(pos))
        cx = Fraction(sum(p[1] for p in pos), len(pos))
        if cx != Fraction(w - 1, 2) or cy != Fraction(h - 1, 2):
            raise RecordError("pattern", pattern,
                              f"letter {letter} is not balanced about the motif's centre")


def _check_cap(w: Fraction, l: Fraction, fingers: int, pattern: str, dummies: int, ring: str,
               matched: bool) -> None:
    rows = motif_rows(pattern)
    for r in rows:
        if len(set(r)) > CAP_ROW_LETTERS:
            raise RecordError("pattern", pattern, f"at most {CAP_ROW_LETTERS} letters in a cap motif row")
    if matched:
        for letter in sorted(set(pattern) - {"/"}):
            n = pattern.count(letter) * fingers * fingers
            if n < CAP_MIN_UNITS:
                raise RecordError("fingers", fingers, f"letter {letter} has {n} units; every capacitor of a "
                                                      f"matched array at least {CAP_MIN_UNITS}")
    if ring not in CAP_RINGS:
        raise RecordError("ring", ring, "none for cap_cmim: the array is shielded by its TopMetal1 rings")
    units = (len(rows[0]) * fingers + 2 * dummies) * (len(rows) * fingers + 2 * dummies)
    area = units * w * l
    if area > MIM_AREA_UM2:
        raise RecordError("fingers", fingers, f"{units} units of {fmt_um(w)} x {fmt_um(l)} µm hold "
                                              f"{float(area):.0f} µm² of MIM, over {MIM_AREA_UM2} (MIM.gR)")


@dataclass(frozen=True, init=False)
class Record:
    device: str
    w: Fraction
    l: Fraction
    fingers: int
    pattern: str
    dummies: int
    ring: str

    def __init__(self, device, w, l, fingers=1, pattern="A", dummies=0, ring="none"):
        if not isinstance(device, str) or device not in DEVICES:
            raise RecordError("device", device, "one of " + ", ".join(DEVICES))
        kind = "cap" if device in CAP_DEVICES else "mos"
        wf, lf = _um("w", w), _um("l", l)
        for name, val in (("w", wf), ("l", lf)):
            lo, hi = LIMITS[kind][name]
            if not lo <= val <= hi:
                raise RecordError(name, w if name == "w" else l,
                                  f"{fmt_um(lo)} to {fmt_um(hi)} µm for {device}")
            if (val * 1000 / GRID_NM).denominator != 1:
                raise RecordError(name, w if name == "w" else l, f"on the {GRID_NM} nm grid")
        if kind == "mos" and wf < NARROW_W and (wf * 1000 / NARROW_GRID_NM).denominator != 1:
            raise RecordError("w", w, f"a finger under 0.3 µm on the {NARROW_GRID_NM} nm grid")
        f = _int("fingers", fingers, *FINGERS)
        d = _int("dummies", dummies, *DUMMIES)
        if not isinstance(ring, str) or ring not in RINGS:
            raise RecordError("ring", ring, "one of " + ", ".join(RINGS))
        if kind == "mos" and device == "sg13_lv_nmos" and ring == "ntap":
            raise RecordError("ring", ring, "an ntap ring alone leaves an sg13_lv_nmos bulk untied; "
                                            "use ptap or double")
        letters = set(pattern) - {"/"} if isinstance(pattern, str) else set()
        matched = len(letters) > 1
        _check_pattern(pattern, kind == "cap", matched)
        if matched and d < 1:
            raise RecordError("dummies", dummies, "at least 1 where the part promises matching")
        if kind == "cap":
            _check_cap(wf, lf, f, pattern, d, ring, matched)
        for k, v in (("device", device), ("w", wf), ("l", lf), ("fingers", f),
                     ("pattern", pattern), ("dummies", d), ("ring", ring)):
            object.__setattr__(self, k, v)

    # Derived values.
    @property
    def is_cap(self) -> bool:
        return self.device in CAP_DEVICES

    @property
    def is_pmos(self) -> bool:
        return self.device == "sg13_lv_pmos"

    @property
    def w_nm(self) -> int:
        return int(self.w * 1000)

    @property
    def l_nm(self) -> int:
        return int(self.l * 1000)

    @property
    def letters(self) -> list[str]:
        return sorted(set(self.pattern) - {"/"})

    def row(self) -> str:
        """A MOS row left to right: dummies, the motif repeated `fingers` times, dummies ('D' a dummy)."""
        assert not self.is_cap
        return "D" * self.dummies + self.pattern * self.fingers + "D" * self.dummies

    def count(self, letter: str) -> int:
        """Fingers of a letter in a MOS row, or units of a letter in a cap array."""
        n = self.pattern.count(letter) * self.fingers
        return n * self.fingers if self.is_cap else n

    def array(self) -> list[str]:
        """A cap array's rows, top row first as the motif is written, with '.' for each dummy unit."""
        assert self.is_cap
        rows = [r * self.fingers for r in motif_rows(self.pattern)] * self.fingers
        width = len(rows[0]) + 2 * self.dummies
        edge = [CAP_DUMMY * width] * self.dummies
        return edge + [CAP_DUMMY * self.dummies + r + CAP_DUMMY * self.dummies for r in rows] + edge

    # JSON round trip.
    def to_dict(self) -> dict:
        d = asdict(self)
        d["w"], d["l"] = fmt_um(self.w), fmt_um(self.l)
        return d

    def to_json(self) -> str:
        return json.dumps(self.to_dict(), sort_keys=True)

    @classmethod
    def from_dict(cls, d) -> "Record":
        if not isinstance(d, dict):
            raise RecordError("record", type(d).__name__, "a JSON object")
        keys = {"device", "w", "l", "fingers", "pattern", "dummies", "ring"}
        missing = sorted(keys - set(d))
        extra = sorted(set(d) - keys, key=str)
        if missing:
            raise RecordError(", ".join(missing), None, "missing")
        if extra:
            value = d[extra[0]] if len(extra) == 1 else {k: d[k] for k in extra}
            raise RecordError(", ".join(map(str, extra)), value, "not a record field")
        return cls(**d)

    @classmethod
    def from_json(cls, text: str) -> "Record":
        # The text itself is never quoted: a record file may be long, or not a record at all
        try:
            d = json.loads(text)
        except json.JSONDecodeError as e:
            raise RecordError("record", f"line {e.lineno} column {e.colno}", f"valid JSON ({e.msg})") from None
        except UnicodeDecodeError:
            raise RecordError("record", type(text).__name__, "valid JSON (UTF-8 text)") from None
        except RecursionError:
            raise RecordError("record", type(text).__name__, "valid JSON (nested too deep)") from None
        except TypeError:
            raise RecordError("record", type(text).__name__, "valid JSON (str or bytes)") from None
        return cls.from_dict(d)
