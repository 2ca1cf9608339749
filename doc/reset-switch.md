# Reset switch: datasheet

The reset switch is a T-switch across the integrating capacitor. Three nmos devices make the T. The ground
device joins virtual ground (the OTA's inverting input and int_cap's bottom plate) to a middle node, the ramp
device joins the middle node to the ramp (the OTA's output and int_cap's top plate), and the middle device joins
the middle node to vstart. A half-width dummy sits on virtual ground with its drain and source both there and a
gate of its own. Each device is a mos-part cell drawn from one record, and the block `switches` places the four
as instances in one layout, wired on tracks and inside a ptap ring of its own.

While the ramp runs, the middle device holds the middle node at vstart, so the ground device holds no
drain-source voltage and leaks nothing into virtual ground. Every off gate sits at vss, 0.28 V or more below its
source. The pedestal that the switch leaves on the ramp when it opens is predicted from charge injection and clock
feedthrough (Submicron Technologies, §2.1.2, eq. X and XI) and compared with an ngspice transient of the OTA and
the switches on the schematic and on the extracted netlists.

## Ports

| port | direction | driven by | in reset | at release |
|---|---|---|---|---|
| virtual_ground | inout | the OTA's inn and int_cap's bottom plate | at the reset level | floats, held by the loop |
| ramp | inout | the OTA's output and int_cap's top plate | at the reset level | the ramp |
| vstart | in | the 0.28 V reference | | |
| gate_ground | in | phase 1 of control | high (vdd) | falls first |
| gate_middle | in | phase 2 of control | low (vss) | rises second |
| gate_ramp | in | phase 3 of control | high (vdd) | falls third |
| gate_dummy | in | control, or tied to vss | low (vss) | held low, or rises with gate_ground's fall |
| vss | supply | ground | | |

## Operation

In reset the ground and ramp devices conduct and short int_cap, and the OTA holds both plates at vstart plus its
offset. At release the phases open the T in order, each edge 10 ns long and started 60 ns after the one before.
The ground device opens first and leaves virtual ground floating. The middle device then pulls the middle node to
vstart, and the ramp device opens last. Charge that the ramp device injects goes to the OTA's output and to the
middle node, which the loop and vstart take back, so only the ground device's charge stays on int_cap. Entering
reset runs the order backwards. The control block is not built yet, and the benches drive the phases from PWL
sources.

## Records and sizing

`python3 design/switches.py` sizes the switch from two budgets and prints the records. `--terms` writes the
pedestal's terms to benches/pedestal_terms.inc, and `--check` fails unless the block and that include hold what
it gives.

| budget | limit | why |
|---|---|---|
| predicted pedestal at tt | 0.586 mV | a quarter of an LSB, 0.6 V / 256 |
| ground and ramp devices' on-resistance in series at slow_cold | 88.1 kΩ | int_cap settles from 0.9 V to within 1 mV of the reset level (6.4 time constants) in a tenth of the 5 µs of reset_settle |

The prediction is eq. X with k = 0.5 plus eq. XI, ΔV = k·W·L·Cox·(VGS − VT)/CH + (VDD − VSS)·Cov/(Cov + CH),
with CH the 0.887 pF of int_cap. W·L·Cox is the model's own lp_cox of PSP103, read from an operating point with
drain and source at vstart and the gate at vdd. The drawn area with the oxide's εox/tox gives 0.601 fF for the
0.3/0.13 µm device against lp_cox's 0.274 fF, which would double eq. X. VGS − VT comes from the same point, and Cov
is the gate-to-virtual-ground overlap capacitance cgdol averaged over the gate's swing from vss to vdd. Each of
these is read for pre_layout=1, the schematic's model form, and for pre_layout=0, the form that signoff's
extracted netlists instance, where the model's overlap and charge length are shorter.

The device sizes tried are in the table. The first has no dummy that the record can draw, because half of
0.15 µm is 0.075 µm. The pedestals are the transient of the pedestal bench with the committed schematic of the
OTA and the four devices at tt, from `python3 design/switches.py --study`, for both model forms.

| ground device W/L (µm) | on-resistance, two in series, slow_cold | model form | predicted | measured | predicted / measured | residual with the dummy driven |
|---|---|---|---|---|---|---|
| 0.15/0.13 | 17.95 kΩ | pre_layout=1 | 0.164 mV | | | no dummy can be drawn |
| 0.3/0.13 (chosen) | 16.09 kΩ | pre_layout=1 | 0.321 mV | 0.340 mV | 0.943 | 0.040 mV |
| | | pre_layout=0 | 0.244 mV | 0.261 mV | 0.936 | 0.031 mV |
| 0.6/0.13 | 7.48 kΩ | pre_layout=1 | 0.636 mV | 0.676 mV | 0.940 | 0.090 mV |
| | | pre_layout=0 | 0.484 mV | 0.521 mV | 0.929 | 0.070 mV |
| 0.3/0.26 | 13.19 kΩ | pre_layout=1 | 0.532 mV | 0.536 mV | 0.992 | 0.081 mV |
| | | pre_layout=0 | 0.449 mV | 0.449 mV | 1.000 | 0.070 mV |
| 1/0.13 | 4.07 kΩ | pre_layout=1 | 1.057 mV | 1.134 mV | 0.931 | 0.167 mV |
| | | pre_layout=0 | 0.806 mV | 0.873 mV | 0.923 | 0.128 mV |
| 0.5/0.5 | 10.07 kΩ | pre_layout=1 | 1.561 mV | 1.513 mV | 1.032 | 0.287 mV |
| | | pre_layout=0 | 1.419 mV | 1.361 mV | 1.043 | 0.262 mV |

