Design review
=============

This is the project's review table. Each row is one finding: the case that fails, its severity, the fix
or the reason for none, the test or run that covers it, and its state. The findings DR-1 to DR-25 come
from four review rounds of the architecture. The cases 1 to 3 come from a review of the comparator's rows,
and the rows P-1 onwards are the project's own findings.

Severity is *high* where a signed-off row or the generator's contract would fail on real silicon or in
sign-off, *medium* where a figure would be misread or a fault go uncaught, and *low* where only effort or
time is at stake. The states are *met* (the covering test or run passes), *open* (built and failing, with
a row in signoff/pending) and *not built* (the part does not exist yet, and its rows stay in
signoff/pending).

The runs named here are ``make test`` on the commit that carries this table, which runs
``signoff run`` on signoff/primitives.toml and signoff/sweep.toml, ``make crossings`` and ``make studies``.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 22 12

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR-1
     - cmp_step at vin 0.9 V at slow_cold leaves 0.24 V above the input, too little for a pmos pair and its
       tail, so cmp_out never flips.
     - high
     - The nmos pair decides alone over the window 0.25 V to 0.95 V. A pmos pair may be added only for range
       below it, with its handover under 0.1 V (DR-18).
     - cmp_delay at vin 0.3, 0.6 and 0.9 V at every corner, on the schematic first; cmp_offset.
     - not built
   * - DR-2
     - The removed_guard_ring patch deletes the input pair's ring. A check that reads only the GDS finds no
       ring to test and exits 0.
     - high
     - Each geometry check takes what must exist from CELL.expect.json, written from the records, and reads
       what exists from the GDS alone.
     - tests/test_geometry.py: an absent ring, a cut ring, cut Metal1 alone, a ring on the wrong net, the
       inner ring of a double ring absent, a finger moved by one grid step, two swapped fingers, missing and
       garbled files. The locked fault removed_guard_ring (tests/faults/removed_guard_ring.patch), which the
       faults check of ``signoff run signoff/adc_core.toml`` catches: ``make check-geometry`` exits 2 and
       prints "guard ring".
     - met
   * - DR-3
     - cells/ota.spice instantiates a cell that only primitives.toml listed, so lvs of the OTA finds no
       subcircuit. An analog configuration with no [[spec]] row is an error.
     - high
     - adc_core.toml lists every cell of the hierarchy. primitives.limits.toml is locked with the reference
       instances.
     - signoff run on both configurations in CI. adc_core.toml lists the OTA and its five cells, and lvs of
       the OTA matches 11 devices and 9 ports.
     - met
   * - DR-4
     - With switches, caps and OTA in one integrator cell, the tile order cannot hold.
     - medium
     - There is no integrator layout cell. adc_core places six block cells in order.
     - The order check with a swapped-order case. ota_pm at three corners.
     - not built
   * - DR-5
     - The pedestal of a minimum switch on 1.5 pF is about 50 µV, inside ngspice's default tolerance, and
       the dummy cancels the share that eq. X predicts.
     - medium
     - The pedestal bench holds the dummy's gate off and the sink off, at reltol 1e-5. The residual with the
       dummy on is reported beside it.
     - pedestal_ratio, schematic and extracted.
     - not built
   * - DR-6
     - A fault given only as a patch leaves the built views as they were. An opened strap floats a plate
       and ngspice stops, which is no catch.
     - high
     - Every locked fault rebuilds with ``make views``. open_integrator_cap removes the MIM shapes in the
       layout only. Benches print a failing figure, never nothing.
     - signoff's faults check. tests/test_pair_dc.py reads a failing 1e6 µV on each of the five pair decks
       where the pair has no balance point, either side. tests/test_caps_ac.py reads a failing 1e6 % where
       capacitor B has no units.
     - bench rule met for the pair and caps benches. The faults are not built.
   * - DR-7
     - With vstart at 0.3 V the ramp starts at its own first measured point, so the measure fails and the
       run is void.
     - high
     - vstart is 0.28 V, and reset lasts at least 7 µs.
     - ramp_inl and ramp_span at three corners.
     - not built
   * - DR-8
     - 3 × 2.5 mV + 1.7 mV = 9.2 mV, past the 9 mV bound, and a 40-sample sigma has 11 % error.
     - high
     - Sigma budget 1.8 mV (OTA 1.1, comparator 1.4), mean within ±2 mV. Pairs are sized with 3.1 mV·µm
       (pmos) and 5.5 mV·µm (nmos).
     - offset_sigma, offset_3sigma, ``make mc N=300``, ota_sys_offset. The OTA's share on its schematic:
       ota_offset_sigma reads 0.863 mV over 40 samples (sizing code 0.855 mV), with sinks of W·L 100 µm²,
       and ota_sys_offset −0.71 mV at worst (doc/ota.md).
     - not built for the core. The OTA's share is met on its schematic, and the pair coefficients are compared
       with the kit's model in doc/pair.md.
   * - DR-9
     - An nmos of W/L 1 leaks about 23 nA per square at ff 125 °C, so a nanoamp reference diode sits out
       of saturation and the ramp span falls to about 17 µs.
     - high
     - The ramp current is near 8 nA, from stacked long-L units (W/L ≤ 0.02), the reference at least
       15 times its own leakage at ff 125 °C.
     - ramp_span at fast_hot and slow_cold. The gm/ID tables with the leakage per square at VGS = 0
       (data/gmid/leakage.csv, doc/gmid.md): an sg13_lv_nmos square leaks 21 nA at L 0.5 µm and 52 nA at
       L 2 µm at ff 125 °C.
     - not built. The tables are built.
   * - DR-10
     - A unit plate under 2.4 µm gets a 1.26 µm TopMetal1 plate, under TM1.a.
     - high
     - The unit plate is at least 2.4 µm, and the top plate leaves through TopVia2.
     - tests/test_record.py: 2.395 µm refused, 2.4 µm accepted. lib_caps_min (2.4 µm units) drawn, clean in
       drc, lvs and pex of ``signoff run signoff/primitives.toml``, and caps_min_ratio met.
     - met
   * - DR-11
     - A header that names the netlist path makes the two paths differ, so ``rebuilt`` fails where CI takes
       the other path.
     - medium
     - Both paths give the same bytes. The path goes to build/report.json.
     - tests/test_netlist.py: every cell by both paths, the plain path forced, committed views equal.
     - met
   * - DR-12
     - At slow_cold with the ramp at 0.9 V, 0.24 V is left for the OTA's two output pmos and the gain
       collapses.
     - high
     - ota_gain holds at outputs 0.3, 0.6 and 0.9 V. The cascode mirror is sized for VSD,sat ≤ 0.1 V at
       ss −40 °C.
     - ota_gain at three outputs and three corners on the extracted OTA in ``signoff run
       signoff/adc_core.toml``: 54.91 dB at worst (fast_hot, vout 0.3 V). ``make crossings``: 54.00 dB at ff
       125 °C on 1.14 V with vout 0.9 V (doc/ota.md). The load mirror's saturation voltage is 0.086 V at
       ss −40 °C on the schematic.
     - met
   * - DR-13
     - One of 16 random legal pair records drew clean. Cont and Metal1 pins fell off the 5 nm grid for odd
       w and l. Dummies were untied under ring none and under a ptap ring round pmos. Ring none had no
       bulk tap (LU.b).
     - high
     - Every shape the project draws is snapped, and the drawing code refuses an off-grid shape. A row with
       no ring of its bulk net next to it has its own bulk taps, a strip along the row and one at each end,
       with the dummies' buses strapped to them and the bulk port labelled there. The centroid check is
       exact in integer database units.
     - signoff/sweep.toml, 24 records under tests/cases, in CI: drc, lvs, pex, lef, the geometry checks and
       the systematic offset of both ring-none pairs. tests/test_geometry.py: one finger moved by 5 nm in x
       or y fails centroid. tests/test_cell.py for hydroramp-cell.
     - met (signoff run signoff/sweep.toml: SIGNOFF PASS). A further random draw of 16 legal pair records,
       from a seed that was not kept and with rows of at most 300 fingers, passed drc, lvs, pex, lef and the
       geometry checks on all 16 (a score, not a gate).
   * - DR-14
     - An auto-zeroed comparator stores the OTA's offset with the half-width input, so the locked fault
       half_width_input never fails the offset row.
     - high
     - The auto-zeroed candidate is dropped.
     - signoff's faults check on half_width_input.
     - not built
   * - DR-15
     - A series coupling capacitor has its Metal5 plate on a signal node, which breaks the shield rule.
     - medium
     - The caps primitive serves only capacitors with one plate on ground or virtual ground.
     - The shield check on every block that places caps.
     - not built
   * - DR-16
     - The auto-zeroed comparator's decision level moves by 0.54 V across the window.
     - high
     - The candidate is dropped (DR-14).
     - cmp_delay at vin 0.3, 0.6 and 0.9 V at every corner.
     - not built
   * - DR-17
     - A full-product sweep of 864 records would take 72 core-minutes, and the corner crossings missed ff at
       125 °C and 1.14 V.
     - medium
     - A covering list of 24 records in CI. The crossings are ff 125 °C 1.14 V, ss 125 °C 1.14 V, and the
       passives against the transistors.
     - The sweep's run time in doc/performance.md. The pair's crossings in doc/pair.md (``make crossings``).
     - met for the pair. The blocks are not built.
   * - DR-18
     - A switch gate at a generated 0.15 V moves to 0.26 V at ss, and the pmos pair's handover enters the
       window.
     - high
     - The nmos pair decides alone over the window. An optional pmos pair's switch has its gate on vss.
     - cmp_ramp_line at every corner, cmp_offset_line at tt, cmp_delay at vin 0.3 V at slow_cold.
     - not built
   * - DR-19
     - At the study's sizes the trip-point sigma is 1.90 mV, past the comparator's 1.4 mV. Width does not
       reduce the mirror's share.
     - high
     - design/comparator.py sizes the pair, the mirror and the folding sources from simulated sensitivities,
       by length for the load groups, with the cascode bias re-centred.
     - cmp_offset over 40 samples, cmp_delay at every corner.
     - not built
   * - DR-20
     - Nothing bounded the comparator's systematic offset. A −0.82 mV trip with the OTA's +1.7 mV gives a
       mean of 2.52 mV, past ±2 mV.
     - high
     - Own rows cmp_sys_offset (±1 mV at 0.28 V, no mismatch) and offset_mean (±2 mV, every corner).
     - Those rows in signoff/adc_core.toml.
     - not built (hydroramp:spec:cmp_sys_offset, hydroramp:spec:offset_mean)
   * - DR-21
     - A clean OTA with an ntap input pair, a ptap sink and a ptap outer ring fails "guard ring", because
       every expected ring is held to the box of all fingers in the view. With an ntap outer ring, the outer
       loop satisfies the input pair's expectation, so removed_guard_ring is not caught. Letters of three
       primitives collide in one group map, and instances side by side merge into one pattern row.
     - high
     - A block's expectations list its instances, each with its primitive's expectation, its transform and
       its map from ports to nets. Each check runs on every instance in place, and only the block's own
       rings are held to the union of its instances.
     - ``make check-geometry`` on the clean OTA. The locked fault removed_guard_ring. tests/test_block_geometry.py:
       the clean OTA passes every check; the input pair's ring removed with the outer ring present fails
       "guard ring" on in_pair alone; the outer ring removed fails it on the block; a finger of the input pair
       moved by 5 nm either way fails "centroid"; faults in three instances are each named, with the
       instances listed in either order; an instance moved in the block, missing and garbled files fail.
     - met
   * - DR-22
     - On the Hdl21 path, cells/ota.spice would hold every primitive ahead of the ota, because vlsirtools
       exports a module with its dependencies. The two paths would then differ, ``rebuilt`` would fail, and
       lvs would see two definitions of ota_in_pair.
     - high
     - A block's SPICE view holds its own .subckt alone. On the Hdl21 path the primitives enter the block as
       external modules.
     - tests/test_netlist.py and tests/test_blocks.py: cells/ota.spice by both paths, one .SUBCKT and no
       device in it, and the committed file equal to the generated one. ``python -m hydroramp.paths`` in CI
       on the block's netlist. signoff's rebuilt on cells/ota.spice. lvs on the ota waits for its layout.
     - met for the netlist
   * - DR-23
     - A registry time-out fails the optional Hdl21 install, make goes on down the plain path, the second
       venv is plain too, and CI passes with no Hdl21 netlist at all.
     - medium
     - Under CI the project's venv must take the Hdl21 path and the second venv the plain path. .ci/run fails
       unless the two reports name them.
     - .ci/run builds every view again on python3.13 and runs ``python -m hydroramp.paths build
       build/plain``. tests/test_build.py: a report naming the wrong path fails it, for either build and
       either part, and so do a netlist one byte apart, a missing view and a missing or garbled report.
     - met
   * - DR-24
     - A phase line on the Metal2 track next to virtual ground couples about 1 fF, which puts 1.3 mV on
       0.9 pF against a predicted pedestal near 160 µV.
     - high
     - Virtual ground runs between vss tracks, and no switched net runs beside it or across it. The extracted
       gate-to-virtual-ground capacitance is added to eq. XI's overlap term for the extracted comparison.
       The block reads 0.008 fF from gate_ground and 0.125 fF from gate_dummy, both inside the devices' cells
       and their stubs.
     - tests/test_switches_block.py on the drawn block, with two planted track orders that it finds.
       pedestal_ratio on the extracted switches and ota, 0.823 at tt. The pedestal bench prints each phase's
       extracted coupling to virtual ground (doc/reset-switch.md).
     - met
   * - DR-25
     - An nmos low-voltage cascode of one record as the comparator's folded-stage mirror leaves saturation at
       fast_hot. Its best ratio error, about 3 %, gives about 1.3 mV of systematic offset, past
       cmp_sys_offset's ±1 mV.
     - high
     - The folded stage uses a simple mirror of long devices whose drains sit at one VGS, or the mirror part
       with a wider cascode row given as a second motif after '/'. cmp_sys_offset is settled at fast_hot on
       the schematic first.
     - cmp_sys_offset and offset_mean at every corner, on the schematic and then extracted. The limit of
       the one-record nmos mirror is shown by mirror_sweep_n in ``make studies`` (mirror datasheet, section
       The nmos low-voltage cascode).
     - not built. The record takes one motif row for MOS parts today, so the second form needs a record rule
       of its own.

