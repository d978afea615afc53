=============================
sky130_ds_sc_7t design review
=============================

This document records the reviews of the plan for sky130_ds_sc_7t and shows
how each finding is covered. It describes release 1 as delivered so far: the
template, the generator (netlist reader, recipes, layout and the Magic Tcl for
GDS and LEF), the cells ``inv``, ``buf``, ``tie``, ``c2`` (majority form) and
``c2r`` in drives 1, 2 and 4, ``tap_1``, ``fill_1``, ``fill_2``, ``fill_4``
and ``fill_8``, the characteriser with the Liberty and Verilog views of the
cells with logic, the energy, reset, tap and fill benches, the sizing study of
``inv``, ``buf``, ``c2`` and ``c2r``, the planted faults of ``c2r`` and
``tie``, the routed block ``bridge``, the sign-off configuration run in CI,
the metastability bench (run by signoff on two ``dfrtp_1`` in series), the
circuit study of ``sync2``, the synchroniser ``sync2`` in drives 1, 2 and 4
with its layout, Liberty, Verilog and planted fault, the figures of the
drawn ``sync2`` in signoff's energy, metastability and reset benches, the
clocked side of the routed block, and the tests.

Not built yet: the cells ``sync3``, ``mhdfrtp``,
``c3``, ``c4``, ``or2`` and ``drlatch``, and the planted faults of those
cells.


How findings are kept
=====================

Every finding names a test or a run in this project that would fail if the
failing case came back. Some findings concern a part that is built later. For
these, the table names the part that will carry the test, and the rule is
written into that part's description in the datasheet, section 5. While the part is
missing, its rows stay on signoff's pending list, which CI prints on every run.
The library is not released while that list holds any row (the architecture,
section 10).

In the tables below, **Runs now** names a test or signoff check that runs in
this delivery. **Not built yet** names the part that will carry the test. The
documents cited are the architecture ("the architecture, section N") and the
first review, "Design review of the architecture". The second review is
"Cases from a second review of the plan", and the third and fourth reviews
are the third and fourth parts of "Design review of the architecture".


First review: Design review of the architecture
===============================================

