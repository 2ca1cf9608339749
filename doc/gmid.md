# gm/ID tables: datasheet

The gm/ID tables hold the kit's sg13_lv_nmos and sg13_lv_pmos at each corner: ngspice sweeps that the sizing
functions of `hydroramp.gmid` read. They are generated and committed under data/gmid. Do not edit them.

## Making the tables

    make gmid                     # python3 design/gmid_tables.py [--out data/gmid]

The script is plain Python 3 with the standard library only. It needs `ngspice` on PATH and the kit under
PDK_ROOT (default /opt/pdk). It runs one ngspice process at a time with OMP_NUM_THREADS=1, in a temporary folder
outside the repository. That folder holds a .spiceinit with `set ngbehavior=hsa`, `set num_threads=1` and
`osdi` of the kit's psp103.osdi. All six sweeps take under 2 s. The files are moved into place only when every
run has finished, and a rerun writes the same bytes.

| corner | model library section | temperature |
|---|---|---|
| tt | mos_tt | 27 °C |
| slow_cold | mos_ss | −40 °C |
| fast_hot | mos_ff | 125 °C |

The library is `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib` for both devices.

- Each sweep uses one device of W 5 µm, ng 1 at each L of 0.13, 0.26, 0.5, 1, 2, 4, 8 and 10 µm. The sweep
  holds |VDS| at 0.6 V and VBS at 0, and steps |VGS| from 0 to 1.2 V in 5 mV (241 rows an L).
- The pmos has its source and bulk at 0 V, with its gate and drain below them. Its rows hold magnitudes.
- The operating point comes from the PSP103 instance inside the kit's subcircuit, `@n.xN.nsg13_lv_nmos[gm]`
  (and `nsg13_lv_pmos`). The ID column is the drain terminal's current.
- PSP's `cgg` is the intrinsic gate capacitance only. The tables add the overlap capacitances `cgsol` and `cgdol`.
  That sum equals the gate's small-signal capacitance in an AC run: 43.94 fF for the nmos at tt, L 1 µm and
  VGS 0.6 V.

Each file starts with `#` lines. They name the generator, the library section, the temperature, VDS and W.

### data/gmid/DEVICE_CORNER.csv

| column | unit | meaning |
|---|---|---|
| l_um | µm | channel length |
| vgs_v | V | \|VGS\| |
| id_w | A/µm | drain current per µm of width |
| gm_id | 1/V | gm / ID |
| gm_gds | 1 | intrinsic gain gm / gds |
| ft_hz | Hz | gm / (2π Cgg) |
| vth_v | V | PSP's threshold at this bias |
| vdsat_v | V | PSP's saturation voltage |
| gds_w | S/µm | output conductance per µm |
| cgg_w | F/µm | gate capacitance with overlaps, per µm |
| cgd_w | F/µm | gate-drain capacitance, overlap `cgdol` and intrinsic \|`cgd`\|, per µm |
| cjd_w | F/µm | drain junction `cjd` at \|VDS\| 0.6 V, per µm |
| cjs_w | F/µm | source junction `cjs` at VSB 0, per µm |

The junction columns hold for the table's geometry. The kit gives one finger a drain and a source of
W · 0.34 µm each, with ad = as = 1.7 µm² at W 5 µm. For a diffusion of another area A, scale the column by area,
C = cj_w · A / 0.34 µm. A shared diffusion between two fingers has its own area and perimeter, so a layout's
junctions come from its extracted ad and as, not from W alone (doc/parasitics.md). At W 2 µm, cgd_w and cjd_w
of one finger stay within 2.1 % of the table's values (tests/test_gmid.py::test_capacitances_per_width).

Near VGS = 0, leakage holds ID up, so gm/ID rises with VGS to a peak before it falls. At slow_cold the pmos
drain current near VGS = 0 is mostly gate-to-drain tunnelling, which falls as |VGS| rises. There gm and gm/ID
are negative in the first rows of L 1 µm and above. The sizing functions read only the branch above the peak.

### data/gmid/leakage.csv

This file has the columns `device, corner, l_um, leakage_a_per_square`. Each row is the drain current at
VGS = 0 and |VDS| 0.6 V, times L/W: the leakage of one square.

## Sizing functions (src/hydroramp/gmid.py)

- `lookup(device, corner, l, gm_id)` returns a `Point` with the table's columns at that gm/ID and L.
  - Within one L, the point is linear in VGS on the branch above the gm/ID peak.
  - Between the two nearest table Ls, it is blended in log L. Currents, gain, ft, gds and the capacitances are
    blended in their logarithm, and the voltages linearly.
- `width(device, gm_id, id, l, corner)` returns the total W in µm = ID / (ID/W), as a `Fraction` rounded to
  the nearest point of the 5 nm grid.
- `leakage(device, corner, l)` returns the leakage of one square in A.
- Each function takes an optional `folder` of tables in place of data/gmid. The package imports without the
  tables.
- Errors raise `GmidError` (a ValueError), which names what was wrong and the limit:
  - a device or corner with no table;
  - an L outside 0.13 to 10 µm;
  - a gm/ID above the peak at that L, or below the smallest value of that L's branch (between two Ls, the
    tighter limit of the two);
  - a W that rounds below 0.15 µm;
  - a missing table file;
  - a garbled table file: a missing column, a non-numeric or non-finite cell, a short or long row, VGS not
    rising, an empty file, or no data rows. These errors name the file and the line.

