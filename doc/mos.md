# Common-gate row: datasheet

The mos part is a row of sg13_lv_nmos or sg13_lv_pmos fingers on one gate net. Letter A alone gives a single
transistor or current source, such as the OTA's pmos tail source. Letters A and B give a matched pair with a
common gate and a drain and a source a letter, such as the OTA's nmos cascode pair. Figures are from
`signoff run signoff/primitives.toml` and `signoff run signoff/sweep.toml`, read from report.json of each run.

## Ports

| port | A alone | A and B | meaning |
|---|---|---|---|
| da, db | da | da db | drain of each letter |
| sa, sb | sa | sa sb | source of each letter |
| g | g | g | the common gate |
| vdd, vss | as the pair | as the pair | the bulk (vdd for pmos, vss for nmos) and the ring nets |

The port order is the drains, the sources, g, then vdd before vss. The netlist holds one device a letter, ma and
mb, of `count` fingers (w × count over ng = count), with its bulk on the bulk net.

## Structure

The row is the pair's row (Interdigitated pair: datasheet, section Structure) with other nets. The Metal2
buses above the row are sa, sb, da, db and then the dummies' bulk bus; below it are g and the dummies' gate bus.
Dummies, rings, the NWell island of a pmos row with its own taps, the bulk taps and the labels are drawn as for
the pair. With letter A alone and no dummies the row has no bulk bus, and the devices' bulk is the well or
substrate under them, tied by the ring or the row taps.

The pattern must be A alone or A and B. Any other letter set, such as ABCCBA or a single B, is refused with the
record error "a mos part has the letter A alone, or the letters A and B", before any file is written. The
record's own rules hold too, so two letters need at least one dummy and an ntap ring alone is refused round
nmos.

## Cells

| cell | record | ports | area (µm²) | wiring (fF) |
|---|---|---|---|---|
| lib_mos_n | sg13_lv_nmos, w 2 µm, l 1 µm, ABBA × 1, dummies 1, ptap | da db sa sb g vss | 125.58 | 13.13 |
| lib_mos_p | sg13_lv_pmos, w 2 µm, l 2 µm, A × 2, dummies 1, ntap | da sa g vdd | 117.26 | 9.93 |

drc, lvs, pex and lef pass on both in `signoff run signoff/primitives.toml`, and the committed views in cells/
and lef/ equal the built ones.

## Geometry checks

centroid, pattern and guard ring read the groups (each letter's drain), the bulk and the row from the
expectation, as for the pair. shield is not applicable. With letter A alone the centroid check holds by
construction, and the pattern check still reads the dummies at the row ends. tests/test_mos_part.py plants
the faults on copies of the built cells: an A finger of lib_mos_n moved 5 nm either way (centroid), an A and a B
finger swapped (pattern), a dummy of lib_mos_p swapped with an A finger (pattern), and the ring removed from each
(guard ring). It also reads every finger's nets from the GDS: A between sa and da, B between sb and db, every
gate on g.

## Sweep

tests/cases/mos holds ten records that cover the record space. All ten pass drc, lvs, pex and lef in
`signoff run signoff/sweep.toml`, and the geometry checks.

| record | device | w (µm) | l (µm) | motif × repeats | dummies | ring | size (µm) |
|---|---|---|---|---|---|---|---|
| sweep_mos_nmos_smallest_ptap | nmos | 0.15 | 0.13 | ABBA × 1 | 1 | ptap | 8.82 × 7.33 |
| sweep_mos_nmos_largest_double | nmos | 10 | 10 | BAAB × 1 | 1 | double | 71.3 × 20.8 |
| sweep_mos_nmos_single_long_row_none | nmos | 1.005 | 0.505 | A × 16 | 0 | none | 26.76 × 4.685 |
| sweep_mos_nmos_thin_odd_double | nmos | 0.26 | 1.235 | AABBAA × 1 | 4 | double | 38.07 × 11.06 |
| sweep_mos_nmos_single_wide_short_ptap | nmos | 10 | 0.13 | A × 1 | 1 | ptap | 4.83 × 15.78 |
| sweep_mos_pmos_single_smallest_ntap | pmos | 0.15 | 0.13 | A × 1 | 0 | ntap | 3.25 × 4.95 |
| sweep_mos_pmos_largest_none | pmos | 10 | 10 | ABBA × 1 | 1 | none | 68.3 × 16.9 |
| sweep_mos_pmos_long_row_ptap | pmos | 0.5 | 0.13 | ABBA × 16 | 1 | ptap | 83.72 × 9.44 |
| sweep_mos_pmos_odd_double | pmos | 3.335 | 2.005 | AABBAA × 2 | 4 | double | 69.18 × 15.895 |
| sweep_mos_pmos_single_narrow_long_none | pmos | 0.28 | 10 | A × 2 | 4 | none | 113.22 × 5.78 |

No record of the list was refused or left out. No bench measures a mos cell yet.
