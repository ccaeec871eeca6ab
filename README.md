# Axstil

Axstil is a standard-cell library for IHP SG13G2 and a study of static logic
styles for low-power 1.2 V datapaths. It reproduces the logic-style comparison
of Kontiala, Kuulusa and Nurmi ("Comparison of Static Logic Styles for
Low-Voltage Digital Design") on the kit's sg13_lv_nmos and sg13_lv_pmos
devices and adds standby leakage, which the paper did not report.

Every cell is drawn by the package's own PCells (library AXSTIL) on klayout.db
from a hand-written CDL that holds its device sizes, checked by the kit's DRC
and LVS through `signoff`, extracted, characterised with the project's own
ngspice runs, and placed and routed by OpenROAD in a block beside the kit's
own cells.

## 1. Cells

The cells of the library are listed in the table below. The area is the
`lvs` figure of `signoff run signoff/axstil.toml`.

| cell | style | height | inputs | outputs | area (um2) |
|---|---|---|---|---|---|
| axs_nand2_scmos_1 | SCMOS | 1 row | A B | Y = !(A&B) | 7.2576 |
| axs_and2_dcvsl_1 | DCVSL | 1 row | A A_N B B_N | X = A&B, Y = !(A&B) | 12.701 |
| axs_and2_dcvspg_1 | DCVSPG | 1 row | A A_N B B_N | X = A&B, Y = !(A&B) | 36.288 |
| axs_and2_ppcl_1 | PPCL | 1 row | A A_N B B_N | X = A&B, Y = !(A&B) | 23.587 |
| axs_nand2_pseudo_1 | pseudo-NMOS | 1 row | A B | Y = !(A&B) | 9.072 |
| axs_fa_scmos_1 | SCMOS | 2 rows | A B CI | S CO | 83.462 |
| axs_fa_dcvsl_1 | DCVSL | 2 rows | A A_N B B_N CI CI_N | S S_N CO CO_N | 119.75 |
| axs_fa_dcvspg_1 | DCVSPG | 2 rows | A A_N B B_N CI CI_N | S S_N CO CO_N | 174.18 |
| axs_fa_ppcl_1 | PPCL | 2 rows | A A_N B B_N CI CI_N | S S_N CO CO_N | 188.70 |
| axs_fa_pseudo_1 | pseudo-NMOS | 2 rows | A B CI | S CO | 108.86 |

A differential cell takes both rails of every input and gives both rails of
every output, and its inputs must be complementary. The DCVSPG pass networks
draw their output charge from the nets at their sources, so each pin of a
DCVSPG cell drives only one inverter of the cell, and a pin is a gate load
as in every other style. Each full adder gives
CO = AB + BCi + ACi and S = ABCi + !CO(A+B+Ci) from eight gates of its own
style. The kit's reference adder, eight NAND2 or NOR2 and three inverters of
sg13g2_stdcell, takes 74.39 um2.

Single-height cells sit on the kit's CoreSite (0.48 x 3.78 um) with VSS at
the bottom and VDD at the top, and abut sg13g2_stdcell cells. The full adders
are double height on DoubleHeightSite (0.48 x 7.56 um, `lef/axstil_sites.lef`)
with VSS on both outer rails and VDD in the middle, and are legal in R0 and
MX. In a block, DoubleHeightSite rows are added with
`initialize_floorplan -additional_sites`, and each must start on an R0
CoreSite row. Every cell may be placed under the power straps, because no
Metal2 or Metal3 lies near a rail. The templates, gate layouts and routing
tracks are described in `doc/cells.rst`.

## 2. Sizes

Sizes live only in the CDL files (`cells/*.cdl`, and `cells/gates/` for the
NOR2, the inverters and the DCVSPG pass network that other cells include). An adder includes its gates'
CDL files, so one edit resizes a gate and every adder built from it. At the
default sizes every NMOS is 0.30 um wide and no PMOS is wider than 0.90 um,
after the paper's rule, and the ratioed loads are 0.30 um wide, 0.30 um long
in the differential styles and 1.00 um long in pseudo-NMOS.

The sizes that each generator draws are given in the table below, every
device in one finger and on the 0.005 um grid. A ratioed gate grows by whole
sites as its loads grow longer, and `doc/cells.rst` gives the limits that
depend on two sizes at once.

| generator | NMOS W (um) | PMOS W (um) | L (um) |
|---|---|---|---|
| SCMOS NAND2, NOR2 and inverter | 0.30 to 0.74 | 0.30 to 1.12 | 0.13 |
| axs_and2_dcvsl_1 | 0.30 to 0.74 | loads 0.30 to 1.12 | NMOS 0.13, loads 0.13 to 1.00 |
| DCVSPG pass network | 0.30 to 0.74 | loads 0.30 to 0.80 | NMOS 0.13, loads 0.13 to 1.00 |
| axs_and2_ppcl_1 | 0.30 to 0.53 | loads 0.30 to 0.70 | NMOS 0.13, loads 0.13 to 1.00 |
| pseudo-NMOS NAND2, NOR2 and inverter | 0.30 to 0.74 | load 0.30 to 1.12 | NMOS 0.13, load 0.13 to 1.00 |
| every full adder and the DCVSPG gate | as its gates | as its gates | as its gates |

A size outside these ranges, or off the grid, stops `make gds` with the CDL
file and the device named, then the cell that included it, and every layout
built from that CDL is deleted, so no later step reads a stale one. The sized
variants under `tests/cases/sizing/` are drawn by the same generators and
checked in CI by `signoff/sizing.toml`.

## 3. Views

Every view is built under `build/` and copied into its committed folder by
`make views`. The committed views must equal the built ones, which
`signoff run` holds them to. The views are listed in the table below.

| view | committed | written by |
|---|---|---|
| schematic | `cells/NAME.cdl` | hand |
| layout | none (`build/gds/NAME.gds`) | `axstil gds` |
| LEF abstract | `lef/NAME.lef` | `axstil lef`, from the GDS |
| Liberty, per corner | `lib/axstil_typ_1p20V_25C.lib`, `lib/axstil_slow_1p08V_125C.lib` | `axstil characterise` |
| Verilog with specify delays | `verilog/NAME.v` | `axstil verilog`, from the typical Liberty |
| datasheet | `doc/datasheets/NAME.rst` | `axstil datasheet` |
| study report | `doc/report/` | `axstil study` and `axstil standby` |

The Liberty files are characterised on the netlists that `signoff extract`
writes, at typ_1p20V_25C (tt, 1.20 V, 25 C) and slow_1p08V_125C (ss,
1.08 V, 125 C), on the kit's index values and thresholds, with every input
driven by one stated edge shape taken from a kit inverter. The edge is
declared in both Liberty files as a `normalized_driver_waveform`. The method,
its cost and its cross-checks are described in `doc/characterisation.rst`.

## 4. Commands

The two commands are:

    make         # cells, views, level benches, carry chains and the routed block
    make test    # the build, the sized variants, unit tests and signoff run

`.ci/run` installs what it needs, runs `make test` and prints the wall time of
every stage and `signoff/pending`. The `axstil` command has the steps of the
build as subcommands, listed in the table below.

| command | does |
|---|---|
| `axstil gds`, `axstil lef` | layout and abstract of each cell |
| `axstil characterise` | Liberty at both sign-off corners |
| `axstil verilog`, `axstil datasheet` | behavioural views and datasheets |
| `axstil levels` | level benches of the ratioed cells at four corners |
| `axstil count`, `axstil tracks` | transistor counts, and the routing tracks each cell blocks |
| `axstil chain --crosscheck` | the carry-chain testbench, timed against OpenSTA |
| `axstil standby` | standby current of every legal state at both corners |
| `axstil parking` | parking state of every cell, parking vector of every style's 16-bit adder, break-even idle time |
| `python -m axstil.parkcheck` | whole 4-bit adders at their parking and worst vectors, and the move energy, in ngspice |
| `make montecarlo SAMPLES=N` | Monte Carlo samples of the standby current under mismatch and process spread, outside CI (`axstil montecarlo --check` in CI) |
| `axstil study` | the supply sweep of every style and the study report |
| `axstil balance` | load ratio of every complementary pair in the routed block |
| `axstil kitdrive CELL` | a cell driven by two sg13g2_inv_1 at 20 and 100 fF, OpenSTA against ngspice (a sign-off `[[spec]]` row) |

The PCells appear in KLayout's library browser as AXSTIL when KLayout starts
with `KLAYOUT_PATH=$PWD/klayout KLAYOUT_PYTHONPATH=$PWD` from the repository.

## 5. Tools

The tools below must be installed. `.ci/run` installs the Python packages into
`build/venv` and the Debian packages that are missing. The environment must
set `PDK_ROOT` to the folder that holds `ihp-sg13g2` and `FLOW_HOME` to the
`flow` folder of OpenROAD-flow-scripts.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, Liberty, logic and routed-block checks |
| KLayout Python module (`klayout`) | layouts, PCells, LEF |
| ngspice 45 | characterisation, level benches, standby and the study |
| Magic, Netgen | called by `signoff` for extraction and LVS |
| OpenROAD-flow-scripts, OpenROAD | the routed block |
| OpenSTA (`sta`), Yosys | timing cross-checks and Liberty reading |
| pytest | unit tests |

Sign-off is the command `signoff run signoff/axstil.toml`. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending`, the one list of open
work, which also holds every cell, study row and fault of the specification
that is not built yet. No release is cut while it holds a row.

## 6. Results

The results are kept in the documents listed in the table below. Each names
the command and the input digest of the run that made its figures.

| document | contents |
|---|---|
| `doc/report/report.rst` | ripple delay, power, PDP and PDD2P of every style over the supply sweep, both floors, area, the routed chains, the paper's findings judged on SG13G2, standby current, and the parking vectors of the 16-bit adders |
| `doc/datasheets/NAME.rst` | function, pins, transistor count, area, capacitance, delay, standby current and parking state of one cell |
| `doc/characterisation.rst` | the characterisation method, its convergence, cost and cross-checks |
| `doc/montecarlo/montecarlo.rst` | spread of the standby current and of the style ranking under mismatch and process variation, with every sample in `samples.csv` |
| `doc/cells.rst` | templates, gate layouts, size limits, tracks and transistor counts |
| `doc/block.rst` | the routed block, its floorplan and its results |
| `doc/design_review.rst` | the design review findings with the test or run that covers each |

## 7. Repository

The folders are listed in the table below.

| path | contents |
|---|---|
| `axstil/` | the package: `tech.py`, `pcells/`, `cells/`, `lef.py`, `characterise/`, `liberty.py`, `verilog.py`, `datasheet.py`, `standby.py`, `study/`, `cli.py` |
| `cells/` | hand-written CDL, one file per cell, and `cells/gates/` |
| `lef/`, `lib/`, `verilog/` | committed views |
| `benches/` | SPICE benches of the sign-off `[[bench]]` and `[[spec]]` rows |
| `flow/block/` | ORFS design of the routed block, its netlist written by `axstil/block.py` |
| `signoff/` | `axstil.toml`, the locked `axstil.limits.toml`, `sizing.toml`, `pending` |
| `tests/` | pytest tests, `tests/cases/` own inputs, `tests/fixtures/` files from elsewhere, `tests/faults/` planted faults |
| `doc/` | design documents, datasheets and the study report |

Layer numbers and rule values are read at run time from the kit: metal layers
and purposes from `sg13g2.map`, front-end layers from `sg13g2.lyp` and rule
values from the DRC deck's `sg13g2_tech_default.json`.
