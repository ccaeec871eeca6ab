.. ----------------------------------------------------------------------
.. design_review.rst    Design review findings and their coverage
.. ----------------------------------------------------------------------

=============
Design review
=============

1. Findings on the plan
=======================

The plan was broken on concrete cases before design work started, and was
changed as each row states. Rows DR-1 to DR-10 come from the first review of
the plan, rows R2-1 to R2-4 from a second one, and rows DR-11 to DR-18 from
the probes of Release 1 and the review of the revised plan, rows DR-19 to
DR-23 from the review of the plan for Release 3 and later work, rows
DR-24 to DR-27 from the probes of Release 2, and later rows from faults
found in the released views. A covering test
named "not built yet" belongs to a part that is open in ``signoff/pending``.

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - DR-1
     - high
     - A ``[[rebuilt]]`` row whose committed and built files are one file fails
       with "committed and built are one file"; pointed at ``build/`` with
       nothing writing there it fails on a missing input.
     - Every stage writes under ``build/``, ``make views`` copies into the
       committed folders, and ``[[rebuilt]]`` compares the two.
     - ``signoff run signoff/axstil.toml``, check rebuilt, for ``lef/``,
       ``lib/``, ``verilog/`` and ``doc/datasheets/``. With the NAND2's
       cell_leakage_power raised by 2% in the committed typical Liberty,
       ``signoff run --only rebuilt`` failed on that entry.
   * - DR-2
     - high
     - A 7 x 7 grid with one process per arc and a ``when`` per side state
       needs 79 to 139 min of characterisation on 2 cores.
     - 5 x 5 grid for double-height cells, one run per input pair, slowest
       side state found at one point and only it swept.
     - The characterisation of the four Release 1 cells at both corners took
       477 s on two cores (1042 measured and 233 probe runs in 75 processes),
       beside 533 s for the method before it run at the same time, 644 s with
       the step held to a thousandth and 845 s with straight ramps
       (``doc/characterisation.rst``, section 5). The plan's 6 minutes are not
       met, open as ``axstil-spec:budget:characterisation``. The ten cells
       took 1149 s of a CI run on two cores.
   * - DR-3
     - high
     - A pseudo-NMOS NAND2 with L = 0.13 um loads has a low level of 27% to
       56% of VDD at both corners.
     - Ratioed loads take a longer L, and an ``.op`` level bench checks every
       ratioed size at both corners.
     - The level benches under ``benches/`` through the spec rows of every
       ratioed cell at both Liberty corners, and ``axstil levels`` at those and
       the two skewed corners. The pseudo-NMOS NAND2 with its 0.30/1.00 um
       load gave a worst low level of 4.39% of VDD at typ_1p20V_25C, 4.28% at
       slow_1p08V_125C, 5.22% at sf_1p08V_125C and 4.41% at fs_1p32V_m40C.
   * - DR-4
     - high
     - Pseudo-NMOS energy taken as supply charge less C V\ :sup:`2` is almost
       all static current and scales with the window.
     - Energy subtracts each state's ``.op`` current over its time and C VDD
       times the actual swing.
     - ``tests/test_characterise.py``: the cycle energy of the SCMOS and of
       the pseudo-NMOS NAND2 moves by less than 5% with the settling window
       doubled (0.04% for the pseudo-NMOS NAND2).
   * - DR-5
     - medium
     - Average power at a period tied to each style's own delay distorts PDP
       by 2.9 times.
     - One common period per supply for every style.
     - ``axstil study``: every style runs at one bench period per supply and
       power is taken at one stated frequency (row R2-1), and the SCMOS/DCVSL
       power ratio at 1.20 V matched their energy ratio within 0.04%
       (``tests/test_study.py``).
   * - DR-6
     - medium
     - The ``.op`` against transient-tail check of standby current agrees by
       construction or fails a correct cell.
     - Enter the state from a named neighbour, Gear, 1 ms, average the last
       100 us.
     - ``axstil standby`` and ``tests/test_standby.py``: one state per style
       entered from a named neighbour agreed with its ``.op`` within 0.0001%
       at typ_1p20V_25C (the SCMOS adder's state 000 entered from 100 rose
       from 391.67 pA to 458.34 pA over about 200 us), and a copy that doubles
       the ``.op`` current fails.
   * - DR-7
     - medium
     - A ripple-delay cross-check at 25% on the larger edge passes a swapped
       edge.
     - Compare rising with rising and falling with falling, each within 15%.
     - ``axstil chain --crosscheck`` (``make crosscheck``): the SCMOS chain
       gave 1226.8 ps rising and 2023.5 ps falling in ngspice against
       1222.6 ps and 2020.0 ps in OpenSTA at typ_1p20V_25C. The planted patch
       ``chain_edge_swap`` fails it in ``tests/test_chain.py`` and as a
       sign-off fault.
   * - DR-8
     - medium
     - A layout fault with no build step is checked against the unpatched
       GDS and is never caught.
     - Each layout fault has ``build = "make gds"``.
     - ``signoff run signoff/axstil.toml``, check faults: dcvsl_swap_lvs is
       caught by lvs.
   * - DR-9
     - medium
     - The DCVSL chain keeps its DC levels down to 0.30 V but slows to 122 ns
       at 0.8 V, so a 20 ns bench reports a wrong floor.
     - A level floor from ``.op`` and a speed floor from the period ladder,
       each bracketed and cross-checked.
     - ``axstil study`` gives both floors of every style, each bracketed by
       its failing step and checked again at the floor and one step below (a
       DC transfer curve of one gate, a chain run at the longest period),
       with the same verdict every time. Where a style still passes at 0.40 V
       the floor has no failing step under it (``doc/report/report.rst``, section 4). The DCVSL
       chain now takes 9.15 ns at 1.20 V, not the 1.1 ns of the trial.
   * - DR-10
     - medium
     - After a sizing change the datasheets and the report stay stale and CI
       still passes.
     - ``[[rebuilt]]`` rows for ``doc/report/`` and ``doc/datasheets/``, and
       documents name a command and an input digest.
     - ``[[rebuilt]]`` holds ``doc/datasheets/`` and ``doc/report/`` to the
       rebuilt files, which name their command and an input digest. Two runs
       of ``axstil study`` gave byte-identical results.
   * - R2-1
     - medium
     - The common period is the shortest of 20 ns x 2\ :sup:`k` that is ten
       times the slowest delay. A delay of 1.9 ns at one supply and 2.1 ns at
       the next moves the period from 20 to 40 ns and halves the reported
       power and PDP, so the minimum over supply follows the ladder.
     - Power is reported at one stated frequency for every style and supply,
       as energy per cycle times that frequency plus static power. PDP and
       PDD2P are derived from it. The ladder only sets the bench period.
     - ``axstil study``: power at 10 MHz for every style and supply, stated
       once in ``axstil/study/sweep.py`` and in the report.
       ``tests/faults/study_ladder_power.patch`` (power at each run's bench
       period) fails the power-ratio check in ``tests/test_study.py``.
   * - R2-2
     - high
     - In a DCVSPG AND gate (X = B ? A : B) with A = 1 and B = 0, the off pass
       device is fed by the source on A. An ``.op`` of the schematic gave
       14.79 pA from VDD, 5.14 pA from A and 5.25 pA from B_N at typ_1p20V_25C
       (113.9, 34.5 and 1.3 pA at slow_1p08V_125C), so the VDD current alone
       reads the delivered power about 40% low.
     - Standby power, cycle energy and Liberty power count what VDD and every
       input source deliver, the sum of V times I over all sources.
     - ``axstil characterise`` writes Liberty leakage as the power of VDD and
       every input source from one ``.op`` per state, and ``signoff run``,
       check arcs, agrees with it. ``axstil standby`` reports the power of
       VDD and every input source per state, and ``tests/test_standby.py``
       holds the DCVSPG pass network alone, from its schematic, in the state
       A = 1, B = 0, whose inputs deliver 41.3% of its power at
       typ_1p20V_25C (the library gate has an inverter behind every pin). Liberty switching energy counts VDD only,
       a change to the plan in section 2, because an input source's energy
       reaches its driver through this cell's pin capacitance.
   * - R2-3
     - high
     - The extracted DCVSL gate with 1 fF on X gave an X rise of 297 ps with
       1 fF on Y and 5304 ps with 300 fF on Y at typ_1p20V_25C (530 ps and
       9631 ps at slow_1p08V_125C). A table indexed by the load on X alone
       is optimistic by about 5 ns for unequal rails.
     - Characterisation loads the complement output with the arc's own load,
       the datasheet states the load ratio for which the tables hold, and the
       routed block checks every complementary net pair against it.
     - ``axstil characterise`` loads every output of a run with the same
       load (``tests/test_characterise.py``), and ``signoff run``, check arcs,
       passes the DCVSL gate and adder. It also measures the delays with the
       complement at 0.8 to 1.25 times the load in every sensitising side
       state: 25% more load on Y moved the gate's delays by 10.9% at
       typ_1p20V_25C, so the datasheets state a range of 0.9 to 1.1.
       ``axstil balance`` checks every pair of the routed block against it,
       and the pairs outside are open as ``axstil-spec:balance`` rows.
   * - R2-4
     - high
     - The supply charge of a DCVSL gate switching X and Y belongs to the
       cell, so writing it into the power table of each arc counts it twice
       (four times in a differential adder). Subtracting only the arc's own
       load leaves 0.3 pF x 1.2 V x 1.2 V = 432 fJ of the other load in its
       energy.
     - The loads of all outputs are subtracted and the rest is shared among
       the switching outputs so that it sums once. OpenSTA power of a DCVSL
       adder is compared with a separate supply-energy simulation.
     - ``axstil characterise`` subtracts every rising output's load and
       shares the rest equally among the outputs that switched, so the power
       tables of X and Y add up to the cell energy once
       (``tests/test_characterise.py``). OpenSTA's power of the DCVSL adder
       at 10 MHz gave 3.137 uW against 3.718 uW from a supply-energy run of the
       same toggling (-15.6%, limit 30%), and a Liberty copy with its
       internal power doubled fails (``tests/test_study.py``).
   * - DR-11
     - high
     - Three of six single W or L edits (NAND2 NMOS 0.40 and 0.60 um, DCVSL
       NMOS 0.50 um, the SCMOS adder's NAND2 NMOS 0.45 um) gave layouts that
       failed the kit's DRC while ``make gds`` exited 0. A refused size left
       the GDS of an earlier build, which was then judged. A resized gate left
       its adder unchanged.
     - Heads, pins and wiring are placed from the Mos geometry and a gate
       grows by whole sites when its devices need the room. Every gate is
       defined once, in its own CDL, which the adders include. A size that a
       generator cannot draw stops ``make gds``, names the cell, the device
       and the limit, and deletes the cell's GDS.
     - ``signoff run signoff/sizing.toml --only drc,abutment,lvs,pex,lef,original``
       (``make sizing-signoff``): all 16 variants under
       ``tests/cases/sizing/`` passed every drawn check, the four edits above
       among them. ``tests/test_generators.py``: a size just past each end of
       every stated range is refused with its limit and leaves no GDS, and a
       schematic whose gate is missing from its include fails with the file
       named.
   * - DR-12
     - high
     - Without the strap blockages, every 16-bit adder block at 40 to 80%
       utilisation shorted adder nets (CO, CI_N) to VDD through the via stacks
       of the power grid on the middle rail. With them, placement failed at
       80% and wirelength grew by 124% at 70%. ORFS reported no violation.
     - No Metal2 within 0.355 um and no Metal3 within 0.31 um of a rail
       centre. The adders cross their middle rail in GatPoly through a gap in
       the n+ tap. The block has no blockage and runs at 60 to 70%.
     - ``signoff run``, check routed, passes on the block with a 16-bit
       adder of every style at 66% utilisation and no blockage, with 52 of
       its 105 Axstil cells under a TopMetal1 strap (``doc/block.rst``,
       section 3).
   * - DR-13
     - medium
     - Straight input ramps made an inverter's delay and slew 10 to 19% fast
       near the table's diagonal against a gate-driven edge of the same slew.
     - One stated driven edge for every run, also given to the sign-off as
       ``[models] waveform``.
     - ``python3 -m axstil.characterise.edge`` writes the edge of a kit
       inverter chain to ``axstil/characterise/edge.csv`` and the same points
       are ``[models] waveform`` of ``signoff/axstil.toml``;
       ``tests/test_edge.py`` holds the two together. ``signoff run``, check
       arcs, drives the cells with it.
   * - DR-14
     - medium
     - The whole C V swing was charged to the rising edge, so 140 of 2,976
       energy entries were negative. Rise and fall pin capacitance exchanged
       survived every test and the sign-off.
     - Internal energy is the mean of VDD and VSS energy less half C V swing
       per load, and pin capacitance is measured per edge.
     - ``tests/test_energy.py``: one grid point of the NAND2 and of the DCVSL
       gate in a deck of its own agrees with the tables within 10% per edge,
       one pin driven by a single rising and a single falling edge agrees
       with rise_capacitance and fall_capacitance, and copies with the edges,
       the halves or rise and fall capacitance exchanged fail. No energy
       entry of the Release 1 cells is negative.
   * - DR-15
     - high
     - OpenSTA's ``write_path_spice`` ties every pin off the path to a DC
       level, so the complement carry of a differential chain is held at 0 V
       and three of five styles would have no routed ripple delay.
     - The study writes each routed chain from the block's netlist, the
       OpenRCX SPEF and the extracted cells, with both rails.
       ``write_path_spice`` cross-checks the SCMOS chain only.
     - ``axstil study`` writes each routed chain from the block's SPEF with
       both rails and gives a routed delay for every style
       (``doc/report/report.rst``, section 2). The SCMOS routed deck agreed
       with ``write_path_spice`` within 0.26% on both edges (section 6).
   * - DR-16
     - high
     - ``signoff run`` whole on a configuration of sized variants failed
       routed, liberty, arcs and logic, and making the variants full cells
       would add about 1,750 s of CI.
     - The variants are a generator test, run with ``--only`` the drawn
       checks, and ``signoff/sizing.toml`` says why.
     - ``make sizing-signoff`` in ``make test``: SIGNOFF PARTIAL with lef,
       pex, lvs, drc and abutment passing on every variant.
   * - DR-17
     - medium
     - A pseudo-NMOS NAND2 load of 0.30/0.50 um gave a low level of 10.7% of
       VDD at sf, 1.08 V and 125 C, so a load range ending at L = 0.50 um
       excluded the only full-swing load (0.30/1.0 um).
     - The ratioed L range runs to 1.00 um.
     - The DCVSL, DCVSPG and pseudo-NMOS variants with 1.00 um loads pass
       every drawn check. The pseudo-NMOS level bench at all four corners keeps
       every low level within 10% with the 0.30/1.00 um load (row DR-3).
   * - DR-18
     - medium
     - 7.56 um is not a multiple of the 0.48 um Metal3 pitch, so an in-cell
       Metal3 row can close two router tracks. The DCVSL adder used about
       eight Metal3 rows per half of 7.875 tracks.
     - In-cell Metal3 at minimum pitch in as few rows as possible against the
       rail bands, and ``doc/cells.rst`` gives the tracks each cell touches. The
       block's tracks take the kit's tech LEF pitches (Metal2 0.48 um, Metal3
       0.42 um), on which a row is nine Metal3 tracks and a site one Metal2
       track.
     - ``axstil tracks`` gives the rows, columns and block tracks of every
       cell (``doc/cells.rst``, section 4), and ``tests/test_tracks.py`` holds the block
       grid to whole tracks per site and row. The routed block of the CI run
       is checked by ``signoff run`` (check routed).
   * - DR-19
     - high
     - With the static cells' ``legal`` pairs on the domino adder, signoff
       moves data only in pairs, so no data arc is judged, and stages 2 to 16
       parked with CLK low see a null carry that no table holds.
     - ``legal`` allows the null state and forbids both rails high, the
       functions are gated by CLK per rail, each data arc is one rail rising
       from null, and null-carry states are measured.
     - Not built yet (``axstil-spec:cell:axs_fa_domino_1``).
   * - DR-20
     - high
     - One Monte Carlo deck of every style and state did not converge under
       mos_tt_mismatch, and per-style decks buy about four samples a set in
       the CI budget.
     - One deck per style with its worst, best and parking states, seed k for
       sample k, statistics made outside CI and checked in CI by digest and by
       two reproduced samples, global set at typ only.
     - ``make montecarlo SAMPLES=200`` converged in all 10,800 samples (six
       decks, three sets) in 378 s on 6 processes, each ``.op`` from a
       ``.nodeset`` of the nominal solution (``doc/montecarlo/``).
       ``axstil montecarlo --check`` in the study stage of CI checks the
       digest and reproduces samples 0 to 2 of every deck and set (54 rows,
       17 s on 2 cores). ``tests/test_montecarlo.py``: threshold spread of
       one NMOS and one PMOS over 200 samples against the kit's mismatch
       formula (-3.3% and +6.1%), the SCMOS adder's local mean against a
       subthreshold-slope estimate, and copies with every seed equal and with
       the spread doubled, which fail.
   * - DR-21
     - medium
     - On the measured standby tables an exhaustive 4-bit check agrees with a
       greedy pick, so it cannot fail a wrong parking program.
     - The exhaustive check also runs on seeded synthetic tables and on a
       hand-made table on which a greedy pick loses.
     - ``tests/test_parking.py``: the carry program against an exhaustive
       search of a 4-bit adder (512 vectors) on the measured tables of every
       style at both corners, on seeded synthetic tables and on the table of
       this row, on which a greedy per-stage pick is shown to lose; the same
       least and worst vector and total and the same mean in each.
   * - DR-22
     - medium
     - One entry transient per state and 16-bit ``.op`` runs cost 115 to
       280 s on 2 cores against the 60 s planned for parking.
     - Move energies from the Liberty, one transient per style as the second
       method, 4-bit whole-adder ``.op`` runs.
     - ``python -m axstil.parkcheck`` in the study stage of CI: 24 ``.op``
       runs of whole extracted 4-bit adders (six styles, parking and worst
       vector, both corners) agree with the program within 0.0003%, in 15 s
       on 2 cores, and five move transients take 17 s. The move energy of
       the Liberty misses the transient by 13% to 21% in four of the five
       styles, listed in ``signoff/pending`` with the reason.
   * - DR-23
     - medium
     - With CLK at the power figures' frequency a domino chain evaluates once
       per CI period against two carries of a static chain, so its power is
       off by a factor of two.
     - CLK at twice the CI frequency, with the evaluation window a quarter
       CI period and at least 2.5 times the ripple delay.
     - Not built yet (``axstil-spec:study:domino_chain``).
   * - DR-24
     - medium
     - A refused NAND2 size (NMOS 0.75 um) deleted the SCMOS adder's GDS but
       left the NAND2's old layout when make took the adder first, and LVS
       then judged the stale cell.
     - A refusal deletes every GDS in the output folder whose schematic
       includes the refused CDL, and names the CDL and device before the cell.
     - ``tests/test_generators.py``: the NAND2 at NMOS 0.75 um and the
       pseudo-NMOS load at L 1.01 um, each built gate first and adder first,
       and four edits of the sized variants' schematics
       (``test_refusal_clears_the_gate_and_its_adder``,
       ``test_refusal_clears_the_sized_variants_built_from_the_schematic``).
   * - DR-25
     - medium
     - The Liberty tables were measured with the stated input edge, but the
       files declared no driver waveform, so a timing tool assumed a ramp.
     - Both Liberty files carry the edge as a ``normalized_driver_waveform``
       that every input pin names.
     - ``tests/test_liberty.py`` holds the written waveform to the committed
       edge and ``[models] waveform`` point by point and has OpenSTA and Yosys
       read it without a warning; ``signoff run``, check liberty.
   * - DR-26
     - medium
     - ``pytest.approx`` without ``abs`` compared sixteen energy and
       capacitance figures of about 1e-15 with nothing.
     - Every such comparison sets ``abs=0`` or works in fJ and fF.
     - ``tests/test_characterise.py`` and ``tests/test_study.py``. With the
       load charge taken as C times the swing, four of those cases fail by
       0.57%, 2.5% and 2.3% (twice); with the load charge integrated over the
       run's samples, as the characteriser now takes it, all pass.
   * - DR-27
     - low
     - The Tap PCell offered in KLayout's library browser was emptied and
       every test and check passed, because no generator uses it.
     - Every registered PCell is drawn from the AXSTIL library in a test.
     - ``tests/test_pcells.py`` draws Mos, Tap and Row at their defaults and
       at one other parameter set, checks the shapes per layer and one size
       that follows a parameter, fails when a produce method draws nothing,
       and fails when a registered PCell has no case.
   * - DR-28
     - high
     - DCVSPG pins fed pass sources, so kit-driven paths ran up to 32% longer
       than OpenSTA timed them.
     - An inverter behind every DCVSPG pin.
     - ``signoff run``, rows dcvspg_kitdrive and dcvspg_fa_kitdrive, within
       4.2% at both corners.
   * - DR-29
     - medium
     - The chain's DC sweep at the default gmin read DCVSL static power 22%
       high, and one side state per pin hid an 8.8% adder imbalance.
     - gmin of 1e-15 S; every sensitising side state.
     - ``tests/test_chain.py`` and ``tests/test_balance.py``.
   * - DR-30
     - low
     - One CI energy per DCVSPG adder arc read 1.375 times ngspice while
       A and B differ.
     - One internal_power group per set of outputs that a buffered pin
       switches.
     - ``tests/test_energy.py``, every side state at both corners: 0.999
       to 1.073.

2. Changes to the plan
======================

The changes below were made while building Release 1 and while the
generators were made to follow their CDL. They have not had an independent
review.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - change
     - reason
     - test or run that covers it
   * - The full adders route between their gates in Metal2 columns and Metal3
       rows, where the plan allowed Metal2 only.
     - Metal1 is taken by the gates, and one layer cannot cross: in the SCMOS
       adder A and B both reach XPN and XQN from opposite sides.
     - ``signoff run``: drc, lvs and lef of both adders, and routed.
   * - Each row of an adder is routed on its own: every pin gets one Via1
       column, the columns of two nets lie at least 0.455 um apart, and the
       Metal3 tracks are filled one at a time from the rail bands inwards.
       Under a Via2 the Metal2 is a pad with its endcaps to the sides, so the
       outer tracks sit half a wire from the band and a row holds eight.
     - Drops closer than 0.455 um meet at a Via2 pad (0.29 um wide) whenever
       their heights overlap, which a search over tracks could not undo in
       bounded time. With seven tracks the DCVSL adder's upper row did not
       route.
     - ``tests/test_route.py``; drc and lvs of both adders and of the six
       adder variants.
   * - A net that spans both rows crosses the middle rail in GatPoly between
       two contacted heads placed 3.20 um from the outer rails, through a
       0.48 um gap in the n+ tap. A crossing keeps 0.48 um from the next and
       0.455 um from every pin of another net. Where the gates leave too few
       places, the generator adds spare sites between gates, one at a time,
       in both rows.
     - The via stacks of the power grid sit on the rails, so Metal2 and
       Metal3 cannot cross them. The SCMOS adder has 4 such nets and needed
       one spare site (23 sites, 83.46 um\ :sup:`2` from 79.83); the DCVSL
       adder has 8 and needed five (33 sites, 119.75 um\ :sup:`2` from
       101.61).
     - drc, lvs and abutment of both adders and the adder variants. The
       routed block with adders under straps is not run yet.
   * - The DCVSL gate refuses an NMOS width and load width that together
       leave too little channel for its input heads, the gX poly and the gY
       head (loads up to 1.12 um at NMOS 0.40 um, 1.02 um at 0.50 um,
       0.97 um at 0.60 um and 0.81 um at 0.74 um).
     - The cross-coupling needs one crossing in GatPoly under Metal1, which
       stacks three poly rows between the NMOS and the loads in a gate of
       seven sites.
     - ``tests/test_generators.py`` refuses NMOS 0.74 um with 0.82 um loads;
       the variant at NMOS 0.74 um and 0.81 um loads passes.
   * - Liberty switching energy counts what VDD delivers, and rising loads
       are taken off only for the charge that VDD delivers to them. A rising
       input's PMOS gate charge is credited back to its own half. The static
       charge taken out is the power tool's split at the input's 50% point,
       but never more than went from VDD through to VSS. Leakage stays the
       power of VDD and every input source.
     - The energy of an input source is charged to its driver through pin
       capacitance, so counting it in internal power counted it twice. With
       it, four energy items of Release 2 cells failed the arcs check (the
       pseudo-NMOS NAND2 gave 3.90 fJ against 2.28 fJ), and 234 of 5952
       energy entries were negative where a pass input charged the load or
       a ratioed cell's static current did not follow the assumed step.
     - ``tests/test_characterise.py`` covers each half's supply energy, a
       static charge just below and just above the through charge, load
       charge handed on by an input, a load taken off no faster than VDD
       delivers and the window case of DR-4. In ``tests/test_energy.py`` a
       separate deck with the same definition agrees within 10% per edge and
       the planted swaps fail. ``signoff run --only arcs,liberty,logic``
       passes 684, 96 and 73 items, and ``lib/`` holds no negative energy
       entry.
   * - A port that an adder routes inside itself is a LEF pin on its Metal2
       only; its Metal1 and Metal3 are obstructions.
     - Offered on its in-cell Metal3 too, a port drew a router wire beside an
       in-cell Metal3 row 0.41 um from the next, which broke M3.b after 64
       iterations, and pin access took 387 s against 79 s.
     - ``signoff run``, checks lef and routed.
   * - The LEF lists the cells' Via1 and Via2 cuts as obstructions.
     - Router vias beside the adders' own vias merged into cuts that are not
       0.19 um square (V1.a, V2.a) at four places in the first routed block.
     - ``signoff run``, check routed: no DRC violation.
   * - The Via PCell was removed.
     - No cell used it, and it named Metal2 rules that the kit's rule file
       spells Mn; the router draws its own cuts.
     - None needed.
   * - A measured run holds its step to a 125th of the run (a probe to a
       50th) with chgtol at 1e-16 C, where it held it to a thousandth with the
       default chgtol. The energy takes the load current from the load
       capacitor itself and integrates it over the run's samples, where it
       took it from the output's slope.
     - At the default chgtol of 1e-14 C the truncation error of capacitors
       under about 10 fF is ignored, so one slew of the SCMOS adder lay 19%
       from a run at a 4000th. A load current from the slope moved the
       NAND2's heavy-load energies by up to 9% at a 500th of the run. The new
       method costs 1.5 to 2.3 times less per run.
     - ``python3 -m axstil.convergence steps`` over every kept side state of
       the ten cells at typ_1p20V_25C (``doc/characterisation.rst``, section
       6), and
       ``tests/test_characterise.py`` with load currents in its synthetic runs.
   * - The routed block takes its tracks from ``flow/block/make_tracks.tcl``
       at the kit's tech LEF pitches, and detailed routing reuses the pin
       access of global routing (``-no_pin_access``).
     - The platform file of the installed ORFS puts Metal2 at 0.42 um and
       Metal1 and Metal3 at 0.48 um, so sites and rows are no whole number of
       tracks, each placement phase of an adder is its own unique instance
       (167 against 23), and pin access, run twice, took most of the block's
       13 to 17 minutes.
     - ``signoff run``, check routed, on the CI run's block;
       ``tests/test_tracks.py`` holds the grid to whole tracks per site and
       row.
   * - The slowest side state is found at the fastest slew and both end
       loads, and the same runs size the sweeps.
     - These runs set the settling time of every sweep. A run of the middle
       grid point alone gave no settling time for the largest load.
     - ``signoff run``, check arcs: 270 items pass.

3. Notes
========

The DoubleHeightSite rows carry VSS on their outer rails only when each starts
on an R0 CoreSite row, which the block flow checks after the floorplan.
Repeated ngspice runs were bit-identical in the first review, so the rebuilt
check can hold Liberty to 1%.
