"""Print build/report.json (netlist path and why, tool versions, cells), after adding KLayout's version."""
from __future__ import annotations

import json
import subprocess
import sys


def main(argv=None) -> int:
    path = (argv or sys.argv[1:] or ["build/report.json"])[0]
    with open(path) as f:
        report = json.load(f)
    try:
        kl = subprocess.run(["klayout", "-v"], capture_output=True, text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.TimeoutExpired) as e:
        kl = f"not run ({type(e).__name__})"
    report["versions"]["klayout_app"] = kl
    with open(path, "w") as f:
        json.dump(report, f, indent=1, sort_keys=True)
        f.write("\n")
    print(f"report: netlist path {'; '.join(report['netlist_path'])}")
    print("report: " + ", ".join(f"{k} {v}" for k, v in sorted(report["versions"].items())))
    print(f"report: {len(report['cells'])} cells: {' '.join(report['cells'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
