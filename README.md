# hydro-ramp

A Python library that generates matched analog parts on IHP SG13G2 (1.2 V, sg13_lv_nmos, sg13_lv_pmos, cap_cmim)
from one parameter record, and the analog core of an 8-bit, 10 kS/s single-slope ADC built from them.

Each part gives, from one record:
- an Hdl21 module with devices from ihp-hdl21, from a record of your own (`hydroramp.netlist.primitive`) or a
  catalogue name (`hydroramp.netlist.module`);
- a SPICE netlist, cells/CELL.spice, one .subckt a file;
- a klayout.db cell of SG13_dev PCells, build/gds/CELL.gds, with its expectations build/gds/CELL.expect.json;
- a LEF abstract, lef/CELL.lef.

A block gives the same four views from its description in src/hydroramp/blocks/: its primitive cells, each drawn
from its record as it is alone and placed as an instance, the nets between their ports and the rows they are
placed in. Its layout is wired on Metal2 and Metal3 tracks in channels between the cells, with vdd and vss on
Metal4 rails, inside the block's own ring. The blocks so far are the OTA (doc/ota.md) and the reset switch
(doc/reset-switch.md).

## Commands

On a fresh machine of the `chip` kind, with `klayout`, `ngspice`, `magic`, `netgen` and `signoff` on PATH and
the kit under PDK_ROOT:

    make          # builds the venv (.venv) and every view of every cell under build/
    make test     # the tests, make check-geometry, signoff run on every configuration, then signoff/pending

`make` installs the required packages (requirements.txt) first, and then Hdl21 with ihp-hdl21
(requirements-hdl21.txt) as a step of its own. Hdl21 7.0.0 needs Python below 3.13. Where its install fails,
the build goes on down the plain netlist path, which writes the same bytes, and make's output and
build/report.json say which path ran and why. `make PYTHON=python3.13` takes the plain path. The venv is
remade when PYTHON is not the Python that made it, or when its install did not finish. The tests of the Hdl21
path need the Hdl21 path, so `make test` wants a Python below 3.13.

Other targets:
- `make views`: netlists, GDS, expectations and LEF under build/, for the catalogue and, under build/sweep/,
  for the generator's sweep, each with its report.json. Views are written under temporary names and moved into
  place only when every view of every cell is made, and report.json is written last.
- `make commit-views`: copies the built SPICE and LEF views of the catalogue to cells/ and lef/.
- `make check-geometry`: the centroid, pattern, guard ring and shield checks on every built cell and block, one line
  a check and a cell. Each cell is checked against the record it has now, in the catalogue or its case file, so a
  view built from another record fails, and so does a missing, empty or unreadable GDS or expectation. A block is
  checked instance by instance in place, each against its primitive's expectation, and its own rings round all
  its instances.
- `make mc N=300`: the offset benches with more mismatch samples.
- `make crossings`: the pair, mirror, OTA and pedestal benches at the corner crossings, outside CI (doc/pair.md,
  doc/mirror.md, doc/ota.md, doc/reset-switch.md).
- `make pictures`: the OTA's layout as doc/ota_layout.png, from its GDS (tools/layout_png.py).
- `make gmid`: the gm/ID tables under data/gmid, from ngspice sweeps, outside CI (doc/gmid.md).
- `python -m hydroramp.views --records FILE --out DIR`: every view of the OTA and its five cells alone, from the
  records in FILE, `{"ota_in_pair": ["pair", {record fields}], ...}`. A missing or unknown cell, or a record
  its part refuses, fails with one line and writes nothing.
- `python3 design/parasitics.py [--records FILE ...]`: the OTA's extracted parasitics table,
  data/parasitics/ota.csv, from signoff's extraction of its cells and block, outside CI (doc/parasitics.md).
- `python3 design/ota.py [--check] [--bias]`: the OTA's sizing from its budgets, with predicted gain, loop
  crossing, phase margin and offset on the schematic and extracted (design/ota_model.py); `--bias` writes the
  bias stand-in benches/ota_bias.inc, and `--check` fails unless the block holds the records it prints and the
  stand-in is theirs (doc/ota.md).
- `python3 design/switches.py [--terms] [--check] [--study]`: the reset switch's sizing from its pedestal and
  settling budgets, with the sizes tried; `--terms` writes the pedestal's terms for both model forms to
  benches/pedestal_terms.inc, `--check` fails unless the block and that include hold what it gives, and
  `--study` runs the pedestal bench's transient for every size tried (doc/reset-switch.md).