The first review was made before any design work by three reviewers who had
no part in the plan. Each finding below held for the plan, and the
architecture now contains its fix.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Magic grows implants, hvtp and npc only a short way around each
       device. Cells placed beside their mirror image or across a rail
       therefore leave gaps that break nsdm.1, psdm.1 and hvtp.2. Magic also
       cannot paint hvtp.
     - high
     - Every cell carries full-width mask-hint bands that run past the rails
       (the architecture, section 2). In the template, NSDM runs from
       y = -0.19 to 0.92, PSDM from 1.23 to 2.57, HVTP from 1.17 to 2.38 and
       NPC from 0.845 to 1.215. A ``pfet_01v8`` sits only in an opening of the
       hvtp band inside the cell. ``tap_1`` reverses the implants inside the
       row only (second review, case 3).
     - Runs now: ``tests/test_layout.py::test_bands_reach_both_edges``, and
       signoff's abutment check over every pair and flip of the library's
       cells. The generator opens the HVTP band around every ``pfet_01v8``
       gate, and ``tests/test_layout.py`` checks the openings against
       hvtp.1 to hvtp.4. Every PMOS of the library is still
       ``pfet_01v8_hvt``, because the sizing study refuses every candidate
       whose opening reaches the VPWR edge: such cells failed signoff's
       abutment check against the flipped row above (datasheet, section 4.2).
       Mixed flavours are therefore not covered by a library cell yet.
   * - 2
     - A gate channel of 0.55 um cannot hold a poly contact, which needs
       0.595 um beside p-diffusion. ``inv_2`` and ``inv_4`` have no room for
       the contact beside the diffusion either.
     - high
     - The PMOS row starts at y = 1.355, so the channel holds exactly one
       row of contacts. The architecture gives 1.35; the extra 0.005 um
       leaves ``tap_1`` the implant gap of the second review's case 3, and
       one p-finger is at most 0.79 um (datasheet, section 2).
     - Runs now: ``tests/test_template.py`` (the channel arithmetic), and
       signoff's drc check with Magic's full rules on every cell.
   * - 3
     - The planned metastability bench needs about 51 minutes on two cores,
       against a budget of 20 minutes for all of signoff.
     - high
     - Tau comes from one kicked transient per cell and corner, and T_w from
       a bisection at the default tolerance. Only the x1 cells get tau and
       MTBF rows. Each cell and corner is one job. The budget was redrawn
       for two cores (the architecture, sections 8.2 and 11).
     - Runs now: the characteriser runs one job per cell and corner, each
       in one ngspice process with one thread and its own folder, and CI
       prints the time of its stage (``characterisation``) and of every
       other stage. tests/test_characterise.py runs whole jobs of
       ``inv_1``. The metastability bench runs each corner in one ngspice
       process: one DC balance and one kicked transient for each latch's
       tau, and one bisection of 14 steps at the default tolerance for T_w
       (characterisation, section 10). Its corner takes about 90 s on two
       ``dfrtp_1``. The offset-method tests run their two bisections in
       parallel processes (tests/test_offset_method.py), and the two-core
       time of .ci/run (841 s) is given in the datasheet, section 4.5.
   * - 4
     - ``signoff run --release`` cannot pass at release 1 or 2, because the
       rows of later cells fail until those cells exist.
     - high
     - None. Releases 1 and 2 are milestones, reached as SIGNOFF OPEN with
       only later rows pending. The library is released after release 3
       (the architecture, section 14).
     - Runs now: the pending list printed by CI.
   * - 5
     - The netlist that xschem writes by default comments out the top-level
       ``.subckt`` line, so LVS and ``signoff extract`` find no cell.
     - medium
     - Netlists are written with ``lvs_netlist`` set, which gives a live
       ``.subckt`` (the architecture, section 5).
     - Runs now: ``tests/test_netlist.py`` checks that each netlist holds one
       live ``.subckt`` with the cell's ports.
   * - 6
     - A locked row needs the clock energy of ``sync2_1`` with D held, but
       the bench did not print it, so the row failed on every run.
     - medium
     - The energy bench prints the ratio with D toggling, and the clock
       energy and clock ratio with D held (the architecture, section 8.1).
     - Runs now: the energy bench prints ``CELL_fj``, ``CELL_ratio`` and
       ``CELL_delay_ratio`` for the cells without a clock
       (benches/energy.sp), and ``sync2_N_fj``, ``sync2_N_ratio``,
       ``sync2_N_clock_fj`` and ``sync2_N_clock_ratio`` for the drawn
       ``sync2`` beside two ``dfrtp_N`` (benches/energy_sync2.sp). Every
       energy row of ``sync2``, with D toggling and held, is judged by
       ``signoff run`` in CI and met (datasheet, section 3.9).
       tests/test_energy_bench.py checks that the printed ratios are
       exactly the locked rows, and
       ``tests/test_bench_runs.py::test_cycle_energy_against_the_liberty``
       holds both ``sync2_1`` figures to its Liberty.
   * - 7
     - The stock OpenROAD flow removes and adds buffers, so buffer instances
       of the block vanish and the routed check fails.
     - medium
     - Every block instance is set dont_touch before floorplanning, port
       buffering is off and incremental repair is skipped (the architecture,
       section 9).
     - Runs now: ``tests/test_block.py`` counts each cell in
       build/block/6_final.odb against block/bridge.v
       (``test_routed_block_holds_each_cell_as_often_as_the_netlist``), and
       ``make block`` stops when they differ. signoff's routed check runs in
       CI on the same database. dont_touch also makes the flow skip the
       supply pins of the kept instances in ``global_connect``, so
       block/dont_touch.tcl joins the supplies first (datasheet, section 6).
       With the clocked side, clock tree synthesis adds buffers of the
       library's own ``buf`` cells. block/pre_cts.tcl releases only the
       ``sync2`` instances from dont_touch while the tree is built, and
       block/post_cts.tcl joins the tree's supplies and keeps every
       instance again. The count admits a cell beyond the netlist only
       under the tree's instance names and only as a library ``buf``
       (``test_tree_buffers_and_dummy_load_are_counted_apart``,
       ``test_cell_outside_the_tree_fails``,
       ``test_clock_tree_is_built_from_the_library_buffers``).
   * - 8
     - The planned operating-point check of tau cannot run inside a signoff
       bench, and it is 41 % off for an unbalanced latch.
     - medium
     - The second method is the offset bisection, run as a pytest on the
       schematic netlist of ``sync2_1`` at tt and compared within 30 % (the
       architecture, section 8.2).
     - Runs now: tests/test_offset_method.py bisects the offset on the
       schematic netlist of ``sync2_1`` at tt and compares each slope with
       the bench's tau of the same latch on the same netlist. The bench
       itself uses no device operating point, so it runs on extracted
       netlists, where signoff renumbers devices.
   * - 9
     - A pin swapped in a schematic only renames nets. A recipe that places
       pins by net name then either stops or keeps the old geometry, so the
       planted fault is never judged.
     - medium
     - Recipes name device terminals only, never nets. Nets and pin labels
       come from the netlist (the architecture, sections 5 and 10).
     - Runs now: ``tests/test_fault_build.py`` applies each patch of
       tests/faults (A and B in ``c2_1``, RESET_B and A in ``c2r_1``, HI and
       LO in ``tie_1``) to a copy, builds it through ``signoff extract``, and
       checks that only the two labels moved and that the devices are those
       of the clean cell with the two nets renamed. signoff's faults check
       plants ``c2r_reset_swap`` and ``tie_swap`` ([[fault]] entries of
       signoff/library.toml) and counted both caught by the logic check in
       the run of ``signoff run signoff/library.toml`` on 2026-12-20.
   * - 10
     - ``tie_2`` and ``tie_4`` cannot meet their planned areas, because of
       two gate nets per column.
     - medium
     - A tie of drive N is bounded by the area of N ``conb_1`` cells, whose
       loads it ties (the architecture, section 3).
     - Runs now: ``python -m dimple_sync area`` (stage ``area`` of ``make
       check``) and ``tests/test_area.py`` hold the LEF sizes of ``tie_1``,
       ``tie_2`` and ``tie_4`` (3, 6 and 12 sites, 3.2844, 6.5688 and
       13.1376 um2) to the rows of 3.7536, 7.5072 and 15.0144 um2. Each
       unit of three sites cuts both gates in the channel, which the datasheet
       describes in section 3.4.
   * - 11
     - At ss, a ``sync2`` whose loop uses ``pfet_01v8_hvt`` reaches only
       thousands of years MTBF, and choosing one PMOS flavour per cell for
       least energy pushes the loop to hvt.
     - medium
     - ss binds the MTBF rows. The PMOS flavour is chosen for each group of
       devices, and ``pfet_01v8`` is expected in regenerative loops. The MTBF
       of ``sync2`` must be at least 1e9 years (the architecture, section 4).
     - Runs now: the metastability bench at ss on two ``dfrtp_1`` (hvt
       loops) gives an MTBF of about 1e-4 years (datasheet, section 4.5).
       The circuit study of ``sync2`` keeps only candidates with an MTBF of
       at least 1e9 years at ss, and every candidate with
       ``pfet_01v8_hvt`` loops misses it (datasheet, section 4.4). The
       drawn ``sync2_1``, with ``pfet_01v8`` loops, is judged by the row
       ``mtbf_sync2_1`` in ``signoff run`` at tt and ss with both D edges:
       7.37e26 years at tt and 1.46e6 years at ss, so the row stays pending
       at ss (datasheet, section 3.9). A ``pfet_01v8`` finger at the template's full height cannot
       be drawn so that it abuts every neighbour (datasheet, section 4.2),
       so the loops of the drawn ``sync2`` need fingers that end at least
       0.56 um below VPWR.
   * - 12
     - The planned stretch areas of ``inv_1``, ``tap_1`` and ``fill_1``
       cannot be drawn.
     - low
     - Stretch rows apply only where a narrower whole-site width can hold the
       cell. The small cells gain the row height alone (0.875 of the kit's
       area).
     - Runs now: ``python -m dimple_sync area`` and ``tests/test_area.py``
       hold ``inv_1``, ``tap_1`` and ``fill_1`` to their area rows, which
       give the gain of the row height alone. They stand in for signoff's
       area rows, whose figure is the bounding box of every shape, rails and
       N-well overhang included; those rows stay open in signoff's pending
       list with a reason that starts with "tool:".

