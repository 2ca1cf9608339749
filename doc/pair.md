# Interdigitated pair: datasheet

Figures from `signoff run signoff/primitives.toml` (SIGNOFF OPEN: the mirror and caps rows are not built yet)
on the extracted netlists (Magic, parasitics "rc"), read from build/signoff/primitives/spec/values.csv and
report.json of that run.

## Structure

- Fingers are SG13_dev `pmos` or `nmos` PCells of one gate each, placed at a pitch of Activ width + 0.4 µm.
- Every finger has its source strip on the left and its drain strip on the right, so all fingers carry current in one direction.
- Metal2 buses above the row are s (nearest), da, db, then the bulk bus of the dummies. Below the row are ga, gb, then the dummies' gate bus.
- Dummies are `dummies` fingers at each row end with gate, source and drain on the bulk net. LVS drops them as shorted devices.
- Where the innermost ring is of the bulk net (an ntap ring round pmos, a ptap or double ring round nmos), the dummies' buses run out to that ring.
- Otherwise the row has bulk taps of its own: a strip under the gate buses along the whole row and one at each row end, each 0.5 µm from the nearest finger, with Cont all along them. The dummies' buses reach the end taps' Metal1 through a Via1 each, and no Metal2 runs along an end tap, so every port leaves the row on Metal2 at its left edge, as a block needs. A pmos row with such taps (lib_pair_p4, ring none or ptap round pmos) sits in an NWell island, and its taps are ntap. Every P+ Activ is then within 20 µm of an NWell tie (LU.a), and every N+ Activ within 20 µm of a substrate tie (LU.b), however long the row.
- Ports are labelled on metal in the top cell: da db ga gb s on Metal2, the ring nets (vdd, vss) on the ring's Metal1. Where no ring carries the bulk net, the bulk port is labelled on a Metal2 pad at the left end of the tap strip.
- Every shape the project draws is on the 5 nm grid. Centres of odd widths are rounded down to the grid, and the drawing code refuses an off-grid shape, so a drawing error stops the build.

## Cells

| cell | record | ports | area (µm²) | wiring (fF) |
|---|---|---|---|---|
| lib_pair | sg13_lv_pmos, w 2 µm, l 2 µm, ABBA × 2, dummies 1, ntap | da db ga gb s vdd | 314.69 | 36.54 |
| lib_pair_n | sg13_lv_nmos, w 2 µm, l 1 µm, ABBA × 1, dummies 1, ptap | da db ga gb s vss | 125.58 | 12.90 |
| lib_pair_p4 | sg13_lv_pmos, w 1 µm, l 4 µm, ABBA × 1, dummies 2, double | da db ga gb s vdd vss | 652.51 | 49.39 |

## Offset

Bench: drains held by voltage sources (pmos 0.3 V, nmos 0.9 V), 2 µA ideal tail, gb fixed, ga swept by DC in
10 µV steps; the offset is ga − gb where the drain currents are equal (benches/pair_dc.sp, pair_dc_n.sp,
pair_dc_p4.sp, and the sweep's sweep_pair_pmos.sp and sweep_pair_nmos.sp). A sweep with no balance point (a
broken pair) prints 1e6 µV. tests/test_pair_dc.py runs each of the five decks and reads a 1 mV and a −1 mV
series source back as +1000 µV and −1000 µV within 10 µV, and a 150 mV and a −150 mV one as 1e6 µV.

| cell | systematic offset, tt / slow_cold / fast_hot (µV) | bound | sigma of 40 samples at tt (µV) | predicted sigma (µV) | bound on sigma |
|---|---|---|---|---|---|
| lib_pair | 0.3 / 0.3 / 0.3 | ±100 (locked) | 830.8 | 775 | ≤ 1,000 (locked), met |
| lib_pair_n | −0.4 / −0.4 / −0.4 | ±100 (own) | 2,513.0 | 2,750 | ≤ 2,750 (own stretch), met |
| lib_pair_p4 | 0.9 / 0.9 / 0.9 | ±100 (own) | 1,285.4 | 1,096 | ≤ 1,096 (own stretch), missed |

Predicted sigma, from the kit's mismatch model (sg13g2_moslv_mod_mismatch.lib), term by term, for the
extracted netlist, where every finger is a device of its own:
- threshold: delvto sigma 2.2 mV·µm (pmos) or 3.9 mV·µm (nmos) over √(W·L) of a device, times √2 for the
  pair; with W the sum of one device's fingers this is the pair coefficient that the sizing code uses
  (3.1 mV·µm, 5.5 mV·µm);
- current factor: factuo sigma 3.3e-3 µm (pmos) or 5e-3 µm (nmos) over √(W·L), times √2, over gm/ID;
- width: w gets an absolute sigma of 4 nm on every device instance, not scaled by area: a finger of width
  w_f gives 4 nm / w_f, averaged over n fingers a side (÷ √n), times √2, over gm/ID;
- length: 2 nm on every instance the same way, negligible at l ≥ 2 µm.

gm/ID from an ngspice operating point of the schematic at tt with the bench's bias: 18.9 /V for lib_pair,
8.8 /V for lib_pair_p4, 25.4 /V for lib_pair_n.

