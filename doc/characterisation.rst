.. ----------------------------------------------------------------------
.. characterisation.rst    Liberty characterisation method and its checks
.. ----------------------------------------------------------------------

================
Characterisation
================

1. Method
=========

``axstil characterise`` runs ngspice on the netlists that ``signoff extract``
writes, at typ_1p20V_25C and slow_1p08V_125C, with the kit's thresholds
(delay at 50%, slew from 20% to 80%) and index values. Single-height cells use
the kit's 7 x 7 grid and double-height cells a 5 x 5 subset (slew 0.0186,
0.174, 0.6408, 1.263 and 2.5074 ns, load 0.001, 0.039, 0.108, 0.18 and
0.3 pF). A differential pair (A with A_N) switches in one run with opposite
edges, and every output of the cell carries the same load in that run. The
timing arcs therefore start at the true input and hold when its complement
crosses 50% of VDD at the same moment. A complement that lags, for example
one made by an inverter, delays each output that it switches by that lag,
which a timing tool does not add.

One run toggles an input up and down at one grid point and measures every
output that responds. A timing arc has no ``when``, so its tables must be
those of its slowest sensitising side state. Every sensitising side state is
first probed at the fastest and the slowest slew with the smallest and the
largest load. Side states within 1% of the slowest count as tied. The fewest
side states that hold one of every tie at every probe point are kept for each
input and swept over the whole grid, and where an arc keeps more than one,
each point takes the one with the larger delay.

A probe first lasts 4 ns plus 250 ns per pF of load after each edge, and one
whose outputs have not settled is run again four times longer. Its settling
time is interpolated between the samples on either side of the band. Each
swept run takes its settling time from the probes of its own side state,
interpolated in slew and load and multiplied by 1.5. Every output must have
settled within 1% of VDD of its ``.op`` level (a rail, except in ratioed
cells) before the next edge, or the run is repeated alone at twice the time.

2. Input edge
=============

Every input edge has the same shape, scaled to each index slew. It was taken
once from a chain of sg13g2_inv_1 at typ_1p20V_25C, at the output of the
second inverter where the third loads it, as the mean of its rising edge and
its mirrored falling edge. The edge lasts 3.98 slews from 0% to 100%, 0.80 of
them before its 50% point, and a falling edge is the mirror of the rising
one. A straight ramp of the same slew made an inverter's delay and slew 10 to
19% fast near the diagonal of the table.

``python3 -m axstil.characterise.edge`` writes the edge to
``axstil/characterise/edge.csv`` and prints the same points as ``[models]
waveform`` of ``signoff/axstil.toml``, so the arcs check of ``signoff run``
drives the cells with the same edge. Both Liberty files declare it as a
``normalized_driver_waveform`` named ``axstil_edge`` that every input pin
names for both edges, so a timing tool that reads them drives the same edge
instead of a ramp. OpenSTA 3.1.0 uses it where it writes SPICE decks
(``write_path_spice``); its NLDM delays come from the tables alone.

3. Numerics
===========

A run is a PWL edge on the input, Gear integration, its step held to a 125th
of the run (a 50th in a probe) and a charge tolerance of 1e-16 C, so that the
truncation error of the small internal and load capacitors sets the step on
every fast edge. The step limit then binds only on slow slopes and settled
tails. Each run finds its operating point by gmin stepping at once
(``noopiter``), because a plain Newton start fails on an adder after 100
iterations. The load charge is the load capacitor's own current
(``@c_y[i]``), solved at the same time points as the supplies and integrated
over the same samples, so that both carry the same integration error.

A run has one ngspice thread and its own folder under ``build/char/``. Runs of
one input share an ngspice process, each with its own side state, about 1000
transistors times runs to a process, and a process pool as wide as ``nproc``
takes the jobs of every cell and corner in three rounds (standby, probes,
sweeps), largest first. Results are written in a fixed order and are
identical on a repeat.

4. Energy, leakage and capacitance
==================================

Switching energy is the energy that VDD delivers in each half-cycle. VSS, at
0 V, delivers none, and the energy of an input source is left to its driver,
which pays for it through the pin capacitance of this cell. VDD times the
charge of every rising load is taken off, except for the charge that an input
hands a load through a pass device, and never faster than VDD delivers at
the time. A rising input pushes the charge of the PMOS gates it drives into
VDD, which delivers it again on the falling edge, so each half is credited
with the input's charge times the PMOS share of the gate area it drives.