The first review also gave two estimates without showing them: ``sync2_1``
may need about 46 sites, and hvtp openings may widen it further. ``sync2_1`` is
therefore drawn early, and its area row is 1.1 times the area of two
``dfrtp_1``. Neither estimate can be checked until ``sync2`` is built.


Second review: Cases from a second review of the plan
=====================================================

The second review read the plan and the specification and ran no
simulations. Each of its five cases held for the plan. The status uses the
terms of that review. For parts not built yet, the rule goes into the part's
description and the case's key goes on signoff's pending list.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 30 12 54

   * - No.
     - Case
     - Status
     - Rule or fix, and what covers it
   * - 1
     - MTBF uses the tau of the master latch for the whole cycle, so a slow
       slave latch, which least-energy sizing favours, is never seen.
     - fixed
     - The metastability bench measures tau for the master and slave latch
       of each stage. It computes MTBF from the sum, over the phases, of each
       phase's time divided by its own tau, and it reports the larger tau.
       Covered by tests/test_metastability.py
       (``test_mtbf_against_the_formula_in_both_orders``, with a master of
       80 ps and a slave of 107 ps and the reverse, against the formulas
       written out step by step in the test: 2.687e9 and 1.467e10 years, and
       ``test_a_slower_slave_lowers_mtbf_by_its_phase``). On two
       ``dfrtp_1`` at ss the slave is the slower latch (268 ps against
       190 ps). The drawn ``sync2_1`` is measured in ``signoff run``, where
       the bench prints the tau of all four latches and takes MTBF over the
       first master's and the first slave's phases (row ``mtbf_sync2_1``).
   * - 2
     - T_w taken at the synchroniser's Q shrinks to the bisection step,
       because Q moves only after the next edge. This overstates MTBF by
       orders of magnitude.
     - fixed
     - T_w is measured from the sampling edge to the first stage's own
       output (Q of the first flop of the construct, the labelled net
       ``q1`` of ``sync2``). The bench fails if that delay has not grown by
       at least one tau of the first master near the capture boundary.
       Covered by tests/test_metastability.py
       (``test_delay_that_does_not_grow_fails``, and
       ``test_least_growth_is_one_tau`` at 0.99 and 1.01 tau). On the drawn
       ``sync2_1`` the bench times the labelled ``q1`` of its extracted
       netlist in ``signoff run`` (T_w of a rising D 2.13 ps at tt and 4.12
       ps at ss, of a falling D 243 ps and 266 ps).
   * - 3
     - Taps placed under the rails are covered by the neighbouring row's
       implant band, so the ptap also gets NSDM and the ntap also gets PSDM.
     - fixed
     - ``tap_1`` places both taps inside the row, joins them to the rails in
       li1, and reverses the implants only around the taps. The normal bands
       stay at the row edges. The positions are listed in the next table.
       Covered now by signoff's abutment and drc checks, with ``tap_1``
       beside every cell in every flip.
   * - 4
     - In reset, the single reset device fights the driver of the first
       latch's D input. The cell then draws DC current, and no check or row
       would see it.
     - fixed
     - Every candidate of the circuit study cuts the first stage's D
       driver with RESET_B, outside the loop
       (``tests/test_sync2.py::test_clock_is_buffered_once_and_reset_cuts_the_d_driver``).
       The study measures the supply current with RESET_B at 0 for every
       state of D and CLK at tt and ss, and refuses a candidate that draws
       more than twice its largest current with RESET_B at 1 (fourth
       review, case 1). The drawn cells pass signoff's lvs against that
       schematic, so the cut D driver is drawn as the study measured it.
       signoff's ``sync_reset`` bench holds every drive of the drawn cell in
       reset for every D and CLK state at tt and ss, and the rows
       ``reset_ratio_sync2_N`` bound the largest current at twice the
       largest released one. They are met at 0.56 to 0.73
       (datasheet, section 3.9).
   * - 5
     - Least-energy sizing has no delay or drive limit, so it picks the
       weakest devices. An ``inv_4`` sized this way would be nearly twice as
       slow as the template allows.
     - fixed
     - The sizing study (``python -m dimple_sync size FUNCTION``) picks the
       least energy only among candidates whose rise and fall delays, at
       5 fF per unit of drive, stay within 1.2 times those of the nearest
       kit construct at tt and at ss, and that meet their area row. Covered
       by ``tests/test_size.py`` (a cheaper candidate just past the delay
       row at tt, at ss alone, or just past the area row is refused) and by
       the study's tables in the datasheet, section 4.3, where the losing
       candidates stand with their figures: ``c2_4`` with 0.42/0.42 um inner
       devices, for example, reaches 1.650 and 1.858 times the delay of
       ``maj3_4``. The delay rows are judged by ``signoff run`` in CI on the
       winners.