| cell | threshold (µV) | current factor (µV) | width (µV) | length (µV) | all, in quadrature (µV) | 40 samples (µV) | 300 samples (µV) | 1,000 samples (µV) |
|---|---|---|---|---|---|---|---|---|
| lib_pair | 775 | 62 | 75 | 37 | 782 | 830.8 | 825.7 (+5.6 %) | |
| lib_pair_p4 | 1,096 | 187 | 450 | 57 | 1,201 | 1,285.4 | 1,213.6 (+1.0 %) | |
| lib_pair_n | 2,750 | 139 | 79 | 79 | 2,756 | 2,513.0 | 3,071.6 (+11.5 %) | 2,870.5 (+4.2 %) |

The 40-sample figures are from `signoff run signoff/primitives.toml`; the 300-sample ones from
`signoff sim signoff/primitives.toml BENCH --samples 300` (what `make mc N=300` runs), and lib_pair_n's 1,000-sample
one from `signoff sim signoff/primitives.toml pair_dc_n --samples 1000` on the commit that carries this figure
(3.5 minutes on 8 cores). lib_pair_p4's figures are
from its layout with its own bulk taps; lib_pair and lib_pair_n were not re-run, because their layouts did not
change when the taps came in (an XOR of every layer of their GDS before and after is empty). The 40-sample sigma has
a relative error of about 11 %, the 300-sample one about 4 %.
- The pair coefficient alone (the own stretch rows' bounds) leaves out the width term, which is 0.45 mV on
  lib_pair_p4's 1 µm fingers at gm/ID 8.8 /V: that stretch row is printed as missed.
- The width term is per instance, so it depends on how the netlist splits a device: the schematic, one device
  of ng fingers a side, sees 4 nm / (n·w_f) where the extracted netlist sees 4 nm / (√n·w_f). Sizing code
  that predicts offset from the schematic under-reads narrow, low-gm/ID pairs.
- lib_pair_n read 11.5 % over its prediction with 300 samples, about three standard errors. With 1,000 samples it
  reads 2,870.5 µV, 4.2 % over the prediction. The standard error of a sigma from N samples is about 1/√(2N) of
  it, 2.2 % at 1,000 samples, so the excess is 1.9 standard errors, and the 300-sample figure was a high draw
  (1.7 of its standard errors of 4.1 % above the 1,000-sample one). The prediction holds within the error of
  the run, and the study is closed. A sigma from 40 samples, as signoff's rows take it, carries 11 %.

## Corner crossings

Run once outside CI with `make crossings`, on the extracted netlists. The temperature and supply crossings are
`signoff sim signoff/primitives.toml BENCH --corner fast_hot --at temp=125 --at vdd=1.14` and the same with
`--corner slow_cold`. The passives against the transistors are the two corners of signoff/crossings.toml,
`signoff sim signoff/crossings.toml BENCH --corner slow_cold_passives_fast` and `fast_hot_passives_slow`. Each
figure is the systematic offset, then the sigma of 40 mismatch samples where the configuration asks for them.

| crossing | lib_pair (µV) | lib_pair_n (µV) | lib_pair_p4 (µV) |
|---|---|---|---|
| ff, 125 °C, 1.14 V | 0.3, sigma 834.7 | −0.4, sigma 2,496.4 | 0.9, sigma 1,314.2 |
| ss, 125 °C, 1.14 V | 0.3, sigma 836.0 | −0.4, sigma 2,497.0 | 0.9, sigma 1,332.1 |
| ss, −40 °C, 1.14 V, res and cap bcs | 0.3, sigma 828.1 | −0.4 | 0.9 |
| ff, 125 °C, 1.26 V, res and cap wcs | 0.3, sigma 834.9 | −0.4 | 0.9 |

Every crossing meets the rows that hold at the corners: ±100 µV of systematic offset, lib_pair's sigma under
1,000 µV and lib_pair_n's under its 2,750 µV stretch bound. lib_pair_p4's sigma misses its 1,096 µV stretch bound
at the crossings as it does at tt. The crossings move the sigma by less than 4 %, inside the 11 % error of a
40-sample sigma. The systematic offset reads the same to 0.1 µV at every crossing, while the transconductance
moves: the largest drain-current difference over the ±100 mV sweep of lib_pair is 1.35 µA at ff 125 °C and
1.73 µA at ss −40 °C. The pair holds no kit resistor or capacitor, and its extracted netlist is the same at every
corner, so the passives' crossings simulate the same circuit as slow_cold and fast_hot. Their drain-current
ranges equal those corners' to the last printed digit (lib_pair_p4: ±0.98 µA and ±0.73 µA).

## Solver

The benches run ngspice with `.option klu`. With the default Sparse 1.3 solver, 4 of 300 extracted mismatch
samples of lib_pair returned drain branch currents that broke KCL by tens of µA at the first sweep points
(2 µA of tail; node voltages sane), and the balance search read −99,978 µV: sigma 11,505 µV instead of
825.7 µV. Under KLU all 300 samples read between −2,347 µV and +2,693 µV. The 40-sample sign-off run had no such
sample under either solver; lib_pair_n and lib_pair_p4 read the same under both.

The schematic run (`signoff sim signoff/primitives.toml pair_dc --schematic`, one device of ng = 4 a side)
gave 591.7 µV for lib_pair, 24 % under the prediction, against 830.8 µV extracted.
