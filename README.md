# knit-slice

knit-slice is a library of Regenerative Pass-transistor Logic (RPL) cells for the IHP SG13G2 kit at 1.2 V, built around the critical path of a signed 8x8 Booth multiplier. An RPL gate is a dual-rail nMOS pass network whose output pair is restored to the rails by a cross-coupled pMOS pair, the REGEN element. Every cell is drawn by the project's own Python code from a hand-written schematic and matches the rails, well and site of the kit's sg13g2_stdcell cells, so that it abuts them in a row.

## Cells

| cell | function | sites | transistors |
|---|---|---|---|
| ks_xor2_1 | dual-rail XOR2 and XNOR2 | 8 | 6 |
| ks_tapfill_1 | substrate and well tie with fill, no devices | 2 | 0 |

The pins of ks_xor2_1 are listed below. A pass input is wired to the sources and drains of pass devices, so it must be driven by a driven output, or by a pass output within the template's pass depth.

| pin | direction | kind |
|---|---|---|
| A, A_N | input | pass input |
| B, B_N | input | gate input |
| Y = A xor B, Y_N | output | pass output, restored by the REGEN pair |
| VDD, VSS | supply | rails on Metal1 |

Each LEF pin carries the gate and diffusion areas that it reaches, as the kit's LEF does, for the router's antenna repair.

Both rails of a dual-rail pair must switch together. The Verilog model gives x on both outputs for any input state where a pair is not complementary, and signoff is told the same with `legal = "(A ^ A_N) & (B ^ B_N)"`.

## Getting started

On a fresh machine with the tools below, two commands are all you need. The first sets up a virtual environment and draws every cell:

    make cells

This runs `knit-slice cells build --all`, which writes each cell's GDS and CDL under `build/`, all cells together in `build/gds/knit_slice.gds`, and each cell's LEF and Verilog into the committed folders `lef/` and `verilog/`. The second runs the tests and the whole sign-off, as CI does:

    make ci

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), Python 3.11, ngspice, Icarus Verilog, KLayout, Magic and Netgen. You also need `signoff`, the project's sign-off tool. It runs the kit's KLayout DRC deck, extracts with Magic, compares with Netgen and simulates with ngspice. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Checking a layout

knit-slice has no `check` subcommand. In its place, run

    signoff run signoff/knit_slice.toml --only drc,lvs,pex

which gives DRC with the kit's KLayout deck, LVS of the Magic extraction against the schematic with Netgen, and the netlist with parasitics that signoff simulates. `signoff extract signoff/knit_slice.toml` writes that netlist to `build/extracted/CELL.spice`, which is the one to simulate. klayout-pex and the kit's KLayout LVS deck are not the sign-off path, and their results are not used.

The device primitives (sg13_lv_nmos, sg13_lv_pmos, ntap1, ptap1, contacts, Via1 and Via2) are drawn from `knit_slice/rules.toml` alone. `make signoff-primitives` draws each of them at its smallest and largest width and signs the set off in its own configuration, `signoff/primitives.toml`.

## Commands

| command | what it does |
|---|---|
| `knit-slice cells build --all` | every view of every cell |
| `knit-slice cells build NAME ...` | the named cells only |
| `knit-slice cells build --all --no-install` | the views under `build/` only, for signoff's `rebuilt` check |
| `knit-slice primitives build` | the primitive layouts under `build/primitives/` |
| `python3 tools/import_rules.py` | copies the kit's DRC rule table into `knit_slice/rules.toml` |
| `python3 studies/review_cases.py` | the second review's cases on the ks_xor2_1 schematic |

An unknown cell name, a schematic that cannot be read, or a layout that the slice template rejects stops the build with a message that names the file, and nothing is written.

## The slice template

Every frame number lives once in `knit_slice/template.toml`, and the generators read it from there. A slice is a whole number of 0.48 um sites and 3.78 um high, with 0.44 um Metal1 rails on its top and bottom edges, substrate and well ties under both rails, and the NWell from 1.75 um up. Each signal pin is on Metal1 and holds a Via1 landing where a Metal2 track (0.48 um pitch) crosses one of the six usable Metal1 tracks (y = 0.84 um to 2.94 um). Metal2 tracks on a slice's side edges are shared with its neighbours, so a slice with signal pins is at least two sites wide. The bit pitch and the pass depth are provisional until the full adder is drawn and the chain bench has run.

## Open items

Everything that is not met or not built yet is a row in `signoff/pending`, which CI prints at the end of every run. No release is cut while the list holds a row.

A row whose reason starts with `tool:` marks an item that signoff itself cannot judge, with the project's own check that stands in for it. signoff does not compare cells without devices with the kit, so `tests/test_original.py` holds ks_tapfill_1 apart from every kit filler in diffusion, poly and Metal1.

ks_xor2_1's rising output waits for the other rail to fall, so its delay grows with the other rail's load, which Liberty tables indexed by their own pin's load cannot show. The stretch row `xor_other_rail_rise` measures this on the extracted cell at every corner and gates nothing until the characteriser states a worst-case load for the other rail.

## Repository layout

| path | contents |
|---|---|
| `knit_slice/` | the package: template, rules, primitives, slice frame, views, CLI |
| `cells/NAME/` | each cell's schematic (`NAME.cdl`), placement script (`layout.py`) and Verilog function |
| `lef/`, `verilog/` | committed views, generated by `knit-slice cells build` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `benches/`, `studies/` | ngspice decks and study scripts |
| `tests/` | unit tests, with inputs in `tests/cases/` |
| `doc/` | the design review table and study reports |
