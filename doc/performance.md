# Performance

Wall times on this project's development machine (8 cores), after `make venv`. A benchmark, not a timed test:
no test fails on a time. Each figure names the command that made it.

| what | command | wall time |
|---|---|---|
| every view of the 6 cells (netlists, GDS, expectations, LEF) | `rm -rf build && /usr/bin/time -f "%e s wall" make views` | 4.7 s |
| netlists alone (Hdl21 path) | `/usr/bin/time -f "%e s wall" .venv/bin/python -m hydroramp.views --cells /tmp/xc --report /tmp/xr.json` | 1.2 s |
| one KLayout process drawing all 6 cells, with its start-up | `/usr/bin/time -f "%e s wall" klayout -zz -r src/hydroramp/layout/build.py -rd out=/tmp/xb -rd lef=/tmp/xb/lef` | 2.4 s |
| sign-off of the primitives (drc, lvs, pex, lef, rebuilt, spec with 40 mismatch samples) | `/usr/bin/time -f "%e s wall" signoff run signoff/primitives.toml` | 21.6 s |
| a clean clone's whole CI with an empty HOME, venv install included | `/usr/bin/time -f "CI wall %e s" env HOME= CI=true bash .ci/run` in a fresh clone | 85.8 s |

Budget (architecture §9): every view of every cell from one KLayout process in under 30 s.
