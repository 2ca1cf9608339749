# OTA: datasheet

The OTA is the integrator's amplifier. It is a folded cascode with a pmos input pair, nmos folding sinks and
nmos cascodes, a pmos low-voltage cascode mirror to a single-ended output, and a pmos tail source. Each group is
a primitive cell drawn from one record, and the block `ota` places them as instances in one layout, wired on
tracks and inside a ptap ring of its own. Its rows are judged on the netlist that Magic extracts from that layout,
with its wiring resistance and capacitance.

In the integrator the non-inverting input sits at vstart (0.28 V) and int_cap runs from the output to the
inverting input. The input common mode therefore stays near 0.28 V, where only a pmos pair works, and only the
output moves, from 0.28 V in reset to 0.9 V at the ramp's end.

The records were chosen on the extracted block. A cell's own wiring loads the folding and mirror nodes, so the
records that kept 63 to 68° on the schematic fell to 30 to 48° once drawn. The present records keep 62.4° at
worst after extraction, at every corner and output level.

## Ports

| port | direction | meaning |
|---|---|---|
| inp | in | non-inverting input (vstart) |
| inn | in | inverting input (virtual ground) |
| out | out | output (the ramp) |
| vbp | in | gate of the tail source |
| vbpc | in | gate of the load mirror's cascodes |
| vbn | in | gate of the folding sinks |
| vbnc | in | gate of the nmos cascodes |
| vdd, vss | supply | 1.2 V and ground |

The bias voltages come from the bias block, which is not built yet. The benches make them with a stand-in that
builds each voltage as the bias block must (see Bias).

## Cells

| cell | part | record (w per finger, l in µm) | one device | role | current |
|---|---|---|---|---|---|
| ota_in_pair | pair | pmos 9.15 / 8, ABBA × 2, 1 dummy, ntap | 36.6 / 8 µm | input pair, A on inp, B on inn | 0.2 µA each |
| ota_tail | mos | pmos 0.5 / 4, A × 8, 1 dummy, ntap | 4 / 4 µm | tail source | 0.4 µA |
| ota_sink | pair | nmos 5.45 / 10, ABBA × 1, 1 dummy, ptap | 10.9 / 10 µm | folding sinks, gates on vbn | 0.288 µA each |
| ota_cascode | mos | nmos 0.55 / 2, ABBA × 2, 1 dummy, ptap | 2.2 / 2 µm | nmos cascodes, gates on vbnc | 0.088 µA each |
| ota_load | mirror | pmos 0.3 / 3, ABBA × 1, 1 dummy, ntap | 0.6 / 3 µm | cascode mirror, ref on the A side | 0.088 µA each |

Pair letter A folds into fold_a, whose cascode feeds the mirror's reference. B folds into fold_b under the
output, so a rise of inp raises out. The OTA draws 0.576 µA at tt and 0.587 µA at fast_hot, a fifth of its
3.0 µA budget.

## Layout

