# Axstil

Axstil is a standard-cell library for IHP SG13G2 and a study of static logic
styles for low-power 1.2 V datapaths. It reproduces the logic-style comparison
of Kontiala, Kuulusa and Nurmi ("Comparison of Static Logic Styles for
Low-Voltage Digital Design") on the kit's sg13_lv_nmos and sg13_lv_pmos devices
and adds standby leakage, which the paper did not report.

Every cell is drawn by the package's own PCells (library AXSTIL) on klayout.db,
from a hand-written CDL that holds its device sizes. The layouts are checked by
the kit's DRC and LVS through `signoff`, extracted, and characterised with the
project's own ngspice runs.

## 1. Set-up

The two commands are:

    make         # cells, views, level benches, carry chains and the routed block
    make test    # the build, the sized variants, unit tests, and signoff run

`make views` copies the built LEF, Liberty, Verilog and datasheets from
`build/` into the committed folders. The committed views must equal the built
ones, so they are copied and committed after every change.

`.ci/run` builds a virtual environment, runs `make test` and prints the wall
time of every stage. The stage times of two runs on clean clones, with an
empty HOME and held to two cores (`CI=true HOME=$(mktemp -d) taskset -c 0,1
bash .ci/run`), are given in the table below in seconds. The run of 274dfd8
failed only the rebuilt check, on the input digest of the study report.

| stage | 274dfd8 | 8be9d3e |
|---|---|---|
| install | 19 | 17 |
| layout, extraction, level benches | 75 | 74 |
| sized variants | 217 | 237 |
| characterisation | 1203 | 1083 |
| routed block and balance | 220 | 200 |
| study | 454 | 352 |
| unit tests | 101 | 81 |
| sign-off | 738 | 836 |
| total | 3032 | 2885 |

## 2. Tools

The tools below must be installed. `.ci/run` installs the Python packages into
`build/venv` and the Debian packages that are missing.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, Liberty and routed-block checks |
| KLayout Python module (`klayout`) | layouts, PCells, LEF |
| ngspice 45 | characterisation and the study |
| Magic, Netgen | called by `signoff` for extraction and LVS |
| OpenROAD-flow-scripts (`$FLOW_HOME`), OpenROAD | the routed block |
| OpenSTA (`sta`) | the ripple-delay cross-check |
| pytest | unit tests |

The environment must set `PDK_ROOT` to the folder that holds `ihp-sg13g2` and
`FLOW_HOME` to the `flow` folder of OpenROAD-flow-scripts.

Sign-off is the command `signoff run signoff/axstil.toml`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, which is the one list of open
work. It also holds, under `axstil-spec:` keys, every cell, study row and fault
that is not built yet, and no release is cut while it holds a row.

## 3. Library

The cells built so far are listed in the table below.

| cell | style | height | inputs | outputs | area (um2) |
|---|---|---|---|---|---|
| axs_nand2_scmos_1 | SCMOS | 1 row | A B | Y = !(A&B) | 7.2576 |
| axs_and2_dcvsl_1 | DCVSL | 1 row | A A_N B B_N | X = A&B, Y = !(A&B) | 12.701 |
| axs_fa_scmos_1 | SCMOS | 2 rows | A B CI | S, CO | 83.462 |
| axs_fa_dcvsl_1 | DCVSL | 2 rows | A A_N B B_N CI CI_N | S S_N, CO CO_N | 119.75 |
| axs_and2_dcvspg_1 | DCVSPG | 1 row | A A_N B B_N | X = A&B, Y = !(A&B) | 14.515 |
| axs_fa_dcvspg_1 | DCVSPG | 2 rows | A A_N B B_N CI CI_N | S S_N, CO CO_N | 130.64 |
| axs_and2_ppcl_1 | PPCL | 1 row | A A_N B B_N | X = A&B, Y = !(A&B) | 23.587 |
| axs_fa_ppcl_1 | PPCL | 2 rows | A A_N B B_N CI CI_N | S S_N, CO CO_N | 188.70 |
| axs_nand2_pseudo_1 | pseudo-NMOS | 1 row | A B | Y = !(A&B) | 9.072 |
| axs_fa_pseudo_1 | pseudo-NMOS | 2 rows | A B CI | S, CO | 108.86 |

The area is the `lvs` figure of `signoff run signoff/axstil.toml`. The kit's
reference for an adder, eight NAND2 or NOR2 and three inverters of
sg13g2_stdcell, takes 74.39 um2.

The single-height template is the kit's CoreSite row (0.48 x 3.78 um). Metal1
rails of 0.44 um carry VSS at y = 0 and VDD at y = 3.78 um. A p+ tap under VSS
and an n+ tap under VDD run along the cell width, and the NWell, the pSD bands
and the rails lie at the heights of the kit's own cells, so the cells abut
sg13g2_stdcell cells. The NMOS stand on a band 0.50 um above the VSS rail and
the PMOS hang from a band 3.30 um above it, and the gate contacts, pins and
wiring are placed in the channel between them from the device geometry. A
gate that needs more room takes whole sites more, and its LEF states the new
size.

Sizes live only in the CDL files. At the default sizes every NMOS is 0.30 um
wide (the least contacted Activ) and no PMOS is wider than 0.90 um. The
cross-coupled loads of the DCVSL gate are 0.30 um wide with L = 0.30 um. The
sizes that each generator draws are given in the table below, every device in
one finger. A size outside them stops `make gds` with the cell, the device and
the limit named, and the cell's GDS is deleted.

| generator | NMOS W (um) | PMOS W (um) | L (um) |
|---|---|---|---|
| axs_nand2_scmos_1, and the NOR2 and inverter of the SCMOS adder | 0.30 to 0.74 | 0.30 to 1.12 | 0.13 |
| axs_and2_dcvsl_1 | 0.30 to 0.74 | loads 0.30 to 1.12 | NMOS 0.13, loads 0.13 to 1.00 |
| axs_and2_dcvspg_1 | 0.30 to 0.74 | loads 0.30 to 0.80 | NMOS 0.13, loads 0.13 to 1.00 |
| axs_and2_ppcl_1 | 0.30 to 0.53 | loads 0.30 to 0.70 | NMOS 0.13, loads 0.13 to 1.00 |
| axs_nand2_pseudo_1, and the NOR2 and inverter of the pseudo-NMOS adder | 0.30 to 0.74 | load 0.30 to 1.12 | NMOS 0.13, load 0.13 to 1.00 |
| every full adder | as its gates | as its gates | as its gates |

The DCVSL gate stacks its input contacts, the GatPoly of one cross-coupled
load and the contact of the other between the NMOS and the loads, so a wide
NMOS leaves room for narrower loads. Its loads may be up to 1.12 um wide at
NMOS 0.40 um, 1.02 um at 0.50 um, 0.97 um at 0.60 um and 0.81 um at 0.74 um.
Loads longer than 0.30 um widen the gate (10 sites at 1.00 um).

The DCVSPG gate passes A and B to X, and A_N and B_N to Y, through NMOS
gated by B and B_N, and restores the high level with the same cross-coupled
loads as the DCVSL gate. Its two pass pairs lie side by side, the gates of B
and of B_N are joined in GatPoly, one join over the other, and every input
reaches a diffusion column, so each input pin stands on its own column 0.51 um
from the next. Five poly rows lie between the NMOS and the loads, so its loads
may be up to 0.80 um wide at NMOS 0.30 um, 0.63 um at 0.50 um, 0.57 um at
0.60 um and 0.39 um at 0.74 um.

The PPCL gate drives each output both ways through NMOS: A and B in series
pass VDD to X and VSS to Y, and A_N and B_N in parallel pass VSS to X and
VDD to Y, with the cross-coupled loads of the DCVSL gate restoring the high
level that an NMOS passes a threshold below VDD. Each input thus drives a
pull-down and a push-up device. The pull-down NMOS stand on the NMOS band
and the push-up NMOS in a second strip above them, in the PMOS half of the
row, on the same four GatPoly fingers, so that every input is one finger
with one contact between the strips. The NWell and the pSD band are cut away
0.31 um around the upper strip (NW.d), and the cut must end 0.24 um below
the n+ tie under the VDD rail (NW.e), so the two NMOS strips together allow
NMOS up to 0.53 um. The loads sit in the NWell right of the cut, and X and Y
join their strips under them, Y partly through the GatPoly of the gY load.
Wide loads reach down onto that wiring, so they may be up to 0.70 um wide at
NMOS 0.30 um and 0.60 um at 0.50 um. The gate takes 13 sites.

A pseudo-NMOS gate has the NMOS of the SCMOS gate and one PMOS load whose
gate is held at VSS. The load keeps W at 0.30 um and takes L = 1.00 um,
because at L = 0.13 um no load gives a NAND2 a low level within 10% of VSS
(27% of VDD at typ_1p20V_25C with W = 0.15 um) and 0.30/0.50 um gave 10.7% at
sf_1p08V_125C. The load's gate reaches VSS through a contact above the input
contacts and Metal1 to an NMOS VSS strap, and the long load takes the NAND2 to
5 sites.

The full adders use the double-height template: two rows of 3.78 um, the upper
one mirrored, so VSS runs on both outer Metal1 rails and VDD on the shared rail
in the middle, with one NWell around it and taps under all three rails. Their
site is DoubleHeightSite (0.48 x 7.56 um) in `lef/axstil_sites.lef`. Each adder
includes its gates' own CDL files (`cells/gates/` holds the NOR2 and inverter
of the SCMOS adder), so a resized gate resizes its adder, and it implements
Cout = AB + BCi + ACi and Sum = ABCi + not(Co)(A+B+Ci) through the eight
functions P = AB, Q = A+B, R = Q Ci, CO = P+R, T = P Ci, U = Q+Ci,
V = not(CO) U and S = T+V. The SCMOS adder makes them from NAND2, NOR2 and
inverters, and the DCVSL adder from eight AND/NAND gates, OR being the same
gate on swapped rails; the DCVSPG and PPCL adders are built as the DCVSL
one. The carry path from CI to CO is two gates in every style.