The standby current of each state is taken out with the state changing at
the input's 50% point, as a power tool takes it, but never more static charge
than went from VDD through to VSS in that half. The static current of a
ratioed cell builds up only as its output falls, and a heavy load starves
the pull-down of a slow input. The rest is shared equally among the outputs
that switched, so a power tool that adds the tables of every switching
output counts it once. An edge energy under 1 aJ is written as 0, because
such entries are what is left of supply and load energies of at least 1 fJ
and their last digits changed between runs in different folders.

An arc's energy is that of the side state whose delay its tables keep. A
buffered pin, whose only load is one inverter, draws that inverter's energy on
every edge, whatever the outputs do, and the outputs that switch share it.
Where the kept side states of such a pin's arc switch different sets of
outputs, the share of each output then changes with the set, and the arc
carries one ``internal_power`` group for each set. Its ``when`` names every
side state of the set, and it holds the share of the slowest kept state of
that set. Such a pin also keeps one state of every set that none of its kept
states switches, so that every group is measured. A side state that no sweep
runs takes the group of its set, whose kept state may draw another energy. The
pins of the DCVSPG cells are buffered. Carry-in of the DCVSPG adder switches S
and S_N alone while A equals B, and all four outputs while they differ, so its
arcs to S and S_N have two groups at both corners, and those of B at
typ_1p20V_25C. Every other arc has one group without ``when``.

Leakage is the power of VDD and every input source from an ``.op`` of each
legal input state. Rise and fall pin capacitance are the charge that the
input source delivers over its own rising and its own falling edge, over the
swing, at the middle slew and the smallest load, where the outputs move
within the input edge. A pin thus carries its whole Miller charge.

5. Cost
=======

The cost of characterising the four cells of the first release at both
corners on two cores is given in the table below. Each row is one run of
``axstil.characterise.__main__.run`` for axs_nand2_scmos_1,
axs_and2_dcvsl_1, axs_fa_scmos_1 and axs_fa_dcvsl_1 with a pool of 2, held to
two cores by ``taskset``, with its Liberty written outside ``build/``. The
last two rows ran at the same time on two other cores of one machine. The
method of the third row took from 420 s to 533 s on that machine at
different times, so only rows that ran together compare closely.

=================================  =============  ===========  =================  ========
characteriser                      measured runs  probe runs   ngspice processes  time (s)
=================================  =============  ===========  =================  ========
straight ramps, probes measured    1497           (measured)   591                845
stated edge, step of a thousandth  1042           349          277                644
step of a 250th, chgtol 1e-16 C    1042           233          142                533
the method above                   1042           233          75                 477
=================================  =============  ===========  =================  ========

The budget of 6 minutes is not met, and ``signoff/pending`` lists it. Most
time points of a run are set by the breakpoints of the PWL input edge and by
the truncation error of the small capacitors, and the delays need both. The
edge was also tried as a B source on a linear time base, which breaks the
step only where an edge starts and ends. That took 21% less time, but a
DCVSPG delay at the slowest slew then lay 4.4% from a run at a 4000th,
against 1.8% with the PWL edge, because the pass-gate output follows the slow
input edge and the step grew across it.

The ten cells took 2590 measured runs and 607 probe runs in 202 ngspice
processes, 304 s with 8 processes in ``axstil characterise``. The measured runs
include 60 for each differential adder and 10 for each differential gate at
the middle grid point with unequal loads on complementary outputs, in every
sensitising side state.

6. Convergence
==============

The convergence of the method is given in the table below, as the largest
difference of any delay (over 10 ps), slew or energy (over 1 fJ) entry from a
run of the same points and windows at a 4000th of the run, over every kept
side state at typ_1p20V_25C. It was printed by ``python3 -m
axstil.convergence steps typ_1p20V_25C CELL...`` with the method of this
document.