- `python3 tools/ota_loop_fixture.py --view schematic|extracted --out FILE`: the test fixture of ota_loop's
  figures from the last `signoff sim` of it, which tests/test_ota_model.py holds the model to.
- `make studies`: studies of the mirror on the schematic and the extracted cell, outside CI (doc/mirror.md).
- `make clean`: removes build/. `make distclean` removes the venv too.

CI (.ci/run) runs `make test` on python3.11, builds every view a second time on python3.13 in build/plain/,
and fails unless the first build reports the hdl21 path, the second the plain path, and every view of the two
is the same bytes (`python -m hydroramp.paths build build/plain`).

## A cell of your own

Every record that the library accepts draws a cell that is clean in DRC and LVS. Write the record as JSON and
build it with one command, which writes every view, runs the geometry checks and prints one line a file and a check:

    $ cat my_pair.json
    {"device": "sg13_lv_pmos", "w": "1.235", "l": "0.345", "fingers": 2, "pattern": "BAAB", "dummies": 2, "ring": "none"}
    $ .venv/bin/hydroramp-cell pair my_pair.json my_pair --out mine
    wrote mine/my_pair.spice
    wrote mine/my_pair.gds
    wrote mine/my_pair.lef
    wrote mine/my_pair.expect.json
    pass centroid my_pair: every group exactly on the common centroid
    pass pattern my_pair: rows ['DDBAABBAABDD']
    pass ring my_pair: n/a: no ring expected
    pass shield my_pair: n/a: no cap array expected

PART is `pair`, `mirror`, `mos`, `ring` or `caps`, and NAME up to 64 lower-case letters, digits and '_'. The
command needs `klayout` on PATH and PDK_ROOT (or KLAYOUT_PATH) for the kit's PCells. It writes all four views or
none: they are made under temporary names and moved into the folder together, so a failure leaves the folder's
earlier views as they were. Every error prints one line and exits 2, such as a record that breaks a rule,
`hydroramp-cell: record field 'w' = 10.005: 0.15 to 10 µm for sg13_lv_pmos`. A failing geometry check exits 1.

| field | meaning | allowed |
|---|---|---|
| device | kit device | sg13_lv_nmos, sg13_lv_pmos; cap_cmim for caps |
| w, l | finger width and channel length, or a cap unit's plate, µm, as a number or a plain decimal string ("1.235") | MOS 0.15 to 10 and 0.13 to 10, on the 5 nm grid; a finger under 0.3 µm on the 10 nm grid. Cap 2.4 to 30 on the 5 nm grid |
| fingers | repeats of the motif, along each axis for caps | 1 to 64; each capacitor of a matched cap array at least 16 units |
| pattern | the motif, letters A to H; a cap motif's rows split by '/' | each letter balanced about the centre; a pair and a mirror have A and B; a mos part A alone, or A and B; at most two letters in a cap row |
| dummies | dummy fingers at each row end, or dummy rings round a cap array | 0 to 4, at least 1 where letters are matched |
| ring | guard ring | none, ptap, ntap (not round nmos alone), double (ptap inside ntap); none for caps; not none for a ring cell |

A mirror's letter A is the reference side and B the output, in a mirror row and a cascode row of the same record;
the ratio is B's count in the motif over A's (ABBA is 1:1, ABBBBA is 1:2). Its ports are ref, out and cas, the
cascode gate, which the block that places the mirror biases (doc/mirror.md).

A mos part is a row of devices on one gate: letter A alone (a single transistor or current source) or A and B
(a matched pair), each letter with a drain and a source of its own. Its ports are da sa g for A alone and
da db sa sb g for A and B, then the ring nets, and its dummies have every terminal on the bulk net as the pair's
(doc/mos.md).

A caps array holds one capacitor a letter between the letter's top plate (top_a, top_b, ...) and the common
bottom plate (bottom), each unit's top plate in a closed TopMetal1 ring on vss, inside dummy rings of grounded
units. The block that places it wires bottom to vss or to a virtual ground (doc/caps.md).

Ring `none` draws no closed loop, but the row still has bulk taps of its own, a strip along the row and one at each
end, with the bulk port labelled on the left one.

## An Hdl21 module of your own

`hydroramp.netlist.primitive(NAME, PART, RECORD)` gives the Hdl21 module of a record, for a design of your own.
It needs the Hdl21 path (a Python below 3.13). A record its part refuses raises RecordError.

