# agstix

agstix turns a transistor netlist, written as an Hdl21 module on ihp-hdl21's `sg13_lv_nmos` and `sg13_lv_pmos`, into a standard cell for IHP SG13G2 in the kit's 3.78 um rows. Each cell is folded into a stick diagram of two device rows, compacted from rule values read out of the kit, drawn with KLayout's Python module, and written as GDS, CDL and LEF. The cells abut the kit's own sg13g2_stdcell cells, tie their own wells as the kit's cells do, and are judged by `signoff` in the kit's DRC and LVS.

The library starts with inverters, buffers and clock buffers that are to be sized for least switching energy at 1.2 V, followed by NAND, NOR and AOI gates. Today it holds four drawn cells, the first release's inverters, buffer and clock buffer, at the sizes that the sizing study chose. Each is characterised on its extracted netlist at typ and slow, and ships with a Liberty file for each corner and a Verilog model. `signoff/pending` lists everything that is still open.

| Cell | Function | Drive | Width | Wp / Wn (um) | Kit partner |
|---|---|---:|---:|---|---|
| agstix_inv_1 | Y = !A | 1 | 1.44 um (3 sites) | 1.12 / 0.66, one finger | sg13g2_inv_1 |
| agstix_inv_6 | Y = !A | 6 | 4.80 um (10 sites) | 8.88 / 5.24, eight fingers | sg13g2_inv_8 (sg13g2_inv_4 below) |
| agstix_buf_6 | X = A | 6 | 6.72 um (14 sites) | 3.24 / 2.02 in four fingers, then 9.72 / 6.08 in eight | sg13g2_buf_8 (sg13g2_buf_4 below) |
| agstix_clkbuf_8 | X = A | 8 | 6.72 um (14 sites) | 3.20 / 2.00 in four fingers, then 9.60 / 6.00 in eight | sg13g2_buf_8 |

The sizing study chose a Wp/Wn of 1.7 for both inverters and 1.6 for both buffers, in both stages of a buffer, whose output stage is three times its first stage. Each cell uses less energy per output transition than its kit partner at no higher delay, with both cells driving the cell's reference load at typ, and `reports/compare.md` gives the figures. A cell of drive 6 must therefore be as fast as the kit's drive 8 on 6 x 23.4 fF, so agstix_inv_6 and agstix_buf_6 are about as large as sg13g2_inv_8 and sg13g2_buf_8 (see "Comparison with the kit"). At 8 x 23.4 fF, with a straight 96.6 ps input ramp on both edges, agstix_clkbuf_8 keeps its rising and falling delays within 5 % of each other (1.36 % at typ and 0.49 % at slow, `make compare` at commit 0ada902f9031). Its output rises more slowly than it falls, 96.7 ps against 80.2 ps at typ on its data sheet, so a stage driven by another agstix_clkbuf_8 has its rising and falling delays more than 5 % apart. Their larger first stages make agstix_buf_6 and agstix_clkbuf_8 6.72 um wide, against 6.24 um for sg13g2_buf_8. `reports/budget.md` gives each width beside the kit partners' widths. Any other drive of a function can be drawn as well (see "Adding a cell" below), and `reports/sweep.md` shows the inverter and the buffer at every drive from 1 to 16 in the drawn checks.

## Getting started

On a fresh machine of this kind (Debian with the kit under `$PDK_ROOT` and the EDA tools on `PATH`), two commands do all the set-up and the work:

```
make all     # creates .venv, builds every cell, the sweep and the Verilog models under build/
make test    # builds from the committed tables, runs the stick, pin and edge checks, the unit tests, signoff run and the sweep
```

`make setup` alone creates `.venv` from `requirements.txt` with Debian's `/usr/bin/python3.11` (packages `python3.11` and `python3.11-venv`); every target that needs the environment depends on it. `.ci/run` is what CI calls: it installs those apt packages, runs `make test` and prints `signoff/pending`.

Everything that `make all` and `make test` write stays under `build/`, so a fresh clone stays clean. Reports are written to `build/reports/` as well. `make views` copies the built views and reports into the committed `views/`, `lib/` and `reports/`, and is run by hand before a commit.

### First steps

The `agstix` command lives in the venv. Call it as `.venv/bin/agstix`, or run `source .venv/bin/activate` first, after which `agstix` alone works. Commands run from the project's root.

```
.venv/bin/agstix stick buf --drive 6 --show                  # the stick diagram of agstix_buf_6
.venv/bin/agstix build inv_5 --out build/drives              # any drive; GDS, CDL and LEF under build/drives
.venv/bin/agstix extract inv_5 --out build/drives            # signoff's extraction, with the GDS's digest
.venv/bin/agstix char --corners typ inv_5 --out build/drives  # its Liberty in build/drives/lib
signoff run signoff/agstix.toml                              # every check of the library
```

Drives that the table does not list belong in a build folder of their own, as above. signoff's rebuilt check compares everything in `build/views/` and `build/lib/` with the committed views, so a cell outside the table there fails it. agstix has no check of its own, and `agstix check` only answers that checking is `signoff run signoff/agstix.toml`. `signoff extract` and `signoff run` take full cell names, such as `agstix_inv_6`, where agstix also takes `inv_6`. `agstix extract` runs `signoff extract` through `signoff/cell.toml`, which takes any cell that `agstix build` drew, so a drive outside the table can be extracted and characterised as well. The drawn checks of such a cell are `signoff run signoff/cell.toml -D cell=agstix_inv_5 -D build=build/drives --only drc,lvs,lef`.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, and the logic, Liberty and arcs checks of the models |
| KLayout, Magic, Netgen, ngspice, OpenSTA, Yosys | called by `signoff`; ngspice also runs the characteriser, the comparison and the netlist tests, and OpenSTA the fanout tests |
| Python 3.11 with hdl21 7.0, ihp-hdl21 7.0, klayout, gdstk, numpy, PyYAML, liberty-parser 0.0.29, matplotlib 3.11, pytest | every agstix command, in `.venv` |
| Python 3.12 with klayout-pex 0.6.12 | the second extraction, in `.venv-pex` |
| Icarus Verilog (`iverilog`, `vvp`) | the tests of the Verilog models, which compile and simulate them with specify delays |
| the flow's ihp-sg13g2 platform folder (`$FLOW_HOME/platforms/ihp-sg13g2`) | `agstix rules`, which reads the router's track file `make_tracks.tcl` from it, and `make check-pins`, which reads that file and the tech LEF `lef/sg13g2_tech.lef` |

