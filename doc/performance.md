# Performance

Wall times on this project's development machine (8 cores), after `make venv`. This is a benchmark, not a timed
test: no test fails on a time. Each figure names the command that made it. The budget is every view of every cell
from one KLayout process in under 30 s, and `make test` under 60 minutes on 2 cores.

| what | command | wall time |
|---|---|---|
| every view of the 6 catalogue cells and the 24 sweep cells (netlists, GDS, expectations, LEF) | `rm -rf build && /usr/bin/time -f "%e s wall" make views` | 5.7 s |
| the catalogue's netlists alone (Hdl21 path) | `/usr/bin/time -f "%e s wall" .venv/bin/python -m hydroramp.views --cells /tmp/xc --report /tmp/xr.json` | 1.7 s |
| the sweep's netlists alone | the same with `--cases tests/cases` | 1.6 s |
| one KLayout process drawing all 30 cells, with its start-up | `/usr/bin/time -f "%e s wall" klayout -zz -r src/hydroramp/layout/build.py -rd gds=/tmp/xb/gds -rd lef=/tmp/xb/lef -rd cases=tests/cases -rd cases_gds=/tmp/xb/sg -rd cases_lef=/tmp/xb/sl` | 4.8 s |
| sign-off of the primitives (drc, lvs, pex, lef, rebuilt, spec with 40 mismatch samples) | `/usr/bin/time -f "%e s wall" signoff run signoff/primitives.toml` | 61.8 s |
| sign-off of the generator's sweep (drc, lvs, pex, lef on 24 cells, two offset rows at three corners) | `/usr/bin/time -f "%e s wall %U s user %S s sys" signoff run signoff/sweep.toml` | 16.1 s (67.2 s user, 6.6 s sys: about 1.2 core-minutes) |
| a clean clone's whole CI with an empty HOME, venv install included | `/usr/bin/time -f "CI wall %e s" env HOME= CI=true bash .ci/run` in a fresh clone | see below |

The two sign-off times were taken while a second sign-off of 16 other records ran on the same machine, so they are
longer than on an idle one (the primitives took 21.6 s before).