```python
import sys

import hdl21 as h
import ihp_hdl21

from hydroramp.netlist import primitive
from hydroramp.record import Record

rec = Record("sg13_lv_pmos", "1.5", "4", fingers=2, pattern="ABBA", dummies=1, ring="ntap")
pair = primitive("my_pair", "pair", rec)


@h.module
class MyStage:
    inp, inn, outp, outn, tail, vdd = h.Ports(6)
    input_pair = pair(da=outn, db=outp, ga=inp, gb=inn, s=tail, vdd=vdd)


ihp_hdl21.compile(MyStage)
h.netlist(MyStage, sys.stdout, fmt="spice")
```

This prints `.SUBCKT my_pair` with its two devices of four 1.5 µm fingers each, then `.SUBCKT MyStage` with the
instance `xinput_pair`. `hydroramp.netlist.module("ota")` gives the library's OTA with its whole hierarchy in the same way.

## Sign-off

The project needs the `signoff` command on PATH. It is the project's sign-off: only a last line `SIGNOFF PASS`
signs a configuration off. `SIGNOFF OPEN` means every failing item is a row of signoff/pending.
- signoff/primitives.toml: the primitive cells (reference instances lib_pair, lib_mirror, lib_caps and the
  library's growth sizes, among them the mos rows lib_mos_n and lib_mos_p), with the locked
  signoff/primitives.limits.toml.
- signoff/sweep.toml: the generator's sweep, 24 pair records under tests/cases/pair, 10 mirror records under
  tests/cases/mirror, 10 mos records under tests/cases/mos and 9 caps records under tests/cases/caps, each list
  covering the record space (both limits and odd 5 nm values of w and l, a finger under 0.3 µm, 1 and 16 repeats,
  four motifs, 1 and 4 dummies, every ring kind with both devices; for mos, A alone and A with B, and 0 dummies
  with A alone; for caps, plates of 2.4 and 30 µm, four motifs and 0 to 4 dummy rings). Their views are built,
  never committed.
- signoff/adc_core.toml: the core's cells (so far the OTA, the reset switch and their primitive cells), its
  benches, rows and planted faults, with the locked signoff/adc_core.limits.toml. The OTA's rows and
  pedestal_ratio are judged on the netlists extracted from the block layouts.
- signoff/pending: the one list of open items, printed at the end of `make test`.

## Layout

| folder | holds |
|---|---|
| src/hydroramp/record.py | the parameter record and RecordError |
| src/hydroramp/cells.py | the cell catalogue: every cell a name and a record, and the blocks |
| src/hydroramp/blocks/ | each block's description: instances of primitive cells, their nets and placement (ota, switches) |
| src/hydroramp/gmid.py | the sizing functions that read the gm/ID tables |
| src/hydroramp/parasitics.py | the reader of the parasitics table |
| src/hydroramp/parts/ | each part's ports and devices (ring, pair, mirror, mos, caps) |
| src/hydroramp/netlist.py | the Hdl21 path and the plain writer |
| src/hydroramp/views.py | every view of a set of cells, moved into place together, and report.json |
| src/hydroramp/paths.py | the comparison of an hdl21 build with a plain one |
| src/hydroramp/layout/ | the KLayout drawing code (block.py places and wires a block's cells) and the LEF writer |
| src/hydroramp/checks/ | the geometry checks |
| src/hydroramp/cell.py | hydroramp-cell, one cell from a record file |
| tools/venv.sh | the venv, with Hdl21 as an optional step |
| tools/layout_png.py | a layout picture from a GDS (make pictures) |
| tools/ota_loop_fixture.py | the test fixtures of ota_loop's figures, from its run folders |
| design/ | the gm/ID table generator (gmid_tables.py), the parasitics generator (parasitics.py), the OTA's sizing code (ota.py) and its small-signal model (ota_model.py), the reset switch's sizing code (switches.py) |
| data/gmid/ | the gm/ID tables, generated |
| data/parasitics/ | the OTA's parasitics table, generated |
| benches/ | ngspice decks in signoff's form, the pedestal's command bench (pedestal.py) and the includes they share |
| tests/faults/ | the planted faults, each a patch that signoff's faults check applies to a copy |
| cells/, lef/ | committed views, generated |
| tests/cases/ | the sweep's record files, PART/NAME.json |
| doc/ | design review (design_review.rst), datasheets, performance |