Findings of the review of the reset switch
------------------------------------------

These rows are from the fifth review round, on the reset switch and the integrator's two modes. Its other
findings (DR-27, DR-28 and DR-32 to DR-34) enter this table with the integrator. The runs named here are
``signoff run signoff/adc_core.toml``, ``signoff sim signoff/adc_core.toml pedestal`` at tt with and without
``--schematic``, and ``python3 design/switches.py --study``, on the commit that carries this table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 22 12

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR-26
     - signoff's extracted netlists instance every kit MOS with pre_layout=0, where a 0.3/0.13 µm device has
       21 % less overlap and 35 % less lp_cox than on the schematic. A schematic prediction reads the extracted
       pedestal about 1.34 times too high.
     - high
     - design/switches.py writes a set of terms for each model form into benches/pedestal_terms.inc, and the
       pedestal bench, a command bench, takes the set that matches the devices of the netlist signoff
       supplies.
     - tests/test_pedestal.py: the set chosen on a schematic netlist, on a copy at pre_layout=0 and on an
       extracted one, and a netlist of both forms refused. pedestal_ratio 0.943 on the schematic and 0.823
       extracted at tt.
     - met
   * - DR-29
     - The half-width dummy of the smallest switch, 0.075 µm, cannot be drawn.
     - low
     - The smallest ground device with a dummy is 0.3/0.13 µm with a 0.15/0.13 µm dummy. design/switches.py
       lists 0.15/0.13 µm as not drawable and chooses among the rest.
     - tests/test_design_switches.py: the dummy's size and a size without a drawable dummy never chosen.
     - met
   * - DR-30
     - The input pair's gate leakage moves the output while the pedestal is read: 7.9 µV/µs at tt with the
       first OTA's pair, and 36 µV/µs (34 pA) with the present one.
     - medium
     - The level after release is a line fitted 4 to 8 µs after the last edge and taken back to the end of the
       ground device's edge, where virtual ground starts to float. Taken back to the last edge, 120 ns later,
       it would carry 5 µV of leakage.
     - tests/test_pedestal.py: the late line under leakage of both signs, and the bench on an ideal stand-in
       switch with a known charge read within 2 % with 7 pA drawn from virtual ground, in both senses.
     - met
   * - DR-31
     - Without the output's loads the bench measures the charge split of another circuit.
     - low
     - The bench loads the output with 100 fF to int_cap's shield and 30 fF for the comparator's input, as
       ota_loop does, beside int_cap's 0.887 pF and 43 fF.
     - The pedestal bench as written (doc/reset-switch.md).
     - met

