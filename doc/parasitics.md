# Parasitics table: datasheet

The parasitics table holds what signoff's extraction finds in the OTA's layout: the capacitances of each of its
five cells alone, the drain and source diffusion of their devices, and the capacitance of the block's own wiring.
It lets a sizing script predict the extracted OTA from its records without drawing it. The table is
data/parasitics/ota.csv. It is generated and committed. Do not edit it.

## Making the table

    python3 design/parasitics.py                          # the catalogue's OTA records
    python3 design/parasitics.py --records FILE [--records FILE2 ...] [--table PATH]

FILE is a records file of the OTA's five cells, as `python -m hydroramp.views --records` reads it:
`{"ota_in_pair": ["pair", {record fields}], ...}`, with the fields as `Record.to_json` writes them. The
generator needs `klayout` and `signoff` on PATH and the kit under PDK_ROOT. For each record set it takes these
steps, one after another:

1. It builds every view of the OTA and its cells from the records under build/parasitics/views, through the
   same path as `hydroramp.views --records`.
2. It writes build/parasitics/parasitics.toml, which includes signoff/adc_core.limits.toml for the kind, the kit
   and the corners, and names the five cells and the block with `parasitics = "rc"`.
3. It runs `signoff run build/parasitics/parasitics.toml --only pex` and reads the extracted netlists from
   build/signoff/parasitics/netlists.
4. It makes the rows and replaces the table's rows of the same keys. Rows of other keys stay.

One record set takes about 7 s. The table is written only when every set is done, sorted, so a rerun writes the
same bytes. A garbled table, a records file that fails to load, a failed extraction or a line of an extracted
netlist that the generator does not read stops it with one line, and the table is left as it was.

## Nets

The extraction splits a net into pieces named NET__something. The generator merges them into their net and
drops the capacitance between two pieces of one net.

The substrate is named vss. Magic names it differently by cell:
- In an nmos cell inside a ptap ring, the substrate is the ring's net vss, a port of the cell.
- In a pmos cell inside an ntap ring, the substrate is a node `untied_substrate` that only capacitors reach.
- In the block, its own ptap ring ties the substrate to vss.

Every net of a cell's extraction must be a net of its schematic or vss, and every net of the block's extraction
a net of the block or an inner net of an instance. Otherwise the generator fails.

## data/parasitics/ota.csv

The file starts with `#` lines that name the generator. Fields that hold commas or quotes are quoted as in CSV.

| column | meaning |
|---|---|
| key | a cell's part and record, `PART RECORD`, exactly the `* record` line of cells/CELL.spice after `* record `; or the block's key |
| kind | cap, area, perimeter or wiring |
| net | a net of the cell, or of the block for wiring |
| other | the second net for cap and wiring, in sorted order after net; the device model for area and perimeter |
| value | the figure in the kind's unit |

| kind | key | unit | value |
|---|---|---|---|
| cap | cell | F | the extracted capacitance between net and other, each unordered pair once |
| area | cell | µm² | the drain and source diffusion area on net of the extracted devices of model other |
| perimeter | cell | µm | the perimeter of the same diffusion |
| wiring | block | F | the extracted block's capacitance between net and other, less its cells' |

The block's key is `ota` and the first 12 hex digits of the sha256 of its five records, one line a cell in
sorted order (`hydroramp.parasitics.block_key`). These rows are of the ota_cascode and the block, with the
cascode's key shortened here to KEY:

    KEY,cap,da,db,4.05492e-15
    KEY,area,da,sg13_lv_nmos,0.68
    KEY,perimeter,da,sg13_lv_nmos,6.72
    ota 95ec4f98f244,wiring,fold_a,fold_b,1.08842e-15

In the file KEY reads as follows:

    "mos {""device"": ""sg13_lv_nmos"", ""dummies"": 1, ""fingers"": 2, ""l"": ""2.5"", ""pattern"": ""ABBA"", ""ring"": ""ptap"", ""w"": ""0.5""}"

**Diffusion.** The extracted devices carry ad, as, pd and ps for each finger. The schematic's kit formula shares
the diffusion between fingers, so its figures are smaller than the layout's. The area and perimeter rows hold the
extracted sums. Together with cjd_w and cjs_w of the gm/ID tables (doc/gmid.md), they give a net's junction
capacitance, C = cj_w · A / 0.34 µm.

**Wiring.** The generator maps each cell's cap rows into the block's nets through the instance's port map. Its vss
stays vss, and an inner net of the cell becomes x<instance>_<net>, as in the flat extraction (xload_mid_a). It
then subtracts them from the block's extracted capacitances. A pair that an instance joins into one net drops
out. A pair can come out negative where the block's wiring shields a cell's net. Pairs below 0.01 aF are left
out. Apart from the pairs that drop out, the cells' rows in the block's nets and the wiring rows add up to the
extracted block.

## Reader (src/hydroramp/parasitics.py)

| function | returns |
|---|---|
| `load(path=None)` | the table, data/parasitics/ota.csv by default |
| `cell_caps(table, part, record)` | {(net, other): F} |
| `junction(table, part, record)` | {(net, model): (area µm², perimeter µm)} |
| `wiring(table, records)` | {(net, other): F} in the block's nets, for records as cell -> (part, Record) |
| `cell_key(part, record)`, `block_key(records)` | the keys |

Errors raise `ParasiticsError`, a ValueError:
- A record or record set with no rows names the record and the command that makes its rows,
  `python3 design/parasitics.py --records FILE`.
- A missing file, a wrong header, a line that does not parse, an unknown kind or key, a value that is not a
  finite number, nets out of order, an area without its perimeter and a duplicate row name the file and the line.

## Checks

tests/test_parasitics.py reads small tables and checks each error. It computes the wiring of a hand-made block of
two cells against a hand calculation. It also runs the generator on the catalogue's records into a copy of the
table, and compares the ota_cascode's cap rows with the committed ones within 1 %.