![The OTA's layout](ota_layout.png)

The picture is made from build/gds/ota.gds by `make pictures` (tools/layout_png.py). The block layout is drawn by
src/hydroramp/layout/block.py from the block's description in src/hydroramp/blocks/ota.py, the same description
that gives the netlist. Each cell is drawn from its record exactly as it is alone and placed as an instance.

| row, bottom up | instances |
|---|---|
| 1 | ota_sink |
| 2 | ota_cascode |
| 3 | ota_in_pair |
| 4 | ota_load, ota_tail |

Every port of a cell leaves it to the left on a Metal2 stub. The first cell of a row reaches the spine, a column of
Metal3 tracks at the block's left edge, one net a track, and ota_tail reaches a local channel beside it. vdd and
vss run on Metal4 rails in each channel. fold_a and fold_b lie next to the cells in the spine, each between two
vss tracks. The input pair's row of 8 µm fingers sets the block's width, so the tail source shares the top row
with the load mirror instead of the pair's row.

| figure | value |
|---|---|
| size (LEF) | 106.72 × 68.83 µm, 7,346 µm² |
| budget | 3,000 µm² |
| wiring capacitance of the block, the cells' own wiring included | 460.5 fF |

The figures come from `signoff run signoff/adc_core.toml` on the commit that carries this datasheet. The area
misses its budget by 2.4 times. The pair's length, chosen for the phase margin (see Sizing), sets the width, and
its row of 36.6 µm devices takes 1,554 µm² alone. The layout is clean in drc, lvs, pex, lef and rebuilt, and so
are its five cells, and `make check-geometry` holds each instance in place to its primitive's expectation.

## Sizing

`python3 design/ota.py` turns the design's choices into the five records, writes the bias stand-in with
`--bias`, and prints its predictions on the schematic and extracted. `--check` exits 1 unless
hydroramp.blocks.ota holds the records it prints and benches/ota_bias.inc is the stand-in it writes. A record
with no row in the parasitics table, or a budget that is missed, also exits 1.

| budget | value |
|---|---|
| supply current at fast_hot | 3.0 µA |
| input offset sigma | 1.1 mV, with pair coefficients 3.1 mV·µm (pmos) and 5.5 mV·µm (nmos) |
| output range at every corner | 0.28 V to 0.9 V |

| group | gm/ID at tt (1/V) | L (µm) | fingers | current |
|---|---|---|---|---|
| input pair | 27.26 | 8 | ABBA × 2 | 0.2 µA each |
| tail | 16.0 | 4 | A × 8 | 0.4 µA |
| sinks | 25.4 | 10 | ABBA × 1 | 0.288 µA each |
| nmos cascodes | 29.4 | 2 | ABBA × 2 | 0.088 µA each |
| load mirror | 15.52 | 3 | ABBA × 1 | 0.088 µA each |

The code reads each group's width from the gm/ID tables (doc/gmid.md) at tt and splits it into the record's
fingers on a 50 nm grid. The predictions come from design/ota_model.py, a small-signal model of the OTA in the
integrator loop of ota_loop. It takes every device's gm, gds, gate, overlap and junction capacitance from the
tables at its current density, solves the loop's node equations over frequency and reads the crossing and the
margin as the bench does. With the parasitics table (doc/parasitics.md) it adds each cell's extracted
capacitance, the extracted drain and source diffusion in place of the schematic's, and the block's own wiring.

The choices follow from what the extraction adds. The folding nodes carry 60 to 130 fF of wiring and junction
against a cascode gm near 2.5 µS, so the non-dominant poles cannot move far, and the loop's crossing must come
down instead.
- The input pair is 8 µm long. Its gate capacitance on inn lowers the loop's feedback factor and its crossing
  from about 1.5 MHz to 0.64 MHz at tt, while its width, which sets the overlap and junction on the folding
  nodes, stays 36.6 µm. Its gate leaks about four times the 22 pA of the 2 µm pair into virtual ground at
  fast_hot, about 1 % of the ramp current, which moves the ramp's span and not its nonlinearity.
- The sinks are one 5.45 µm finger a letter, ABBA × 1. Sixteen fingers of 1.25 µm cost 19.7° at slow_cold.
- The output branches carry 0.088 µA, 38 % more than the first design, for the cascodes' and load's gm.
- The load mirror sits in moderate inversion (0.6 / 3 µm), so that its source-gate voltage at fast_hot covers
  the saturation voltages of both its devices (see Load cascode).

The hard point is the gain with the output at 0.3 V at 125 °C, where the nmos sink and cascode under the output
share 0.3 V. It is met with a tracking cascode bias: vbnc is the gate of a diode that runs 35 times the
cascodes' current density per square, so that the folding nodes sit near 0.165 V at 125 °C on every process.

## Bias

The stand-in, benches/ota_bias.inc, is generated by `python3 design/ota.py --bias` from the records, so that each
reference device keeps the finger width of the devices it mirrors. It makes each voltage as the bias block must.

| net | made by | current |
|---|---|---|
| vbp | a diode of two ota_tail fingers (1 / 4 µm, 2 fingers) | 0.1 µA |
| vbn | one ota_sink finger (5.45 / 10 µm), its drain held at the folding nodes' level by seven ota_cascode fingers on vbnc, its gate driven from their drain through an nmos follower (0.15 / 4 µm) | 0.144 µA, and 0.05 µA in the follower |
| vbnc | a diode (0.5 / 7 µm) at 35 times the cascodes' current density per square | 0.2 µA |
| vbpc | a diode (0.3 / 10 µm) | 0.055 µA |

At fast_hot vbn lies about 0.1 V below the folding nodes. A gate tied straight to the drain of the diode's
cascode then holds that cascode in triode, and a first stand-in of that form gave output branches of 0.115 µA
at fast_hot against 0.064 µA. The follower shifts the drain's voltage down to vbn, so that the cascode keeps its
headroom. The follower is the stand-in's choice, and the bias block may make the shift another way.

The loop that the follower closes through the diode and its cascode oscillated near 3 MHz in the pedestal bench's
transient (doc/reset-switch.md), because the follower's gate node, fed by an ideal current, had no capacitance of
its own. No AC or DC bench of the OTA shows it. The stand-in now holds 3 pF from that node to vdd, which makes it
the loop's dominant pole. The OTA's rows read the same with it in `signoff run signoff/adc_core.toml`.

A diode must have fingers as wide as the devices it mirrors. One 5.45 µm finger against a sink letter of two
makes the vbn reference 1:2, at 0.144 µA. The first design's reference was 1:4 of a sink of sixteen narrow
fingers, which at the present currents would draw 0.072 µA, so the wide sink finger costs the bias block
0.072 µA more, and the follower 0.05 µA more. The stand-in's currents add up to 0.549 µA. They are the bias
block's share of the supply and not the OTA's.

### What the bias block must make

- vbn from a sink finger whose drain a cascode on vbnc holds at the folding nodes' level, with its gate driven
  through a level shift at fast_hot, at 1:2 of a sink letter. The loop that the shift closes must be stable in
  a transient.
- vbnc from a diode at about 35 times the cascodes' current density per square.
- vbpc that holds the load mirror's reference-side cascode in saturation at fast_hot (177 mV against 166 mV in
  the stand-in). The output's side then has 0.24 V above 0.9 V on a 1.14 V supply (see Crossings).
