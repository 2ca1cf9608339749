# OTA: datasheet

The OTA is the integrator's amplifier. It is a folded cascode with a pmos input pair, nmos folding sinks and
nmos cascodes, a pmos low-voltage cascode mirror to a single-ended output, and a pmos tail source. Each group is
a primitive cell drawn from one record, and the block `ota` places them as instances in one layout, wired on
tracks and inside a ptap ring of its own. Its rows are judged on the netlist that Magic extracts from that layout,
with its wiring resistance and capacitance.

In the integrator the non-inverting input sits at vstart (0.28 V) and int_cap runs from the output to the
inverting input. The input common mode therefore stays near 0.28 V, where only a pmos pair works, and only the
output moves, from 0.28 V in reset to 0.9 V at the ramp's end.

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

The bias voltages come from the bias block, which is not built yet. The benches make them with a stand-in of
diode-connected kit devices fed by ideal currents (see Bias).

## Cells

| cell | part | record (w per finger, l in µm) | one device | role | current at tt |
|---|---|---|---|---|---|
| ota_in_pair | pair | pmos 9.15 / 2, ABBA × 2, 1 dummy, ntap | 36.6 / 2 µm | input pair, A on inp, B on inn | 0.2 µA each |
| ota_tail | mos | pmos 0.5 / 4, A × 8, 1 dummy, ntap | 4 / 4 µm | tail source | 0.4 µA |
| ota_sink | pair | nmos 1.25 / 10, ABBA × 4, 1 dummy, ptap | 10 / 10 µm | folding sinks, gates on vbn | 0.264 µA each |
| ota_cascode | mos | nmos 0.5 / 2.5, ABBA × 2, 1 dummy, ptap | 2 / 2.5 µm | nmos cascodes, gates on vbnc | 0.064 µA each |
| ota_load | mirror | pmos 0.3 / 2, ABBA × 2, 1 dummy, ntap | 1.2 / 2 µm | cascode mirror, ref on the A side | 0.064 µA each |

Pair letter A folds into fold_a, whose cascode feeds the mirror's reference. B folds into fold_b under the
output, so a rise of inp raises out. The five cells' areas add up to 3,307 µm² (ota_sink alone 1,691 µm²).

## Layout

