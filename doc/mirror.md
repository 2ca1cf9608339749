# Cascode mirror: datasheet

The mirror part is a low-voltage cascode current mirror, drawn as a mirror row and a cascode row of one
record. Figures are from `signoff run signoff/primitives.toml` on the extracted netlists (Magic, parasitics
"rc"), read from build/signoff/primitives/spec/values.csv and report.json of that run, unless a row names
another run.

## Circuit

Letter A is the reference side and B the output side. The ratio is B's count in the motif over A's: ABBA is
1:1 and ABBBBA is 1:2. Each letter is one device in each row, with the letter's count of fingers.

| device | row | drain | gate | source | bulk |
|---|---|---|---|---|---|
| ma | mirror | mid_a | ref | bulk net | bulk net |
| mb | mirror | mid_b | ref | bulk net | bulk net |
| ca | cascode | ref | cas | mid_a | bulk net |
| cb | cascode | out | cas | mid_b | bulk net |

The mirror devices' gates are tied to ref, the drain of the reference cascode, so that the mirror devices' drains
sit about one saturation voltage from the rail and the output stays in saturation down to two. The
cascode gate is a port, and the block that places the mirror biases it. The bias must keep the reference side
in saturation: V(cas) − VGS(ca) must exceed the saturation voltage of ma, and V(ref) − V(mid_a) that of ca.
Because V(ref) is the VGS of ma, this needs VGS(ma) above two saturation voltages.

| port | direction | description |
|---|---|---|
| ref | in | reference current, the diode of the mirror |
| out | out | output current, ratio × the reference |
| cas | in | cascode gate bias |
| vss, vdd | supply | the bulk net (vss for sg13_lv_nmos, vdd for sg13_lv_pmos) and the ring nets |

## Structure

- The two rows come from one record, so they have the same fingers at the same pitch and x positions. The mirror
  row is at the bottom and the cascode row 0.7 µm above the mirror row's top bus.
- Buses of the mirror row: above it the bulk net (sources and dummies), mid_a and mid_b, below it ref (gates) and
  the dummies' gate bus. Buses of the cascode row: above it mid_a, mid_b (sources), ref, out (drains) and the
  bulk bus of the dummies, below it cas and the dummies' gate bus. A net that two terminals of a row share has
  one bus.
- mid_a, mid_b and ref join the rows on Metal3 straps 0.3 µm wide, one in each of the first three gaps between
  fingers, with a Via2 on each bus they join.
- Dummies, bulk taps and rings are as in the pair (Interdigitated pair datasheet, Structure). With a ring of the
  bulk net, the bulk buses of both rows run out to it. With row taps, each row has its own, and the end taps'
  Metal2 straps run on across the gap between the rows. A pmos mirror with row taps has one NWell island over
  both rows.
- Ports are labelled on Metal2 at the left end of the cascode row's buses (ref, out, cas), and the ring nets on
  the rings' Metal1. Where no ring carries the bulk net, the bulk port is on the mirror row's left end tap.
- The geometry checks read both rows. The mirror row's drains are inner nets with no label, so a mirror finger
  takes the group of the cascode fingers on the same net. The centroid check holds each row to its own common
  centroid.

## Cells

| cell | record | ports | area (µm²) | wiring (fF) |
|---|---|---|---|---|
| lib_mirror | sg13_lv_nmos, w 2 µm, l 1 µm, ABBA × 2, dummies 1, ptap | ref out cas vss | 353.32 | 42.03 |
| lib_mirror_p2 | sg13_lv_pmos, w 4 µm, l 2 µm, ABBBBA × 1, dummies 1, ntap | ref out cas vdd | 545.18 | 58.06 |
| lib_mirror_n4 | sg13_lv_nmos, w 2 µm, l 4 µm, ABBA × 1, dummies 1, double | ref out cas vdd vss | 694.70 | 61.00 |

## Current error

Each bench drives 1 µA into ref (out of ref for the pmos mirror), holds out at vout with a voltage source that
reads the output current, and prints error_pct = (Iout / (ratio · Iref) − 1) × 100. The cascode gate is biased
by a diode-connected kit device at 1 µA in the bench, so that the bias follows the corner as a bias block's
would. The diode is sized for each mirror and is written in its bench. tests/test_mirror_dc.py runs each bench
on a stand-in mirror of known output current and reads +1 % and −1 % back within 0.001 %, and mirror_dc's
rout_mohm back as the stand-in's 10 MΩ.