- The output branches within ±15 % of 0.088 µA at every corner. With the stand-in they read 0.086, 0.086 and
  0.083 µA at tt, slow_cold and fast_hot (branch_ua of ota_ac at vout 0.3 V).

## Benches

| bench | prints | conditions |
|---|---|---|
| benches/ota_ac.sp | gain_db, offset_mv, idd_ua, branch_ua, load_cascode_vsd_mv, load_cascode_vdsat_mv | inp at 0.28 V, inn swept open loop to the point where out equals {vout} |
| benches/ota_loop.sp | pm_deg, ugf_khz, vout_v | the integrator loop broken at the output by Middlebrook's double injection, out held near {vout}, 0.6 V by default |

ota_ac sweeps inn from 0.38 V down to 0.18 V in 1 mV steps, then the step in which out passes {vout} in 2 µV
steps. The gain is the fine sweep's slope there and the offset is inp − inn there. An output that never passes
{vout} prints a gain of 0 dB and an offset of 10⁶ mV. The first form of the bench held the output with a DC servo
on inn, whose op failed to converge in up to three mismatch samples of forty and fell back to a transient op.
The load cascode's figures come from a replica of one ota_load device, because an extracted netlist renumbers the
cells' devices.

The loop bench holds stand-ins for the cells that are not built yet. They are bench elements.

| stand-in | value | what it stands for |
|---|---|---|
| Cint, out to inn | 0.9 pF | int_cap (lib_caps_a16 reads 886.91 fF) |
| Cbottom, inn to vss | 45 fF | int_cap's bottom plate (43.37 fF in lib_caps_a16) |
| Cswitch, inn to vss | 5 fF | the reset switch held off |
| Cshield, out to vss | 100 fF | int_cap's top plate to its shield rings, scaled from lib_caps |
| Ccmp, out to vss | 30 fF | the comparator's input |
| Rhold and Ihold | 100 MΩ across Cint, ({vout} − 0.28 V) / 100 MΩ out of inn | the DC path that holds out near {vout} |

## Results

The extracted figures come from `signoff run signoff/adc_core.toml` on the commit that carries this datasheet,
and the loop's crossing from `signoff sim signoff/adc_core.toml ota_loop --samples 0 --at vout=0.3,0.6,0.9`. The
schematic figures come from the same sims with `--schematic`, the schematic's sigma from
`signoff sim signoff/adc_core.toml ota_ac --schematic --at vout=0.28,0.3,0.6,0.9`.