.. list-table:: tap_1 in this delivery (second review, case 3; y in um from the cell origin)
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - ptap
     - y = 0.315 to 0.725, joined to VGND in li1
   * - ntap
     - y = 1.425 to 2.065, joined to VPWR in li1
   * - PSDM, reversed
     - y = 0.19 to 0.85
   * - NSDM, reversed
     - y = 1.30 to 2.19
   * - Normal bands kept at the row edges
     - NSDM below y = 0.19, PSDM above y = 2.19
   * - Gap to a neighbour's band of the same implant
     - at least 0.38 um


Third review
============

The third review read the plan after the fixes of the second, with the delay
rows and the energy definition that counts the inputs, and ran short
transients on schematic netlists. Four of its five cases held for the plan
and the architecture holds their fixes. Case 4 did not hold for the cells as
built.

.. list-table:: Cases of the third review
   :header-rows: 1
   :widths: 4 30 12 54

   * - No.
     - Case
     - Status
     - Rule or fix, and what covers it
   * - 1
     - Drives x2 and x4 kept the inner stage of x1. With 0.42 um inner
       devices driving four output fingers, ``c2_4`` is about 1.6 times the
       delay of ``maj3_4`` at tt and 1.85 times at ss, so the delay rows of
       x2 and x4 have no legal sizing.
     - fixed
     - The inner stages of the cells with logic and no clock are sized for
       each drive on its own. The sizing study measured the case on the
       drawn cell: ``c2_4`` with 0.42/0.42 um inner devices reaches 1.650
       at tt and 1.858 at ss (datasheet, section 4.3), and the study keeps
       the full-height inner stage for ``c2_4`` and 0.42/0.60 um for
       ``c2r_4``. Covered by the study's tables and the delay rows that
       ``signoff run`` judges in CI.
   * - 2
     - The offset-method test fits the tau of the first master but compares
       it with the larger tau of all latches, so a correct bench fails and a
       bench with a halved slave tau passes.
     - fixed, slave weak
     - Each latch's tau is printed. The offset slope is compared with the
       first master's tau, and a second offset run with a short CLK high
       pulse is compared with the first slave's tau (the architecture,
       section 8.2). Both run in tests/test_offset_method.py on the
       extracted ``sync2_1`` at tt. The master agrees within 5.3 % and the
       slave within 22.5 % (low), inside the test's 30 %. The short pulse
       mixes the master's resolution into the slave's, so the slave's
       comparison is weak. It catches a halved slave tau, but passes any
       bench figure from 0.60 to 1.11 times today's (datasheet, section
       4.5).
   * - 3
     - T_w computed with the larger tau of all latches overstates MTBF about
       five times with a master of 80 ps and a slave of 107 ps.
     - fixed
     - T_w takes the first master's tau (the architecture, section 8.2).
       Covered by ``tests/test_metastability.py::test_tw_uses_the_first_master``,
       with master and slave taus of 80 ps and 107 ps given in both
       orders (20.0 ps against 8.47 ps from the same two delays). The drawn
       ``sync2_1``'s T_w comes from the same code in ``signoff run``
       (row ``mtbf_sync2_1``).
   * - 4
     - The plan read as if ``tap_1`` kept the full-width implant bands,
       which would leave slivers of NSDM and PSDM beside its taps.
     - did not hold
     - ``tap_1`` carries no implant from y = 0.85 to 1.30, and the
       architecture's text now says so (section 2). Covered by signoff's
       abutment and drc checks on ``tap_1`` beside every cell in every flip,
       and by ``tests/test_layout.py::test_tap_implants_enclose_their_taps``.
   * - 5
     - An output stage of four fingers hung on the slave storage node of
       ``mhdfrtp_4`` raises the slave's tau about 1.5 times and cuts MTBF
       about 13,000-fold, unseen by rows that bind only the x1 cell.
     - partly built
     - The clocked cells drive their output stage through an x1 inverter in
       every drive (the architecture, section 3). Covered for ``sync2`` by
       ``tests/test_sync2.py::test_drives_share_every_stage``: every device
       but the output fingers is the same in x1, x2 and x4, and only the x1
       inverter's output reaches the fingers. On the drawn cells,
       ``tests/test_clocked_layout.py`` shows that every loop node of x1, x2
       and x4 carries the same devices in the schematic
       (``test_loop_nodes_carry_the_same_devices_in_every_drive``), that
       every station of the latches is placed alike
       (``test_latch_stations_sit_alike_in_every_drive``), and that the
       extracted loop nodes hold the same devices and wiring capacitance
       within 1 % (``test_extracted_loop_nodes_match_in_every_drive``).
       The same tests for ``mhdfrtp`` come with that cell (release 2).