An adder may be placed under the block's TopMetal1 straps, whose via stacks
drop onto every Metal1 rail. No Metal2 lies within 0.355 um and no Metal3
within 0.31 um of a rail centre. Each row routes its own nets in Metal3 tracks
at 0.41 um pitch against the rail bands, with one Metal2 column down to each
pin. A net that spans both rows crosses the middle rail in GatPoly, between
two contacted heads, through a gap in the n+ tap. The SCMOS adder has four
such crossings and the differential adders eight, and the generator adds spare sites
between the gates until the crossings fit. The ports of an adder are its
gates' Metal1 pins together with the Metal2 and Metal3 that join them.

`axstil tracks` gives, for each cell, its Metal2 columns and Metal3 rows and
the block's routing tracks they touch (Metal2 at 0.48 um pitch, Metal3 at
0.42 um pitch as in the kit's tech LEF, fewest and most over every placement
of the cell on the track grid).
The table below was printed by `axstil tracks --lef lef`.

| cell | Metal2 columns | Metal2 tracks touched | Metal3 rows | Metal3 tracks touched |
|---|---|---|---|---|
| axs_nand2_scmos_1 | 0 | 0 of 5 | 0 | 0 of 10 |
| axs_and2_dcvsl_1 | 0 | 0 of 8 | 0 | 0 of 10 |
| axs_fa_scmos_1 | 20 | 22 to 23 of 24 | 11 | 13 to 15 of 19 |
| axs_fa_dcvsl_1 | 29 | 32 to 33 of 34 | 15 | 15 to 18 of 19 |
| axs_and2_dcvspg_1 | 0 | 0 of 9 | 0 | 0 of 10 |
| axs_fa_dcvspg_1 | 30 | 36 to 37 of 37 | 15 | 15 to 18 of 19 |
| axs_and2_ppcl_1 | 0 | 0 of 14 | 0 | 0 of 10 |
| axs_fa_ppcl_1 | 32 | 37 to 44 of 53 | 14 | 15 to 17 of 19 |
| axs_nand2_pseudo_1 | 0 | 0 of 6 | 0 | 0 of 10 |
| axs_fa_pseudo_1 | 21 | 25 to 28 of 31 | 10 | 12 to 14 of 19 |

