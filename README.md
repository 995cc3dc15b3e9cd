# agstix

agstix turns a transistor netlist, written as an Hdl21 module on ihp-hdl21's `sg13_lv_nmos` and `sg13_lv_pmos`, into a standard cell for IHP SG13G2 in the kit's 3.78 um rows. Each cell is folded into a stick diagram of two device rows, compacted from rule values read out of the kit, drawn with KLayout's Python module, and written as GDS, CDL and LEF. The cells abut the kit's own sg13g2_stdcell cells, tie their own wells as the kit's cells do, and are judged by `signoff` in the kit's DRC and LVS.

The library starts with inverters, buffers and clock buffers that are to be sized for least switching energy at 1.2 V, followed by NAND, NOR and AOI gates. Today it holds two drawn cells at starting sizes; `signoff/pending` lists everything that is still open.

| Cell | Function | Drive | Width | Wp / Wn (um) | Kit partner |
|---|---|---:|---:|---|---|
| agstix_inv_1 | Y = !A | 1 | 1.44 um (3 sites) | 1.12 / 0.74, one finger | sg13g2_inv_1 |
| agstix_inv_6 | Y = !A | 6 | 3.84 um (8 sites) | 6.72 / 4.44, six fingers | sg13g2_inv_8 (sg13g2_inv_4 below) |

The sizes are the kit's own ratio times the drive, kept until the sizing study replaces them. The widths come from the build recorded in `reports/budget.md`.

## Getting started

On a fresh machine of this kind (Debian with the kit under `$PDK_ROOT` and the EDA tools on `PATH`), two commands do all the set-up and the work:

```
make all     # creates .venv, builds every cell into build/, copies the views into views/
make test    # builds from the committed tables, runs the unit tests and signoff run
```

`make setup` alone creates `.venv` from `requirements.txt` with Debian's `/usr/bin/python3.11` (packages `python3.11` and `python3.11-venv`); every target that needs the environment depends on it. `.ci/run` is what CI calls: it installs those apt packages, runs `make test` and prints `signoff/pending`.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality and the later model checks |
| KLayout, Magic, Netgen, ngspice | called by `signoff`; ngspice also runs the netlist tests |
| Python 3.11 with hdl21 7.0, ihp-hdl21 7.0, klayout, gdstk, numpy, PyYAML, pytest | every agstix command, in `.venv` |

Only a run of `signoff run signoff/agstix.toml` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is on the pending list, which is where the library stands today. agstix has no check command of its own. The check that a user would run on a freshly built library is

```
signoff run signoff/agstix.toml --only drc,abutment,lvs,lef,original,pex
```

The plan names vlsirtools for netlists. vlsirtools 7.0 has no CDL writer, so the CDL view is Hdl21's SPICE export with a `*.PININFO` line added after the port list. matplotlib and klayout-pex are not installed yet, because nothing uses them before characterisation.

## The flow

Every step writes under `build/`. `make build` runs the steps below for every cell in `cells/library.yaml`.

| Step | Command | Writes |
|---|---|---|
| Rules | `agstix rules --kit $PDK_ROOT/ihp-sg13g2 -o build/rules/sg13g2.yaml` | a fresh rule table, which a unit test compares with the committed `rules/sg13g2.yaml` |
| Netlist | `agstix netlist inv_6` | `build/views/cdl/agstix_inv_6.cdl` |
| Stick | `agstix stick inv --drive 6 --show` | prints the stick diagram |
| Build | `agstix build inv_1 inv_6` | `build/gds/CELL.gds`, `build/views/cdl/CELL.cdl`, `build/views/lef/CELL.lef` |
| Extract | `signoff extract signoff/agstix.toml CELL` | `build/extracted/CELL.spice` |
| Views | `make views` | copies the built CDL and LEF into `views/` |

The compactor reads only the committed rule table. `make views` is run by hand before a commit and never by `make build` or `make test`, so that signoff's rebuilt check compares the committed views with the ones CI has just built. A change to the cell table that is committed without its views fails that check.

The stick diagram of a cell can be printed in the terminal:

```
$ .venv/bin/agstix stick inv --drive 6 --show
agstix_inv_6: 6 columns, 0 diffusion breaks, finger widths in um
           A           A             A           A             A           A
P  VDD  [1.120]  Y  [1.120]  VDD  [1.120]  Y  [1.120]  VDD  [1.120]  Y  [1.120]  VDD
N  VSS  [0.740]  Y  [0.740]  VSS  [0.740]  Y  [0.740]  VSS  [0.740]  Y  [0.740]  VSS
```

## Layout

The row template in `agstix/template.py` places the rails, ties, NWell and pSD where the kit's sg13g2_inv_1 has them. It derives the device rows from the rule table (NMOS Activ between 0.48 um and 1.44 um, PMOS Activ between 2.06 um and 3.30 um), so the widest finger is 0.96 um in the N row and 1.24 um in the P row. Devices wider than that are folded into an even number of fingers, which puts the output on shared inner drains. Gates share one poly line across both rows and are joined by a poly bar between them.

Signal wiring is on Metal1 only and stays at least half of M1.b from the cell's sides. The input pin is a bar on the tech-LEF track at y = 1.68 um over the gate contacts. The output joins its drains with bars on the tracks at 1.26 um and 2.10 um and a strap between them. Each signal pin has a bar of at least 0.71 um, which holds a Via1 on one of the router's Metal2 tracks (0.42 um apart) wherever the cell is placed.

## Repository

| Folder | Holds |
|---|---|
| `agstix/` | the package: command line, rule table, template, netlist, stick, compactor, drawing, LEF |
| `cells/` | `library.yaml`, the cell table, and the Hdl21 generators |
| `rules/` | `sg13g2.yaml`, generated by `agstix rules` |
| `views/` | committed copies of the CDL and LEF views |
| `signoff/` | `agstix.toml`, the locked `agstix.limits.toml`, and `pending` |
| `reports/` | `budget.md` |
| `doc/` | `design_review.rst` |
| `tests/` | unit tests, `cases/` (our own inputs), `fixtures/`, `faults/` |
