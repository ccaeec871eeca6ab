.. ----------------------------------------------------------------------
.. cells.rst    Cell templates, gate layouts and size ranges
.. ----------------------------------------------------------------------

===========
Cell design
===========

1. Templates
============

The single-height template is the kit's CoreSite row (0.48 x 3.78 um).
Metal1 rails of 0.44 um carry VSS at y = 0 and VDD at y = 3.78 um. A p+ tap
under VSS and an n+ tap under VDD run along the cell width, and the NWell, the
pSD bands and the rails lie at the heights of the kit's own cells, so the
cells abut sg13g2_stdcell cells. The NMOS stand on a band 0.50 um above the
VSS rail and the PMOS hang from a band 3.30 um above it. Gate contacts, pins
and wiring are placed in the channel between them from the device geometry,
and a gate that needs more room takes whole sites more, which its LEF states.

The full adders use the double-height template: two rows of 3.78 um, the
upper one mirrored, so VSS runs on both outer Metal1 rails and VDD on the
shared rail in the middle, with one NWell around it and taps under all three
rails. Their site is DoubleHeightSite (0.48 x 7.56 um) in
``lef/axstil_sites.lef``.

An adder may be placed under the block's TopMetal1 straps, whose via stacks
drop onto every Metal1 rail. No Metal2 lies within 0.355 um and no Metal3
within 0.31 um of a rail centre. Each row routes its own nets in Metal3
tracks at 0.41 um pitch against the rail bands, with one Metal2 column down
to each pin. A net that spans both rows crosses the middle rail in GatPoly,
between two contacted heads, through a gap in the n+ tap. The SCMOS adder has
four such crossings and the differential adders eight, and the generator adds
spare sites between the gates until the crossings fit. The ports of an adder
are its gates' Metal1 pins together with the Metal2 and Metal3 that join
them.

2. Gates
========

The DCVSL gate stacks its input contacts, the GatPoly of one cross-coupled
load and the contact of the other between the NMOS and the loads, so a wide
NMOS leaves room for narrower loads only.

The DCVSPG pass network passes A and B to X, and A_N and B_N to Y, through
NMOS gated by B and B_N, and restores the high level with the cross-coupled
loads of the DCVSL gate. Its two pass pairs lie side by side, the gates of B
and of B_N are joined in GatPoly, one join over the other, and every input
reaches a diffusion column 0.51 um from the next. Five poly rows lie between
the NMOS and the loads. Because its inputs carry the output charge, the
DCVSPG gate and full adder place one SCMOS inverter behind each pin, and the
inverter of a pin drives the opposite rail of the network (A_N drives IA). The
gate is one row of four inverters and the network, routed in Metal2 and
Metal3 as an adder row is.

The PPCL gate drives each output both ways through NMOS. A and B in series
pass VDD to X and VSS to Y, and A_N and B_N in parallel pass VSS to X and VDD
to Y, while the cross-coupled loads of the DCVSL gate restore the high level
that an NMOS passes a threshold below VDD. The pull-down NMOS stand on the
NMOS band and the push-up NMOS in a second strip above them, in the PMOS half
of the row, on the same four GatPoly fingers, so every input is one finger
with one contact between the strips. The NWell and the pSD band are cut away
0.31 um around the upper strip (NW.d), and the cut must end 0.24 um below the
n+ tie under the VDD rail (NW.e). The loads sit in the NWell right of the
cut, and X and Y join their strips under them, Y partly through the GatPoly
of the gY load.

A pseudo-NMOS gate has the NMOS of the SCMOS gate and one PMOS load whose
gate is held at VSS. The load keeps W at 0.30 um and takes L = 1.00 um,
because at L = 0.13 um no load gives a NAND2 a low level within 10% of VSS
(27% of VDD at typ_1p20V_25C with W = 0.15 um), and 0.30/0.50 um gave 10.7%
at sf_1p08V_125C. The load's gate reaches VSS through a contact above the
input contacts and Metal1 to an NMOS VSS strap.

Each adder includes its gates' own CDL files (``cells/gates/`` holds the NOR2
and inverter of the SCMOS and pseudo-NMOS adders and the DCVSPG pass network),
so a resized gate resizes its adder. It implements Cout = AB + BCi + ACi and Sum = ABCi +
not(Co)(A+B+Ci) through the eight functions P = AB, Q = A+B, R = Q Ci,
CO = P+R, T = P Ci, U = Q+Ci, V = not(CO) U and S = T+V. The SCMOS and
pseudo-NMOS adders make them from NAND2, NOR2 and inverters, and each
differential adder from eight AND/NAND gates, OR being the same gate on
swapped rails. The carry path from CI to CO is two gates in every style, behind the input
inverter in DCVSPG.

