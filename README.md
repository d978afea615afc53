# dimple-sync

dimple-sync generates sky130_ds_sc_7t, a SKY130 standard-cell library on a
7-track row of 2.38 um. The cells serve the boundary between a four-phase
dual-rail QDI pipeline and a clocked domain: C-elements, synchronisers, a
hardened flip-flop, and the row's own inverter, buffer, tie, tap and fill
cells.

Each cell starts as an xschem schematic. The schematics are written by
tools/draw_schematics.py with the inner widths and PMOS flavours that the
sizing study chose for each drive (doc/datasheet.rst, section 4). The generator reads the netlist that
xschem writes, places the devices by a recipe for the cell's function and
writes the Magic layout, from which Magic writes GDS and LEF. `signoff extract`
writes the extracted netlists, the characteriser writes Liberty at tt and ss
from ngspice runs on them, and the Verilog models take their delays from the
tt Liberty. The block `bridge` is placed and routed with these cells by
OpenROAD-flow-scripts. The datasheet is doc/datasheet.rst, the characterisation
methods are in doc/characterisation.rst and the block's figures in
doc/block.rst.

## Commands

| Command      | Does                                                                 |
|--------------|----------------------------------------------------------------------|
| `make`       | builds every view from the schematics (netlists, layouts, GDS, LEF, extracted netlists, Liberty, Verilog) |
| `make check` | builds, runs the tests and the area check, then `signoff run signoff/library.toml` |
| `make lef lib` | copies the built LEF, Liberty and Verilog to the committed folders |
| `make block` | assembles the flow platform in build/platform and places and routes block/bridge.v into build/block |
| `make block-report MADE_BY="..."` | writes doc/block.rst from the routed block, naming the run given |
| `python -m dimple_sync size FUNCTION --made-by "..."` | runs the sizing study of `inv`, `buf`, `c2` or `c2r`, writes the winners to schematics/sizing.toml and the schematics, and its tables to build/size |
| `python -m dimple_sync size sync2 --made-by "..."` | runs the circuit study of `sync2` on 22 candidates, writes the winner to schematics/sync2.toml and the schematics of `sync2_1`, `_2` and `_4`, and its table to build/size/sync2 |
| `python -m dimple_sync offset CELL --netlist FILE [--slave]` | tau of the first master (or, with CLK high for the first stage's nominal delay, the first slave) by the offset method |
| `python -m dimple_sync energy-bench` | writes benches/energy.sp and benches/energy_sync2.sp |
| `python -m dimple_sync energy`, `sync-reset CELL ...`, `metastability CELL ...` | the energy, synchroniser reset and metastability benches, run by signoff |

`make check` is the test command. CI runs it through `.ci/run`, which first
installs what the build needs into `.venv`. The block runs beside the
characterisation with half the cores, and `make check` prints the time of
every stage.

## Release 1

Release 1 holds `inv`, `buf`, `tie`, `c2` and `c2r` in drives 1, 2 and 4,
`sync2` in drives 1, 2 and 4, `tap_1`, `fill_1`, `fill_2`, `fill_4` and
`fill_8`, with every view at tt and ss, and the routed block `bridge`. Every
cell is drawn, extracted, characterised and signed off in drc, lvs, pex,
lef, abutment, original, logic, liberty, arcs, rebuilt and routed. The rows
of release 1 that are still open stand in signoff/pending with their
reasons, and CI prints them:

| Row                | Figure and cause |
|--------------------|------------------|
| `area_buf_1`       | 4.3792 um2 (four sites) against 3.7536 |
| `mtbf_sync2_1`     | 1.46e6 years at ss with both D edges against at least 1e9; the window of a falling D is 266 ps against 4.1 ps for a rising one |
| `energy_sync2_1`   | 1.2925 of two dfrtp_1 at ss and 1.2786 at tt against at most 1.25; the candidate chosen for MTBF has wider loops and a two-finger clock buffer |
| `area_sync2_N`     | 71.16, 72.26 and 74.45 um2 against 55.05, 57.81 and 63.31; no candidate of the circuit study within the row meets `mtbf_sync2_1`, so MTBF decided |
| area rows marked `tool:` | signoff's spec check reads the bounding box; `python -m dimple_sync area` holds the LEF sizes to the rows |
| `handshake_ss`     | the block's worst handshake path at ss takes 3.719 ns against the 3.0 ns of block/bridge.sdc |

The other rows of signoff/pending belong to releases 2 and 3 (`sync3`,
`mhdfrtp`, the ff corner, `c3`, `c4`, `or2` and `drlatch`). The figures of
`sync2` are in doc/datasheet.rst, section 3.9.

## Required tools

The build uses xschem, Magic, netgen, ngspice, KLayout and Icarus Verilog (the tests simulate the clocked models), the SKY130 PDK in
`$PDK_ROOT` (sky130A), OpenROAD, Yosys and GNU time with
OpenROAD-flow-scripts in `$FLOW_HOME` (its sky130hd platform) and Python 3.11 or newer with NumPy, which
`.ci/run` installs into `.venv` from pyproject.toml. Sign-off needs `signoff`,
the project's sign-off command. Its last line is the verdict, and only
`SIGNOFF PASS` signs the library off. `SIGNOFF OPEN` means that every failing
item stands in signoff/pending with its reason. The area check of `make check`
(`python -m dimple_sync area`) fails on any area row that the LEF misses,
unless signoff/pending lists that row with a reason that does not start with
`tool:`.

## Layout of the repository

| Folder or file          | Contents                                                      |
|-------------------------|---------------------------------------------------------------|
| `dimple_sync/`          | the generator: template, rules, schematic writer, netlist reader, recipes, layout (with the buffer and tie placement and the drawer of the clocked cells), Magic scripts, area check, characteriser, Verilog writer, energy bench, sizing study, metastability bench, `sync2` circuit and its study, flow platform and block checks |
| `schematics/`           | one xschem schematic for each cell and drive, written by tools/draw_schematics.py, sizing.toml (the sizing study's choice) and sync2.toml (the circuit study's choice) |
| `symbols/`              | xschem symbols of the cell functions                          |
| `lef/`                  | committed LEF of every cell and the site `unitds`             |
| `lib/`                  | committed Liberty at tt and ss                                |
| `verilog/`              | committed Verilog model of every cell with logic              |
| `benches/`              | decks and scripts of the benches that signoff runs (energy, reset, tap, fill); the energy, synchroniser reset and metastability benches are commands of `python -m dimple_sync` |
| `block/`                | the routed block: netlist, constraints, flow settings and the platform's own files |
| `signoff/`              | sign-off configuration, locked limits and the pending list    |
| `tests/`                | pytest; `cases/` inputs, `fixtures/` files from elsewhere, `faults/` planted-bug patches |
| `tools/`                | schematic writer and the stage timer of `make check`          |
| `doc/`                  | datasheet, characterisation methods, design review and the block report |
| `build/`                | everything built; never committed                             |