| row | bound | corner | schematic | extracted |
|---|---|---|---|---|
| ota_gain, vout 0.3 / 0.6 / 0.9 V | ≥ 50 dB | tt | 59.17 / 62.29 / 62.52 | 59.18 / 62.29 / 62.57 |
| | | slow_cold | 59.08 / 63.05 / 62.09 | 59.06 / 63.05 / 62.20 |
| | | fast_hot | 53.35 / 60.40 / 61.31 | 53.38 / 60.41 / 61.35 |
| ota_pm, vout 0.6 V | ≥ 60° | tt | 72.3 | 63.2 |
| | | slow_cold | 71.0 | 62.4 |
| | | fast_hot | 73.8 | 64.0 |
| ota_pm_window, vout 0.3 / 0.9 V | ≥ 60° | tt | 72.4 / 72.3 | 63.3 / 63.2 |
| | | slow_cold | 71.1 / 71.0 | 62.5 / 62.4 |
| | | fast_hot | 74.1 / 73.7 | 64.6 / 64.0 |
| loop crossing, vout 0.6 V (kHz) | | tt | 741 | 638 |
| | | slow_cold | 881 | 760 |
| | | fast_hot | 604 | 518 |
| ota_sys_offset, vout 0.28 V | ±2 mV | tt | −0.43 | −0.43 |
| | | slow_cold | −0.32 | −0.32 |
| | | fast_hot | −0.74 | −0.74 |
| ota_offset_sigma, vout 0.28 V, 40 samples | ≤ 1.1 mV | tt | 0.703 | 0.921 |
| | | slow_cold | 0.707 | 0.924 |
| | | fast_hot | 0.691 | 0.898 |
| idd_ua, vout 0.3 V | ≤ 3.0 µA at fast_hot | tt / slow_cold / fast_hot | | 0.576 / 0.573 / 0.587 |

The gain, the offset and the currents move by 0.11 dB, 1 µV and 0.4 nA at most with the extraction, because the
wiring adds no DC path. The
phase margin falls by 9 to 10°, to 62.4° at worst. The 40-sample sigma reads 0.70 mV on the schematic and
0.92 mV extracted. The two netlists draw their mismatch in a different device order, and the same records drawn
with the tail beside the pair read 0.70 to 0.71 mV extracted, so the difference lies within the error of a
40-sample sigma. The row holds with 16 % to spare at its worst corner.

With the output at the reset level of 0.28 V at fast_hot the gain is 50.20 dB. No row covers that point.

### The output branches over their window

The bias stand-in's parameter branch scales the output branches' current. Run with
`signoff sim signoff/adc_core.toml ota_loop --samples 0 --corner C --at branch=0.85,1.15` and the same for ota_ac
at vout 0.3 V, on the extracted netlist.

| corner | branch | branch_ua | ota_pm at 0.6 V | ota_pm_window at 0.3 / 0.9 V | gain at 0.3 V |
|---|---|---|---|---|---|
| slow_cold | 0.85 | 0.074 µA | 61.5° | 61.6 / 61.6° | 60.80 dB |
| slow_cold | 1.15 | 0.099 µA | 62.8° | 63.0 / 62.9° | 57.33 dB |
| fast_hot | 0.85 | 0.071 µA | 62.9° | 63.5 / 62.9° | 53.21 dB |
| fast_hot | 1.15 | 0.096 µA | 64.7° | 65.2 / 64.6° | 53.23 dB |

The margin holds 60° at both ends of the ±15 % window. At fast_hot with the branches 15 % low the reference-side
load cascode falls just out of saturation (155 mV against 163 mV).

### Load cascode

ota_ac prints the reference-side load cascode's source-drain voltage beside the model's saturation voltage
(`signoff sim signoff/adc_core.toml ota_ac --samples 0 --at vout=0.3`, extracted).

| corner | source-drain | saturation |
|---|---|---|
| tt | 322.7 mV | 132.7 mV |
| slow_cold | 417.5 mV | 108.7 mV |
| fast_hot | 177.5 mV | 166.5 mV |

In the first design it sat in triode at fast_hot, at 0.078 V against 0.151 V, because its mirror devices ran in
weak inversion at a source-gate voltage of 0.2 V, below the two saturation voltages together. The replica's
reading was compared once, in a scratch copy on the first design's records with the sink redrawn, with the
schematic's own operating point of the same device: 111.95 against 111.88 mV of saturation voltage at tt and
148.86 against 148.84 mV at fast_hot. tests/test_ota_benches.py holds the replica to a plain operating point of
the device at the same voltages.

### Crossings