**Finger width.** The tables hold for fingers near their 5 µm. The nmos model has a strong width dependence.
At gm/ID 15 and the table's VGS, ID/W changes against W 5 µm as follows: −13 to −19 % for a finger of 2.5 µm,
and +23 to +26 % for a finger of 10 µm (tt and fast_hot, L 0.13 to 4 µm). Its VTH moves by +10 to +13 mV and
−17 mV. The pmos moves by 6 % or less from 2.5 to 10 µm.

A current-biased device keeps its gm: the width shows up as a shift of VGS.
- Split `width`'s W into fingers near 5 µm where the VGS matters.
- Expect the VGS of a narrow nmos finger some 10 mV above the table's.

## Key figures (|VDS| 0.6 V, VBS 0, W 5 µm)

VTH comes from PSP at gm/ID 15. gm/gds is given at gm/ID 10 / 15 / 20.

| device | corner | VTH L 1 / 4 µm (V) | gm/gds L 1 µm | gm/gds L 4 µm | gm/ID peak L 1 µm | ft at gm/ID 10, L 1 µm |
|---|---|---|---|---|---|---|
| nmos | tt | 0.237 / 0.198 | 32 / 33 / 34 | 49 / 50 / 52 | 31.5 | 1.1 GHz |
| nmos | slow_cold | 0.322 / 0.276 | 34 / 35 / 36 | 51 / 53 / 55 | 40.8 | 1.7 GHz |
| nmos | fast_hot | 0.122 / 0.089 | 30 / 30 / 33 | 46 / 46 / 49 | 22.9 | 0.59 GHz |
| pmos | tt | 0.353 / 0.344 | 138 / 197 / 283 | 350 / 497 / 714 | 31.6 | 0.26 GHz |
| pmos | slow_cold | 0.429 / 0.420 | 125 / 164 / 210 | 318 / 418 / 533 | 41.4 | 0.35 GHz |
| pmos | fast_hot | 0.246 / 0.237 | 164 / 274 / 543 | 406 / 642 / 956 | 22.6 | 0.18 GHz |

Leakage at fast_hot (ff, 125 °C), VGS = 0, |VDS| 0.6 V:

| L (µm) | nmos A/square | nmos nA/µm | pmos A/square | pmos nA/µm |
|---|---|---|---|---|
| 0.13 | 8.03e-10 | 6.2 | 9.60e-10 | 7.4 |
| 0.5 | 2.11e-8 | 42 | 5.85e-10 | 1.2 |
| 1 | 3.75e-8 | 37 | 7.01e-10 | 0.70 |
| 4 | 6.53e-8 | 16 | 1.00e-9 | 0.25 |

## Checks

**Against an outside study.** The study's conditions were W 4 µm and |VDS| 0.3 V. The same sweep run once
at those conditions gives these values:
- nmos VTH at L 1 / 4 µm: 0.242 / 0.203 V at tt, 0.327 / 0.281 V at slow_cold and 0.127 / 0.093 V at fast_hot.
  These equal the study's values.
- pmos VTH: 0.351 / 0.342, 0.426 / 0.417 and 0.244 / 0.235 V, within 3 mV of the study.
- nmos gm/gds at L 4 µm: 8 to 38 over gm/ID 5 to 25. The study gives 20 to 40.
- pmos gm/gds: 11 to 525. The study gives 100 to 420.
- nmos leakage at fast_hot: 3.9 nA/µm at L 0.13 µm and 29 / 27 nA/µm at L 0.5 / 1 µm. The study gives about 4
  and 30.

At the tables' 0.6 V, DIBL lowers the nmos VTH by 5 mV and the leakage rises (6.2 and 42 / 37 nA/µm).

**ft.** Take the nmos at tt, L 1 µm and VGS 0.6 V.
- The table row reads gm 595.7 µS and Cgg 43.94 fF (37.75 fF intrinsic, 3.16 and 3.02 fF overlap), so ft is
  2.16 GHz.
- A long-channel hand figure uses 2/3 · Cox · W · L + 2 Cov, with Cox = 3.9 ε0 / 2.24 nm = 15.4 fF/µm². That
  gives 57.5 fF and 1.65 GHz. The hand figure overstates the intrinsic capacitance in moderate inversion.
- The AC current gain of the same device reaches 1 at 2.34 GHz, which includes the feed-forward through Cgd.

**One-point check.** tests/test_gmid.py::test_one_point sizes a device with `width`. It splits the W into
fingers near 5 µm, runs an ngspice operating point at the table's VGS, and requires gm within 5 % of
gm/ID × ID:

| device | corner | gm/ID | ID | L | W (fingers) | VGS | gm / target | ID / target |
|---|---|---|---|---|---|---|---|---|
| pmos | tt | 18 | 0.5 µA | 4 µm | 7.13 µm (1) | 0.398 V | 8.84 / 9.00 µS (−1.8 %) | −1.9 % |
| nmos | fast_hot | 15 | 10 µA | 1 µm | 13.53 µm (3) | 0.152 V | 147 / 150 µS (−2.1 %) | −2.7 % |

tests/test_gmid.py::test_one_point_narrow_finger runs one nmos finger of 2.705 µm at fast_hot, with gm/ID 15,
ID 2 µA and L 1 µm:
- At the table's VGS, the finger carries 12.5 % less than ID, and gm is −9.7 %.
- Biased at 2 µA, gm is 29.9 µS (−0.4 %), at a VGS 8.8 mV above the table's.
