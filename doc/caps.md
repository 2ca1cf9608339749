# Unit-capacitor array: datasheet

The caps part is an array of shielded cap_cmim units, one capacitor a letter of the motif, with a common bottom
plate. The unit follows the shielded unit capacitor of Physical Design of the ΣΔ Modulator, §V.4.1, rebuilt on
the kit's MIM. Figures are from `signoff run signoff/primitives.toml` on the extracted netlists (Magic,
parasitics "rc"), read from build/signoff/primitives/spec/ and report.json of that run, unless a row names
another run.

## Circuit

Each letter of the motif is one capacitor: its units in parallel between the letter's top plate and the common
bottom plate. The motif is tiled `fingers` times along each axis, and `dummies` rings of grounded units surround
it. A dummy unit has both plates on vss.

| port | description |
|---|---|
| top_a, top_b, ... | each letter's top plate (MIM and TopMetal1), the kit's first terminal |
| bottom | the common bottom plate (Metal5), the outer plate |
| vss | the shield and the dummy units |

The bottom plate is the outer plate. The block that places the array wires it to vss or to a virtual ground
(Physical Design of the ΣΔ Modulator, §V.5), never to a node that moves. The shield check holds a block to
this where it binds the net.

The netlist holds one cap_cmim a letter with m = its units, and the dummies as one device with both terminals on
vss, which lvs drops as shorted on both sides.

## Structure

- Every unit is one SG13_dev cmim PCell of the record's w and l. The PCell draws the MIM, its Vmim and a TopMetal1
  top plate a multiple of 1.26 µm wide (5.04 µm for a 5 µm or 6 µm unit, 2.52 µm for 2.4 µm), and a Metal5
  bottom plate 0.6 µm round the MIM.
- One TopMetal1 mesh on vss has a hole round each top plate, 1.64 µm from it on every side (TM1.b). Every top
  plate is thus enclosed by a closed ring, and the rings of neighbouring units share their bars.
- The top plate leaves upward through a 0.9 µm TopVia2 at its centre to a 2 µm TopMetal2 stub (TV2, TM2.a).
  A row holds at most two letters. The first letter's stubs go up to a TopMetal2 wire over the bar above the
  row, and the second letter's go down to a wire over the bar below. The wires run over the grounded mesh only,
  so they see no bottom plate.
- Each letter's wires end on a TopMetal1 spine outside the mesh, left for A, C, E and G and right for B, D, F and
  H, where the port is labelled at the top end. A wire crosses the spines nearer the mesh on TopMetal2. All
  spines span the same height, so that they load their ports alike.
- A dummy's stub goes to the bar on its outer side, where a TopVia2 and a TopVia1 tie its top plate and a Metal5
  tab of its bottom plate to the mesh.
- The matched units' Metal5 plates are joined by 2 µm straps under the bars. One 1 µm Metal5 tongue takes the
  bottom plate down a bar to the lower edge, where the port is labelled. The tongue is 1 µm wide because it
  runs beside 30 µm plates, and M5.f asks 0.6 µm there.
- Pitch across is the plate plus 3.28 µm of gaps plus a 2 µm bar. For plates of 2.52 µm the bar is 2.2 µm, so
  that the stubs of two dummy columns side by side keep 2 µm apart (TM2.b). Pitch along is the plate plus
  3.28 µm plus a bar of 2.4 µm (one wire) or 6.4 µm (two wires, 2 µm apart, 0.2 µm margins). The margins keep a
  dummy's stub 2 µm from a wire at the smallest unit.

## Record

A cap record is the common record with device cap_cmim. w and l are the unit's plate (the MIM), and the rows of
the motif are split by '/', written top row first.