Fourth review
=============

The fourth review read the plan for the clocked side (the synchroniser's
structure, its Liberty model, the metastability bench, the block's clock and
the CI budget) and ran short transients and device currents. Three of its
cases held for the plan and the architecture holds their fixes. Case 4 came
from comparing the library's own cells on their schematic and extracted
netlists.

.. list-table:: Cases of the fourth review
   :header-rows: 1
   :widths: 4 30 12 54

   * - No.
     - Case
     - Status
     - Rule or fix, and what covers it
   * - 1
     - A fixed reset-current bound of 50 pA, as for ``c2r``, fails every
       synchroniser with ``pfet_01v8`` loops, which leak about 120 pA a
       device at ss, so no candidate could meet both MTBF and the bound.
     - fixed in the study
     - The supply current with RESET_B at 0 may be at most twice the
       cell's largest supply current with RESET_B at 1, over the same D and
       CLK states and both stored values, at the same corner. The circuit
       study applies it at tt and ss (``tests/test_circuit_study.py``: 201
       pA against twice 100 pA is refused, 200 pA passes), and the reset
       deck checks that every state held (``tests/test_clocked_bench.py``).
       signoff's ``sync_reset`` bench applies the same rule to the drawn
       ``sync2_1``, ``sync2_2`` and ``sync2_4`` at tt and ss (rows
       ``reset_ratio_sync2_N``, met at 0.56 to 0.73). The largest current
       in reset agrees with the Liberty leakage
       (``tests/test_bench_runs.py::test_reset_current_against_the_liberty_leakage``).
   * - 2
     - Sequential characterisation with six constraint tables and three
       pulse widths for each drive, and offset-method bisections run in
       series in the tests, push CI past 60 minutes on two cores.
     - fixed for ``sync2``
     - The offset-method runs go in parallel processes
       (tests/test_offset_method.py), and the two-core time of .ci/run is
       measured in this delivery: 841 s, of which 326 s for the tests and
       201 s for ``signoff run`` (datasheet, section 4.5). The constraints
       and pulse widths of ``sync2`` are characterised once per corner on
       ``sync2_1``, as five jobs of their own that start first, and carried
       into ``sync2_2`` and ``sync2_4``. Each bisection starts from a guess
       made from the grid points already found
       (characterisation, section 6.1), and
       ``tests/test_sequential.py::test_larger_drives_agree_with_the_carried_constraints``
       shows at one grid point of each kind that x2 and x4 agree within
       4 ps. With ``sync2`` the two-core time of .ci/run was 1817 s on
       b3e2a55 and 2385 s on 927513f, and the projection of the whole
       library at tt and ss is 39 to 47 minutes of characterisation on two
       cores, past the 25 of the budget, so the characteriser must become
       faster before release 2 (datasheet, section 4.5).
   * - 3
     - Cutting a negative hold by 30 % of its value moves the edge away from
       the clock, so a correct cell still stores and the constraint test
       fails.
     - fixed
     - The margin is cut by the larger of 30 % of the value's magnitude and
       10 ps, at a grid point more than 30 ps from zero.
       ``tests/test_sequential.py::test_constraint_stores_at_its_value_and_fails_short_of_it``
       shows on the extracted ``sync2_1`` at tt that the cell stores at
       the table's value of setup, hold, recovery and removal and fails
       with the margin so cut, at the grid point farthest from zero.
   * - 4
     - A synchroniser chosen on schematic netlists, which carry no wiring,
       can pass the MTBF filter and miss it once drawn, because the library's
       cells are 1.26 to 1.50 times slower extracted.
     - fixed in the study
     - Each candidate of the circuit study carries a capacitor on every
       internal net equal to the mean wiring capacitance of the internal
       nets of the extracted ``c2r_1`` (0.516 fF), and junction areas as in
       a drawn cell. The bench compares extracted netlists only: on two
       extracted ``dfrtp_1`` it gives a master tau of 79 ps at tt, against
       about 45 ps on the kit's SPICE netlist (datasheet, section 4.5).
       The fix did not hold: the drawn ``sync2_1`` carries 1.31 to 1.39 fF
       on each loop node, and its extracted tau is 1.27 times the study's
       at tt and 1.30 times at ss, so its MTBF at ss is 1.58e3 years
       against the study's 1.30e9 (datasheet, section 3.9). The rows
       ``tau_sync2_1`` and ``mtbf_sync2_1`` are judged on the extracted
       netlist in ``signoff run``. The study now runs on drawn, extracted
       candidates instead (fifth review, case 1).