`axstil count` prints the transistors of every cell. The adders are printed
beside the totals of Table 1 of the paper, for comparison only.

| cell | NMOS | PMOS | total | paper, Table 1 |
|---|---|---|---|---|
| axs_fa_scmos_1 | 19 | 19 | 38 | 40 |
| axs_fa_dcvsl_1 | 32 | 16 | 48 | 54 |
| axs_fa_dcvspg_1 | 32 | 16 | 48 | 60 |
| axs_fa_ppcl_1 | 64 | 16 | 80 | 92 |
| axs_fa_pseudo_1 | 19 | 11 | 30 | 29 |

`make levels` runs the ratioed cells' level benches (`benches/levels_*.sp`) on
the extracted netlists at both sign-off corners and writes the tables to
`build/levels/`. Every output of every legal input state must settle within 10%
of its rail, starting from the opposite output state. The same benches are
`[[spec]]` rows of the sign-off.

`make sizing-signoff` draws the sized variants under `tests/cases/sizing/`
(each an existing cell at other sizes, under its own name) with the same
generators and runs the drawn checks of `signoff/sizing.toml` on them. The
variants are no library cells, so they have no Liberty, Verilog or place in
the block, and the run ends SIGNOFF PARTIAL.

## 4. Views and characterisation

Every view is built under `build/` and copied by `make views` into the folder
that is committed. The views are listed in the table below.

| view | committed | written by |
|---|---|---|
| LEF abstract | `lef/NAME.lef` | `axstil lef`, from the GDS |
| Liberty, one file per corner | `lib/axstil_CORNER.lib` | `axstil characterise` |
| Verilog with specify delays | `verilog/NAME.v` | `axstil verilog`, from the typical Liberty |
| datasheet | `doc/datasheets/NAME.rst` | `axstil datasheet` |

`axstil characterise` runs ngspice on the
netlists" to "Pin capacitance is the charge of the input source over the
swing." The table of views above them stays as it is. -->

`axstil characterise` runs ngspice on the netlists that `signoff extract`
writes, at typ_1p20V_25C and slow_1p08V_125C, with the kit's thresholds (delay
at 50%, slew from 20% to 80%) and index values. Single-height cells use the
kit's 7 x 7 grid and double-height cells a 5 x 5 subset. A differential pair
(A with A_N) switches in one run with opposite edges, and every output of the
cell carries the same load in that run.

Every input edge has the same shape, scaled to each index slew. It was taken
once from a chain of sg13g2_inv_1 at typ_1p20V_25C, at the output of the
second inverter where the third loads it, as the mean of its rising edge and
its mirrored falling edge. The edge lasts 3.98 slews from 0% to 100%, 0.80 of
them before its 50% point, and a falling edge is the mirror of the rising
one. `python3 -m axstil.characterise.edge` writes it to
`axstil/characterise/edge.csv` and prints the same points as `[models]
waveform` of `signoff/axstil.toml`, so the arcs check of `signoff run` drives
the cells with the same edge. `tests/test_edge.py` holds the two files to each
other and to a fresh run of the chain.