| cell | bench | cascode bias diode | tt, 0.3 / 0.9 V (%) | slow_cold (%) | fast_hot (%) | row |
|---|---|---|---|---|---|---|
| lib_mirror | mirror_dc | nmos w 1 µm, l 4 µm | 0.48 / 2.72 | −0.11 / 1.95 | 19.90 / 22.71 | mirror_error ±1 % (locked), missed |
| lib_mirror_p2 | mirror_dc_p2 | pmos w 1 µm, l 3 µm | 0.03 / −0.03 | 0.03 / −0.09 | 0.26 / 0.16 | mirror_p2_error ±1 % (own), met |
| lib_mirror_n4 | mirror_dc_n4 | nmos w 0.5 µm, l 8 µm | 0.37 / 1.27 | −0.08 / 0.70 | 5.90 / 7.90 | mirror_n4_error ±1 % (own stretch), missed |

### Current error of lib_mirror

The row mirror_error is out of reach for the locked record of lib_mirror (sg13_lv_nmos, w 2 µm, l 1 µm, ABBA × 2,
at 1 µA). It stays in signoff/pending with the figures of this section.

The output current equals the reference current only where V(out) equals V(ref), so the error at vout is about
(vout − V(ref)) / (Rout · Iref). V(ref) is the VGS of ma: 0.22 V at tt, 0.32 V at slow_cold and 0.09 V at fast_hot
on the extracted cell (vref_v of mirror_dc). For ±1 % at 0.9 V at tt, Rout must be at least
(0.9 − 0.22) V / (0.01 · 1 µA) = 68 MΩ over the range. The extracted cascode gives 19.1 MΩ at 0.3 V and 39.5 MΩ at
0.9 V (the hand calculation below), because sg13_lv_nmos has gm/gds of only 20 to 45 at l 1 µm and 1 µA. The
error therefore rises by 2.2 % from 0.3 V to 0.9 V at tt, more than the 2 % that the row allows over the range
with any bias. At fast_hot, VGS(ma) is 0.09 V, less than the two saturation voltages of about 0.1 V each (3 UT at
125 °C) that ma and ca need, so the reference side cannot be held in saturation at any cascode bias.

Three attempts were made, each at the record of lib_mirror and 1 µA.

| attempt | form and bias | tt, 0.3 / 0.9 V (%) | slow_cold (%) | fast_hot (%) | run |
|---|---|---|---|---|---|
| 1 | low-voltage cascode, cascode gate from a diode (nmos w 1 µm, l 4 µm) at 1 µA | 0.48 / 2.72 | −0.11 / 1.95 | 19.90 / 22.71 | mirror_dc in `signoff run signoff/primitives.toml`, extracted |
| 2 | low-voltage cascode, cascode gate at its best fixed voltage for each corner, swept from 0.1 V to 0.95 V in 5 mV steps | worst 2.70 at 0.37 V | worst 1.88 at 0.445 V | worst 19.68 at 0.22 V | mirror_vcas in `make studies`, extracted |
| 3 | classic cascode: mirror gates on ma's own drain, cascode gates on ref | −0.81 / 1.52 | −3.58 / 0.70 | 1.93 / 6.63 | mirror_forms in `make studies`, schematic |

The classic form moves V(ref) up to VGS(ma) + VGS(ca), 0.46 V at tt, which centres the error better at tt, but it
needs VGS(ma) plus a saturation voltage at the output and so loses 3.6 % at slow_cold at 0.3 V. It also takes the
output swing that the OTA's load and folding sinks need. Length helps the gain but not the bias at fast_hot:
lib_mirror_n4 (l 4 µm) reads 1.27 % at tt and 7.90 % at fast_hot. The pmos 1:2 mirror meets ±1 % everywhere,
because sg13_lv_pmos has gm/gds of 100 or more and a higher threshold.

## Output resistance from the operating point

From `make studies` (mirror_op on the schematic at tt, the circuit of mirror_dc), the operating point of the
output side, with c the output cascode cb and m the output mirror device mb:

| vout | gm(c) (µS) | gmb(c) (µS) | gds(c) (µS) | gds(m) (µS) |
|---|---|---|---|---|
| 0.3 V | 27.721 | 3.6076 | 1.3043 | 1.3575 |
| 0.9 V | 29.017 | 3.5155 | 0.67087 | 1.2995 |

