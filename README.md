# hydro-ramp

A Python library that generates matched analog parts on IHP SG13G2 (1.2 V, sg13_lv_nmos, sg13_lv_pmos, cap_cmim)
from one parameter record, and the analog core of an 8-bit, 10 kS/s single-slope ADC built from them.

Each part gives, from one record:
- an Hdl21 module (`hydroramp.netlist.module(name)`, devices from ihp-hdl21);
- a SPICE netlist, cells/CELL.spice, one .subckt a file;
- a klayout.db cell of SG13_dev PCells, build/gds/CELL.gds, with its expectations build/gds/CELL.expect.json;
- a LEF abstract, lef/CELL.lef.

## Commands

On a fresh machine of the `chip` kind (KLayout, ngspice, Magic, Netgen and the kit under PDK_ROOT):

    make          # builds the venv (.venv) and every view of every cell under build/
    make test     # the tests, make check-geometry, signoff run on every configuration, then signoff/pending

Other targets:
- `make views`: netlists, GDS, expectations and LEF under build/ (one KLayout process draws every cell).
- `make commit-views`: copies the built SPICE and LEF views to cells/ and lef/.
- `make check-geometry`: the centroid, pattern and guard ring checks on every built cell, one line a check and a cell.
- `make clean`: removes build/.

## Sign-off

The project needs the `signoff` command on PATH. It is the project's sign-off: only a last line `SIGNOFF PASS`
signs a configuration off. `SIGNOFF OPEN` means every failing item is a row of signoff/pending.
- signoff/primitives.toml: the primitive cells (reference instances lib_pair, lib_mirror, lib_caps and the
  library's growth sizes), with the locked signoff/primitives.limits.toml.
- signoff/adc_core.limits.toml: the locked specification of the core; its configuration comes with the first block.
- signoff/pending: the one list of open items, printed at the end of `make test`.

## Layout

| folder | holds |
|---|---|
| src/hydroramp/record.py | the parameter record and RecordError |
| src/hydroramp/cells.py | the cell catalogue: every cell a name and a record |
| src/hydroramp/parts/ | each part's ports and devices (ring, pair) |
| src/hydroramp/netlist.py | the Hdl21 path and the plain writer |
| src/hydroramp/layout/ | the KLayout drawing code and the LEF writer |
| src/hydroramp/checks/ | the geometry checks |
| benches/ | ngspice decks in signoff's form |
| cells/, lef/ | committed views, generated |
| docs/ | review table, performance, characterisation |