==================  =========  ========  ==========  =================================
cell                delay (%)  slew (%)  energy (%)  run of the largest energy change
==================  =========  ========  ==========  =================================
axs_nand2_scmos_1   1.04       1.27      0.86        A_B1_2.5074_0.3 half 2
axs_and2_dcvsl_1    0.48       1.82      0.74        A_B1_2.5074_0.001 half 1
axs_and2_dcvspg_1   1.42       1.20      1.12        B_A1_0.0186_0.3 half 2
axs_and2_ppcl_1     0.39       1.07      0.95        A_B1_0.0186_0.3 half 1
axs_nand2_pseudo_1  0.31       1.27      0.40        A_B1_0.6408_0.039 half 2
axs_fa_scmos_1      0.29       2.07      0.27        CI_A0B0_2.5074_0.039 half 1
axs_fa_dcvsl_1      0.38       1.84      0.52        CI_A0B1_2.5074_0.001 half 2
axs_fa_dcvspg_1     0.62       74.58     0.54        CI_A0B0_0.0186_0.3 half 1
axs_fa_ppcl_1       0.19       1.49      0.37        CI_A0B1_1.263_0.18 half 1
axs_fa_pseudo_1     0.45       2.50      7.22        A_B0CI0_2.5074_0.18 half 2
==================  =========  ========  ==========  =================================

The energy of the pseudo-NMOS adder converges only to 7.2%, at one entry of
the slowest slew. The slew of the DCVSPG adder differs by 74.6% at one entry,
B to CO with A = 0 and CI = 1 at the slowest slew and the smallest load,
where CO rests near 0.24 V, 20% of VDD, for about 0.7 ns on its way up. The
run at a 125th stays above that level and takes the first 20% crossing
(1375 ps), while the run at a 4000th dips below it and takes the last
(787 ps), and the delay of that entry agrees within 0.01%. The run of the
DCVSPG gate at slow_1p08V_125C stopped early at a 4000th (its A run ended
at 1.20 of 1.56 ns), so no slow figure is given.

The probes are compared in the same way with measured runs at the four probe
points of every side state, by ``python3 -m axstil.convergence probes``, in
the table below. Every probe delay lies within 1.28% of its measured run, so
a kept state can stand for a tied one that is up to about 2.3% slower at a
probe point.

==================  ==============================  ==============================
cell                delay, typ / slow (%)           slew, typ / slow (%)
==================  ==============================  ==============================
axs_nand2_scmos_1   0.95 / 0.54                     1.29 / 0.87
axs_and2_dcvsl_1    0.24 / 0.29                     0.74 / 0.91
axs_and2_dcvspg_1   0.06 / 0.24                     0.55 / 0.44
axs_and2_ppcl_1     0.50 / 0.55                     0.49 / 0.38
axs_nand2_pseudo_1  0.45 / 0.33                     0.97 / 1.26
axs_fa_scmos_1      0.50 / 0.39                     1.09 / 1.03
axs_fa_dcvsl_1      0.23 / 0.28                     0.82 / 0.81
axs_fa_dcvspg_1     0.55 / 1.28                     0.26 / 0.41
axs_fa_ppcl_1       0.07 / 0.05                     0.45 / 0.86
axs_fa_pseudo_1     0.36 / 0.27                     0.89 / 1.86
==================  ==============================  ==============================

7. Cross-checks
===============

``tests/test_energy.py`` simulates one grid point of a cell alone in a deck
of its own, with the stated edge and a step of a 4000th, integrates there
what VDD, VSS and every input source deliver, and requires each edge of the
table within 10%. The same tests apply ``tests/faults/energy_edge_swap.patch``
(rise_power and fall_power exchanged), ``tests/faults/energy_half_swap.patch``
(the two halves of a run exchanged) and ``tests/faults/capacitance_swap.patch``
(rise and fall pin capacitance exchanged) to a copy of the package, and each
copy must fail. The exchange of pin capacitance is tried on the DCVSPG pass
network alone, taken from its schematic under the gate's name, because its
pass-gate control B_N differs by more than 20% between its edges, while every
pin of a library cell drives gates whose two edges differ by far less. The
lone decks and the characteriser's own figures at the same points, printed
from the helpers of ``tests/test_energy.py`` with the method above, are given
in the table below.