Only a run of `signoff run signoff/agstix.toml` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is on the pending list. That is where the library stands today, because the clock fan-out block that the routed check needs is not built yet. agstix has no check command of its own. The check that a user would run on a freshly built library is

```
signoff run signoff/agstix.toml --only drc,abutment,lvs,lef,original,pex
```

The plan names vlsirtools for netlists. vlsirtools 7.0 has no CDL writer, and Hdl21's SPICE export writes each transistor as a call of a subcircuit, which the kit's KLayout LVS deck cannot resolve. The Hdl21 module therefore stays the source of each cell, and `agstix.netlist.cdl_text` writes the CDL view from the folded devices in the form of the kit's `sg13g2_stdcell.cdl`:

```
* Generated by agstix from cells/library.yaml
.SUBCKT agstix_buf_6 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
Mp_first inner A VDD VDD sg13_lv_pmos m=1 w=1.68u l=130.00n ng=2
```

Each device is an M line named after its instance in the module, with its total width in micrometres and its fingers as `ng`. Widths keep every digit of the 5 nm grid, such as `0.555u`, and a width that is off the grid is refused. The reader takes this form and the X lines of Hdl21's export alike. The kit's ngspice models define the devices as subcircuits, so a deck that simulates the CDL view calls each M line as an X line, as `make clock-row CLOCK_ROW_VIEW=schematic` does.

matplotlib draws the plots of the data sheets, with its Agg backend.

Liberty is written and read with liberty-parser, a maintained Liberty parser on PyPI. The characteriser builds each library from its group and attribute objects, and `agstix/liberty.py` reads the built files back for the Verilog models, the hand checks and the tests. The characteriser itself is our own. We read the documentation of CharLib, an open characteriser on PyPI, but did not install it, because it runs ngspice through a modified PySpice that is installed from a Git repository and not from a package registry. Ours runs ngspice as a program with one deck per table row, so that the rows spread over the cores, and signoff's arcs check simulates its tables again. klayout-pex needs Python 3.12, which Debian does not have, so `make setup-pex` installs it from `requirements-pex.txt` into a venv of its own, `.venv-pex`, made with pyenv's build at `/root/.pyenv/versions/3.12.1/bin/python3.12`. Another interpreter is given with `PYTHON312=...`. Neither `make setup` nor `make test` needs it.

The pin check reads the platform's technology LEF and our cell LEFs with a small reader of its own in `agstix/access.py`. We also tried KLayout's LEF reader, since agstix already uses KLayout. It turns the pins into shapes and labels on one layer, but it keeps neither each pin's USE, which tells signal pins from supplies, nor the technology LEF's VIA definitions when no DEF places them, and the check needs both.

## The flow

Every step writes under `build/`. `make build` runs the steps below for every cell in `cells/library.yaml`.

| Step | Command | Writes |
|---|---|---|
| Rules | `agstix rules --kit $PDK_ROOT/ihp-sg13g2 --platform $FLOW_HOME/platforms/ihp-sg13g2 -o build/rules/sg13g2.yaml` | a fresh rule table, which a unit test compares with the committed `rules/sg13g2.yaml` |
| Netlist | `agstix netlist inv_6` | `build/views/cdl/agstix_inv_6.cdl` |
| Stick | `agstix stick buf --drive 6 --show` | prints the stick diagram |
| Stick check | `make check-stick` | runs the stick step and its gap check on every cell of the table |
| Pin check | `make check-pins` | checks that every signal pin of the built LEFs holds a Via1 on a router Metal2 track (see "Layout"), and prints each pin and track offset where none fits |
| Build | `agstix build inv_1 inv_6 buf_6 clkbuf_8` | `build/gds/CELL.gds`, `build/views/cdl/CELL.cdl`, `build/views/lef/CELL.lef` |
| Extract | `agstix extract inv_6` | `build/extracted/CELL.spice` through `signoff extract`, and `build/extracted/CELL.gds.sha256`, the digest of the GDS it was made from; `make extract` also extracts every kit partner of the table |
| Characterise | `agstix char --corners typ,slow` | `build/lib/agstix_typ_1p20V_25C.lib`, `build/lib/agstix_slow_1p08V_125C.lib`, `build/char/timing.json` |
| Verilog | `make verilog` | `build/views/verilog/CELL.v` for every cell of `build/lib/agstix_typ_1p20V_25C.lib` |
| Compare | `agstix compare inv_6 [--kit sg13g2_inv_4] [--corners typ,slow]` | prints the cell beside its kit partners at the reference point (see "Comparison with the kit"), and `make compare` writes `build/reports/compare.md` (not in CI) |
| Sweep | `make sweep` | inv and buf at drives 1 to 16 in `build/sweep/`, their drawn checks, `build/reports/sweep.md` |
| Views | `make views` | copies the built CDL, LEF, Verilog, Liberty and every report of `build/reports/` into `views/`, `lib/` and `reports/` |
| Parasitics | `make parasitics` | extracts the cells and their kit partners and writes `build/reports/parasitics.md` (not in CI) |
| Second extraction | `make extraction` | klayout-pex's extraction of every cell in `build/pex/CELL/`, compared with Magic's in wiring capacitance and delay, and Magic's extraction with wire resistance of the cells and their partners in `build/resistance/`, all in `build/reports/extraction.md` (not in CI) |
| Clock row | `make clock-row` | rise and fall delays and slews of the extracted agstix_clkbuf_8 at typ and slow, printed (not in CI) |
| Hand check | `.venv/bin/python -m agstix.handcheck --cell inv_1 --corner typ`, and `make check-edges` | The first prints a `## Hand checks` section that sets hand figures for input capacitance and switching energy beside the cell's `rise_capacitance`, `fall_capacitance`, and `rise_power` and `fall_power` at 96.6 ps and the largest load, read from `build/lib` (or `--lib`), and exits non-zero where one fails (not in CI). `make check-edges` sets every cell's `rise_power` less its `fall_power` at the reference point in `build/lib` beside its hand figure at typ and slow, prints each ratio and fails with a line for each cell outside the band (in CI, as part of `make test`) |
| Study | `make study` | the sizing study of every cell, which rewrites the stages in `cells/library.yaml` and writes `reports/sizing/CELL.md` and its plot (see "Sizing study"; not in CI) |
| Budget | `make budget` | times every CI step on all cores and on two, and writes `build/reports/budget.md` (not in CI) |
| Data sheet | `agstix datasheet inv_1`, and `make datasheets` for every cell | `doc/datasheets/CELL.md` and its plot `doc/datasheets/CELL.svg`, from the committed views (not in CI) |