Over five sizes and both forms the prediction reads 0.92 to 1.04 of the transient. Every drawable size meets
both budgets but 0.6/0.13 µm and larger miss the pedestal's, and the code takes the least predicted pedestal, the
0.3/0.13 µm device with a 0.15/0.13 µm dummy. The middle and ramp devices take the ground device's record,
because their charge does not reach virtual ground and the ramp device's on-resistance counts in reset.

| cell | part | record |
|---|---|---|
| switches_ground | mos | sg13_lv_nmos, w 0.3 µm, l 0.13 µm, A × 1, dummies 0, ring ptap |
| switches_dummy | mos | sg13_lv_nmos, w 0.15 µm, l 0.13 µm, A × 1, dummies 0, ring ptap |
| switches_middle | mos | sg13_lv_nmos, w 0.3 µm, l 0.13 µm, A × 1, dummies 0, ring ptap |
| switches_ramp | mos | sg13_lv_nmos, w 0.3 µm, l 0.13 µm, A × 1, dummies 0, ring ptap |

## Layout

The four cells stand one a row, from the bottom the ramp device, the middle device, the ground device and the
dummy, mirrored. The ground device has its gate bus below its virtual-ground bus and the mirrored dummy has its
gate above, so every switched stub lies below or above virtual ground's stretch of its track. Virtual ground's
track runs between two vss tracks. The dummy's gate takes the track nearest the cells, which starts above
virtual ground's stubs, and the ground device's gate runs between the middle device's gate and vstart, three
tracks from the ramp and the middle node. No switched net runs beside virtual ground or crosses it, and
tests/test_switches_block.py holds the drawn block to that.

The block's LEF is 13.61 by 31.61 µm, 430 µm², against 1,000 µm² for the switches and control together.
The block and its four cells pass signoff's drc, lvs with pins and device sizes, pex and lef, and rebuilt holds
their netlists and LEF, in `signoff run signoff/adc_core.toml`.

## Pedestal

### The bench

