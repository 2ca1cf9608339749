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
Because V(ref) is the VGS of ma, this needs VGS(ma) above two saturation voltages. For a pmos mirror the same
holds with voltages taken down from vdd.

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
  bulk net, the bulk buses of both rows run out to it. With row taps, each row has its own, and Metal1 joins
  the end taps of the two rows across the gap between them. A pmos mirror with row taps has one NWell island over
  both rows.
- Ports are labelled on Metal2 at the left end of the cascode row's buses (ref, out, cas), and the ring nets on
  the rings' Metal1. Where no ring carries the bulk net, the bulk port is on the mirror row's left end tap.
- The geometry checks read both rows. The mirror row's drains are inner nets with no label, so a mirror finger
  takes the group of the cascode fingers on the same net. The centroid check holds each row to its own common
  centroid.

## Cells

| cell | record | ports | area (µm²) | wiring (fF) |
|---|---|---|---|---|
| lib_mirror | sg13_lv_pmos, w 4 µm, l 2 µm, ABBA × 1, dummies 1, ntap | ref out cas vdd | 419.02 | 42.22 |
| lib_mirror_p2 | sg13_lv_pmos, w 4 µm, l 2 µm, ABBBBA × 1, dummies 1, ntap | ref out cas vdd | 545.18 | 58.06 |
| lib_mirror_n | sg13_lv_nmos, w 2 µm, l 1 µm, ABBA × 2, dummies 1, ptap | ref out cas vss | 353.32 | 42.03 |
| lib_mirror_n4 | sg13_lv_nmos, w 2 µm, l 4 µm, ABBA × 1, dummies 1, double | ref out cas vdd vss | 694.70 | 61.00 |

lib_mirror is the reference instance of the locked row mirror_error. The other three are growth sizes: a 1:2 ratio,
and two nmos mirrors that show the limit of the nmos form (section The nmos low-voltage cascode).

## Current error

Each bench sets 1 µA in ref, drawn out of ref for a pmos mirror and driven into it for an nmos mirror. It holds out
at vout with a voltage source that reads the output current, and prints error_pct = (Iout / (ratio · Iref) − 1) ×
100. The cascode gate is biased by a diode-connected kit device at 1 µA in the bench, so that the bias follows the
corner as a bias block's would. The diode is sized for each mirror and is written in its bench.

| cell | bench | cascode bias diode | tt, 0.3 / 0.9 V (%) | slow_cold (%) | fast_hot (%) | row |
|---|---|---|---|---|---|---|
| lib_mirror | mirror_dc | pmos w 0.5 µm, l 2 µm | 0.03 / −0.04 | 0.03 / −0.12 | 0.31 / 0.21 | mirror_error ±1 % (locked), met |
| lib_mirror_p2 | mirror_dc_p2 | pmos w 1 µm, l 3 µm | 0.03 / −0.03 | 0.03 / −0.09 | 0.26 / 0.16 | mirror_p2_error ±1 % (own), met |
| lib_mirror_n | mirror_dc_n | nmos w 1 µm, l 4 µm | 0.48 / 2.72 | −0.11 / 1.95 | 19.89 / 22.71 | mirror_n_error ±1 % (own stretch), missed |
| lib_mirror_n4 | mirror_dc_n4 | nmos w 0.5 µm, l 8 µm | 0.37 / 1.27 | −0.08 / 0.70 | 5.90 / 7.90 | mirror_n4_error ±1 % (own stretch), missed |

The pmos mirrors meet ±1 % with margin at every corner. On lib_mirror the cascode gate sits at 0.575 V at tt,
0.465 V at slow_cold and 0.713 V at fast_hot, and ref at 0.805, 0.667 and 0.981 V (vcas_v and vref_v of
mirror_dc).

tests/test_mirror_dc.py runs each bench on stand-in mirrors. It reads +1 % and −1 % back within 0.001 % and
mirror_dc's rout_mohm back as the stand-in's resistor. For the pmos direction, the stand-in's output copies the
current that leaves its ref, so a reference current of the wrong sense reads −200 %, and a simple pmos mirror of
kit devices must read an error that falls as vout rises.