Run once outside CI with the OTA's lines of `make crossings` on the extracted netlist.

| crossing | gain at vout 0.3 / 0.9 V | offset at 0.3 V | sigma of 40 samples at 0.3 / 0.9 V | phase margin at 0.6 V |
|---|---|---|---|---|
| ff, 125 °C, 1.14 V | 53.22 / 45.90 dB | −0.61 mV | 0.904 / 0.903 mV | 64.5° |
| ss, 125 °C, 1.14 V | 53.02 / 44.91 dB | −0.56 mV | 0.938 / 0.936 mV | 64.6° |
| ss, −40 °C, 1.14 V, res and cap bcs | 59.06 / 62.20 dB | −0.29 mV | | 62.4° |
| ff, 125 °C, 1.26 V, res and cap wcs | 53.38 / 61.35 dB | −0.68 mV | | 64.0° |

The gain with the output at 0.9 V at 125 °C on 1.14 V misses 50 dB. The load mirror in moderate inversion needs
about 0.33 V for its two devices at 125 °C, and 1.14 V leaves 0.24 V above 0.9 V, so the output's cascode leaves
saturation. The first design, with the mirror in weak inversion, read 54.0 dB there, but its reference-side
cascode sat in triode at fast_hot. A vbpc nearer vdd gives the output's cascode more of the 0.24 V and the mirror
devices less. Run outside CI in a scratch copy of this design with only the vbpc diode's current changed, 0.045 µA
read 47.08 and 45.90 dB at ff and ss there and a worst margin of 60.5°, and 0.035 µA read 48.91 and 47.81 dB and
56.8°. The point is listed as the own row hydroramp:spec:ota_gain_hot_low_supply in
signoff/pending. It is not written in signoff/adc_core.toml, because signoff takes an open row there only when
the locked list names it. The OTA holds no kit resistor or capacitor, so the
passives' crossings read the corners' figures.

## Predicted and simulated

Predictions from `python3 design/ota.py`. The simulations are the runs of Results.

| figure | corner | predicted, schematic | simulated, schematic | predicted, extracted | simulated, extracted |
|---|---|---|---|---|---|
| phase margin | tt | 74.3° | 72.3° | 65.4° | 63.2° |
| | slow_cold | 73.0° | 71.0° | 64.2° | 62.4° |
| | fast_hot | 74.8° | 73.8° | 66.0° | 64.0° |
| loop crossing | tt | 726 kHz | 741 kHz | 627 kHz | 638 kHz |
| | slow_cold | 892 kHz | 881 kHz | 772 kHz | 760 kHz |
| | fast_hot | 566 kHz | 604 kHz | 487 kHz | 518 kHz |
| gain at vout 0.6 V | tt | 69.2 dB | 62.29 dB | | |
| | slow_cold | 71.3 dB | 63.05 dB | | |
| | fast_hot | 66.7 dB | 60.41 dB | | |
| offset sigma | tt | 0.931 mV | 0.703 mV | | 0.921 mV |
| | slow_cold | 0.916 mV | 0.707 mV | | 0.924 mV |
| | fast_hot | 0.960 mV | 0.691 mV | | 0.898 mV |

The phase margin comes within 2.2° of the simulation on the schematic and extracted at every corner, and the
crossing within 7 %. The gain reads 6 to 8 dB high, because the tables hold every device at |VDS| 0.6 V while the
sinks sit near 0.15 V. The offset reads up to 39 % high on the schematic: the pair coefficients are the kit's
worst sizes, and the sink and load terms count their gm at the tables' bias. tests/test_ota_model.py holds the
model's margin within 5° of the schematic's and the extracted block's, from fixtures that tools/ota_loop_fixture.py
writes from these runs.

## Attempts