Cases of the review of the comparator's rows
--------------------------------------------

Each case holds by the arithmetic of the architecture's figures. No simulation can show it before the
comparator exists.
The rules and rows that answer them are in doc/comparator.md.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 22 12

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 1
     - The comparator's offset can change along the window by 1.33 mV (0.57 LSB) and pass every locked row.
     - medium
     - Own row cmp_offset_line, ±0.28 mV from the end-point line.
     - cmp_offset_line over 40 samples at tt.
     - not built (hydroramp:spec:cmp_offset_line)
   * - 2
     - A delay that varies by 225 ns along the window passes cmp_delay but moves the trip by 1.15 LSB on a
       50 µs ramp.
     - medium
     - Own row cmp_ramp_line under a 12 mV/µs ramp.
     - cmp_ramp_line at every corner.
     - not built (hydroramp:spec:cmp_ramp_line)
   * - 3
     - A 90 µs span needs 93 µs from vstart to 0.9 V, and the next reset starts 93 µs after release.
     - medium
     - Own row conv_time ≤ 91.5 µs.
     - conv_time at every corner.
     - not built (hydroramp:spec:conv_time)

Findings of the review of the OTA's margin after extraction
-----------------------------------------------------------

The runs named here are ``signoff run signoff/adc_core.toml`` and the OTA's sims listed in doc/ota.md, on the
commit that carries this table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 22 12

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - DR-35
     - The OTA sized on its schematic loses half its phase margin to its own cells: 39.7°, 32.3° and 49.4°
       with the cells' extracted netlists, against 67.8°, 63.4° and 71.8°.
     - high
     - The records are chosen on the extracted block. The sink is one 5.45 µm finger a letter, the output
       branches carry 0.088 µA, and an 8 µm input pair lowers the loop's crossing to 0.64 MHz at tt.
     - ota_pm and ota_pm_window on the extracted ota: 62.4° at worst over three corners and vout 0.3, 0.6
       and 0.9 V. The predictor within 2.2° of the extracted margin.
     - met
   * - DR-36
     - The OTA cannot carry the ramp current within its share of the offset.
     - high
     - The ramp current is returned at the output by a matched pmos source, built with the integrator.
     - ota_loaded_offset at every corner.
     - not built (hydroramp:spec:ota_loaded_offset)
   * - DR-37
     - The records would be chosen on branch currents that the bias block will not give. The plain vbn diode
       gave 0.039 to 0.095 µA.
     - high
     - The stand-in, generated from the records by ``design/ota.py --bias``, makes vbn from a sink finger whose
       drain a cascode on vbnc holds at the folding nodes' level, its gate driven through an nmos follower. The
       branches read 0.086, 0.086 and 0.083 µA against 0.088 µA, and the margin holds 61.5° at worst at both
       ends of ±15 % at slow_cold and fast_hot.
     - branch_ua of ota_ac at three corners; ota_loop with ``--at branch=0.85,1.15`` (doc/ota.md).
     - met with the stand-in
   * - DR-38
     - The predictor read 7 to 14° high on the schematic, and a table by cell name would predict the wrong cell.
     - high
     - The gm/ID tables hold the junction and gate-drain capacitance. design/ota_model.py solves the loop from
       every device's capacitance, and adds the parasitics table, keyed by record, with one row for the block's
       wiring. A record with no row stops design/ota.py.
     - tests/test_ota_model.py: the margin within 5° of committed schematic and extracted runs.
       tests/test_parasitics.py: one cell extracted again against its row. tests/test_design_ota.py: a record
       without a row exits 1. Predicted against simulated within 2.2° (doc/ota.md).
     - met
   * - DR-39
     - The OTA's area was held on the sum of its cells.
     - low
     - The area is the LEF size, 7,346 µm², and the tail shares the load's row, which took it from 11,178 µm².
       It still misses the 3,000 µm² budget, because the pair's row of 8 µm fingers is 92.8 µm long.
     - ota.area_um2 of ``signoff run signoff/adc_core.toml``.
     - open
   * - DR-41
     - A diode as wide as a wide-fingered mirror costs current.
     - low
     - The vbn reference is one 5.45 µm finger, 1:2 of a sink letter, at 0.144 µA, which is 0.072 µA more than
       a 1:4 reference, and its follower takes 0.05 µA. doc/ota.md states both for the bias block.
     - The stand-in's currents in doc/ota.md, 0.549 µA in all.
     - met for the stand-in; the bias block is not built