`agstix rules` takes the platform folder from `--platform`, or from `$FLOW_HOME` when that is set. `agstix build` and `agstix netlist` take `--out` for another build folder. Every name on a command line is checked before any cell is built, and a cell's GDS, CDL and LEF are written together, so a failure leaves none of them half-written.

The compactor reads only the committed rule table. `make views` is run by hand before a commit and never by `make all`, `make build` or `make test`, so that signoff's rebuilt check compares the committed views with the ones CI has just built. A change to the cell table that is committed without its views fails that check.

The stick diagram of a cell can be printed in the terminal:

```
$ .venv/bin/agstix stick buf --drive 6 --show
agstix_buf_6: 12 columns, 0 diffusion breaks, finger widths in um
           A               A             A               A           inner       inner         inner       inner         inner       inner         inner       inner
P  VDD  [0.810]  inner  [0.810]  VDD  [0.810]  inner  [0.810]  VDD  [1.215]  X  [1.215]  VDD  [1.215]  X  [1.215]  VDD  [1.215]  X  [1.215]  VDD  [1.215]  X  [1.215]  VDD
N  VSS  [0.505]  inner  [0.505]  VSS  [0.505]  inner  [0.505]  VSS  [0.760]  X  [0.760]  VSS  [0.760]  X  [0.760]  VSS  [0.760]  X  [0.760]  VSS  [0.760]  X  [0.760]  VSS
```

The first stage's four fingers drive the inner node between them in pairs, and the two stages share the supply diffusion where they meet, so neither row has a break.

## From Python

Every command goes through one function, `agstix.synth`, which takes an Hdl21 module whose devices are `sg13_lv_nmos` and `sg13_lv_pmos` sized for drive 1:

```python
import agstix
from cells.inverter import Stage, inverter

cell = agstix.synth(inverter("agstix_inv_3", Stage(wp=1120, wn=740)), drive=3)
cell.width                      # 2.88 (um)
print(cell.stick())             # the stick diagram
cell.write_gds("agstix_inv_3.gds")
lef, cdl = cell.lef(), cell.cdl()
```

A buffer comes from `cells.buffer.buffer(name, first, output)`, with a `Stage` for each of its two stages. `synth` scales every width by the drive, lets the stick step fold each device, writes the CDL from the folded devices and draws the cell that this CDL describes. `fingers={"A": 8}` sets the finger count of a gate net instead. A module needs one output, an input, VDD and VSS, and every device must be given with its total width, `ng=1` and `m=1`, and lengths with a unit prefix (`1.12 * h.prefix.µ`). A device of another kind, a missing port, an unconnected terminal, a bulk off its rail and a finger narrower than Act.a, or than the 0.30 um that holds a contact, are each refused with a message.

## Adding a cell

A cell is a row of `cells/library.yaml`:

