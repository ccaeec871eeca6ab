.. ----------------------------------------------------------------------
.. block.rst    Routed block of the library in OpenROAD
.. ----------------------------------------------------------------------

============
Routed block
============

1. Netlist
==========

``make block`` places and routes ``flow/block/`` with OpenROAD-flow-scripts
on the ihp-sg13g2 platform and copies ``6_final.odb`` and ``6_final.gds`` to
``build/block/``, where ``signoff`` checks them under ``[routed]``. The cells'
LEF, Liberty and GDS come from ``build/``. The structural netlist
``flow/block/block.v`` is written by ``python3 -m axstil.block`` from the
table of styles in ``axstil/library.py`` and is not edited by hand. It is
taken as synthesised (SYNTH_NETLIST_FILES), and every instance is kept as
written.

The parts of the netlist are listed in the table below. STYLE is scmos,
dcvsl, dcvspg, ppcl or pseudo, and the inverters belong to the three
differential styles only.

========================================  =============================================  ==============================================
part                                      instances                                      cells
========================================  =============================================  ==============================================
paper carry chain, one per style          STYLE_fa0 to STYLE_fa3, STYLE_inv_*            the style's full adder, sg13g2_inv_1
kit SCMOS reference chain                 ref0_* to ref3_*                               sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_inv_1
16-bit ripple-carry adder, one per style  STYLE16_fa0 to STYLE16_fa15, STYLE16_inv_*     the style's full adder, sg13g2_inv_1
single gates                              scmos_nand, dcvsl_and, dcvspg_and, ppcl_and,   each style's gate, sg13g2_inv_1
                                          pseudo_nand, STYLE_inv_and_*
========================================  =============================================  ==============================================

Every chain carries from CO to CI, and a differential chain also from CO_N to
CI_N. Kit inverters drive the complement inputs A_N and B_N of every
differential cell and CI_N of the first adder in a chain. The block holds 281
instances, of which 105 are Axstil cells (20 of each full adder and one of
each gate).

2. Floorplan and power grid
===========================

The core is sized for 63% utilisation, which comes to 65% once the core is
snapped to whole sites and rows, and PLACE_DENSITY is 0.60. The floorplan
adds DoubleHeightSite rows (ADDITIONAL_SITES). Such a row has VSS on its
outer rails only when it starts on an R0 CoreSite row, so
``flow/block/check_rows.tcl`` stops the flow after the floorplan when a
DoubleHeightSite row starts anywhere else, or when there is none. Detailed
placement improvement (ENABLE_DPO) moves the double-height adders without
error and stays on. FILL_CELLS holds fill cells only, because the kit's decap
cells break rule M1.b.

The routing tracks are those of the kit's tech LEF
(``flow/block/make_tracks.tcl``: Metal2 at 0.48 um, Metal1 and Metal3 at
0.42 um), because the platform file of the installed ORFS swaps the two
pitches. On that grid a site is one Metal2 track and a row nine Metal3
tracks, so every placement of a master has the same pin access, and the
detailed router takes the pin access that global routing found
(``-no_pin_access`` in DETAILED_ROUTE_ARGS).

The platform's PDN is used unchanged. Its ring lies in the 17.5 um core
margin, and its TopMetal1 straps (2.2 um wide at a 75.6 um pitch) drop via
stacks to the Metal1 rails. No placement blockage is set, so cells are placed
under the straps. The full adders keep every Metal2 at least 0.355 um and
every Metal3 at least 0.31 um from each rail centre and cross their middle
VDD rail in GatPoly, so the via stacks do not meet their wiring. The adders'
LEF lists their Via1 and Via2 cuts as obstructions, so the router keeps its
own vias clear of them, and a port that an adder routes inside itself is
offered to the router on its Metal2 only.

3. Results
==========

The figures in the table below come from the run of ``make block``
(NUM_CORES=2, OpenROAD 26Q2) whose routed chains ``doc/report/report.rst``
gives, under that report's input digest, on the netlist of section 1.

====================================  ==============================
figure                                value
====================================  ==============================
die                                   187.3 x 187.3 um
core                                  151.7 x 147.4 um, 22,361 um2
cell area, fill left out              14,604 um2
core utilisation                      65%
Axstil cells under a TopMetal1 strap  57 of 105
of which axs_fa_scmos_1               8
of which axs_fa_dcvsl_1               9
of which axs_fa_dcvspg_1              12
of which axs_fa_ppcl_1                17
of which axs_fa_pseudo_1              11
routed wirelength                     23,813 um
detailed-route iterations             4 (0 violations after the last)
====================================  ==============================

A cell counts as under a strap when its bounding box overlaps the x span of
a TopMetal1 special wire. The count is made by
``openroad -no_splash -exit flow/block/under_straps.tcl``, which reads
``build/block/6_final.odb`` (or the database named in AXSTIL_ODB) and lists
each such instance with its strap. ``signoff run``, check routed, runs the
kit's KLayout DRC and LVS on the routed block. ORFS itself reports no short
through the power grid, so only this check shows one.

4. Complementary loads
======================

The differential cells' tables were measured with equal loads on both
outputs of a complementary pair, and their datasheets give the load ratio for
which the tables hold within 5%. ``make balance`` extracts the routed block
with OpenROAD and checks the load ratio of every complementary pair of every
DCVSL, DCVSPG and PPCL instance against that range. Pairs outside it fail
unless ``signoff/pending`` lists them. The router does not match
complementary wires, so in the block of section 3 2 of the 8 pairs of the
DCVSL chain, 18 of the 32 of the DCVSL 16-bit adder, and 6 and 19 of the
PPCL chain and 16-bit adder lie outside their range of 0.9 to 1.1. The
DCVSPG adder's tables hold within 5% only at equal loads, so all 40 of its
pairs lie outside. Every such pair is listed. The pair of each lone
differential gate lies inside.