benches/pedestal.py is a command bench on the switches cell (`[[bench]] pedestal` in signoff/adc_core.toml). It
reads the netlist that signoff supplies and takes the set of terms whose pre_layout matches the switch devices in
it. It fails on devices of both forms, on devices of another size than the terms', and on a garbled or missing
include. It adds the extracted capacitance between each phase net and virtual ground to eq. XI, with the sense of
that phase's edge, and then runs two transients at reltol 1e-5. Around the OTA, its bias stand-in and the switches
stand int_cap (0.887 pF out to inn and 43 fF from inn to vss, lib_caps_a16's figures) and the output's loads as
ota_loop has them (100 fF to int_cap's shield and 30 fF for the comparator's input). No sink is connected.

The reset level is the output's mean over 0.45 µs before release. The level after release is a line fitted from
4 to 8 µs after the last edge and taken back to the end of the ground device's edge, where virtual ground starts
to float. The input pair's gate leakage moves the output by 36 µV/µs at tt, which the line takes out. Taken back
to the last edge instead, 120 ns later, the reading would carry about 5 µV of it. Lines fitted over the two halves
of the window must meet there within 2 % of the step, or the run is unsettled and ratio prints 0, which fails the
row.

| figure | meaning |
|---|---|
| pedestal_mv | the step with the dummy held off |
| predicted_mv | eq. X and XI with the extracted couplings |
| ratio | predicted over measured (the row pedestal_ratio, 0.7 to 1.3 at tt) |
| residual_mv, residual_predicted_mv | the step with the dummy driven, and its prediction |
| injection_mv, feedthrough_mv, others_mv | the prediction's eq. X, eq. XI and the other phases' and the dummy's terms |
| overlap_ff, coupling_ground_ff, coupling_middle_ff, coupling_ramp_ff, coupling_dummy_ff | eq. XI's capacitance, and each phase's extracted capacitance to virtual ground |
| leakage_pa, dummy_leakage_pa | the current into virtual ground after release, and what the dummy adds while held on |

### Prediction against measurement

From `signoff sim signoff/adc_core.toml pedestal --corner tt`, with `--schematic` for the first column.

| term | schematic | extracted |
|---|---|---|
| set of terms | pre_layout=1 | pre_layout=0 |
| lp_cox | 0.274 fF | 0.179 fF |
| VGS − VT | 0.92 − 0.487 V | 0.92 − 0.487 V |
| eq. X, k·lp_cox·(VGS − VT)/CH | 0.067 mV | 0.044 mV |
| overlap, mean over the swing | 0.188 fF | 0.148 fF |
| extracted gate_ground to virtual ground | | 0.008 fF |
| eq. XI, 1.2 V across that overlap | 0.254 mV | 0.211 mV |
| other phases' couplings to virtual ground | 0 | 0 |
| predicted | 0.321 mV | 0.254 mV |
| measured | 0.340 mV | 0.309 mV |
| predicted / measured | 0.943 | 0.823 |

pedestal_ratio is met on both. On the schematic the prediction reads 6 % low, as it does for every size in the
study. The extracted block reads 0.048 mV above the same devices at pre_layout=0 without their wiring (0.261 mV in
the study), and the prediction does not hold that part. Most of it comes from the block's 0.24 fF between
gate_ground and the middle node, which the prediction leaves out because it does not touch virtual ground. While
the gate falls, the ground device still conducts and shares that charge with virtual ground. In a scratch run of
the bench's transient on the extracted netlist of tt with those capacitors removed, the step read 0.271 mV, and
with all of the switches' wiring capacitance removed, 0.260 mV. The capacitance lies in the block's wiring of the
gate and the middle node (the ground cell alone holds 0.028 fF between them). Four track orders were drawn, and
it stayed near 0.2 fF in each, so where it lies is not found.

At 0.309 mV the pedestal is 0.13 LSB. It moves the ramp's start, not its slope, so it enters the offset and not
the nonlinearity.

### The dummy and leakage

Driven against the ground device's gate, the half-width dummy takes back 88 % of the pedestal on the schematic,
0.340 to 0.040 mV. Extracted, it over-cancels to −0.086 mV, because the block couples 0.125 fF from gate_dummy to
virtual ground, which adds 0.17 mV of eq. XI in the other sense. The prediction with that coupling reads
−0.162 mV.
The dummy stays held off in this release. Held on, it would leak into virtual ground through its gate.

| corner | leakage into virtual ground | added by the dummy held on | residual with the dummy driven |
|---|---|---|---|
| tt, schematic | 34.2 pA | 0.17 pA | 0.040 mV |
| tt, extracted | 32.2 pA | 0.15 pA | −0.086 mV |
| fast_hot, extracted | 89.9 pA | 1.69 pA | −0.061 mV |

The leakage is the input pair's gate current. It is four times the figure of the first OTA (7 pA at tt, 22 pA at
fast_hot) and 1.1 % of the 8 nA ramp current at fast_hot. It is constant over the ramp, so it moves the span and
not the nonlinearity. The dummy adds 0.02 % at fast_hot.

### Crossings

Run once outside CI with the pedestal lines of `make crossings`, on the extracted netlists. The prediction uses
the terms of tt at every point, so its ratio away from tt is given for comparison and is not a row.

| crossing | measured | predicted with the terms of tt | residual with the dummy driven | leakage |
|---|---|---|---|---|
| ff, 125 °C, 1.14 V | 0.318 mV | 0.244 mV | −0.063 mV | 80.4 pA |
| ss, 125 °C, 1.14 V | 0.270 mV | 0.244 mV | −0.091 mV | 13.4 pA |
| ss, −40 °C, 1.14 V, passives bcs | 0.255 mV | 0.244 mV | −0.108 mV | 14.3 pA |
| ff, 125 °C, 1.26 V, passives wcs | 0.365 mV | 0.265 mV | −0.061 mV | 89.9 pA |

Every point settles, and the largest pedestal is 0.365 mV at fast_hot, 0.16 LSB.

## The bias stand-in's vbn loop

The first transient of this bench oscillated near 3 MHz after release with a growing swing. The OTA's bias
stand-in drives the sinks' gate vbn from a follower whose gate node, fed by an ideal current, has no capacitance
of its own, and that loop had almost no margin. No AC or DC bench shows it. benches/ota_bias.inc now holds 3 pF
from that node to vdd (design/ota.py writes it), and 0.3 pF already settled at the three corners. Returned to vss,
the same capacitor made ota_ac's operating point fall back to a transient op in three mismatch samples of forty
at slow_cold. The bias block must compensate the same loop if it makes vbn this way.

## Verification

| test | what it holds |
|---|---|
| tests/test_pedestal.py | the terms read back, a missing or garbled include, the set chosen on a schematic netlist, on a copy at pre_layout=0 and on an extracted one, mixed forms, a stale size, the couplings, the prediction against a hand calculation, the late line under leakage of both signs, an unsettled output, ratios just past 0.7 and 1.3, and the bench on an ideal stand-in switch with a known charge, read back within 2 % with 7 pA drawn from virtual ground, in both senses |
| tests/test_design_switches.py | the least pedestal chosen in either order, each budget just past its limit, the resistance budget by hand, the dummy's size, lp_cox against the drawn oxide, the on-resistance against a 1 mV drain step, a stale or missing include |
| tests/test_switches_block.py | the T's wiring, and no switched net beside or across virtual ground in the drawn block, with two planted track orders that must be found |