3. Size limits
==============

The limits of each generator beyond the range table of the README are given
in the table below. They come from the layout rules named, and every limit
has a refusal test just past it in ``tests/test_generators.py``.

==================  =====================================================  ==================================
gate                limit                                                  cause
==================  =====================================================  ==================================
axs_and2_dcvsl_1    loads up to 1.12 um wide at NMOS 0.40 um, 1.02 um at    three poly rows between NMOS and
                    0.50 um, 0.97 um at 0.60 um, 0.81 um at 0.74 um          loads
DCVSPG network      loads up to 0.80 um wide at NMOS 0.30 um, 0.63 um at    five poly rows between NMOS and
                    0.50 um, 0.57 um at 0.60 um, 0.39 um at 0.74 um          loads
axs_and2_ppcl_1     NMOS up to 0.53 um                                     NWell cut around the upper strip
                                                                           (NW.d, NW.e)
axs_and2_ppcl_1     loads up to 0.70 um wide at NMOS 0.30 um, 0.60 um at    loads reach the gX head and the X
                    0.50 um                                                 wiring
==================  =====================================================  ==================================

Longer loads widen the ratioed gates by whole sites. The sites of the PPCL
gate against its load length are given in the table below.

==============  =====
load L (um)     sites
==============  =====
0.13 to 0.135   12
0.14 to 0.375   13
0.38 to 0.615   14
0.62 to 0.855   15
0.86 to 1.00    16
==============  =====

The DCVSL gate takes 10 sites at a load length of 1.00 um, and the
pseudo-NMOS NAND2 takes 5 sites with its 1.00 um load.

4. Tracks and counts
====================

``axstil tracks`` gives, for each cell, its Metal2 columns and Metal3 rows and
the block's routing tracks they touch (Metal2 at 0.48 um pitch, Metal3 at
0.42 um pitch as in the kit's tech LEF, fewest and most over every placement
of the cell on the track grid). The table below was printed by
``axstil tracks --lef lef``.

==================  ==============  =====================  ===========  =====================
cell                Metal2 columns  Metal2 tracks touched  Metal3 rows  Metal3 tracks touched
==================  ==============  =====================  ===========  =====================
axs_nand2_scmos_1   0               0 of 5                 0            0 of 10
axs_and2_dcvsl_1    0               0 of 8                 0            0 of 10
axs_fa_scmos_1      20              22 to 23 of 24         11           13 to 15 of 19
axs_fa_dcvsl_1      29              32 to 33 of 34         15           15 to 18 of 19
axs_and2_dcvspg_1   8               10 to 15 of 21         2            3 to 4 of 10
axs_fa_dcvspg_1     38              46 to 48 of 49         15           15 to 18 of 19
axs_and2_ppcl_1     0               0 of 14                0            0 of 10
axs_fa_ppcl_1       32              37 to 44 of 53         14           15 to 17 of 19
axs_nand2_pseudo_1  0               0 of 6                 0            0 of 10
axs_fa_pseudo_1     21              25 to 28 of 31         10           12 to 14 of 19
==================  ==============  =====================  ===========  =====================

``axstil count`` prints the transistors of every cell. The adders are given in
the table below beside the totals of Table 1 of the paper, for comparison
only.

===============  ====  ====  =====  ==============
cell             NMOS  PMOS  total  paper, Table 1
===============  ====  ====  =====  ==============
axs_fa_scmos_1   19    19    38     40
axs_fa_dcvsl_1   32    16    48     54
axs_fa_dcvspg_1  38    22    60     60
axs_fa_ppcl_1    64    16    80     92
axs_fa_pseudo_1  19    11    30     29
===============  ====  ====  =====  ==============

5. Level benches and sized variants
===================================

``make levels`` runs the ratioed cells' level benches (``benches/levels_*.sp``)
on the extracted netlists at both sign-off corners and at sf_1p08V_125C and
fs_1p32V_m40C, and writes the tables to ``build/levels/``. Every output of
every legal input state must settle within 10% of its rail, starting from the
opposite output state. The same benches are ``[[spec]]`` rows of the
sign-off at the two sign-off corners.

``make sizing-signoff`` draws the sized variants under ``tests/cases/sizing/``
(each an existing cell at other sizes, under its own name) with the same
generators and runs the drawn checks of ``signoff/sizing.toml`` on them. The
variants are no library cells, so they have no Liberty, Verilog or place in
the block, and the run ends SIGNOFF PARTIAL.
