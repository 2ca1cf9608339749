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
| a clean clone's whole CI with an empty HOME, venv install included | `/usr/bin/time -f "CI wall %e s" env HOME= CI=true bash .ci/run` in a fresh clone | 152.7 s |
| drc, lvs, pex and lef of 16 random pair records of up to 300 fingers (`--only drc,lvs,pex,lef -j 4`) | `signoff run signoff/sweep.toml --only drc,lvs,pex,lef -j 4` in a scratch clone with the 16 records as its cases | 801 s, nearly all of it Magic's R/C extraction of the largest rows |
| every view of the 9 catalogue cells and the 34 sweep cells (netlists, GDS, expectations, LEF), after the mirror came in | `rm -rf build && /usr/bin/time -f "%e s wall" make views` | 4.5 s |
| sign-off of the primitives with the three mirrors (drc, lvs, pex, lef, rebuilt, spec with 40 mismatch samples), after the mirror came in | `/usr/bin/time -f "%e s wall" signoff run signoff/primitives.toml` | 34.1 s |
| sign-off of the sweep of 24 pair and 10 mirror records, after the mirror came in | `/usr/bin/time -f "%e s wall %U s user %S s sys" signoff run signoff/sweep.toml` | 12.3 s (58.1 s user, 6.2 s sys) |
| a clean clone's whole CI with an empty HOME, after the mirror came in | `env HOME= bash -c "/usr/bin/time -f 'CI wall %e s' bash .ci/run"` in a fresh clone | 105.7 s |
| every view of the 12 catalogue cells and the 43 sweep cells, after the cap arrays came in | `rm -rf build && /usr/bin/time -f "%e s wall" make views` | 4.6 s |
| sign-off of the primitives with the three cap arrays (drc, lvs, pex, lef, rebuilt, spec with four rows of 40 mismatch samples), after the cap arrays came in | `/usr/bin/time -f "%e s wall" signoff run signoff/primitives.toml` | 34.8 s |
| hydroramp-cell of the largest array of 2.4 µm units (A × 64, dummies 1: 4,356 units), before and after the mesh was cut in one step and the shield check looked up its holes by grid square | `time .venv/bin/hydroramp-cell caps big.json big_caps --out out` | 101.2 s before, 7.6 s after |
| sign-off of the sweep of 24 pair, 10 mirror and 9 caps records, after the cap arrays came in | `/usr/bin/time -f "%e s wall %U s user %S s sys" signoff run signoff/sweep.toml` | 14.7 s (64.1 s user, 7.9 s sys) |
| sign-off of the primitives with the pmos reference mirror and lib_mirror_n (13 cells), spec rows at tight reltol on the mirror benches | `/usr/bin/time -f "%e s wall" signoff run signoff/primitives.toml` | 40.1 s |
| a clean clone's whole CI with an empty HOME, with the pmos reference mirror and the mirror study tests | `env HOME= CI=true /usr/bin/time -f "CI wall %e s" bash .ci/run` in a fresh clone of b27e4ae | 127.1 s |
| every view of the 13 catalogue cells and the 43 sweep cells, staged and moved into place, one KLayout process for each set and report.json last | `rm -rf build && /usr/bin/time -f "%e s wall" make views` | 8.0 s |
| `make PYTHON=python3.13` on a clean clone, the venv without Hdl21 and every view on the plain path | `time make PYTHON=python3.13` in a fresh clone of c8e6ce5 | 16.1 s |
| a clean clone's whole CI with an empty HOME, with 478 tests and the second build on python3.13 compared with the first | `env -i PATH=$PATH PDK_ROOT=$PDK_ROOT PYENV_ROOT=$PYENV_ROOT HOME= /usr/bin/time -f "wall %e s" bash .ci/run` in a fresh clone of c8e6ce5 | 203.4 s |
| sign-off of the core so far (drc, lvs, pex and lef of the OTA's five cells, rebuilt, the OTA's rows on its schematic at three corners with 40 mismatch samples), while the next row's CI ran beside it | `/usr/bin/time -f "%e s wall" signoff run signoff/adc_core.toml` on e41b4d6 | 21.6 s |
| a clean clone's whole CI with an empty HOME, with 691 tests, the OTA, the gm/ID tables, the mos part and signoff/adc_core.toml | `env -i PATH=$PATH PDK_ROOT=$PDK_ROOT PYENV_ROOT=$PYENV_ROOT HOME= /usr/bin/time -f "wall %e s" bash .ci/run` in a fresh clone of e41b4d6 | 334.8 s |
| every view of the 20 catalogue cells, the OTA block and the 53 sweep cells | `time make views` on 654d83f | 8.6 s |
| sign-off of the core with the OTA's layout (drc, lvs, pex, lef, rebuilt, the OTA's rows on its extracted netlist at three corners with 40 mismatch samples, the faults check) | `time signoff run signoff/adc_core.toml` on 654d83f | 38.2 s (2.7 min user) |
| `make test`, all three sign-off runs included | `time make test PYTHON=python3.11` on 654d83f | 228.5 s |
| a clean clone's whole CI with an empty HOME, with the OTA's layout | `env -i PATH=$PATH PDK_ROOT=$PDK_ROOT PYENV_ROOT=$PYENV_ROOT HOME= /usr/bin/time -f "wall %e s" bash .ci/run` in a fresh clone of 654d83f | 294.4 s |
| the same, with the row taps' Metal2 straps gone and 787 tests | the same in a fresh clone of c957550 | 251.5 s |
| the OTA's parasitics table for one record set: its views, signoff's extraction of the five cells and the block, the rows | `time python3 design/parasitics.py` | 5.0 s |
| sign-off of the core with the OTA's records chosen on its extracted block, ota_ac as DC sweeps and ota_offset_sigma drawn at three corners (120 mismatch runs) | `/usr/bin/time -f "wall %e s user %U s" signoff run signoff/adc_core.toml` on 4acd3fc | 44.8 s (233 s user) |
| the project's tests, 835 of them | `.venv/bin/python -m pytest -q tests` on 4acd3fc | 98.7 s |
| a clean clone's whole CI with an empty HOME, with the OTA's records chosen on its extracted block | `env -i PATH=$PATH PDK_ROOT=$PDK_ROOT PYENV_ROOT=$PYENV_ROOT HOME= /usr/bin/time -f "wall %e s" bash .ci/run` in a fresh clone of 4acd3fc | 244.4 s |
| sign-off of the core with the reset switch (drc, lvs, pex, lef and rebuilt of 11 cells, the OTA's rows with 120 mismatch runs, pedestal_ratio on the extracted switches and OTA) | `/usr/bin/time -f "wall %e s user %U s" signoff run signoff/adc_core.toml` on 05797ea | 59.7 s (287 s user) |
| one pedestal run on the extracted switches and OTA, extraction and both transients included | `/usr/bin/time -f "%e s" signoff sim signoff/adc_core.toml pedestal --corner tt` on 05797ea | 8.0 s |
| the reset switch's sizing with the pedestal transient of five sizes in both model forms | `/usr/bin/time -f "%e s" python3 design/switches.py --study` on 05797ea | 13.4 s |
| a clean clone's whole CI with an empty HOME, with the reset switch and 926 tests | `env -i PATH=$PATH PDK_ROOT=$PDK_ROOT PYENV_ROOT=$PYENV_ROOT HOME= /usr/bin/time -f "wall %e s" bash .ci/run` in a fresh clone of 05797ea | 284.5 s |

The sign-off times of the primitives and the sweep were taken while the run of 16 random records went on beside them,
so they are longer than on an idle machine (the primitives took 21.6 s before).

Extraction time does not follow the row's size alone. Read from the file dates of the random draw's run, the two
nmos rows with a double ring, 142 and 198 fingers, took about 9 and 13 minutes in Magic, while a 180-finger nmos row
with ring none took 15 s. The cause is not found. The sweep keeps its rows to 16 repeats of the motif.
