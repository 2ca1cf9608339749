# Comparator: rules and own rows

The comparator is not built yet. This page holds the rules it is built to and the own rows that
signoff/adc_core.toml carries for it from the start of its configuration. Each own row is a row of
signoff/pending until it passes.

## Design

The comparator is continuous time: an nmos input pair from the pair primitive, a folded stage, a second gain
stage and an inverter output. It works for inputs from 0.25 V to 0.95 V at every corner. The nmos pair decides
alone over the whole window, because the sg13_lv_nmos threshold is low. A pmos pair may be added for range below
the window. Its tail current is then steered away by a switch whose gate is tied to vss, so that it acts only
below about 0.1 V and its handover never enters the window. A switch gate at a generated low voltage is not used,
because a diode that gives 0.15 V at tt gives 0.26 V at ss and sits near 0 V at ff 125 °C.

The offset comes from three matched groups: the input pair, the nmos mirror of the folded stage and the pmos
folding sources. The load groups are sized by length, not width, with the cascode bias re-centred for long
mirror devices.

## Budget of code_inl

code_inl is within ±0.5 LSB; 1 LSB is 0.6 V / 256 = 2.34 mV. Its shares:
- ramp: 0.1 % of 0.6 V = 0.6 mV = 0.26 LSB, the ramp's INL budget.
- comparator offset along the window: 0.12 LSB = 0.28 mV (review of the comparator's rows, case 1).
- comparator delay variation along the window: 0.12 LSB = 0.28 mV (review of the comparator's rows, case 2).

## Rules

- The signed offset, read at vin = 0.30 V to 0.90 V in 50 mV steps on one sample, deviates from the line through
  its 0.30 V and 0.90 V points by at most 0.28 mV (case 1). The comparator's structure is settled against this row
  before layout.
- The trip point under a 12 mV/µs ramp (the fastest ramp the span allows: 0.6 V in 50 µs), read as trip
  voltage minus vin at vin = 0.30 V to 0.90 V in 50 mV steps, deviates from its end-point line by at most
  0.28 mV at every corner (case 2). A delay that changes by 225 ns along the window moves the trip by 2.7 mV
  at 12 mV/µs; this row sees it, cmp_delay does not.
- From the fall of rst to the flip of cmp_out at vin = 0.9 V, no mismatch, takes at most 91.5 µs at every
  corner (case 3). A 90 µs span passes ramp_span but needs 0.62 V / 0.6 V × 90 µs = 93 µs from vstart to
  0.9 V, and the next reset starts 93 µs after release.
- With no mismatch the comparator trips within ±1 mV of vin at 0.28 V, and the whole offset bench reads within
  ±2 mV at every corner. Beside a 1.8 mV sigma this leaves offset_3sigma its margin (DR-20 of the review table).

## Own rows

| row | figure | bound | where |
|---|---|---|---|
| cmp_offset_line | cmp_dc.line_dev_mv: largest deviation of the signed offset from its end-point line, vin 0.30 to 0.90 V in 50 mV steps | within ±0.28 mV, every one of 40 samples | tt |
| cmp_ramp_line | cmp_ramp.line_dev_mv: largest deviation of (trip − vin) from its end-point line under a 12 mV/µs ramp | within ±0.28 mV | every corner |
| conv_time | conv_time.t_flip_us: rst falling to the cmp_out flip at vin = 0.9 V, no mismatch | ≤ 91.5 µs | every corner |
| cmp_sys_offset | cmp_dc.offset_mv at vin 0.28 V, no mismatch | within ±1 mV | every corner |
| offset_mean | offset.offset_mv, no mismatch | within ±2 mV | every corner |