![The OTA's layout](ota_layout.png)

The picture is made from build/gds/ota.gds by `make pictures` (tools/layout_png.py). The block layout is drawn by
src/hydroramp/layout/block.py from the block's description in src/hydroramp/blocks/ota.py, the same description
that gives the netlist, so new records redraw it with nothing changed by hand. Each cell is drawn from its record
exactly as it is alone and placed as an instance.

| row, bottom up | instances |
|---|---|
| 1 | ota_sink |
| 2 | ota_cascode |
| 3 | ota_in_pair, ota_tail |
| 4 | ota_load |

Every port of a cell is labelled at the left end of its Metal2 bus and leaves the cell to the left on a Metal2
stub. The first cell of a row reaches the spine, a column of Metal3 tracks at the block's left edge, one net a
track. ota_tail, the second cell of its row, reaches a local channel of Metal3 tracks just left of it, which rise
into the channel above the row, where Metal2 tracks carry tail and vbp to the spine. vdd and vss run on Metal4
rails across the block in each channel, and each cell's ring is tied to its rail by a Metal3 riser from its top
side. The spine's vss tracks join every vss rail, and so does the block's ptap ring at both ends of each rail.
The spine is ordered so that fold_a and fold_b lie next to the cells, each between two vss tracks, because their
coupling enters the loop directly. Signal ports are labelled at the top of their spine tracks on Metal3, vdd and
vss on the lowest rails on Metal4, all in the top cell.

| figure | value | run |
|---|---|---|
| size (LEF) | 214.58 × 64.58 µm, 13,858 µm² | ota.area_um2 of `signoff run signoff/adc_core.toml` |
| budget | 3,000 µm² | |
| wiring capacitance of the block | 534.4 fF and 791 resistors, the cells' own wiring included | pex of the same run |
| Magic's extraction of the block | 1.3 s, of which 0.8 s is the resistance extraction (extresist) and 0.2 s Magic's start | the run's extract.tcl, timed three times alone |

The area misses its budget by 4.6 times. The sink's row of 16 fingers, 200.6 µm long, sets the block's width,
and the rows above it leave most of that width empty. The records and the rows are chosen together in the next
step of the design (DR-39). The extraction takes a second. The slow extractions of P-5 came from two nmos rows with
a double ring of 142 and 198 fingers, and the OTA holds no such row.

The layout is clean in drc, lvs (11 devices and 9 ports, device sizes compared inside the instances), pex, lef and
rebuilt of `signoff run signoff/adc_core.toml`, and so are its five cells. `make check-geometry` holds each
instance in place to its primitive's expectation, so the input pair's ntap ring is held to the input pair alone
and never met by the block's ring, and then holds the block's ptap ring round every device of the block.

### Redrawn from other records

The block was drawn again in a scratch copy of 654d83f, the commit that drew the OTA's layout, with only
ota_sink's record changed in src/hydroramp/blocks/ota.py. It was signed off outside CI with
`signoff run signoff/adc_core.toml --only drc,lvs,pex,lef`, `signoff sim signoff/adc_core.toml ota_loop` and
`signoff sim signoff/adc_core.toml ota_ac --at vout=0.3`. Both redrawn blocks are clean in drc, lvs, pex, lef and the geometry checks.

| ota_sink record (nmos, l 10 µm) | w 1.25 µm, ABBA × 4 (this design) | w 2.5 µm, ABBA × 2 | w 5 µm, ABBA × 1 |
|---|---|---|---|
| block size (LEF) | 13,858 µm² | 8,291 µm² | 6,997 µm² |
| wiring capacitance | 534.4 fF | 428.1 fF | 385.0 fF |
| phase margin, tt / slow_cold / fast_hot | 38.0 / 30.4 / 48.3° | 50.7 / 52.8 / 53.8° | 62.5 / 64.5 / 62.1° |
| gain at vout 0.3 V, tt / slow_cold / fast_hot | 63.70 / 66.93 / 54.91 dB | 60.50 / 58.27 / 54.44 dB | 52.36 / 46.88 / 51.54 dB |
| supply current at tt | 0.51 µA | 0.58 µA | 0.73 µA |

These are no design. The bias stand-in's vbn diode keeps the old finger width, and the nmos model's current per
µm depends on it (P-33), so the wider sinks carry 3 to 87 % more current than the design's at the same vbn and the gain and margin
move with the current as much as with the layout. The records are re-chosen with a bias that follows them next.

## Sizing

`python3 design/ota.py` turns the budgets into the five records and prints its predictions. `--check` exits 1
unless hydroramp.blocks.ota holds the records it prints, and a budget that is missed also exits 1.

| budget | value |
|---|---|
| supply current at fast_hot | 3.0 µA |
| input offset sigma | 1.1 mV, with pair coefficients 3.1 mV·µm (pmos) and 5.5 mV·µm (nmos) |
| output range at every corner | 0.28 V to 0.9 V |

For each group the code holds its current, its gm/ID at tt and its L. It reads the total width from the gm/ID
tables (doc/gmid.md) and splits it into the record's fingers on a 50 nm design grid. The choices came from a
search on the schematic, which scored the gain at the hard point, the phase margin and the offset. The sizing
code holds that choice as each group's gm/ID at its current density, as the tables read it.

| group | gm/ID at tt (1/V) | L (µm) | current |
|---|---|---|---|
| input pair | 30.7 | 2 | 0.2 µA each |
| tail | 16.0 | 4 | 0.4 µA |
| sinks | 25.4 | 10 | 0.264 µA each |
| nmos cascodes | 29.4 | 2.5 | 0.064 µA each |
| load mirror | 23.4 | 2 | 0.064 µA each |

Most of the current goes to the input pair, which sets both gain and offset. The output branches carry only
0.064 µA, which keeps the sinks' output resistance high and the loop's crossing below the folding and mirror
poles. The sinks are long (10 µm) for their output resistance and their offset. The OTA draws 0.51 µA at tt
and 0.61 µA at fast_hot, a fifth of its budget, because the phase margin fell below 60° at larger currents
(see Attempts).

The hard point is the gain with the output at 0.3 V at 125 °C, where the nmos sink and cascode under the output
share 0.3 V. It is met with a tracking cascode bias, not gain boosting: vbnc is the gate of a diode that runs 35
times the cascodes' current density per square. Its VGS exceeds the cascodes' by an amount that grows with
temperature and hardly with process, so that the folding node sits near 0.165 V at 125 °C on every process,
where the gain at 0.3 V peaks. The bias block must make vbnc this way.

## Bias

The stand-in lies in benches/ota_bias.inc. Its four ideal currents add up to 0.416 µA, which is the bias
block's share of the supply and not the OTA's.

| net | diode | current | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| vbp | pmos w 1 µm, l 4 µm, 2 fingers | 0.1 µA | 0.794 V | 0.655 V | 0.973 V |
| vbpc | pmos w 0.3 µm, l 10 µm | 0.05 µA | 0.691 V | 0.564 V | 0.853 V |
| vbn | nmos w 2.5 µm, l 10 µm, 2 fingers | 0.066 µA | 0.193 V | 0.276 V | 0.084 V |
| vbnc | nmos w 0.5 µm, l 7 µm | 0.2 µA | 0.323 V | 0.394 V | 0.236 V |

The bias voltages were read in the operating points of the exploration runs of the schematic, before the
records were rounded to the design grid.

## Benches

| bench | prints | conditions |
|---|---|---|
| benches/ota_ac.sp | gain_db, offset_mv, idd_ua | inp at 0.28 V, out held at {vout} by a DC servo on inn that is open for AC, gain at 1 Hz |
| benches/ota_loop.sp | pm_deg, ugf_khz | the integrator loop broken at the output by Middlebrook's double injection, out near 0.6 V |

offset_mv is inp − inn at the held point, positive where the OTA needs inp above inn. idd_ua is the OTA's own
supply current. An output that ends more than 1 mV from {vout} prints a gain of 0 dB and an offset of 10⁶ mV.
A loop that never crosses 0 dB, or has no negative feedback, prints a phase margin of 0.

The loop bench holds stand-ins for the cells that are not built yet. They are bench elements.

| stand-in | value | what it stands for |
|---|---|---|
| Cint, out to inn | 0.9 pF | int_cap (lib_caps_a16 reads 886.91 fF) |
| Cbottom, inn to vss | 45 fF | int_cap's bottom plate (43.37 fF in lib_caps_a16) |
| Cswitch, inn to vss | 5 fF | the reset switch held off |
| Cshield, out to vss | 100 fF | int_cap's top plate to its shield rings, scaled from lib_caps |
| Ccmp, out to vss | 30 fF | the comparator's input |
| Rhold and Ihold | 100 MΩ across Cint, 3.2 nA out of inn | the DC path that holds out near 0.6 V |

## Results

The extracted figures come from `signoff run signoff/adc_core.toml` on the commit that carries this datasheet,
which runs ota_ac at each vout and at vout 0.28 V with 40 mismatch samples, and ota_loop, on the netlist that
Magic extracts from the OTA's layout. The schematic figures come from the same command on e41b4d6, before the
layout was drawn, with the same records. The loop's crossing comes from the ota_loop runs of the same commands.

| row | bound | corner | schematic | extracted |
|---|---|---|---|---|
| ota_gain, vout 0.3 V | ≥ 50 dB | tt | 63.70 | 63.70 |
| | | slow_cold | 66.93 | 66.93 |
| | | fast_hot | 54.91 | 54.91 |
| ota_gain, vout 0.6 V | ≥ 50 dB | tt | 66.77 | 66.77 |
| | | slow_cold | 70.17 | 70.17 |
| | | fast_hot | 61.68 | 61.69 |
| ota_gain, vout 0.9 V | ≥ 50 dB | tt | 69.50 | 69.50 |
| | | slow_cold | 72.85 | 72.85 |
| | | fast_hot | 64.07 | 64.09 |
| ota_pm | ≥ 60° | tt | 67.8 | 38.0 |
| | | slow_cold | 63.4 | 30.4 |
| | | fast_hot | 71.8 | 48.3 |
| loop crossing (kHz) | | tt | 2,213 | 1,504 |
| | | slow_cold | 2,648 | 1,694 |
| | | fast_hot | 1,808 | 1,321 |
| ota_sys_offset, vout 0.28 V | ±2 mV | tt | −0.28 | −0.28 |
| | | slow_cold | −0.16 | −0.16 |
| | | fast_hot | −0.71 | −0.71 |
| ota_offset_sigma, vout 0.28 V, 40 samples | ≤ 1.1 mV | tt | 0.863 | 0.769 |
| idd_ua, vout 0.3 V | ≤ 3.0 µA at fast_hot | tt | 0.512 | 0.512 |
| | | slow_cold | 0.477 | 0.477 |
| | | fast_hot | 0.609 | 0.609 |

The gain, the offset and the currents do not move, because the wiring adds no DC path. The phase margin falls by
23 to 33°, with the loop's crossing lower too: ota_pm fails at every corner and stands in signoff/pending. With
the five cells' extracted netlists inside the OTA's schematic, a run outside the project read 39.7°, 32.3° and
49.4°, so the block's own wiring costs about 2° more. DR-35 traces the loss to the sink's 16 narrow fingers,
whose 22 fF between fold_a and fold_b sit on nodes that carry 0.064 µA. The records are re-chosen on the
extracted block next. The 40-sample sigma reads 11 % under the schematic's, inside the 11 % error of a
40-sample sigma.

### Crossings

Run once outside CI with the OTA's lines of `make crossings`, on the extracted netlist of this commit's layout:
`signoff sim signoff/adc_core.toml ota_ac --corner fast_hot --at temp=125 --at vdd=1.14 --at vout=0.3,0.9`, the
same with `--corner slow_cold`, the same two for ota_loop, and for the passives against the transistors
`signoff sim signoff/crossings_core.toml ota_ac --corner slow_cold_passives_fast --at vout=0.3,0.9` and
`--corner fast_hot_passives_slow`, with ota_loop beside them.

| crossing | gain at vout 0.3 / 0.9 V | offset at 0.3 V | sigma of 40 samples at 0.3 / 0.9 V | phase margin |
|---|---|---|---|---|
| ff, 125 °C, 1.14 V | 54.82 / 54.00 dB | −0.61 mV | 0.931 / 0.935 mV | 48.9° |
| ss, 125 °C, 1.14 V | 54.89 / 57.87 dB | −0.46 mV | 0.802 / 0.806 mV | 42.1° |
| ss, −40 °C, 1.14 V, res and cap bcs | 66.93 / 72.85 dB | −0.15 mV | | 30.4° |
| ff, 125 °C, 1.26 V, res and cap wcs | 54.91 / 64.09 dB | −0.66 mV | | 48.3° |

The gain holds at every crossing, the lowest being 54.00 dB at ff 125 °C on 1.14 V with the output at 0.9 V. The
phase margin misses there as it does at the corners. The OTA holds no kit resistor or capacitor, so the passives'
crossings read the corners' gain and margin. Their offsets differ from the corners' by up to 0.04 mV, which is
not explained here. Note that these runs draw their mismatch samples at the crossing itself, where the sigma
reaches 0.935 mV at ff. The row holds it at tt, as the specification's mismatch rows do.

## Predicted and simulated

The sizing code's predictions use the tables at each group's current density, at their |VDS| of 0.6 V. The
second simulation that checks them is the schematic run above.

| figure | corner | predicted | simulated |
|---|---|---|---|
| gain | tt | 70.1 dB | 66.77 dB at vout 0.6 V |
| gain | slow_cold | 72.5 dB | 70.17 dB |
| gain | fast_hot | 67.3 dB | 61.68 dB |
| loop crossing (GBW in the integrator) | tt | 2,222 kHz | 2,213 kHz |
| loop crossing | slow_cold | 2,841 kHz | 2,648 kHz |
| loop crossing | fast_hot | 1,606 kHz | 1,808 kHz |
| phase margin | tt | 78.3° | 67.8° |
| phase margin | slow_cold | 77.8° | 63.4° |
| phase margin | fast_hot | 79.0° | 71.8° |
| offset sigma | tt | 0.855 mV | 0.863 mV |

The offset and the crossing agree within 12 %. The gain reads 2.3 to 5.6 dB high, because the tables hold every
device at 0.6 V while the sinks sit at 0.13 to 0.18 V in the circuit, where their output resistance is lower.
The phase margin reads 7 to 14° high, because the predicted folding pole counts only the cascodes' gate
capacitance and leaves out the junctions and the input pair's drain on the folding node.

## Attempts at the hard point

The search on the schematic tried these before the design above. Each is given with its worst figure.

| attempt | gain at fast_hot, vout 0.3 V | phase margin |
|---|---|---|
| tail 1.2 µA, pair W/L 2, sinks l 8 µm, cascodes l 1 µm, vbnc fixed | 30 to 46.6 dB | |
| pair W/L 16, about 0.2 µA an output branch | 50.3 dB | |
| sinks l 10 µm, cascodes l 4 to 6 µm, best fixed vbnc or a bias diode | 53.1 to 53.7 dB | 24.8° at slow_cold |
| the same with cascodes and load at l 1 µm | 49.6 dB | 44° |
| a very large pair (W 80 µm, l 8 µm) to lower the feedback factor | 52.75 dB | 62.6° |
| vbnc from a diode 0.15 µm wide, ss 125 °C on 1.14 V | 48.95 dB | |

## Open items

The operating points below were read in the exploration runs of the schematic, before the records were rounded
to the design grid. The gain at the reset level comes from
`signoff sim signoff/adc_core.toml ota_ac --schematic --corner fast_hot --at vout=0.28`.

- ota_pm misses on the extracted OTA at every corner (38.0°, 30.4° and 48.3°). Its row stays in signoff/pending
  until the records are re-chosen on the extracted block.
- The OTA's LEF size, 13,858 µm², is 4.6 times its 3,000 µm² budget.
- At fast_hot the reference-side load cascode is in triode, at 0.078 V against a saturation voltage of 0.151 V,
  because vbpc leaves the load mirror's gate too little room. It costs about −0.7 mV of systematic offset,
  within the ±2 mV row.
- The output branches carry 0.039 µA at slow_cold and 0.095 µA at fast_hot, because the vbn diode runs at
  VDS = VGS while the sinks do not. A cascoded vbn reference in the bias block would hold it steadier.
- With the output at the reset level of 0.28 V at fast_hot the gain is 51.63 dB. No row covers that point.
- The input pair's gate leaks 7 pA at tt and 22 pA at fast_hot into the virtual ground, beside a ramp current
  near 8 nA.