## Output resistance of lib_mirror

From `make studies` (mirror_op on the schematic at tt, the circuit of mirror_dc), the operating point of the
output side, with c the output cascode cb and m the output mirror device mb:

| vout | gm(c) (µS) | gmb(c) (µS) | gds(c) (µS) | gds(m) (µS) |
|---|---|---|---|---|
| 0.3 V | 18.742 | 3.1906 | 0.039349 | 0.17618 |
| 0.9 V | 17.663 | 3.0254 | 1.4576 | 0.18253 |

At 0.9 V, ro(c) = 1 / 1.4576 µS = 0.686 MΩ and ro(m) = 1 / 0.18253 µS = 5.479 MΩ. Then
gm·ro(c)·ro(m) = 17.663 µS × 0.686 MΩ × 5.479 MΩ = 66.4 MΩ, and with the body effect and both ro terms,
ro(m) + ro(c) + (gm + gmb)·ro(c)·ro(m) = 5.479 + 0.686 + 20.688 µS × 0.686 MΩ × 5.479 MΩ = 83.9 MΩ. At 0.3 V the
same sums give 2,703.5 MΩ and 3,194.8 MΩ.

| vout | gm·ro·ro (MΩ) | with gmb and ro terms (MΩ) | mirror_dc, extracted, tt (MΩ) | agreement |
|---|---|---|---|---|
| 0.3 V | 2,703.5 | 3,194.8 | 3,186.0 | −15.1 % and +0.3 % |
| 0.9 V | 66.4 | 83.9 | 84.48 | −21.4 % and −0.7 % |

Both forms agree within 25 %. The plain gm·ro·ro reads low by the body effect, gmb/gm = 0.17, and by the ro terms.
The output resistance falls 38 times from 0.3 V to 0.9 V, because at 0.9 V only 0.3 V is left across the two
output devices and cb nears the edge of saturation. The error stays within 0.04 % at tt all the same, because the
output current equals the reference where V(out) equals V(ref), 0.805 V, only 95 mV below the 0.9 V point.

## The nmos low-voltage cascode

An nmos low-voltage cascode of one record holds about 3 % at best at ff 125 °C, so it cannot meet ±1 % there at
any size or cascode bias. In this form the gate of ma is tied to ref, the drain of ca, so V(ref) = VGS(ma) must
hold both ma and ca in saturation: VGS(ma) ≥ VDsat(ma) + VDsat(ca). At ff 125 °C the threshold of sg13_lv_nmos is
low, 0.03 V to 0.20 V over the records below. A device in weak inversion has VGS near or below that, while each
saturation voltage stays near 4 UT, 0.14 V at 125 °C. A device in strong inversion has a higher VGS, but its
saturation voltages rise with the overdrive too.

mirror_sweep_n in `make studies` shows it on twelve records on the schematic. Each record is the part's circuit with
kit devices, at 1 µA, with its cascode gate on an ideal source swept from 0.05 V to 1.0 V in 5 mV steps. The
figure is the least over the sweep of the larger |error| at vout 0.3 V and 0.9 V. The last three columns are the
reference side's operating point at that best bias at fast_hot, with out at 0.3 V, as the model reports it. The
cell lib_mirror_n runs in the same deck and reads exactly record 1's figures at every corner (2.71, 1.88 and
19.68 %), so the sweep wires the devices as the part does.