One run toggles an input up and down at one grid point and measures every
output that responds. An arc has no `when`, so its tables must be those of its
slowest sensitising side state. Every sensitising side state is first probed
at the fastest and the slowest slew with the smallest and the largest load. A
probe holds its step to a hundredth of the run, which puts its delays within
1.7% of a measured run (table of probe runs below). Side states within 1% of
the slowest count as tied, so a kept state can stand for a tied one that is
up to about 2.7% slower at that point. A probe first lasts 4 ns plus 250 ns
per pF of load after each edge, and one whose outputs have not settled is run
again four times longer. Its settling time is interpolated between the samples
on either side of the band, so a long probe does not lengthen the runs sized
from it. The fewest side states that hold one of every tie at every probe
point are kept for each input and swept over the whole grid, and where an arc
keeps more than one, each point takes the one with the larger delay. Each
swept run takes its settling time from the probes of its own side state,
interpolated in slew and load and multiplied by 1.5. Every output must have
settled within 1% of VDD of its `.op` level (a rail, except in ratioed cells)
before the next edge, or the run is repeated alone at twice the time.

A measured run uses Gear with its step held to a 250th of the run and a
charge tolerance (chgtol) of 1e-16 C, so that the truncation error of the
small internal and load capacitors sets the step on every fast edge. The
load current that the energy takes off is the load capacitor's own current
(`@c_y[i]`), solved at the same time points as the supplies. A run has
one ngspice thread and its own folder under `build/char/`. Runs of one side
state share an ngspice process, about 500 transistors times runs to a
process, and
a process pool as wide as `nproc` takes the jobs of every cell and corner in
three rounds (standby, probes, sweeps), largest first. Results are written in
a fixed order and are identical on a repeat.

Switching energy is the energy that VDD delivers in each half-cycle. VSS, at
0 V, delivers none, and the energy of an input source is left to its driver,
which pays for it through the pin capacitance of this cell. VDD times the
charge of every rising load is taken off, except for the charge that an input
hands a load through a pass device, and never faster than VDD delivers at the
time. A rising input pushes the charge of the PMOS gates it drives into VDD,
which delivers it again on the falling edge, so each half is credited with
the input's charge times the PMOS share of the gate area it drives. The
standby current of each state is taken out with the state changing at the
input's 50% point, as a power tool takes it, but never more static charge
than went from VDD through to VSS in that half, because the static current of
a ratioed cell builds up only as its output falls and a heavy load starves
the pull-down of a slow input. The rest is shared equally among the outputs
that switched, so a power tool that adds the tables of every switching output
counts it once. An edge energy under 1 aJ is written as 0. The entries found
there lie below 0.002 aJ, what is left of supply and load energies of at least
1 fJ, and their last digits changed between runs of the characteriser in
different folders. Leakage is the power of VDD and every input source from an
`.op` of each legal input state. Pin capacitance is the charge of the input
source over the swing.

Rise and fall pin capacitance are the charge that the input source delivers
over its own rising and its own falling edge, over the swing. They are taken at
the middle slew and the smallest load, where the outputs move within the input
edge, so a pin carries its whole Miller charge and a pass-gate input the least
of the load that it passes on.

The cost of characterising the four cells of the first release at both
corners on two cores is given in the table below. Each row is one run of the
characteriser for axs_nand2_scmos_1, axs_and2_dcvsl_1, axs_fa_scmos_1 and
axs_fa_dcvsl_1 with a pool of 2, held to two cores by `taskset`, on the
project machine while other jobs ran on its other cores. The first is the
characteriser before the stated edge (straight ramps, one process per probe
point), the second the stated edge with a thousandth of the run as the step
and the default chgtol, and the third the method above at commit 8be9d3e
(`axstil.characterise.__main__.run` with its Liberty written outside
`build/`, beside a CI run and a sign-off run).

| characteriser | measured runs | probe runs | ngspice processes | time (s) |
|---|---|---|---|---|
| straight ramps, probes measured | 1497 | (in the measured runs) | 591 | 845 |
| stated edge, step of a thousandth | 1042 | 349 | 277 | 644 |
| step of a 250th, chgtol 1e-16 C | 1042 | 233 | 142 | 420 |

The budget of 6 minutes is still not met. A measured run of a full adder
takes 0.8 to 2.2 s of one core and a probe about as much, because with the
charge tolerance the truncation error, not the step limit, sets most of
their time points. The ten cells took 2530 measured runs and 601 probe runs
in 378 ngspice processes, 252 s on 8 cores in a `make -j3 views`, and 1198 s
and 1079 s on 2 cores in the CI runs of 274dfd8 and 8be9d3e (section 1),
against 1909 s before.

The convergence of the method is given in the table below, as the largest
difference of any delay (over 10 ps), slew or energy (over 1 fJ) entry from
a run of the same points and windows at a 4000th of the run, over every
kept side state at typ_1p20V_25C. It was printed by `python3 -m
axstil.convergence steps typ_1p20V_25C CELL...`.