Findings of the project
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 25 22 12

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - P-1
     - With ngspice's default Sparse 1.3 solver, 4 of 300 extracted lib_pair samples returned drain
       currents that broke KCL by tens of µA, and the sigma read 11,505 µV instead of 825.7 µV.
     - medium
     - The pair benches run with ``.option klu``.
     - No test, because its fixture would be extraction output, which is never committed.
     - fixed, unguarded
   * - P-2
     - lib_pair_n's offset sigma over 300 samples is 11.5 % above the kit model's prediction, about three
       standard errors.
     - low
     - None needed. With 1,000 samples the sigma reads 2,870.5 µV, 4.2 % over the prediction, 1.9 standard
       errors of 2.2 %, so the 300-sample figure was a high draw (doc/pair.md).
     - ``signoff sim signoff/primitives.toml pair_dc_n --samples 1000``.
     - met
   * - P-3
     - signoff's lvs stops on "the schematic holds no device" for a ring cell, which holds none by design.
     - low
     - None in the project, because the fault is signoff's. The guard ring check stands in.
     - ``make check-geometry`` on lib_ring_ptap, lib_ring_ntap and lib_ring_double.
     - open (tool rows primitives:lvs:lib_ring_*)
   * - P-4
     - KLayout exits 0 on a SystemExit that carries a message. The build script stopped that way where
       the kit's PCell library was not loaded, so ``make views`` went on with no GDS, and only the geometry
       checks' missing files showed it.
     - medium
     - The build script prints the reason and exits 1 on every refusal.
     - tests/test_views_repeat.py: an unknown cell, and a record file with a catalogue cell's name.
     - met
   * - P-5
     - In a random draw, Magic's R/C extraction of two nmos rows with a double ring (142 and 198 fingers)
       took about 9 and 13 minutes, against 15 s for a 180-finger nmos row with ring none.
     - low
     - None yet. The cause is not found, and the sweep keeps its rows to 16 repeats. The OTA, whose rows are
       single rings of up to 18 fingers, extracts in 1.3 s, 0.8 s of it Magic's resistance extraction.
     - The random draw's run, read from its file dates (doc/performance.md). The OTA's extraction timed
       alone from signoff's extract.tcl (doc/ota.md).
     - open
   * - P-6
     - The first reference record of lib_mirror (sg13_lv_nmos, w 2 µm, l 1 µm, ABBA × 2, ptap, at 1 µA)
       missed mirror_error at 0.9 V at every corner and at both outputs at fast_hot: 2.72 % at tt, 1.95 % at
       slow_cold and 22.71 % at fast_hot on the extracted cell.
     - high
     - The record of the reference cell is a design choice, and the row is not. lib_mirror is now sg13_lv_pmos,
       w 4 µm, l 2 µm, ABBA × 1, ntap, with its cascode gate from a pmos diode (w 0.5 µm, l 2 µm) at 1 µA. The
       nmos record stays as lib_mirror_n with an own stretch row. Three earlier attempts kept the nmos record
       and missed: its diode bias (22.71 % at fast_hot), the best fixed bias a corner (19.69 %) and the classic
       cascode (6.63 %, schematic). Twelve nmos records at their best bias read 2.99 % at best at fast_hot
       (mirror datasheet, section The nmos low-voltage cascode).
     - mirror_error in ``signoff run signoff/primitives.toml``: 0.03 / −0.04 % at tt, 0.03 / −0.12 % at
       slow_cold and 0.31 / 0.21 % at fast_hot. ``make crossings``: −0.66 % at worst. mirror_sweep_n,
       mirror_vcas_n and mirror_forms_n in ``make studies``.
     - met
   * - P-7
     - The pmos 1:2 mirror at w 2 µm read −1.45 % at 0.9 V at ss, 125 °C and 1.14 V, past its own ±1 % row,
       because the output leaves only 0.24 V across the two pmos there.
     - medium
     - Twice the finger width (w 4 µm), and a cascode bias diode (pmos w 1 µm, l 3 µm) centred in the bias
       window of every corner and crossing.
     - ``make crossings`` (−0.56 % there now) and mirror_vcas_p2 in ``make studies``.
     - met
   * - P-8
     - The pattern and centroid checks grouped fingers into rows by equal channel spans. A finger moved 5 nm
       up formed a row of its own, and the centroid check reported a missing group instead of the offset.
     - medium
     - A finger joins a row whose channel span it overlaps in height.
     - tests/test_geometry.py: a B finger of lib_pair moved 5 nm in y reads 0.62 nm off in y; rows by overlap.
     - met
   * - P-9
     - hydroramp-cell drew the whole catalogue into build/ of the folder it was run from. The build script's
       import of the catalogue module under the name catalogue rebound the -rd catalogue=no option, so the
       option never held.
     - medium
     - The build script reads its -rd options before its imports.
     - tests/test_cell.py: hydroramp-cell run from an empty folder leaves it empty.
     - met
   * - P-10
     - A cap motif with the letter D did not draw. The array's rows marked dummy units with D, so letter D's
       units were taken for dummies, got no wire, and the build stopped. Its netlist counted them as dummies.
     - high
     - Dummy units are marked '.' in the rows.
     - tests/cases/caps/sweep_caps_four_letter_odd.json (AB/CD/DC/BA) in the sweep; tests/test_record.py: the
       rows mark dummies apart from letter D.
     - met
   * - P-11
     - Arrays of 30 µm plates failed M5.f (0.6 µm beside Metal5 wider than 5 µm over a 10 µm run). The 2 µm
       bottom-plate tongue ran 0.53 µm from the plates beside it.
     - high
     - The tongue is 1 µm wide, 1.03 µm or more from any plate.
     - tests/cases/caps/sweep_caps_quad_largest.json and sweep_caps_single_largest.json in the sweep.
     - met
   * - P-12
     - With two dummy rings and plates of 2.52 µm, the stubs of two dummy columns side by side stood 1.9 µm
       apart (TM2.b 2 µm).
     - high
     - The bar across is 4.72 µm minus the plate, and at least 2 µm, so 2.2 µm for those plates.
     - tests/cases/caps/sweep_caps_four_letter_odd.json (dummies 2, 2.52 µm plates) in the sweep.
     - met
   * - P-13
     - signoff stopped the locked row caps_ratio because its bench caps_ac never uses {vdd}, and asked for a
       reason in the row, which the locked file could not carry. The array is passive.
     - low
     - The locked row now carries the reason, so signoff judges it at every corner. The own row
       lib_caps_ratio, which stood in with the same figure, bounds and cell, is removed.
     - caps_ratio in ``signoff run signoff/primitives.toml``: 0.0033, 0.0030 and 0.0036 %.
     - met
   * - P-14
     - lib_caps_a16, the integrating capacitor's form at 6 µm units (886.9 fF), covers 4,507.6 µm², 13 % over
       the int_cap budget of 4,000 µm². Twenty dummy units surround sixteen matched ones.
     - low
     - None in the caps part. The int_cap block must size its unit against the budget.
     - lib_caps_a16.area_um2 of ``signoff run signoff/primitives.toml``.
     - open (hydroramp:block:int_cap)
   * - P-15
     - hydroramp-cell took 101 s for the largest array of 2.4 µm units (A × 64, 4,356 units). The drawing cut
       the mesh's holes one at a time, and the shield check scanned every hole for every unit.
     - low
     - The mesh is cut in one step, and the shield check finds a unit's plate and ring among the shapes of its
       grid square. The same record takes 7.6 s. Every catalogue and sweep GDS is byte-identical before and
       after.
     - The timing in doc/performance.md. No test fails on a time.
     - met
   * - P-16
     - In a random draw of 16 legal cap records, drc failed on every cell on MIM.gR. signoff's drc runs all
       listed cells in one layout, and the kit's rule limits a chip's total MIM to 174,800 µm². The 16 cells
       held 283,748 µm² together, while each record holds the limit alone.
     - medium
     - None in the record, because the limit is on the sum of what one run lists. Each configuration keeps its
       cap cells' sum under the limit.
     - tests/test_sweep.py: the cap cells of signoff/primitives.toml and signoff/sweep.toml each under
       174,800 µm² together. The draw in two groups under the limit passed drc on all 16.
     - met
   * - P-17
     - At ngspice's default reltol of 1e-3, mirror_dc's ±10 mV step read lib_mirror's output resistance at
       vout 0.9 V as 91.1 MΩ on the schematic at tt, 8 % above the slope. A 20 mV step moves the output
       current by only 0.24 nA there, under the solver's tolerance of about 1 nA on 1 µA, and the plain
       gm·ro·ro then read 27 % low.
     - low
     - mirror_dc, mirror_dc_n and mirror_op step by ±1 mV at reltol 1e-5. In a scratch run of mirror_op's
       circuit at that reltol (deck not kept), the ±10 mV, ±1 mV and ±0.1 mV steps read 82.0, 84.5 and
       83.8 MΩ at 0.9 V, and the full formula gives 83.9 MΩ.
     - The output resistance hand check in the mirror datasheet. tests/test_mirror_dc.py reads a stand-in's
       resistor back.
     - met
   * - P-18
     - The bias window study of lib_mirror_p2 printed 0 V for both edges where no window existed, and a
       window read from the first and last crossings of 1 % would take in a second dip under 1 % beyond a
       bump: at fast_hot the error of both pmos mirrors rises over 1 % above 0.905 V and falls under it again
       near 0.97 V. The DC sweeps of the studies ran at reltol 1e-3, which lets a swept current stop about 1 nA
       from 1 µA.
     - low
     - Both window decks read the edges round the best bias, the last fall under 1 % below it and the first
       rise above it, and print no edge where there is no window, so signoff voids the run. Every mirror study
       deck runs at reltol 1e-5.
     - tests/test_mirror_studies.py: known curves with either copy dominant, a second dip, a window 0.01 %
       inside the bound and none 0.01 % outside it, and the nmos sweep's record 1 against the cell.
     - met
   * - P-19
     - ``make PYTHON=python3.13``, and ``make`` with PATH cut to the system's folders, stopped in pip with
       ``No matching distribution found for hdl21==7.0.0`` and wrote no build/. The plain path that the
       netlist module promises was never reached.
     - medium
     - tools/venv.sh installs the required packages first and Hdl21 as a step of its own. Where that step
       fails, it notes why in the venv, and the build takes the plain path and says so in make's output and
       in build/report.json. numpy, which only vlsirtools needs, moved to the Hdl21 step.
     - .ci/run's second build on python3.13 (DR-23). tests/test_build.py: the plain path's reason names the
       install.
     - met
   * - P-20
     - After that failure the half-made .venv stayed, and a later ``make`` with the right Python failed
       again, because the venv's rule never looked at which Python made it. ``make clean`` left it.
     - low
     - The venv records the real path and version of the Python that made it and a stamp written last. It
       is remade when either differs or the requirements are newer. ``make distclean`` removes it.
     - tests/test_build.py: ``tools/venv.sh --check`` on a venv of another Python, one whose install did not
       finish, one older than the requirements, and a Python that does not run.
     - met
   * - P-21
     - hydroramp-cell wrote NAME.spice before KLayout ran. When the layout step failed, the new netlist sat
       beside the old GDS, LEF and expectations, and the geometry checks passed on that folder. An
       interrupted ``make views`` left a LEF of 0 bytes, and build/report.json was written before the layout
       step, so an interrupted build read as complete.
     - high
     - hydroramp-cell and ``make views`` share one function that writes every view into a staging folder and
       moves them into place only when every view of every cell is made, the expectation last. The report is
       written after the views, under a temporary name.
     - tests/test_cell.py and tests/test_build.py: a second build whose layout step fails leaves the first
       build's views and report byte for byte, with no staging folder, and a failed build writes no report.
     - met
   * - P-22
     - hydroramp-cell printed a traceback and exited 1 for an --out path that is a file or below a file, a
       write-protected folder and a name of 300 characters. Usage errors took two lines.
     - low
     - Every error is one line and exit 2. A name holds up to 64 characters.
     - tests/test_cell.py: each case, a usage error, a missing record file and a missing kit path, each one
       line on stderr and exit 2. The write-protected folder is planted in the staging step, because root
       writes through a mode of 0o500.
     - met
   * - P-23
     - A ring record with a letter other than A, such as ABBA round an nmos row, passed the record and the
       part's rules and crashed KLayout with ``KeyError: 'B'``, because the ring measured its row with nets
       for A alone. The rule that a ring cell needs a ring had no test.
     - high
     - The ring measures the row its record describes with the nets of every letter, as the pair does. The
       catalogue's ring cells come out the same bytes.
     - tests/test_ring_part.py: ABBA, three letters, four dummies, pmos in ntap and a double ring each draw
       clean through hydroramp-cell, a ring round ABBA is wider than one round A, and ring none is refused
       and writes nothing.
     - met
   * - P-24
     - A record missing several fields named only the first. Bad JSON was quoted whole in the message, and
       bytes that are not UTF-8 or JSON nested too deep escaped as other errors. A length string was read by
       Python's Fraction, so "1/2", " 1 " and "1_5" were accepted, and "1_5" meant for 1.5 µm was accepted as
       a capacitor plate of 15 µm.
     - medium
     - Every missing or unknown field is named in one RecordError. Bad JSON is named by line and column, and
       any other input that is not a record by its type. A length string must be a plain decimal.
     - tests/test_record.py: every missing field, every unknown field, line and column, inputs never quoted,
       eleven length strings that are not plain decimals refused and four accepted.
     - met
   * - P-25
     - Five changes planted in a copy of the code: with the integer check on fingers and dummies removed,
       ``fingers=True, dummies=1.0`` was accepted and every test passed. With the rule that a MOS pattern has
       one row disabled, ``AB/BA`` for nmos drew row ``DAB/BAD`` and every test passed. No test gave a field
       as None, empty or of the wrong type.
     - medium
     - None to the code, which was right. The tests were missing.
     - tests/test_record.py: wrong types, None and empty values for all seven fields, True and 1.0 for both
       counts, and three MOS patterns with '/'. Each planted change fails them.
     - met
   * - P-26
     - pair_dc's no-crossing case ran at +150 mV only. With its balance test cut to ``dmin < 0``, the −150 mV
       side printed no offset and the tests passed. The decks pair_dc_n, pair_dc_p4, sweep_pair_pmos and
       sweep_pair_nmos were run by no test, so a wrong centre in ``let off`` (0.45 V in an nmos deck) would
       have moved every offset by 300 mV unseen.
     - medium
     - None to the decks. One test helper runs all five.
     - tests/test_pair_dc.py: ±1 mV read back and ±150 mV read as 1e6 µV on each deck. Both cut balance
       tests and a swapped centre in either deck family fail it.
     - met
   * - P-27
     - caps_ac and caps_ac_min printed an empty ratio_error_pct where capacitor B had no units, because
       ngspice refuses a divide by zero and still exits 0.
     - low
     - Each ratio whose divisor is under 1 fF prints a failing 1e6 %.
     - tests/test_caps_ac.py: a stand-in and the committed lib_caps and lib_caps_min netlists with B's device
       removed read 1e6 %.
     - met
   * - P-28
     - check-geometry never compared a view with the record it was built from, so an edited sweep record
       interrupted before KLayout drew it passed on the old GDS. An empty expectation read as broken JSON,
       and a GDS of 0 bytes was not named as empty.
     - high
     - Each cell is checked against its part and record now, from the catalogue, from the case file with
       ``--cases`` or, in hydroramp-cell, from the record given. A view of another record, a name in neither,
       and a missing, empty or unreadable GDS or expectation fail every check of the cell.
     - tests/test_geometry.py: the three file faults for both files, an expectation of another record or
       part, a changed catalogue, a sweep cell against a changed case file and without ``--cases``, and a
       user's cell with and without its record.
     - met
   * - P-29
     - An expectation file holding only ``{"cell": "lib_pair"}`` passed all four geometry checks, because
       each took a missing key as n/a.
     - high
     - Each part lists the keys its expectation holds and each check the keys it reads. A check fails where
       a key it reads is absent. A present empty list, such as the rings of ring none, stays valid.
     - tests/test_geometry.py: a bare expectation of a pair, a mirror, a caps array and a ring cell fails
       every check that reads the missing keys. tests/test_expect.py: each part writes its keys.
     - met
   * - P-30
     - lib_mirror with its Metal3 straps cut passed centroid on one row of two, because a row with no
       identified finger was dropped. Only pattern failed.
     - medium
     - Centroid fails where fewer rows carry identified fingers than the expectation lists, and names the
       row.
     - tests/test_geometry.py: the cut straps, and a row removed.
     - met
   * - P-31
     - The rule that a guard ring's hole holds the devices could not be reached: with it made always true,
       every test passed, and a device outside the ring was reported as no ring at all.
     - medium
     - Every finger's channel, and a ring cell's guarded box, must lie in the hole of one closed ring, and
       the first one left out is named. A finger whose Activ joins the ring's is named as a device across
       the ring.
     - tests/test_geometry.py: a finger outside the closed ring to the left and above, and one across it in
       x and in y, for ntap and ptap. The same rule on the ring's Metal1 is reached by no test yet.
     - met for Activ
   * - P-32
     - The shield's failures "no TopMetal1 plate" and "not wholly inside" were never reached, and the second
       could not be, because a plate that touches its ring merges with it. Moves in y were tested upwards
       only, and several failure messages were matched on a fragment such as "ptap" or "expected vss".
     - low
     - A plate joined to the metal round it fails as not wholly inside its ring, and the shapes of every
       unit are checked before the nets. The tests match the whole message.
     - tests/test_caps_geometry.py: a unit without a top plate and a plate joined to its ring.
       tests/test_geometry.py and tests/test_caps_geometry.py: moves down by one grid step, and whole
       messages for the ring net, the inner ptap ring and the shield net.
     - met
   * - P-33
     - The nmos model depends strongly on finger width. At the tables' VGS a 2.5 µm finger carries 13 to 19 %
       less current per µm than the tables' 5 µm finger, so a device sized at gm/ID 15 with one 2.7 µm finger
       read its gm 9.7 % low at that VGS.
     - medium
     - Devices are biased by current, not by VGS, and there the same device's gm is 0.4 % from the tables.
       The one-point check uses fingers near 5 µm. doc/gmid.md states the limit.
     - tests/test_gmid.py: the one-point gm checks within 5 %, and the narrow finger kept as its own case.
     - open, a known limit of the tables
   * - P-34
     - The OTA's own mismatch row ota_offset_sigma cannot bind before the layout exists: its extracted item
       fails, and the locked pending list has no key for it.
     - low
     - The row was a stretch row until the layout was drawn. It binds now, because the locked pending list
       holds its key.
     - ``signoff run signoff/adc_core.toml``: 0.921, 0.924 and 0.898 mV on the extracted OTA over 40 samples at
       tt, slow_cold and fast_hot, the row now drawn at every corner.
     - met
   * - P-35
     - With currents near the budget the OTA's phase margin in the integrator fell to 24.8 to 45.2°, because its
       crossing reached the folding and mirror poles at 5 to 12 MHz.
     - high
     - The currents are scaled down to a 0.4 µA tail, and the output branches now carry 0.088 µA. The OTA
       draws 0.587 µA at fast_hot.
     - ota_pm on the extracted ota: 62.4° at worst (doc/ota.md).
     - met
   * - P-36
     - The five OTA cells take 3,307 µm² before any wiring, past the OTA's 3,000 µm² budget. The long sinks
       alone take 1,691 µm².
     - low
     - The cells now take 3,356 µm², the pair's 8 µm fingers alone 1,554 µm². The block's LEF size is
       7,346 µm² (DR-39).
     - ota.area_um2 of ``signoff run signoff/adc_core.toml``.
     - open
   * - P-37
     - The sizing code predicts the gain 2.3 to 5.6 dB high and the phase margin 7 to 14° high, because the
       tables hold every device at |VDS| 0.6 V and the folding pole counts the cascodes' gate alone.
     - low
     - The phase margin now comes within 2.2° on the schematic and extracted (DR-38). The gain still reads 6 to
       8 dB high and the offset sigma up to 39 % high, both stated beside the simulated figures.
     - doc/ota.md, predicted and simulated.
     - open for the gain
   * - P-38
     - A cell whose row had bulk taps of its own (ring none, or a pmos row in a ptap or double ring) could not be
       placed in a block. Its end taps carried Metal2 straps across all its buses, so no port could leave the
       cell on Metal2 to the left. 22 of the built cells, lib_pair_p4 among them, were such cells.
     - high
     - The end taps' Metal1 joins the dummies' buses through a Via1 each, a mirror's two rows of taps are
       joined on Metal1, and the bulk port sits on a Metal2 pad at the tap strip's left end. The block layout
       still refuses a cell whose port is blocked, by name and port, instead of drawing a short.
     - tests/test_block_layout.py: every port of every built MOS cell of the catalogue and the sweep leaves its
       cell on Metal2 (the 22 cells failed it before the fix); a stand-in cell with a strap left of its labels is
       refused. drc and lvs of the changed cells in ``signoff run`` on signoff/primitives.toml and
       signoff/sweep.toml.
     - met
   * - P-39
     - The OTA's layout with the records sized on its schematic keeps its gain and offset, but its phase
       margin falls to 38.0°, 30.4° and 48.3°, against 67.8°, 63.4° and 71.8° on the schematic.
     - high
     - None in this layout, because the records are the lever (DR-35). Redrawn with the sink as four 5 µm
       fingers and nothing else changed, the block reads 62.5°, 64.5° and 62.1°, but its gain at slow_cold
       falls to 46.9 dB, because the bias stand-in's vbn diode still has the old finger width (DR-41).
     - ota_pm in ``signoff run signoff/adc_core.toml``; the redrawn records in doc/ota.md.
     - met by the records of DR-35
   * - P-40
     - ota_ac's DC servo found false operating points in mismatch samples: an op after alter started from the
       last solution, and the first op fell back to a transient op that left the servo open, with the output at
       a rail. Up to three samples of forty failed the sigma row at slow_cold and tt.
     - medium
     - ota_ac sweeps inn open loop, coarse then fine, downwards from the output's low end where the op
       converges, and reads the replica in the fine sweep. ota_loop starts its op from a nodeset at the held
       point.
     - tests/test_ota_benches.py on the stand-in OTAs. ota_offset_sigma at three corners of 40 samples with no
       run lost.
     - met
   * - P-41
     - With the load mirror in moderate inversion the gain at ss and ff, 125 °C, 1.14 V, with the output at
       0.9 V reads 44.91 and 45.90 dB.
     - medium
     - None yet. The mirror in weak inversion held that point but left its reference-side cascode in triode at
       fast_hot. A vbpc nearer vdd reached 48.91 dB and cost the phase margin 5.6°. A cascode row wider than the
       mirror row would serve both, which one record cannot describe.
     - ``make crossings``, outside CI.
     - open (hydroramp:spec:ota_gain_hot_low_supply)
   * - P-42
     - A 40-sample sigma moves with the extracted netlist's device order: the same records read 0.70 mV with
       the tail beside the pair and 0.92 mV with it beside the load.
     - low
     - The row is held with its margin at the worst reading, and the schematic's 0.70 mV is given beside it.
     - ota_offset_sigma at three corners.
     - open, a limit of 40 samples
   * - P-43
     - The parasitics table's wiring rows are keyed by the five records, not by the block's rows or tracks, so
       a changed placement reads the old wiring.
     - low
     - The table is made again whenever the block's description changes.
     - tests/test_parasitics.py extracts one cell again against its row; the wiring row has no such test.
     - open
   * - P-44
     - The OTA's bias stand-in oscillated near 3 MHz with a growing swing in the pedestal bench's transient. Its
       vbn follower's gate node, fed by an ideal current, had no capacitance of its own, and the loop had almost
       no margin. No AC or DC bench showed it.
     - high
     - design/ota.py writes 3 pF from that node to vdd into benches/ota_bias.inc. 0.3 pF already settled at
       the three corners. Returned to vss instead, the same capacitor made ota_ac's op fall back to a transient
       op in three mismatch samples of forty at slow_cold, with one sample's offset lost. The bias block must
       compensate the same loop if it makes vbn this way (doc/ota.md).
     - The pedestal bench's settled test, at three corners and four crossings (doc/reset-switch.md).
     - met for the stand-in; the bias block is not built
   * - P-45
     - Extracted, the pedestal reads 0.048 mV above the same devices without their wiring, and the prediction
       holds only the phases' coupling to virtual ground. The block puts 0.24 fF between gate_ground and the
       middle node, which shares its charge with virtual ground while the ground device still conducts.
     - low
     - None yet. Four track orders were drawn, and the coupling stayed near 0.2 fF in each. The ratio is 0.823
       against 0.7 at tt.
     - pedestal_ratio on the extracted block. A scratch run with that capacitance removed read 0.271 mV
       against 0.309 mV (doc/reset-switch.md).
     - open, within the row
   * - P-46
     - Driven, the extracted dummy over-cancels the pedestal to −0.086 mV, because gate_dummy couples 0.125 fF
       to virtual ground.
     - low
     - The dummy stays held off in this release, and the residual is reported beside the pedestal.
     - residual_mv of the pedestal bench.
     - open, no row
   * - P-47
     - blocks.check passed a block with one instance placed twice and another not placed when the counts agree
       (a planted ``len(placed) != len(names)`` passed every test).
     - medium
     - A test places the load twice and the tail source not at all.
     - tests/test_blocks.py, which fails with the planted change on a scratch copy.
     - met
   * - P-48
     - Setting design/ota.py's feedback factor to 1 passed every test. Its copies of the loop's loads were
       never read, because the model holds its own, and the tests did not hold the predicted crossing. An int_cap
       large enough to make the factor 1 in the model moves the crossing by 15 % at slow_cold.
     - medium
     - The unused copies are gone. A test holds the predicted tt crossing and offset sigma within 15 % of
       doc/ota.md's schematic figures, and the crossing at every corner within 8 %. The sigma case is a listed
       miss, 0.931 against 0.703 mV.
     - tests/test_design_ota.py, which fails with the factor at 1 in the model (5,307 kHz) and with the large
       int_cap at tt and slow_cold, on scratch copies.
     - met for the crossing; open for the sigma (hydroramp:test:ota_sigma_prediction)
   * - P-49
     - The netlist writer checked a name against the catalogue at every level, twice for a primitive on the
       Hdl21 path and for every cell of a block's module.
     - low
     - The check is made once where a build starts, in text() and module(), and the records are passed down.
       primitive() still checks a record that a user gives it.
     - tests/test_netlist.py counts the checks of one build; both paths give the same bytes for every cell.
     - met
   * - P-50
     - Supply ripple reaches the ramp through the input pair's gate-to-well capacitance, whose charge the loop
       moves onto int_cap, so psrr_100k misses its stretch target.
     - medium
     - None yet.
     - None, because the psrr bench is not built.
     - open (hydroramp:spec:psrr_100k)