| record | w, l (µm), motif | tt (%) | slow_cold (%) | fast_hot (%) | best bias at fast_hot (V) | VGS(ma) (V) | VT(ma) (V) | VDsat(ma) + VDsat(ca) (V) |
|---|---|---|---|---|---|---|---|---|
| 1, as lib_mirror_n | 2, 1, ABBA × 2 | 2.71 | 1.88 | 19.68 | 0.220 | 0.094 | 0.135 | 0.300 |
| 2, as lib_mirror_n4 | 2, 4, ABBA × 1 | 0.87 | 0.69 | 6.59 | 0.395 | 0.174 | 0.101 | 0.371 |
| 3 | 1, 10, ABBA × 1 | 0.67 | 0.23 | 2.99 | 0.370 | 0.507 | 0.087 | 0.603 |
| 4 | 1, 8, ABBA × 1 | 0.40 | 0.27 | 3.35 | 0.620 | 0.287 | 0.090 | 0.511 |
| 5 | 0.5, 8, ABBA × 1 | 1.82 | 0.71 | 3.51 | 0.910 | 0.365 | 0.077 | 0.708 |
| 6 | 0.5, 4, ABBA × 1 | 0.48 | 0.31 | 3.70 | 0.610 | 0.286 | 0.088 | 0.508 |
| 7 | 0.5, 2, ABBA × 1 | 0.73 | 0.56 | 4.54 | 0.475 | 0.231 | 0.102 | 0.416 |
| 8 | 0.15, 2, ABBA × 1 | 1.71 | 0.77 | 3.54 | 0.385 | 0.473 | 0.034 | 0.637 |
| 9 | 0.25, 0.5, ABBA × 1 | 1.28 | 0.89 | 5.08 | 0.390 | 0.208 | 0.128 | 0.359 |
| 10 | 10, 1, ABBA × 4 | 5.77 | 2.07 | 219.65 | 0.050 | 0.018 | 0.105 | 0.289 |
| 11 | 10, 0.26, ABBA × 2 | 7.55 | 4.38 | 80.68 | 0.100 | 0.041 | 0.196 | 0.298 |
| 12 | 10, 10, ABBA × 8 | 3.49 | 0.61 | 96.58 | 0.050 | 0.036 | 0.059 | 0.293 |

At fast_hot every record's VGS(ma) falls short of the two saturation voltages, by 0.10 V to 0.34 V, and the least
error is 2.99 % (record 3). A bias diode that follows the corner can only do worse than the best fixed bias. The
three widest records sit so deep in weak inversion at 125 °C that VGS(ma) at 1 µA is 18 to 41 mV, and their best
falls at the lower end of the sweep. At tt and slow_cold, narrow and long records meet ±1 %, which is why a
mirror that works at room temperature may still fail at ff 125 °C.

An nmos mirror that must hold ±1 % at fast_hot needs another form. Either its cascode row has its own width and
length, wider so that the cascodes sit in weak inversion, or it is a simple mirror of long devices whose drains sit
at one VGS. A classic cascode at the sizes of lib_mirror_n (mirror_forms_n in `make studies`, schematic) reads
1.93 % and 6.63 % at fast_hot, and −3.58 % at 0.3 V at slow_cold, because it needs VGS plus a saturation voltage at
the output. The pmos mirrors have more room: VSG(ma) of lib_mirror is 0.279 V at fast_hot (1.26 V less vref_v of
mirror_dc), against 0.094 V for record 1.

## Corner crossings

Run once outside CI with `make crossings`, on the extracted netlists: fast and slow at 125 °C on a 1.14 V supply,
and the passives against the transistors (signoff/crossings.toml). Each figure is error_pct at vout 0.3 V and 0.9 V.

| crossing | lib_mirror (%) | lib_mirror_p2 (%) | lib_mirror_n (%) | lib_mirror_n4 (%) |
|---|---|---|---|---|
| ff, 125 °C, 1.14 V | 0.30 / −0.34 | 0.25 / −0.32 | 19.89 / 22.71 | 5.90 / 7.90 |
| ss, 125 °C, 1.14 V | 0.07 / −0.66 | 0.07 / −0.56 | 3.53 / 6.37 | 1.72 / 4.22 |
| ss −40 °C, res and cap bcs | 0.03 / −0.12 | 0.03 / −0.09 | −0.11 / 1.95 | −0.08 / 0.70 |
| ff 125 °C, res and cap wcs | 0.31 / 0.21 | 0.26 / 0.16 | 19.89 / 22.71 | 5.90 / 7.90 |