| field | rule for cap_cmim |
|---|---|
| w, l | 2.4 to 30 µm on the 5 nm grid. Under 2.4 µm the PCell's top plate is under TM1.a and cannot hold a TopVia2 (DR-10) |
| pattern | every row as long as the first, each letter balanced about the centre, at most two letters a row |
| fingers | 1 to 64 repeats along each axis. In a matched array (two letters or more) every letter has at least 16 units |
| dummies | 0 to 4 rings, at least 1 in a matched array |
| ring | none. The array is shielded by its TopMetal1 mesh, and no substrate ring is drawn round it |
| all units | at most 174,800 µm² of MIM, dummies included (MIM.gR, which sign-off's DRC applies) |

## Cells

| cell | record | units (matched + dummy) | area (µm²) | wiring (fF) |
|---|---|---|---|---|
| lib_caps | w = l = 5 µm, AB/BA × 3, dummies 1 | 36 + 28 | 11,402.9 | 445.83 |
| lib_caps_a16 | w = l = 6 µm, A × 4, dummies 1 | 16 + 20 | 4,507.6 | 168.20 |
| lib_caps_min | w = l = 2.4 µm, AB/BA × 3, dummies 1 | 36 + 28 | 7,641.9 | 305.71 |

Wiring is signoff's figure for the extracted cell, the sum of its parasitic capacitances. Of lib_caps' 445.83 fF,
each top plate holds 105 fF to vss (the port figure less C(A) at tt, below).

lib_caps_a16 is the form of the integrating capacitor. Note that its area is 13 % over the int_cap budget of
4,000 µm² (hydro-ramp architecture, §9), because 20 dummy units surround 16 matched ones. The int_cap block must
size its unit against that budget.

## Capacitance and ratio

Each bench holds the bottom plate at 0 V with a source that reads the current into it, drives one top plate with
1 V of AC at 100 kHz and holds the others at 0 V. C = Im(I)/(2πf) is the charge that a virtual ground receives,
wiring included. caps_ac and caps_ac_min use two copies of the array, one for each letter, and print
ratio_error_pct = (C(A)/C(B) − 1) × 100. The port figures read the current out of the driving source, which also
holds the top plate's capacitance to vss. One more copy drives the bottom plate with every top plate at 0 V, and
bottom_vss_ff is what its source reads less the capacitors, the bottom plate's own load on a virtual ground.

tests/test_caps_ac.py runs the benches on stand-in arrays of ideal capacitors. It reads +0.5 % and −0.5 % back
within 0.001 %, the stand-ins' values with their sign, a ratio of −100 % where A's capacitor is missing, and the
bottom plate's load apart from the capacitors. Where B's capacitor is missing, C(B) reads 0 and ngspice refuses
the divide, so each ratio whose divisor is under 1 fF prints a failing 1e6 %. The test runs this on a stand-in
and on the committed netlists of lib_caps and lib_caps_min with B's device removed.

| cell | figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|---|
| lib_caps | C(A), C(B) (fF) | 701.69, 701.67 | 769.01, 768.99 | 634.42, 634.40 | |
| lib_caps | ratio_error_pct (%) | 0.0033 | 0.0030 | 0.0036 | caps_ratio ±0.5 % (locked), met |
| lib_caps | port ratio (%) | −0.016 | −0.014 | −0.017 | |
| lib_caps_min | C(A), C(B) (fF) | 170.92, 170.90 | 186.43, 186.41 | 155.42, 155.40 | |
| lib_caps_min | ratio_error_pct (%) | 0.014 | 0.013 | 0.016 | caps_min_ratio ±0.5 %, met |
| lib_caps | bottom_vss_ff (fF) | 120.57 | 120.57 | 120.57 | |
| lib_caps_min | bottom_vss_ff (fF) | 94.35 | 94.35 | 94.35 | |
| lib_caps_a16 | C (fF) | 886.91 | 973.08 | 800.80 | caps_a16_value at tt, met |
| lib_caps_a16 | bottom_vss_ff (fF) | 43.37 | 43.37 | 43.37 | |

lib_caps_a16's figures at slow_cold and fast_hot are from `signoff sim signoff/primitives.toml caps_ac_a16 --corner
CORNER`, because its row runs at tt only.

The corners move the capacitance by the cap library, 1.1 times at wcs and 0.9 times at bcs. The ratio does
not move, because every unit scales alike. The bottom plate's load is the same at every corner, because the
extraction gives it as fixed capacitors. On lib_caps_a16 it is 4.9 % of the capacitor, which the integrator's
feedback factor must allow for. The corner crossings of `make crossings` hold no new case for a
passive array, because the cap library's two extremes are already at slow_cold and fast_hot and the MIM's
temperature coefficient is 3.6 ppm/K.

The bench caps_ac never uses {vdd}, because the array is passive and has no supply. The locked row caps_ratio
carries that reason, so signoff judges it at every corner.

Over 40 mismatch samples at tt, lib_caps' ratio_error_pct has a sigma of 0.0708 % (row caps_ratio_sigma,
≤ 0.167 %, three sigma inside caps_ratio's ±0.5 %, met).

## Hand checks

Capacitance of lib_caps' letter A against the cmim PCell's own formula, C = (w + 0.01)(l + 0.01) · 1.5 fF/µm² +
2 (w + l + 0.02) · 0.04 fF/µm, which gives 38.45 fF for a 5 µm unit:

| figure | hand | extracted, tt | difference |
|---|---|---|---|
| C(A) of lib_caps, 18 units | 692.1 fF | 701.69 fF | +1.4 % |
| C of lib_caps_a16, 16 units of 55.14 fF | 882.3 fF | 886.91 fF | +0.5 % |
| C(A) of lib_caps_min, 18 units of 9.10 fF | 163.8 fF | 170.92 fF | +4.4 % |

The first two are rows (caps_a_value and caps_a16_value, within 10 % at tt). The smallest unit reads 4.4 % over
its formula because the plates' fringe weighs more on a small plate. The kit's ngspice model gives
w·l · 1.5 fF/µm² + 2 (w + l) · 0.04 fF/µm, 38.30 fF for a 5 µm unit, so the MIM itself is 0.4 % under the PCell's
formula and the rest of the difference is the extracted fringe of the plates and wires.

Mismatch of the ratio: the kit's mismatch model scales each unit by 1 % over the square root of its area in µm²,
0.2 % for a 5 µm unit. Each letter holds 18 independent units, so σ(C)/C = 0.2 %/√18 = 0.047 % and
σ(ratio) = √2 · 0.047 % = 0.067 %. The 40 samples read σ(C(A)) = 0.332 fF (0.047 %) and σ(ratio) = 0.0708 %,
6 % above the prediction, inside the standard error of 40 samples (11 %).

## Geometry checks

`make check-geometry` runs four checks on each array:
- centroid: the units of each letter, found by the net of their top plate, have exactly the common centroid of
  the whole array in x and y, in integer database units. One unit moved by 5 nm fails.
- pattern: the units read row by row, top row first, follow the tiled motif inside its dummy rings.
- shield: every unit's top plate lies alone in a hole of a TopMetal1 polygon on vss, and wholly inside it. A dummy
  has both plates on vss. Every matched unit's bottom plate is on a net that the expectation allows, the port
  bottom for the array alone, and vss or the OTA's inverting input where a block binds it.
- guard ring: not applicable, because a cap array has no ring.

Nets are named by the labels of the top cell only, so that a block's own names win over the port names of the
array it places. tests/test_caps_geometry.py plants the faults: a unit moved by 10 nm or 5 nm (centroid), two
units swapped (pattern and centroid), the bar between two plates cut (shield, two plates in one hole), the
outer bar cut (shield, no closed ring), the shield labelled as another net, the bottom row's dummies without
their TopVia1, no MIM at all, and a test-only block that binds the bottom plate to vss, to the inverting input,
to a third net and to no net. The last two fail.

## Sweep

tests/cases/caps holds nine records that cover the cap record space: plates of 2.4 and 30 µm each way, odd 5 nm
values, plates with w ≠ l, the motifs A, AB/BA, ABBA/BAAB and AB/CD/DC/BA, one unit alone, and 0, 1, 2 and 4
dummy rings. They are signed off in CI in signoff/sweep.toml (drc, lvs, pex and lef) and pass the geometry
checks.

signoff's drc runs every cell of a configuration in one layout, so the kit's MIM.gR (174,800 µm² of MIM a chip)
holds for the sum of the cells listed together, not only for each record. The sweep's caps records hold
85,653 µm² and the catalogue's 3,265 µm². tests/test_sweep.py keeps each configuration's sum under the limit.

A random draw of 16 legal cap records (seed 20261224, plates of 2.4 to 30 µm, the motifs A, ABBA, AB/BA, BA/AB,
ABBA/BAAB, BAAB/ABBA, AABB/BBAA, AB/BA/BA/AB and AB/CD/DC/BA, 1 to 6 repeats, 0 to 4 dummy rings, at most 400
units each; the drawing script is not kept in the project) passed lvs, pex, lef and the geometry checks in a
scratch copy of commit 7d1b7cb. drc failed on all 16 as one run, only on MIM.gR, because together they hold
283,748 µm² of MIM. Run as two groups of 172,147 µm² and 111,601 µm², all 16 passed drc. The draw is a score, not
a gate.