At 0.9 V, ro(c) = 1 / 0.67087 µS = 1.491 MΩ and ro(m) = 1 / 1.2995 µS = 0.770 MΩ. Then
gm·ro(c)·ro(m) = 29.017 µS × 1.491 MΩ × 0.770 MΩ = 33.3 MΩ, and with the body effect and both ro terms,
ro(m) + ro(c) + (gm + gmb)·ro(c)·ro(m) = 0.770 + 1.491 + 32.53 µS × 1.491 MΩ × 0.770 MΩ = 39.6 MΩ.

| vout | gm·ro·ro (MΩ) | with gmb and ro terms (MΩ) | mirror_dc, extracted, tt (MΩ) | agreement |
|---|---|---|---|---|
| 0.3 V | 15.7 | 19.2 | 19.15 | −18 % and +0.3 % |
| 0.9 V | 33.3 | 39.6 | 39.47 | −16 % and +0.3 % |

Both forms agree within 25 %. The plain gm·ro·ro reads low by the body effect, gmb/gm = 0.12 to 0.13, and by the
ro terms.

## Corner crossings

Run once outside CI with `make crossings`, on the extracted netlists: fast and slow at 125 °C on a 1.14 V supply,
and the passives against the transistors (signoff/crossings.toml). Each figure is error_pct at vout 0.3 V and 0.9 V.

| crossing | lib_mirror (%) | lib_mirror_p2 (%) | lib_mirror_n4 (%) |
|---|---|---|---|
| ff, 125 °C, 1.14 V | 19.90 / 22.71 | 0.25 / −0.32 | 5.90 / 7.90 |
| ss, 125 °C, 1.14 V | 3.54 / 6.37 | 0.07 / −0.56 | 1.72 / 4.22 |
| ss −40 °C, res and cap bcs | −0.11 / 1.95 | 0.03 / −0.09 | −0.08 / 0.70 |
| ff 125 °C, res and cap wcs | 19.90 / 22.71 | 0.26 / 0.16 | 5.90 / 7.90 |

The pmos 1:2 mirror meets its row at every crossing. Its first size, w 2 µm and l 2 µm with its cascode gate
from a pmos diode of w 0.5 µm and l 4 µm, read −1.45 % at 0.9 V at ss, 125 °C and 1.14 V in `make crossings`,
where the output leaves only 0.24 V across the two pmos. Twice the width and a diode of w 1 µm and l 3 µm, centred
in the bias window below, mended it. The passives crossings give the same figures as slow_cold and fast_hot,
because a DC current sees no wiring capacitance and drops only microvolts on the wiring resistance.

## Biasing the cascode

A block that places a mirror must hold cas inside the window where both sides stay in saturation. The window of
lib_mirror_p2, where the error is within ±1 % at both 0.3 V and 0.9 V, is read by mirror_vcas_p2 in
`make studies` on the extracted cell, which sweeps cas in 5 mV steps. The bench's diode gives the voltage in the
last column (vcas_v of mirror_dc_p2 at the corners, and of `make crossings` at 125 °C on 1.14 V).

| condition | window (V) | best bias (V) | least worst error (%) | diode, w 1 µm, l 3 µm (V) |
|---|---|---|---|---|
| tt | 0.170 to 0.760 | 0.605 | 0.03 | 0.607 |
| slow_cold | 0.335 to 0.610 | 0.505 | 0.09 | 0.495 |
| fast_hot | 0.520 to 0.905 | 0.765 | 0.25 | 0.746 |
| ff, 125 °C, 1.14 V | 0.400 to 0.795 | 0.645 | 0.32 | 0.626 |
| ss, 125 °C, 1.14 V | 0.345 to 0.715 | 0.560 | 0.51 | 0.515 |

A fixed voltage from 0.52 V to 0.61 V lies in every window, because slow_cold's ends at 0.61 V and fast_hot's
starts at 0.52 V. That leaves 45 mV on either side of 0.565 V, while the diode lies 115 mV or more inside each
window, so a bias that follows the process as a diode does is the safer choice. lib_mirror has no window at any
corner (attempt 2 above).

## Every record draws clean

The sweep's ten mirror records (tests/cases/mirror) are signed off in CI with the pair records: drc, lvs, pex and
lef pass on each, and so do the geometry checks. Outside CI, 16 further mirror records were drawn at random (seed
20261223, both devices, w and l over their whole ranges on the grid, the motifs ABBA, BAAB, ABBBBA, AABBAA,
ABBAABBA and BBAABB, 1 to 4 repeats, 1 to 4 dummies, every legal ring) and built in a scratch clone, and
`signoff run signoff/sweep.toml --only drc,lvs,pex,lef -j 3` passed on all 16, as did `make check-geometry`. This is
a score, not a gate, and the script that drew them is not kept in the project.