The pmos mirrors meet ±1 % at every crossing. The worst, −0.66 % for lib_mirror at ss, 125 °C and 1.14 V, is where
the output at 0.9 V leaves only 0.24 V across the two pmos. The first size of lib_mirror_p2, w 2 µm and l 2 µm with
its cascode gate from a pmos diode of w 0.5 µm and l 4 µm, read −1.45 % there. Twice the width and a diode of
w 1 µm and l 3 µm, centred in the bias window below, mended it. The passives crossings give the same figures as
slow_cold and fast_hot, because a DC current sees no wiring capacitance and drops only microvolts on the wiring
resistance.

## Biasing the cascode

A block that places a mirror must hold cas inside the window where both sides stay in saturation. The window of
each pmos mirror, where the error is within ±1 % at both 0.3 V and 0.9 V, is read on the extracted cell by
mirror_vcas and mirror_vcas_p2 in `make studies`, which sweep cas in 5 mV steps. The bench's diode gives the
voltage in the last column (vcas_v of mirror_dc and mirror_dc_p2 at the corners, and of `make crossings` at 125 °C
on 1.14 V).

| cell | condition | window (V) | best bias (V) | least worst error (%) | bench diode (V) |
|---|---|---|---|---|---|
| lib_mirror | tt | 0.169 to 0.760 | 0.595 | 0.03 | 0.575 |
| lib_mirror | slow_cold | 0.331 to 0.613 | 0.505 | 0.08 | 0.465 |
| lib_mirror | fast_hot | 0.520 to 0.905 | 0.765 | 0.25 | 0.713 |
| lib_mirror | ff, 125 °C, 1.14 V | 0.397 to 0.797 | 0.650 | 0.32 | 0.593 |
| lib_mirror | ss, 125 °C, 1.14 V | 0.343 to 0.719 | 0.560 | 0.51 | 0.473 |
| lib_mirror_p2 | tt | 0.168 to 0.763 | 0.605 | 0.03 | 0.607 |
| lib_mirror_p2 | slow_cold | 0.331 to 0.612 | 0.505 | 0.09 | 0.495 |
| lib_mirror_p2 | fast_hot | 0.519 to 0.907 | 0.765 | 0.25 | 0.746 |
| lib_mirror_p2 | ff, 125 °C, 1.14 V | 0.396 to 0.800 | 0.645 | 0.32 | 0.626 |
| lib_mirror_p2 | ss, 125 °C, 1.14 V | 0.344 to 0.717 | 0.560 | 0.51 | 0.515 |

A fixed voltage from 0.52 V to 0.61 V lies in every window of both mirrors, because slow_cold's ends at 0.61 V and
fast_hot's starts at 0.52 V. That leaves 45 mV on either side of 0.565 V, while each bench's diode lies 115 mV or
more inside every window, so a bias that follows the process as a diode does is the safer choice.

Each window is the span round the best bias where the error stays under 1 %. At fast_hot the error of both
mirrors rises over 1 % above about 0.905 V and falls under it again near 0.97 V, and that second dip is not part
of the window. tests/test_mirror_studies.py runs both window decks on stand-ins whose error is a known curve
with such a second dip, and reads the least error, its bias and the edges back against the same sweep computed
in Python. lib_mirror_n has no window at any corner (its best is 2.71 % at tt, mirror_vcas_n in `make studies`, extracted).

## Every record draws clean

The sweep's ten mirror records (tests/cases/mirror) are signed off in CI with the pair records: drc, lvs, pex and
lef pass on each, and so do the geometry checks. Outside CI, 16 further mirror records were drawn at random (seed
20261223, both devices, w and l over their whole ranges on the grid, the motifs ABBA, BAAB, ABBBBA, AABBAA,
ABBAABBA and BBAABB, 1 to 4 repeats, 1 to 4 dummies, every legal ring) and built in a scratch clone, and
`signoff run signoff/sweep.toml --only drc,lvs,pex,lef -j 3` passed on all 16, as did `make check-geometry`. This is
a score, not a gate, and the script that drew them is not kept in the project.