| Field | Meaning |
|---|---|
| name | `agstix_FUNCTION_DRIVE`, such as `agstix_inv_6`; the `agstix_` prefix is required, and commands also take `inv_6` |
| `function` | a function with a generator in `cells/`: `inv`, `buf` or `clkbuf` (the clock buffer shares the buffer's generator) |
| `drive` | the drive N, whose reference load is N x 23.4 fF |
| `l` | gate length in um (0.13) |
| `stages` | one entry per stage, in signal order, with each device's total `wp` and `wn` in um, and optionally `fingers` |
| `sizing` | `starting` until the sizing study has chosen the sizes, then `studied` |
| `partner` | the kit cell of the same function whose drive is nearest on a log scale (1, 2, 4, 8, 16) |
| `lower_partner` | for a drive between the kit's, the next lower kit drive |

The new cell then goes into `[library] cells` and a `[[cell]]` entry of `signoff/agstix.toml` with its ports in order (`Y A VDD VSS` for an inverter, `X A VDD VSS` for a buffer), and its views are committed after `make build` and `make views`.

A drive that the table does not list can still be named, as in `agstix build inv_5` or `agstix stick inv --drive 5 --show`. Its sizes are those of the listed drive of the same function nearest on a log scale (the lower one on a tie), scaled by the ratio of the drives, so the row's P/N ratio and taper are kept. A finger count in that row is not carried over. A drive below 1 and a function without a generator are refused with the drives and functions that exist.

Lengths and widths are held to the kit's range for `sg13_lv_nmos` and `sg13_lv_pmos`, which `agstix rules` copies into the rule table from the kit's PCell parameters. A gate is 0.13 um to 10 um long, a finger 0.15 um to 10 um wide, and a device has at most 100 fingers. A width in the table is a device's total, which may reach 100 fingers of 10 um. A table value outside the range is refused with its value in micrometres, so that a length or width written in nanometres, such as `l: 130`, is caught before anything is drawn. The 100 fingers bound the drive of each function, and a larger drive is refused with the largest that can be drawn, which is inv_83, buf_76 and clkbuf_103 from the table as it stands. A module given to `agstix.synth` must be static CMOS. Each NMOS sits between VSS and its stage output and each PMOS between VDD and its stage output, the pull-up and pull-down networks of a stage meet on its output alone, and every gate is on a cell input or a stage output. A module that is not is refused as miswired, with the device and nets at fault, before anything is folded.

## Looking at a cell

The built GDS opens in KLayout with the kit's technology and layer colours:

```
klayout -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt \
        -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/agstix_inv_6.gds
```

## Layout

The row template in `agstix/template.py` places the rails, ties, NWell and pSD where the kit's sg13g2_inv_1 has them. It derives the device rows from the rule table (NMOS Activ between 0.48 um and 1.44 um, PMOS Activ between 2.06 um and 3.30 um), so the widest finger is 0.96 um in the N row and 1.24 um in the P row. The stick step folds each device into equal fingers of whole 5 nm steps, as few as fit the rows and an even number where more than one is needed, which puts the output on shared inner drains. All devices on one gate net get the same count. Gates share one poly line across both rows and are joined by a poly bar between them.

In a buffer, the first stage's columns come first. Its output, the inner node, has a bar in each device row and a strap that lands on a poly contact at the left end of the output stage's poly bar. Fingers of unequal width can share one diffusion strip. The Activ then steps up to the wider finger no closer than Gat.d to the narrower finger's gate, because that gate's poly runs on past its own Activ, and contacts between two such fingers sit in the narrower one's Activ.

Signal wiring is on Metal1 only and stays at least half of M1.b from the cell's sides. The input pin is a bar over the gate contacts in the gap between the device rows, centred at y = 1.68 um. The output joins its drains with one bar in each device row (y = 0.94 um to 1.15 um and 2.29 um to 2.50 um) and a strap to the right of the input bar. All output metal keeps twice M1.b from the input bar, because the stage's gain doubles that coupling as seen from the input. `reports/parasitics.md` gives the A to Y coupling of each cell beside its kit partner. The input bar lies on a tech-LEF track, but the router's Metal1 tracks are 0.48 um apart, so it is on one of them in only one placement in eight, and the router reaches the pins by a Via1 from Metal2 instead. Each signal pin therefore has a bar as tall as the Metal1 pad of the platform's Via1, 0.21 um by 0.29 um, and at least one Metal2 pitch (0.42 um) longer than the pad, 0.71 um in all. A cell placed on the 0.48 um sites sees the vertical Metal2 tracks at seven offsets, 0.06 um apart, and at every offset, mirrored or not, one track crosses the bar where a whole pad fits. `make check-pins` (`agstix/access.py`) checks this on the built LEFs that the router reads. It takes the Via1 pads and the Metal1 spacing from the platform's tech LEF, the tracks from the platform's `make_tracks.tcl` and the site from the kit's cell LEF, and never from our rule table, so that a rule value lowered in the table does not lower the check as well. A pad must lie inside the pin's Metal1, centred on a track at some y on the manufacturing grid, and keep the Metal1 spacing of 0.18 um, measured on the diagonal at corners, from all other Metal1 of the cell. The check also runs on the cell mirrored about its vertical axis, because detailed placement mirrors cells and our LEFs allow it.

Every diffusion column holds as many contacts as Cnt.a, Cnt.b and the wiring allow, as the kit's cells do. The output bars block the supply straps that come in from the rails, so each bar stands just past the last contact that its row's supply columns can hold while the bar keeps twice M1.b from the input bar. A 1.12 um P finger then has two contacts in its supply column and three in its drain, and a 0.74 um N finger one and two, which are the counts of sg13g2_inv_1. signoff's extraction holds no resistance, so `make extraction` also extracts every cell and its partners with Magic's wire resistance and gives their delays in `reports/extraction.md`.

## Characterisation

`agstix char` characterises every cell of the table on the netlist that `signoff extract` wrote, with the kit's models, at the corners of `signoff/agstix.limits.toml`. It writes one Liberty file per corner, which `make views` copies into `lib/`. The slow corner's `res` and `cap` settings choose the kit's resistor and MIM models, which the cells do not use, so the extracted wiring capacitance is the same at both corners. Units and thresholds are the kit's: ns, pF, pW and pJ, delays from 50 % to 50 % and slews from 20 % to 80 %.

| Figure | How it is measured |
|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | 7 x 7 tables over the kit's slew index and a load index that starts at 1 fF and scales the kit's drive-1 loads by the drive; the input is a straight ramp whose 20 % to 80 % time is the slew |
| `rise_power`, `fall_power` | the energy drawn from VDD over the output edge's window, less leakage over the window, and on a rising output less C_load V^2 |
| `rise_capacitance`, `fall_capacitance` | the charge that the input source delivers over each input edge, at 96.6 ps and 1 fF, divided by VDD; `capacitance` is their mean |
| `leakage_power` | the power of all sources in an operating point of each input state, so the input's gate leakage counts; `cell_leakage_power` is their mean |
| `max_capacitance`, `max_transition` | the last entry of the load index and of the slew index |

One ngspice deck runs one row of a table, an input slew with every load and both edges in a `.control` loop, and one more deck gives the leakage states, so a cell takes eight decks at each corner. Each edge has a window of the whole input ramp, 2 ns and 40 ns per pF of load per unit of drive. The output must be within 1 % of its rail when the window ends, because the energy past the end would be lost, and a run stops where it is not. The time step is a thousandth of the window. Note that an inverter's `fall_power` is slightly negative: the rising input pushes charge through the PMOS gate overlap back into VDD, and VDD delivers it again on the other edge.

The decks run in `build/char/CORNER/CELL/`, one ngspice on one thread each, as many at a time as the cores that the process may use (`--jobs` sets another count), and each finished deck is printed. Decks are written from fixed templates and the tables are put together in a fixed order, so a second run on the same machine gives the same Liberty. Before any deck runs, `agstix char` compares the digest that `agstix extract` recorded beside each netlist with the cell's GDS as it is now, and a netlist of an older layout is refused with the command that extracts it again. A missing extracted netlist or LEF, an ngspice run that fails, a measurement that did not trigger or cannot be read, and an output that has not settled each stop the run with a message, and no Liberty is written. `build/char/timing.json` records the ngspice time of each cell and corner, which `reports/budget.md` reports.

An interrupt (Ctrl-C, or SIGTERM) stops a run at once, kills the running ngspice processes and starts no further deck, and it leaves `build/lib` and `build/char/timing.json` as they were and exits with 130 (143 after SIGTERM). A run on some cells of the table, such as `agstix char --corners typ inv_1`, merges them into the library of each corner that it runs, keeps that library's other cells, prints a line that names them, and names in the library's header comment the command that wrote each cell. A library that cannot be read, or that comes from another corner or has other library attributes, is refused before any deck runs, and a run on every cell of the table, or deleting the file, starts afresh. `make views` refuses a merged library, because CI writes each library whole from every cell of the table.

Each library also sets the defaults that flows read where a pin gives no limit of its own: `default_max_fanout`, `default_max_transition`, `default_max_capacitance` and `default_fanout_load`. `agstix char` reads them at run time from the kit's Liberty of the same process, voltage and temperature, `sg13g2_stdcell_typ_1p20V_25C.lib` for typ and `sg13g2_stdcell_slow_1p08V_125C.lib` for slow, and stops with a message where that file or any of the four is missing. The fanout limit matters beyond the fanout check, because OpenROAD's clock tree synthesis clusters no more sinks on a sink buffer than that buffer's fanout limit. Every cell also has a `cell_footprint`, and the library sets `in_place_swap_mode : match_footprint`. Inverters get the kit's `inv` and buffers the kit's `buf`, so that a resizer can swap our cells with the kit's of the same function. The clock buffer gets `clkbuf`, which no kit cell has, because a resizer that swaps by footprint must never put a data buffer in its place, and a data buffer does not hold its rising and falling delays together as the clock buffer must. `LOGIC` in `agstix/char.py` gives the footprint of each function.

signoff's logic, liberty and arcs checks judge the committed Liberty and Verilog at both corners, and its rebuilt check holds them to the built ones. The arcs check compares the sum of the two edges' internal energy, which a swap of `rise_power` and `fall_power` leaves as it is, so `make check-edges` also checks their difference for every cell at typ and slow. The hand model of `agstix/handcheck.py` counts every capacitance of the cell at both of its terminals, each with the net at its far end, and gives each output edge the charge that VDD delivers into those terminals. A terminal on VDD gives charge back as its far net rises and draws as it falls, a terminal on a rising node takes its own rise less that of the far net, and a terminal on a falling node, on VSS or on the input takes nothing from VDD. A PMOS drain junction therefore draws on the falling edge of its drain, and a buffer's output PMOS gives its gate charge back to VDD as the inner node rises and draws it again as the inner node falls. Over a whole cycle the two edges add up to the sum of each node's own capacitance, which the cycle check uses. At the reference point the crowbar share of the two edges largely cancels, so the characterised difference is set beside the difference of the two hand figures. The check passes where the ratio of characterised over hand lies from 0.7 to 1.3, the band of the input capacitance, because here too the hand model counts gate charge at its full value and it leaves out the crowbar residue. The band spans less than a factor of 2, so a swap, which reverses the sign, and a factor of 2 on both energies fail. All four cells pass at both corners, with ratios from 0.77 to 0.87 (`make check-edges` on the cells of commit 0ada902f9031). `reports/extraction.md` sets agstix_inv_1's input capacitance, energy per cycle and edge difference beside hand figures from the kit's model cards, and lists the edge difference of every cell.

## Verilog models

`agstix verilog` writes a behavioural model of every cell in the typical Liberty, `build/lib/agstix_typ_1p20V_25C.lib`, to `build/views/verilog/CELL.v`. `make verilog` runs it once characterisation has written that Liberty, and `--lib` and `--out` name another Liberty and build folder.

| Part of the model | Taken from |
|---|---|
| header line | the command and the Liberty it read |
| module and ports | the cell's name, then its output pins and its input pins in Liberty order, without VDD and VSS |
| logic | each output's `function`, written as gate primitives (`not`, `nand`, `and`, `xor` and so on) |
| `specify` paths | one per timing arc, with the arc's `cell_rise` and `cell_fall` at the reference point |

To simulate a model with its delays, Icarus Verilog needs `-gspecify`, as in `iverilog -gspecify -o run views/verilog/agstix_inv_6.v bench.v`, because it leaves specify blocks out by default and the cells would then switch in zero time.

The reference point is the second entry of each index, an input slew of 96.6 ps and a load of the drive times 23.4 fF, where the drive is the number at the end of the cell's name. The entries are looked up by value, so a table that lacks either one is refused rather than read at another entry. Delays are rounded to whole picoseconds, with an exact half rounded up, and written in nanoseconds under `` `timescale 1ns/1ps ``. An arc with a `when` becomes an `if` path, and an arc of the same pins without one then becomes `ifnone`, as in the kit's models.

The functions may use the Liberty operators `!`, `'`, `*`, `&`, `+`, `|`, `^` and parentheses, which is what the inverters, buffers, NAND, NOR and AOI gates need. A missing or unparsable Liberty is refused, and so is a cell without an output pin or a timing arc, a delay table that is not 7 x 7, a table without the reference entries, a function that cannot be turned into gates, and an arc that is not combinational. Each message names the file and the cell, and because the models are written together, a refused cell leaves none of them written. The Liberty is read through liberty-parser in `agstix/liberty.py`, which gives a cell's pins, functions, arcs and table values to any step that needs them.

## Data sheets

`agstix datasheet CELL` writes a data sheet of one cell of the table to `doc/datasheets/CELL.md`, with a plot of delay and energy against load in `doc/datasheets/CELL.svg`. `make datasheets` writes one for every cell. The page follows the layout of the data sheets in Section IV.B of the C-MOS Bulk Metal Design Handbook, NASA TM-78126 ("C-MOS Standard Cell Data Sheets and Pictorial Representations"), and adds the stage sizes, the output slew and the energy per output transition.

| Part of the page | Taken from |
|---|---|
| logic equation and truth table | the output's `function` in the Liberty, which both corners must give alike |
| cell width and height | the LEF's `SIZE` |
| devices and fingers | the CDL, one row per device with its total width and `ng` |
| P/N ratio of each stage, and a two-stage cell's taper (output stage over first stage in total width) | `cells/library.yaml`, whose widths the CDL must hold, and its `sizing` field for whether they are starting sizes or the sizing study's |
| pin capacitance at typ and slow | each input's `rise_capacitance`, `fall_capacitance` and `capacitance` |
| delay, output slew and energy per output transition at typ and slow | the Liberty's tables at the reference slew of 96.6 ps and every load of the index, as a table per corner and the plot |
| header line and sources | the command, the `agstix char` command in each Liberty's header, and the commit of the files read |

By default the command reads the committed views, `lib/`, `views/lef` and `views/cdl`, and `--lib-dir`, `--views` and `--out` name other folders, such as `build/lib` and `build/views`. The tables are read through `agstix/liberty.py` at the index points only, so nothing is interpolated. The energy per output transition is half the energy of one output cycle, which is the Liberty's `rise_power` plus `fall_power` at that load, plus C_load V^2, plus C_in V^2 with C_in the input's `rise_capacitance`, exactly as `transition_energy` in `agstix/compare.py` computes it. Each table and the plot name the Liberty they came from and the command in its header, with the commit of the checkout (`git rev-parse --short=12 HEAD`, and "with uncommitted changes" where tracked files differ from it). The page's last table gives each file read and whether it is the committed one.

The plot is drawn from the same arrays as the tables, with matplotlib's Agg backend, and written as SVG with a fixed `svg.hashsalt` and no date, so two runs give the same bytes. `tests/test_datasheet.py` reads the plotted lines back from the figure and compares them with the tables. A cell outside the table, a missing or unparsable Liberty, LEF or CDL, a Liberty without the cell, one of its tables, the reference slew or the header, and a CDL whose widths or pins differ from the table or the Liberty each stop the command with one line on stderr. The page and the plot are written together, so a refused run leaves neither.

signoff does not re-simulate the energy per transition in this form, so a test sets it beside a second simulation. For agstix_inv_1 at typ and 23.4 fF, the built Liberty gives 20.6303 fJ and `compare.measure` on `build/extracted/agstix_inv_1.spice` gives 20.6300 fJ, and the test requires them within 5 % (`pytest tests/test_datasheet.py -s` at commit a4b13c2). The band leaves out a factor of 2 and either edge taken alone for the half cycle. A swap of `rise_power` and `fall_power` leaves the energy as it is, which is why `make check-edges` checks their difference.

The data sheets of the four cells are committed in `doc/datasheets/`, and `make datasheets` writes them again after the views change.

## Second extraction

signoff extracts each cell with Magic, and that netlist is the one we characterise. `make extraction` extracts every built cell a second time with klayout-pex, using its 2.5D engine in CC mode and the IHP SG13G2 support that klayout-pex ships, and `python -m agstix.extraction` compares the two. klayout-pex's own LVS must match each cell to its CDL, given with one M line per finger, and its cross-reference names the buffers' inner net. The klayout-pex netlist is rewritten with the schematic's ports and names into `build/pex/CELL/CELL.spice`, and the characteriser measures it and Magic's netlist at the reference point, at typ and slow. `reports/extraction.md` gives the wiring capacitance of A, the output and the inner net, and of the whole cell, from each extraction, the rise and fall delays and output slews of each netlist, the hand checks of agstix_inv_1 at typ against the built typical Liberty, and the edge difference of every cell at typ and slow.

The same target extracts every cell and its kit partners once more with Magic, through `signoff/resistance.toml`, which sets `parasitics = "rc"`. `signoff extract signoff/resistance.toml --to build/resistance` writes these netlists apart from signoff's own, because the characteriser and the sign-off checks use the netlists without resistance. Its part of the report, written by `agstix/resistance.py`, sets each cell's rise and fall delay at its reference point, with and without resistance, beside its partners' at the same load.

## Sizing study

`make study` chooses the sizes in `cells/library.yaml`. For each cell it looks for the least energy per output transition that still meets the cell's rows against its kit partner (see "Comparison with the kit"), and it writes `reports/sizing/CELL.md` with a plot of energy against delay in `reports/sizing/CELL.svg`. It is not part of CI, and its last run took 19 minutes with seven ngspice jobs at a time (`STUDY_JOBS=7`). It rewrites the `stages` and `sizing` of each cell in the table, after which the cells are built again. signoff extracts against the committed CDL, so the new CDL is copied into `views/cdl/` after `make cells`, and `make build`, `make sweep` and `make views` follow.

| Axis | Values |
|---|---|
| P/N ratio Wp/Wn of an inverter | 1.0 to 3.0 in steps of 0.1 |
| P/N ratio of a buffer, the same in both stages | 1.2 to 2.6 in steps of 0.2 |
| Taper of a buffer, output stage over first stage in total width | 2, 2.5, 3, 3.5, 4, 5 and 6 |
| Output NMOS width per unit of drive | from 500 nm up in steps of 40 nm, then two halvings, on a 10 nm grid |

For each ratio, and for a buffer each taper, the sweep finds the least output NMOS width that meets the drive and slew rows at typ and slow, with the partner driving the cell's own reference load. Among these points it keeps the one of least energy at typ whose capacitance row, and for the clock buffer the clock row, also holds. A size that the stick step cannot fold, such as an N finger under the 0.30 um that holds a contact, is passed over as too small. The chosen point is then drawn, extracted through `signoff/study.toml` into `build/study/`, simulated again, and grown by 10 nm of NMOS per unit of drive until every row but energy holds on the extracted netlist. The partners are simulated on signoff's extraction in `build/extracted/` with the same deck.

The sweep simulates a netlist of its own, which `agstix/estimate.py` writes in the form of signoff's extraction. Each drawn finger is a device of its own with `ng=1` and `pre_layout=0`, because the kit's models divide the fringe capacitance by `ng` and would otherwise understate the input capacitance. Each finger's drain and source take the diffusion that the compactor places, and a region between two fingers is split between them as Magic splits it. Wiring between each pair of nets is a constant plus a term per gate column of each stage. The terms are fitted by least squares to signoff's extraction of the inverters at drives 1 to 16 and the buffers at drives 2 to 16, drawn at the kit's ratio with a taper of 4, which `make study` draws and extracts first. At the chosen points the estimate and the extraction agree within 0.4 % in delay and energy and within 1.1 % in input capacitance (`make study` at commit 827016fcd9ba).

| Cell | Wp/Wn | Taper | Stages Wp/Wn (um) | Energy against the partner | Slower delay against the partner, typ and slow | Baseline Wp/Wn = 2: energy and delay at typ against the partner |
|---|---|---|---|---|---|---|
| agstix_inv_1 | 1.70 | | 1.12 / 0.66 | 1.0 % less | 0.996 and 0.996 | 2.9 % more, 0.914 |
| agstix_inv_6 | 1.70 | | 8.88 / 5.24 | 2.0 % less | 0.997 and 0.996 | 3.2 % less, 1.060 |
| agstix_buf_6 | 1.60 | 3 | 3.24 / 2.02, then 9.72 / 6.08 | 0.5 % less | 0.999 and 0.996 | 6.2 % less, 1.188 |
| agstix_clkbuf_8 | 1.60 | 3 | 3.20 / 2.00, then 9.60 / 6.00 | 0.6 % less | 0.997 and 0.998 | 0.8 % more, 1.058 |

The sizes are those of the study's run at commit 827016fcd9ba, each on signoff's extraction of the chosen cell with the partner on the same load, and none needed a step up. The baseline is the Wp/Wn = 2 for primitive gates of the Virginia Tech VLSI for Telecommunication Laboratory's standard cell guideline (Section II, "Recommended Settings and Sizes for Standard Cell Layouts") at the kit's 0.74 um of NMOS per unit of drive, with a buffer's starting taper of 4. It uses more energy than the partner in agstix_inv_1 and agstix_clkbuf_8, mostly through its larger input capacitance, and less in the drive-6 cells only because it is 6 % and 19 % slower than the kit's drive 8. An inverter's energy is nine tenths in its load, so its saving comes from a narrower NMOS and less input capacitance, which the study can afford because the partner's falling delay is well below its rising delay. agstix_inv_6 therefore keeps nearly sg13g2_inv_8's 8.96 um of PMOS with 5.24 um of NMOS against 5.92 um. agstix_buf_6 has an output stage a little wider than sg13g2_buf_8's 8.96 / 5.92 um and a larger first stage, a taper of 3 against the kit's 2.67, which makes it as fast with less input capacitance. The margins are small, 0.5 % in the buffers' energy and under 0.1 % in agstix_buf_6's delay at typ, so a layout change that adds capacitance can undo a win, and the spec rows catch that on every run.

## Comparison with the kit

Each cell must use less energy than the kit cell that it replaces, at no worse delay. `agstix compare CELL` simulates the cell and its kit partner in the characteriser's deck at the reference point, an input slew of 96.6 ps and a load of N x 23.4 fF, the reference load of the cell, which the kit cell drives as well. Both run on signoff's extraction in `build/extracted/`, and `make extract` extracts the partners and lower partners of the table there as well. No kit figure is taken from the kit's Liberty. The energy per output transition is half of one output cycle, which is the energy drawn from VDD less leakage, plus C_in V^2 for the driver of the input pin. `agstix/compare.py` holds the figures, the rows and the win, and the command, the spec rows and `make compare` all use them.

| Row | Figure, cell over partner | Limit | Corners |
|---|---|---|---|
| Drive | slower of the rising and falling delay | at most 1 | typ and slow |
| Slew | slower output slew | at most 1 | typ and slow |
| Capacitance | input capacitance | at most 1 | typ and slow |
| Energy | energy per output transition | below 1 | typ |
| Clock (agstix_clkbuf_8) | rising against falling delay of the cell itself, as a share of the faster, with a straight 96.6 ps input ramp on both edges | at most 5 % | typ and slow |

A cell wins where, at typ, its energy is strictly below its partner's and its delay is no higher, so a cell equal to its partner does not win, and at least two thirds of the cells must win. A cell of a drive between the kit's, such as 6, is held to the larger partner, which drives the cell's own load as well, so agstix_inv_6 must be as fast as sg13g2_inv_8 on 140.4 fF and ends up nearly as large. Per unit of drive it is then larger than its partner, so rows of input capacitance and energy per unit of drive, with the partner on its own load, cannot hold beside a win on the same load, and the library has no such rows. agstix_inv_6 has 1.23 times the input capacitance of sg13g2_inv_8 per unit of drive and 1.04 times its energy, and agstix_buf_6 1.26 and 1.07 times those of sg13g2_buf_8 (the cells from `make study` at commit 827016fcd9ba, the partners on 8 x 23.4 fF from `make compare` at commit 130d135d3077). The command also prints the next lower kit drive on the same load as a second column. `--kit` names any kit cell of the same function instead, and a clock buffer is compared with the kit's buffers. The kit cell then drives the cell's load as well. `--corners` takes the corners of `signoff/agstix.limits.toml` (typ and slow by default), and `--jobs` the number of ngspice runs at a time. A bad name, a missing or garbled netlist and a failed or unreadable simulation each stop the command with one line on stderr.

signoff judges the same rows through one `[[bench]]` per cell in `signoff/agstix.toml`, named `compare_inv_6` and so on, and the `[[spec]]` rows `inv_6_drive`, `inv_6_slew`, `inv_6_capacitance`, `inv_6_energy`, `inv_6_win` and `clkbuf_8_clock`. The goal `win_share` adds up the four win rows and holds the share of winning cells to two thirds. The bench's command is `agstix compare agstix_inv_6 --bench`, which signoff runs once per corner. It simulates the cell on the netlist in `$SIGNOFF_NETLIST` and the partner on `build/extracted/PARTNER.spice`, both under `$SIGNOFF_HEADER` in place of the decks' own model library and temperature, and runs in `$SIGNOFF_DIR`. It prints `delay_ratio`, `slew_ratio`, `capacitance_ratio`, `energy_ratio`, `energy_lower` (1 where the energy is strictly lower), `win` (1 where the energy is strictly lower and the delay no higher), `spread_pct` for a clock cell, and the raw figures of both cells in ps, fF, fJ and pW as `name = number` lines. A missing `SIGNOFF_` variable, a missing partner netlist or a failed simulation makes it exit non-zero. `signoff sim signoff/agstix.toml compare_inv_6` runs one bench by hand. The energy row is stated at typ alone, where the cells are sized for least energy at 1.2 V.

`make compare` writes `reports/compare.md`, the proof table. It gives each cell against its partner and its lower partner on the same load, with the win, the share of winning cells, every cell that does not win, the rows at both corners and the raw figures, and names the commit that it ran at. At the studied sizes all four cells meet every row and win at typ, a share of 1.00 (`make compare` at commit 0ada902f9031). On the same load the drive-6 cells are a third faster than their lower partners and use more energy, 1.094 times sg13g2_inv_4's for agstix_inv_6 and 1.166 times sg13g2_buf_4's for agstix_buf_6, which the second column shows and no row judges.

## Planted faults

Ten planted faults show that the checks catch what they must, and nine of them are caught today. Each is a patch under `tests/faults/` with a `[[fault]]` entry in `signoff/agstix.toml`, and signoff's faults check applies it to a copy of the project, never to the project itself.

| Fault | What the patch does | Caught by |
|---|---|---|
| `stale_views` | widens agstix_inv_6's NMOS in the cell table and leaves the committed views as they were | rebuilt |
| `rule_spacing` | lowers Cnt.f by 5 nm in the committed rule table, which `make cells` reads as it stands | drc |
| `buf_inner_cut` | stops agstix_buf_6's inner strap short of the P-row drains in the drawing step | lvs of agstix_buf_6 |
| `finger_width` | narrows one inner finger of agstix_buf_6's output PMOS by 100 nm after the stick step's check | lvs of agstix_buf_6 |
| `stick_gap` | stops the ordering from turning the follower row's fingers | the stick step's own gap check, through `make check-stick` |
| `via_enclosure` | lowers V1.c by 5 nm in the committed rule table, which makes every signal bar 0.20 um tall | `make check-pins`, on every signal pin |
| `via_endcap` | lowers V1.c1 by 5 nm, which makes the pin bars 0.70 um long | not caught at the present sizes, and listed in `signoff/pending` |
| `via_width` | lowers V1.a by 10 nm, which makes every signal bar 0.20 um tall and the pin bars 0.70 um long | `make check-pins`, on every signal pin |
| `buf_taper` | gives agstix_buf_6 back its starting first stage of 1.68 / 1.11 um, in the cell table and the committed CDL alike | the spec row `buf_6_drive` |
| `inv_ratio` | sizes agstix_inv_6 at Wp/Wn = 2 with the kit's NMOS width, 8.88 / 4.44 um, in the cell table and the committed CDL alike | the spec row `inv_6_drive` |

The cells hold no Via1, so none of the drawn checks can see the three Via1 faults. A bar 0.70 um long has room for a pad centred anywhere along the Metal2 pitch except in a 10 nm window, so it fails only where one of the seven offsets puts a track in that window. At the present sizes no signal bar of the four cells lies that way, so the cells patched by `via_endcap` can still be reached at every offset, and `make check-pins` passes them, as it should. The fault stays in the list, and `signoff/pending` names it until a cell's bar lies in that window again.

signoff runs only lvs on the finger-width fault's copy, so `doc/design_review.rst` records a run of drc on such a copy as well, where the narrowed finger stays clean. The two sizing faults change the table and the CDL together, so that LVS and extraction pass and only the spec rows can see the slower cell. `reports/budget.md` gives the time that the faults add to `signoff run`.

## Repository

| Folder | Holds |
|---|---|
| `agstix/` | the package: command line, rule table, template, netlist, stick, compactor, drawing, LEF, Via1 access check, `synth`, characteriser, comparison with the kit, sizing study and its netlist estimate, Liberty reader, Verilog writer, data sheets, second extraction, hand checks, and the sweep, parasitics and budget reports |
| `cells/` | `library.yaml`, the cell table, and the Hdl21 generators |
| `rules/` | `sg13g2.yaml`, generated by `agstix rules` |
| `views/` | committed copies of the CDL, LEF and Verilog views |
| `lib/` | committed copies of the Liberty files |
| `signoff/` | `agstix.toml`, `cell.toml`, `sweep.toml`, `resistance.toml`, `study.toml`, the locked `agstix.limits.toml`, and `pending` |
| `reports/` | `budget.md`, `sweep.md`, `parasitics.md`, `extraction.md`, `compare.md`, `sizing/` |
| `doc/` | `design_review.rst`, and `datasheets/`, which `make datasheets` writes |
| `tests/` | unit tests, `cases/` (our own inputs), `fixtures/`, `faults/` |
