"""pattern: each row's fingers, read left to right, follow the motif with its dummies at both ends."""
from __future__ import annotations

from .classify import letter

NAME = "pattern"


def rows(fingers, expect: dict) -> list[str]:
    """Fingers grouped into rows by their channel's y span, bottom row first, each read left to right."""
    out = []
    for f in sorted(fingers, key=lambda f: (f.box[1], f.box[0])):
        if out and out[-1][0] == (f.box[1], f.box[3]):
            out[-1][1].append(f)
        else:
            out.append(((f.box[1], f.box[3]), [f]))
    return ["".join(letter(f, expect) for f in sorted(fs, key=lambda f: f.box[0])) for _, fs in out]


def check(view, expect: dict) -> tuple[bool, str]:
    want = expect.get("rows")
    if not want:
        return True, "n/a: no row expected"
    got = rows(view.fingers(), expect)
    if got != want:
        return False, f"rows read {got}, expected {want}"
    return True, f"rows {got}"
