# Review table

One row per finding of the design review of the architecture. State: met (its test or run passes), open
(built and failing, on signoff/pending), not built yet (its part does not exist; its rows stay on signoff/pending).
Runs named here are `make test` on the commit that carries this table and `signoff run signoff/primitives.toml`.

| id | finding | covered by | state |
|---|---|---|---|
| DR-1 | comparator input range | cmp_delay at vin 0.3, 0.6, 0.9 V at three corners; cmp_offset | not built yet |
| DR-2 | a removed ring is invisible to a GDS-only check | tests/test_geometry.py: absent ring, cut ring (Activ and Metal1), cut Metal1 only, ring on the wrong net, inner ring of a double ring absent, one moved finger, two swapped fingers, missing and garbled GDS and expectation files; the locked fault removed_guard_ring | tests met; the fault not built yet (needs the OTA); a 10 nm finger move is a listed miss (hydroramp:test:moved_finger) |
| DR-3 | the two configurations did not hold the hierarchy | signoff run signoff/primitives.toml in CI with the locked primitives.limits.toml | primitives met (SIGNOFF OPEN, open items listed); adc_core.toml not built yet |
| DR-4 | tile order across the integrator cell | order check with a swapped-order case; ota_pm at three corners | not built yet |
| DR-5 | pedestal check measured what the dummy cancels | pedestal bench, schematic and extracted; pedestal_ratio row | not built yet |
| DR-6 | planted faults that never reach the views | signoff faults check; post-script test on a broken waveform | not built yet |
| DR-7 | ramp started at its own first point | ramp_inl and ramp_span at three corners | not built yet |
| DR-8 | offset budget | offset_sigma, offset_3sigma, make mc N=300, ota_sys_offset | not built yet |
| DR-9 | nanoamp ramp against leakage | ramp_span at fast_hot and slow_cold; gm/ID leakage tables | not built yet |
| DR-10 | smallest unit capacitor broke TM1.a | tests/test_record.py::test_cap_plate_limits (2.395 µm refused, 2.4 µm accepted) | record test met; the 2.4 µm unit drawn and DRC clean in primitives.toml not built yet |
| DR-11 | netlist path in the committed header | tests/test_netlist.py: every cell by both paths, same bytes; the plain path forced where hdl21 is blocked; committed cells/ equal to the generated text | met |
| DR-12 | OTA gain judged at mid-window only | ota_gain at vout 0.3, 0.6, 0.9 V at three corners | not built yet |

## Second review of the plan

Cases read off the plan and the specification; each held for the plan by its arithmetic, and no simulation
can show it before the comparator exists. The rules and rows that answer them are in the comparator's
description (docs/comparator.md).

| case | finding | covered by | state |
|---|---|---|---|
| 1 | the comparator's offset changes across the handover between its two pairs; 1.33 mV (0.57 LSB) can hide from every row | own row cmp_offset_line, 40 samples | not built yet (hydroramp:spec:cmp_offset_line) |
| 2 | a delay that varies by 225 ns along the window passes cmp_delay but moves the trip by 1.15 LSB on a 50 µs ramp | own row cmp_ramp_line under a 12 mV/µs ramp, every corner | not built yet (hydroramp:spec:cmp_ramp_line) |
| 3 | a 90 µs span needs 93 µs from vstart to 0.9 V, and the next reset starts 93 µs after release | own row conv_time ≤ 91.5 µs, every corner | not built yet (hydroramp:spec:conv_time) |