Every record set tried on the extracted block, with the bias stand-in written for its records. Each was run with
`signoff run signoff/adc_core.toml --only drc,lvs,pex` and the ota_loop and ota_ac sims in a scratch copy, with
the tail beside the pair (so the areas are larger than the final layout's). The margin is the worst over the
three corners and vout 0.3, 0.6 and 0.9 V, the gain is at fast_hot with the output at 0.3 V, and the sigma is the
worst corner's of 40 samples.

| records changed from the first design (pair 9.15 / 2 × 2, sink 1.25 / 10 × 4, cascode 0.5 / 2.5 × 2, load 0.3 / 2 × 2), currents | margin | gain | area | sigma |
|---|---|---|---|---|
| none, tail 0.4 µA, branches 0.064 µA | 38.7°, at 0.6 V only | | 13,858 µm² | |
| sink 5 / 10 × 1 | 45.5° | 54.5 dB | 6,997 µm² | |
| sink 5 / 10 × 1, tail 0.32 µA, branches 0.08 µA | 53.6° | 53.5 dB | 6,787 µm² | 1.15 mV |
| pair 4.5 / 4 × 2, sink 5 / 10 × 1 | 49.5° | 53.9 dB | 7,794 µm² | 0.97 mV |
| the same, branches 0.08 µA | 53.6° | 53.4 dB | 7,856 µm² | 0.92 mV |
| the same, branches 0.112 µA | 58.4° | 52.7 dB | 7,996 µm² | 1.19 mV |
| pair 6 / 3 × 2, sink 5 / 10 × 1 | 47.8° | 54.3 dB | 7,326 µm² | 1.05 mV |
| pair 3 / 6 × 2, branches 0.096 µA | 58.7° | 52.2 dB | 9,018 µm² | 1.00 mV |
| pair 9.15 / 6 × 2, sink 5 / 10 × 1 | 58.3° | 54.0 dB | 9,730 µm² | 0.85 mV |
| pair 9.15 / 8 × 2, sink 5 / 10 × 1 | 61.5° | 53.6 dB | 11,097 µm² | 1.10 mV |
| pair 9.15 / 10 × 2, sink 5 / 10 × 1 | 63.6° | 53.4 dB | 12,463 µm² | 1.08 mV |
| pair 9.15 / 8 × 2, branches 0.08 µA (load cascode in triode at fast_hot) | 64.1° | 53.2 dB | 11,178 µm² | 0.97 mV |
| the same with cascodes at l 2 | 64.8° | 53.5 dB | 11,162 µm² | 0.88 mV |
| pair 9.15 / 8 × 2, branches 0.08 µA, load 0.3 / 3 × 1, vbpc 0.045 µA | 59.7° | 53.1 dB | 11,162 µm² | 0.76 mV |
| the same, cascodes at l 2, branches 0.088 µA | 60.6° | 53.3 dB | 11,178 µm² | 0.70 mV |
| the same, cascodes at l 1.5 | 60.1° | 52.8 dB | 11,210 µm² | 0.88 mV |
| the same with cascodes at l 2, load 0.3 / 2.5 × 1 | 63.1° | 53.3 dB | 11,178 µm² | 1.03 mV |
| the same, vbpc 0.04 µA | 59.1° | 53.2 dB | 11,178 µm² | 0.69 mV |
| the same, vbpc 0.05 µA | 63.7° | 53.3 dB | 11,178 µm² | 1.06 mV |
| load 0.3 / 3 × 1, cascodes at l 2, branches 0.088 µA, vbpc 0.055 µA (this design) | 62.4° | 53.4 dB | 11,178 µm², 7,346 µm² with the tail beside the load | 0.70 mV, 0.92 mV redrawn |

A larger output-branch current raises the folding and mirror poles but raises the sink's and load's share of the
offset. A smaller tail lowers the crossing but raises the same share. A longer pair lowers the crossing without
either, at the cost of area and gate leakage. An output compensation capacitor was ruled out: a cap_cmim array
of 16 units takes about 4,000 µm², and an nmos gate capacitor tried at 5 / 5 µm held 57 to 64° but its gate
leakage pulled the gain at fast_hot with the output at 0.9 V to 33.9 dB.

## Open items

- The OTA's LEF size, 7,346 µm², is 2.4 times its 3,000 µm² budget.
- ota_gain_hot_low_supply: 44.91 and 45.90 dB at ss and ff, 125 °C, 1.14 V, with the output at 0.9 V.
- The wiring rows of the parasitics table are keyed by the five records, not by the block's rows or tracks. The
  table was made again after the tail moved beside the load.
- The input pair's gate leaks into the virtual ground, about four times the 7 pA and 22 pA of the first design's
  pair at tt and fast_hot.
- The OTA with int_cap misses the psrr_100k stretch target, because the input pair's n-well sits on vdd and its
  gate-to-well capacitance couples the supply into the virtual ground. The loop moves that charge onto int_cap,
  so supply ripple reaches the ramp inside the conversion's band as well. The psrr bench is not built.