| cell | delay (%) | slew (%) | energy (%) | run of the largest energy difference |
|---|---|---|---|---|
| axs_nand2_scmos_1 | 0.87 | 1.26 | 0.27 | A_B1_2.5074_0.0234 half 2 |
| axs_and2_dcvsl_1 | 0.50 | 1.54 | 0.82 | A_B1_2.5074_0.001 half 1 |
| axs_and2_dcvspg_1 | 1.09 | 1.34 | 3.23 | A_B1_0.0186_0.3 half 1 |
| axs_and2_ppcl_1 | 0.28 | 1.07 | 0.60 | A_B1_0.0186_0.3 half 2 |
| axs_nand2_pseudo_1 | 0.42 | 1.03 | 0.27 | A_B1_0.6408_0.039 half 2 |
| axs_fa_scmos_1 | 0.24 | 2.14 | 0.28 | CI_A0B1_2.5074_0.3 half 2 |
| axs_fa_dcvsl_1 | 0.38 | 1.90 | 0.52 | CI_A0B1_2.5074_0.001 half 2 |
| axs_fa_dcvspg_1 | 0.24 | 2.17 | 0.59 | B_A1CI1_0.0186_0.3 half 1 |
| axs_fa_ppcl_1 | 0.19 | 1.39 | 0.38 | CI_A0B1_0.174_0.3 half 1 |
| axs_fa_pseudo_1 | 0.43 | 2.27 | 7.05 | A_B0CI0_2.5074_0.18 half 2 |

The probes are compared in the same way with measured runs at the four probe
points of every side state, by `python3 -m axstil.convergence probes`, in
the table below.

| cell | delay, typ_1p20V_25C (%) | delay, slow_1p08V_125C (%) | slew, typ / slow (%) |
|---|---|---|---|
| axs_nand2_scmos_1 | 0.98 | 0.70 | 1.38 / 1.29 |
| axs_and2_dcvsl_1 | 0.30 | 0.42 | 0.96 / 1.21 |
| axs_and2_dcvspg_1 | 0.27 | 0.15 | 0.71 / 0.61 |
| axs_and2_ppcl_1 | 0.50 | 0.55 | 0.72 / 0.71 |
| axs_nand2_pseudo_1 | 0.55 | 0.37 | 1.12 / 1.13 |
| axs_fa_scmos_1 | 0.87 | 0.47 | 1.52 / 1.42 |
| axs_fa_dcvsl_1 | 0.30 | 0.37 | 0.93 / 1.03 |
| axs_fa_dcvspg_1 | 1.66 | 1.52 | 0.95 / 0.99 |
| axs_fa_ppcl_1 | 0.11 | 0.17 | 0.82 / 1.06 |
| axs_fa_pseudo_1 | 0.39 | 0.35 | 0.95 / 2.03 |

The largest delay difference, 1.66% in the DCVSPG adder, lies at the fastest
slew and the smallest load, where a probe's first guess is longest against
the edge. A tie window of 2% was tried and let a faster side state stand for
a slower one: a B to CO_N table of axs_fa_dcvsl_1 fell by 2.1% against the
window of 1%, so the window stays at 1%.

`tests/test_energy.py` simulates one grid point of a cell alone in a deck of
its own, with the stated edge, integrates there what VDD, VSS and every input
source deliver, and requires each edge of the table within 10%. The results
of the same lone decks and characteriser points, printed from the helpers of
`tests/test_energy.py` on the method above, are given in the table below. The same tests
apply `tests/faults/energy_edge_swap.patch` (rise_power and fall_power
exchanged), `tests/faults/energy_half_swap.patch` (the two halves of a run
exchanged) and `tests/faults/capacitance_swap.patch` (rise and fall pin
capacitance exchanged) to a copy of the package, and each copy must fail.

| cell | point (ns, pF) | figure | lone deck | table |
|---|---|---|---|---|
| axs_nand2_scmos_1, A to Y | 0.0186, 0.001 | fall_power (fJ) | 3.137 | 3.136 |
| axs_nand2_scmos_1, A to Y | 0.0186, 0.001 | rise_power (fJ) | 0.8962 | 0.8962 |
| axs_and2_dcvsl_1, A to X and Y | 0.0186, 0.0648 | X rise, Y fall (fJ) | 41.04 | 40.95 |
| axs_and2_dcvsl_1, A to X and Y | 0.0186, 0.0648 | X fall, Y rise (fJ) | 26.82 | 26.84 |
| axs_and2_dcvsl_1, A | 0.3294, 0.001 | rise_capacitance (fF) | 1.166 | 1.168 |
| axs_and2_dcvsl_1, A | 0.3294, 0.001 | fall_capacitance (fF) | 1.167 | 1.167 |
| axs_and2_dcvspg_1, B_N | 0.3294, 0.001 | rise_capacitance (fF) | 3.209 | 3.206 |
| axs_and2_dcvspg_1, B_N | 0.3294, 0.001 | fall_capacitance (fF) | 1.473 | 1.475 |