===========================  ==============  =====================  =========  =====
cell and arc                 point (ns, pF)  figure                 lone deck  table
===========================  ==============  =====================  =========  =====
axs_nand2_scmos_1, A to Y    0.0186, 0.001   fall_power (fJ)        3.137      3.136
axs_nand2_scmos_1, A to Y    0.0186, 0.001   rise_power (fJ)        0.8962     0.8958
axs_and2_dcvsl_1, A to X, Y  0.0186, 0.0648  X rise, Y fall (fJ)    41.04      40.93
axs_and2_dcvsl_1, A to X, Y  0.0186, 0.0648  X fall, Y rise (fJ)    26.82      26.85
axs_and2_dcvsl_1, A          0.3294, 0.001   rise_capacitance (fF)  1.166      1.168
axs_and2_dcvsl_1, A          0.3294, 0.001   fall_capacitance (fF)  1.167      1.167
DCVSPG network, B_N          0.3294, 0.001   rise_capacitance (fF)  2.415      2.414
DCVSPG network, B_N          0.3294, 0.001   fall_capacitance (fF)  0.9934     0.9939
axs_and2_dcvspg_1, B_N       0.3294, 0.001   rise_capacitance (fF)  2.707      2.707
axs_and2_dcvspg_1, B_N       0.3294, 0.001   fall_capacitance (fF)  2.705      2.707
===========================  ==============  =====================  =========  =====

The same file runs CI and CI_N of axs_fa_dcvspg_1 together in each of its
four side states at both corners, at 18.6 ps and 1 fF on every output, and
takes one cycle of VDD energy, less the load's C VDD^2 of each output that
switches. The Liberty side is the CI arc energy (rise plus fall) of the
group that holds in that state, times the outputs that switch, as the arcs
check of ``signoff`` judges it, and it must lie within a factor of 1.35. The
figures are given in the table below; A1B1 takes the group of A0B0, the
slowest kept state that switches the same two outputs.

===============  ==========  ====================  ==============  ============  =====
corner           side state  outputs switching     lone deck (fJ)  Liberty (fJ)  ratio
===============  ==========  ====================  ==============  ============  =====
typ_1p20V_25C    A0B0        S, S_N                89.68           89.58         0.999
typ_1p20V_25C    A0B1, A1B0  S, S_N, CO, CO_N      104.48          104.42        0.999
typ_1p20V_25C    A1B1        S, S_N                83.47           89.58         1.073
slow_1p08V_125C  A0B0        S, S_N                72.63           72.53         0.999
slow_1p08V_125C  A0B1, A1B0  S, S_N, CO, CO_N      84.87           84.77         0.999
slow_1p08V_125C  A1B1        S, S_N                68.02           72.53         1.066
===============  ==========  ====================  ==============  ============  =====

8. Change against the previous Liberty
======================================

The change of every table against the Liberty of the previous method (a step
of a 250th, one process per side state, the load charge taken as C times the
swing) is given per cell in the table below, in %, at typ_1p20V_25C and,
after the slash, slow_1p08V_125C. It is the median and the largest change of
the delay tables (cell_rise and cell_fall) and the median change of the
transition and energy tables, energies under 1 fJ left out. The largest
delay change of axs_nand2_pseudo_1 at slow_1p08V_125C, 4.59%, is in a
cell_rise entry of -2.9 ps that became -3.0 ps. The DCVSPG cells are left
out, because their circuit has changed since that Liberty.

==================  =============  ==============  ==================  ==============
cell                delay, median  delay, largest  transition, median  energy, median
==================  =============  ==============  ==================  ==============
axs_nand2_scmos_1   0.02 / 0.02    0.37 / 0.38     0.13 / 0.13         0.05 / 0.01
axs_and2_dcvsl_1    0.03 / 0.03    0.19 / 0.57     0.13 / 0.12         0.03 / 0.03
axs_fa_scmos_1      0.01 / 0.01    0.20 / 0.18     0.02 / 0.04         0.02 / 0.03
axs_fa_dcvsl_1      0.02 / 0.03    0.15 / 0.35     0.07 / 0.08         0.02 / 0.03
axs_and2_ppcl_1     0.01 / 0.02    0.19 / 0.26     0.06 / 0.07         0.02 / 0.04
axs_fa_ppcl_1       0.00 / 0.01    0.05 / 0.12     0.02 / 0.04         0.01 / 0.02
axs_nand2_pseudo_1  0.04 / 0.03    0.33 / 4.59     0.13 / 0.12         0.01 / 0.02
axs_fa_pseudo_1     0.02 / 0.02    0.11 / 0.13     0.04 / 0.04         0.01 / 0.01
==================  =============  ==============  ==================  ==============

None of the 8236 energy entries of ``lib/`` is negative.