Fifth review
============

The fifth review measured the drawn ``sync2`` against the figures that chose
it and read the changed plan with its two work items. Its cases 1, 2 and 4
concern the choice of ``sync2`` and are covered by this delivery. Cases 3 and
5 to 8 concern the time of CI and are carried by the throughput work, which
is not built yet.

.. list-table:: Cases of the fifth review
   :header-rows: 1
   :widths: 4 30 12 54

   * - No.
     - Case
     - Status
     - Rule or fix, and what covers it
   * - 1
     - The study gave every internal net 0.52 fF of wiring, and the drawn
       ``sync2_1`` resolved 1.30 times slower at ss, so its MTBF at ss was
       1.58e3 years against the study's 1.30e9.
     - fixed
     - ``python -m dimple_sync size sync2`` now draws each candidate with the
       clocked recipe, extracts it with ``signoff extract`` in a folder of its
       own and measures it with the metastability, clocked energy and reset
       benches at tt and ss (datasheet, section 4.4, run on 1344229). No
       wiring allowance remains. ``tests/test_circuit_study.py`` draws and
       extracts one candidate through ``signoff extract``. The drawn
       ``sync2_1`` reads 0.961 as its tau ratio at both corners
       (``tau_sync2_1``, met) and 1.46e6 years at ss with both D edges in
       ``signoff run`` (``mtbf_sync2_1``, open, case 9).
   * - 2
     - The same allowance put the study's energy at 0.57 of two ``dfrtp_1``
       against 0.93 for the drawn cell, because ``clkn`` and ``clkp`` run the
       length of the cell.
     - fixed
     - Energy is measured on each drawn candidate, clock wiring included, and
       the winner is the least with D toggling among those that pass
       (datasheet, section 4.4); the study's figure for the winner, 245.2 fJ
       at tt, is the figure of ``signoff run``. ``energy_sync2_N`` in
       ``signoff run`` judges the drawn cells (datasheet, section 3.9).
       The cell chosen for MTBF misses ``energy_sync2_1`` (1.279 at tt,
       1.292 at ss), which stands in signoff/pending.
   * - 3
     - CI takes 30 to 42 minutes on two cores with release 1 drawn, and
       grows past 60 before release 2.
     - not built yet
     - The throughput work.
   * - 4
     - No candidate could close both the MTBF row and the area row of
       ``sync2_1``: one finger of 0.52 um (nfet) or 0.465 um (pfet_01v8) is
       too narrow, and two fingers widen the cell.
     - open: area
     - The study counts each candidate's sites from its recipe before it is
       drawn, and where no candidate meets both rows the least-energy one that
       meets MTBF wins. It listed the jamb latch, loop widths and fingers, the
       second stage in ``pfet_01v8_hvt``, the clock buffer in both flavours
       and with two fingers. Its winner on 7d81e66, 65 sites, met
       ``mtbf_sync2_1`` with a rising D alone and misses ``area_sync2_1``,
       which stands in signoff/pending with its figure
       (``tests/test_circuit_study.py``: MTBF before the area row, in both
       orders). With both D edges no candidate meets MTBF (case 9).
   * - 5 to 8
     - Tests run one at a time; the comparison bound is finer than a
       bisection step; tests would read build/signoff; pytest-xdist would
       build fixtures twice.
     - not built yet
     - The throughput work.
   * - 9
     - Found later: the bench timed a rising D alone. At ss a falling D's
       window is 65 times wider, so ``sync2_1`` reaches 1.46e6 years.
     - open: MTBF
     - Both edges timed (``tests/test_mtbf_row.py``); ``mtbf_sync2_1`` in
       signoff/pending.
   * - 10
     - Found later: the datasheet said the metastability rows held at every
       corner. On slow silicon at 1.6 V and 25 C, between the corners, MTBF
       fails.
     - fixed
     - Datasheet, section 3.9, and characterisation, section 2, name the two
       corners only.