No energy entry of `lib/` is negative (none of 7936, against 163 of the 2976
of the first-release cells with the characteriser before the stated edge). The
change of every table against the Liberty of the previous method (step of a
thousandth, default chgtol, load current from the output's slope) is given
per cell in the table below, as the median and the largest change of the delay
tables (cell_rise and cell_fall) and the median change of the transition and
energy tables, in %, at typ_1p20V_25C and, after the slash, slow_1p08V_125C.

| cell | delay, median | delay, largest | transition, median | energy, median |
|---|---|---|---|---|
| axs_nand2_scmos_1 | 0.03 / 0.02 | 0.78 / 1.05 | 0.19 / 0.20 | 0.11 / 0.08 |
| axs_and2_dcvsl_1 | 0.05 / 0.06 | 0.38 / 0.45 | 0.14 / 0.15 | 0.12 / 0.13 |
| axs_fa_scmos_1 | 0.03 / 0.04 | 0.44 / 0.38 | 0.08 / 0.07 | 0.16 / 0.17 |
| axs_fa_dcvsl_1 | 0.08 / 0.11 | 0.57 / 0.63 | 0.23 / 0.27 | 0.18 / 0.23 |
| axs_and2_dcvspg_1 | 0.05 / 0.05 | 1.03 / 1.41 | 0.12 / 0.10 | 0.29 / 0.35 |
| axs_fa_dcvspg_1 | 0.03 / 0.04 | 0.26 / 0.24 | 0.07 / 0.07 | 0.10 / 0.12 |
| axs_and2_ppcl_1 | 0.04 / 0.04 | 0.22 / 0.23 | 0.09 / 0.07 | 0.06 / 0.08 |
| axs_fa_ppcl_1 | 0.09 / 0.10 | 0.29 / 0.36 | 0.10 / 0.10 | 0.11 / 0.14 |
| axs_nand2_pseudo_1 | 0.02 / 0.02 | 4.32 / 7.96 | 0.20 / 0.20 | 100.00 / 100.00 |
| axs_fa_pseudo_1 | 0.04 / 0.03 | 0.33 / 0.44 | 0.07 / 0.06 | 0.47 / 0.54 |

In axs_nand2_pseudo_1, 117 of the 196 energy entries at typ_1p20V_25C and 110
at slow_1p08V_125C fell from as much as 0.93 fJ to below 0.002 aJ, and are
now written as 0. In those
halves VDD delivers only the load's charge and the through current, which is
taken out as static charge, and the earlier entries were the remainder of the
slope-derived load current. The largest delay changes of that cell (4.3% and
8.0%) are in its cell_rise entries of -7.6 and -2.7 ps.

A whole `signoff run signoff/axstil.toml` on the views of the ten cells
passes every item of these checks (arcs 858, liberty 118, logic 97).

## 5. Carry-chain testbench

`axstil chain` runs the paper's testbench (its Fig. 2b) on the extracted
netlists at typ_1p20V_25C: four full adders of one style chained from CO to CI,
A high and B low in every adder, the first CI driven by an ideal 50 ps edge
(20% to 80%), and 20 fF on every output of every adder, complement rails
included. The ripple delay runs from CI of the first adder at 50% of VDD to CO
of the fourth at 50%, for the rising and the falling carry, and the larger of
the two is reported. The kit reference is the same adder built from
sg13g2_nand2_1, sg13g2_nor2_1 and sg13g2_inv_1, simulated from the netlists
that `signoff extract` writes for those kit cells, without wiring between them.

`make crosscheck` runs the bench and times the SCMOS chain in OpenSTA with the
project's typical Liberty, the same input edge and the same loads. Each edge
must agree with ngspice within 15%, rising with rising and falling with
falling. The two edges of the SCMOS chain differ by more than 30%, so a bench
that swaps them fails. The planted patch `tests/faults/chain_edge_swap.patch`
does exactly that, and `tests/test_chain.py` and the sign-off fault run apply
it to a copy.

## 6. Logic-style study

`axstil study` (`make study`) runs the carry-chain testbench of section 5 for the five
styles and the kit reference on the extracted netlists at tt and 25 C, with the supply
lowered from 1.20 V in steps of 0.05 V, down to 0.40 V at most. It writes
`build/doc/report/report.rst` with `sweep.csv`, `floors.csv` and SVG plots of ripple delay,
power, PDP and PDD2P against supply, as they are and normalised to SCMOS. `make views`
copies them to `doc/report/`, which `[[rebuilt]]` holds to the rebuilt files. The report
names its command and its input digest, and includes the standby tables of `axstil standby`.

### 6.1 Method

Each supply runs at one bench period of the ladder 20 ns x 2^k (k = 0 to 8), the shortest
one at least four times the ripple delay expected from the supply above, lengthened until
every output is within 10% of VDD of its logically right rail at the end of each half
period. The bench period enters no power figure. The energy per cycle is what VDD and every
input source deliver over one full period of CI, less the static power of each carry state
over its half period, and the static power comes from an `.op` of the chain in both carry
states. Average power is the energy per cycle at 10 MHz, stated once in
`axstil/study/sweep.py` and in the report, plus the static power. PDP and PDD2P are that
power times the ripple delay and its square.

The level floor is the lowest supply at which the `.op` gives valid levels in both carry
states, and the speed floor the lowest at which the chain settles within 5120 ns. Each is
bracketed by the failing step below it and checked once more there and at the floor, the
level floor by a DC transfer curve of the style's gate and the speed floor by a run of the
chain at 5120 ns. A style that fails at 1.20 V stops the run with an error.

The routed delay is taken from `build/block/6_final.odb`. OpenROAD extracts the block with
`IHP_rcx_patterns.rules` and writes its SPEF and netlist, and the study builds each chain
from them and the extracted cells with both rails of every stage. Its inputs are driven at
their driving pins by the bench's sources, so the routed column differs from the ideal one
by the wiring only. A style whose adders are not in the block is reported as missing.

The cross-checks are listed in the table below.

| check | method | limit |
|---|---|---|
| routed SCMOS chain | write_path_spice's decks from the same SPEF against the study's deck without loads, edge by edge | 5% |
| SCMOS chain power at 1.20 V | C V^2 f over every net that the two `.op` states set apart: loads, extracted capacitors, gate and junction capacitance | 30% |
| OpenSTA power of the DCVSL adder | `report_power` of the typical Liberty against one adder run at exactly 10 MHz | 30% |
| power ratio SCMOS/DCVSL at 1.20 V | against their ratio of energy per cycle | 1% |

`tests/test_study.py` breaks each of them with a copy: `tests/faults/study_power_double.patch`
(energy counted twice) fails the hand calculation, `study_ladder_power.patch` (power at each
run's bench period) fails the ratio, a Liberty copy with the DCVSL adder's internal power
doubled fails the OpenSTA check, and `chain_edge_swap.patch` fails the write_path_spice check.

### 6.2 Results

The figures in the table below come from a run of `axstil study` (inputs 62addf322e46) on the
routed block that `make block` built from the netlist of section 7.1 with all five styles.
Delays are at 1.20 V.

| style | ripple (ps) | routed (ps) | level floor (V) | speed floor (V) | lowest PDP (fJ) | at (V) | area (um2) |
|---|---|---|---|---|---|---|---|
| SCMOS | 2023.5 | 2112.5 | 0.40 or lower | 0.40 or lower | 9.191 | 1.20 | 83.46 |
| DCVSL | 9152.2 | 9370.6 | 0.40 or lower | 0.65 (0.60 fails) | 155.3 | 1.20 | 119.75 |
| DCVSPG | 11294.7 | 12097.6 | 0.40 or lower | 0.50 (0.45 fails) | 127.4 | 1.20 | 130.64 |
| PPCL | 6157.8 | 6336.7 | 0.40 or lower | 0.45 (0.40 fails) | 71.72 | 1.20 | 188.70 |
| pseudo-NMOS | 8053.8 | 8573.9 | 0.60 (0.55 fails) | 0.60 (0.55 fails) | 692.2 | 0.60 | 108.86 |
| kit reference | 854.5 | 961.4 | 0.40 or lower | 0.40 or lower | 3.739 | 1.20 | 74.39 |

In the same run the routed SCMOS chain agreed with write_path_spice within +1.51% (rising)
and +0.31% (falling), the SCMOS chain power of 4.542 uW was 7.8% below the hand calculation
of 4.926 uW, OpenSTA gave 3.132 uW for the DCVSL adder against 3.718 uW from its supply
energy (-15.8%), and the SCMOS/DCVSL power ratio matched the energy ratio within 0.04%.
Every floor agreed with its second method. The run was part of a `make -j3 views` that took
12 min 34 s on 8 cores. The ideal columns are those of the run before the block took the
kit's track pitches, to the tenth of a ps, and only the routed column moved with the new
routing.

## 7. Routed block

`make block` places and routes `flow/block/` with OpenROAD-flow-scripts on the
ihp-sg13g2 platform and copies `6_final.odb` and `6_final.gds` to
`build/block/`, where `signoff` checks them under `[routed]`. The cells' LEF,
Liberty and GDS come from `build/`.

### 7.1 Netlist

The structural netlist `flow/block/block.v` is written by
`python3 -m axstil.block` (or `make flow/block/block.v`) and is not edited by
hand. It is taken as synthesised (SYNTH_NETLIST_FILES), and every instance is
kept as written. Its parts are listed in the table below.

| part | instances | cells |
|---|---|---|
| paper carry chain, one per style | STYLE_fa0 to STYLE_fa3, STYLE_inv_* | the style's full adder, sg13g2_inv_1 |
| kit SCMOS reference chain | ref0_* to ref3_* | sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_inv_1 |
| 16-bit ripple-carry adder, one per style | STYLE16_fa0 to STYLE16_fa15, STYLE16_inv_* | the style's full adder, sg13g2_inv_1 |
| single gates | scmos_nand, dcvsl_and, dcvspg_and, ppcl_and, pseudo_nand, STYLE_inv_and_* | each style's gate, sg13g2_inv_1 |

STYLE is scmos, dcvsl, dcvspg, ppcl or pseudo, and the inverters belong to the
three differential styles only.

Every chain carries from CO to CI, and a differential chain also from CO_N to
CI_N. Kit inverters drive the complement inputs A_N and B_N of every
differential cell and CI_N of the first adder in a chain. Each logic style is
one row of `STYLES` in `axstil/block.py`, which names its gate and its full
adder, and the row adds both chains and the gate of that style. The block
holds 281 instances, of which 105 are Axstil cells (20 of each full adder and
one of each gate).

### 7.2 Floorplan and power grid

The core is sized for 63% utilisation, which comes to 66% once the core is
snapped to whole sites and rows, and PLACE_DENSITY is 0.60. At 0.70 the
block with the PPCL adders did not route: in one run the detailed router
left a DCVSL carry shorted to the VSS via stack of a strap after 64
iterations, and at 60% utilisation another run left a Metal2 sliver (M2.a). The floorplan adds
DoubleHeightSite rows (ADDITIONAL_SITES). Such a row has VSS on its outer
rails only when it starts on an R0 CoreSite row, so `flow/block/check_rows.tcl`
stops the flow after the floorplan when a DoubleHeightSite row starts anywhere
else, or when there is none. Detailed placement improvement (ENABLE_DPO) moves
the double-height adders without error and stays on. FILL_CELLS holds fill
cells only, because the kit's decap cells break rule M1.b.

The routing tracks are those of the kit's tech LEF (`flow/block/make_tracks.tcl`:
Metal2 at 0.48 um, Metal1 and Metal3 at 0.42 um), where the platform file of
the installed ORFS swaps the two pitches. On that grid a site is one Metal2
track and a row nine Metal3 tracks, so every placement of a master has the
same pin access, and the detailed router takes the pin access that global
routing found (`-no_pin_access` in DETAILED_ROUTE_ARGS). Pin access of the
block took 32 s, where the platform grid gave 167 unique instances and
about 6 minutes, twice.

The platform's PDN is used unchanged. Its ring lies in the 17.5 um core
margin, and its TopMetal1 straps (2.2 um wide at a 75.6 um pitch) drop via
stacks to the Metal1 rails. A core of 85 um holds one strap of each net, and the present core of 147 um
holds two. No
placement blockage is set, so cells are placed under the straps. The full
adders keep every Metal2 at least 0.355 um and every Metal3 at least 0.31 um
from each rail centre, and cross their middle VDD rail in GatPoly, so the via
stacks do not meet their wiring. The adders' LEF lists their Via1 and Via2
cuts as obstructions, so the router keeps its own vias clear of them.

### 7.3 Results

The figures in the table below come from a run of `make block` (NUM_CORES=2,
OpenROAD 26Q2) on the netlist of section 7.1 with all five adder styles, the
LEF and GDS of `build/` and the typical Liberty.

| figure | value |
|---|---|
| die | 182.5 x 182.5 um |
| core | 146.9 x 143.6 um, 21,098 um2 |
| cell area | 13,822 um2, fill left out |
| core utilisation | 66% |
| Axstil cells under a TopMetal1 strap | 52 of 105 |
| of which axs_fa_scmos_1 | 8 |
| of which axs_fa_dcvsl_1 | 9 |
| of which axs_fa_dcvspg_1 | 12 |
| of which axs_fa_ppcl_1 | 17 |
| of which axs_fa_pseudo_1 | 6 |
| routed wirelength | 22,386 um |
| detailed-route iterations | 7 (0 violations after the last) |
| flow wall time | 2 min 44 s, in `make -j3 views` on 8 cores |

A cell counts as under a strap when its bounding box overlaps the x span of a
TopMetal1 special wire. The count is made by
`openroad -no_splash -exit flow/block/under_straps.tcl`, which reads
`build/block/6_final.odb` (or the database named in AXSTIL_ODB) and lists each
such instance with its strap. `signoff run signoff/axstil.toml --only routed`
passes on this run, with no violation in the kit's KLayout DRC and every
device matched by LVS. ORFS itself reports no short through the power grid,
so only this check shows one.

A port that an adder routes inside itself is offered to the block's router on
its Metal2 only, and its Metal1 and Metal3 are obstructions. In a run that
offered the in-cell Metal3 too, the router left a wire beside an in-cell
Metal3 row, 0.41 um from the next, that broke M3.b after 64 iterations, and
pin access took 387 s against 79 s.

### 7.4 Complementary loads

The differential cells' tables were measured with equal loads on both
outputs of a complementary pair, and their datasheets give the load ratio for
which the tables hold within 5%. `make balance` extracts the routed block with
OpenROAD and checks the load ratio of every complementary pair of every
DCVSL, DCVSPG and PPCL instance against that range. Pairs outside it fail
unless `signoff/pending` lists them. In the block of section 7.3, 3 of the 8
pairs of the DCVSL chain, 16 of the 32 of the DCVSL 16-bit adder, the DCVSL
gate's pair, 11 of the 41 PPCL pairs and 27 of the 41 DCVSPG pairs lie
outside, all listed.

## 8. Kit files

Layer numbers and rule values are read at run time from the kit. The metal
layers and their pin and text purposes come from `sg13g2.map`. That map has no
front-end layers (Activ, GatPoly, Cont, pSD, NWell) and names the boundary
DIEAREA, so these come from the kit's layer properties file `sg13g2.lyp`. Rule
values come from the DRC deck's `sg13g2_tech_default.json`.

## 9. Repository

The folders are listed in the table below.

| path | contents |
|---|---|
| `axstil/` | the package: `tech.py`, `pcells/`, `cells/`, `lef.py`, `characterise/`, `liberty.py`, `verilog.py`, `datasheet.py`, `cli.py` |
| `cells/` | hand-written CDL, one file per cell, and `cells/gates/` for the gates that only the adders use |
| `lef/`, `lib/`, `verilog/` | committed views |
| `benches/` | SPICE benches of the sign-off `[[bench]]` rows |
| `flow/block/` | ORFS design of the routed block, its netlist written by `axstil/block.py` |
| `signoff/` | `axstil.toml`, the locked `axstil.limits.toml`, `sizing.toml` for the sized variants, `pending` |
| `tests/` | pytest tests, `tests/cases/` own inputs (`tests/cases/sizing/` the sized variants), `tests/fixtures/` files from elsewhere, `tests/faults/` planted faults |
| `doc/` | design review table, datasheets and the study report |

The PCells appear in KLayout's library browser as AXSTIL when KLayout starts
with `KLAYOUT_PATH=$PWD/klayout KLAYOUT_PYTHONPATH=$PWD` from the repository.
