Design review
=============

restick orders the transistors of a complex gate by the Euler-path method,
routes the cell on poly and li1, sizes its devices against the kit peer and
signs the library off with ``signoff``. The plan for this flow was
reviewed before design work began, and the table below gives every fault that
was found, its severity, the change made to the plan and the test or run that
covers it. The four central cells (re_oai21_1, re_aoi221_1, re_aoi211_1 and
re_mux2i_1) are built so far, and where the covering test arrives with a
later part of the project the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 29 7 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In re_mux2i_1 the select S drives two device pairs, one in the mux
       stage and one in the select inverter. The order problem gave each
       gate signal a single column, so z3 found no solution. The inverter
       output S_N is an internal net that a truth table over A0, A1 and S
       cannot evaluate, and the kit's pull-up for this cell is not the
       structural dual of its pull-down, which a check of structure would
       refuse.
     - High
     - The order problem has one column per device pair, and a gate signal
       may own several columns. The cell description declares the internal
       signals of a cell with more than one stage (S_N = !S). Graphs are built stage
       by stage, and read-back replaces each internal signal by its
       expression before the truth tables are compared. The pull-up is
       checked for its function, not its structure. Worked out on the graphs, the dual
       form has the common order S, A1, A0, S_N, S in both rows with no
       break, and S and S_N each stay on one vertical poly line as in
       *CMOS Circuit Design Processes*, figure 5-33.
     - ``cases::tests::case_mux2i_dual`` (the dual form, 0 breaks as written
       in the order S, A1, A0, S_N, S) and ``cases::tests::case_mux2i_kit``
       (the kit's pull-up, 2 breaks as written and 0 over every form), each
       checked against brute force. ``graph::cell_tests`` reads the
       two-stage mux back with S_N = !S and refuses an undeclared, wrongly
       declared, undriven or unused internal signal.
       ``config::tests::internal_signals_are_read`` reads the declaration.
       re_mux2i_1 itself is built from cells/re_mux2i_1.cdl with
       S_N = !S declared, in the order S, A0, S_N, A1, S with no break, S on
       two vertical poly lines and S_N on one, each through both rows. In
       the .ci/run on a clean clone of commit f759b00, ``signoff run``
       passed it in lock, drc, abutment, lvs, pex, lef, original and
       routed, and in logic with the select inverter inside.
   * - R2
     - The strips are 0.65 um (nfet) and 1.00 um (pfet) tall, and the x2 kit
       peers put two devices of that width on every input. Left unfolded,
       re_aoi21_2 drives like an x1 cell. In the kit's tt tables at a 50 ps
       ramp and 20 fF load, a21oi_2 is faster than a21oi_1 by a factor of
       1.42 on rise and 1.65 on fall, so the specification's delay row for
       re_aoi21_2 (ratio at most 1.0) cannot be met. The plan had put
       folding in the second ring, and the order model could not place two
       fingers of one gate.
     - High
     - Folding is moved forward to the step that builds the remaining cells.
       Every finger is a device of its own with its own column, and both rows
       get the same number of fingers for a gate. An x2 cell uses at most two
       fingers per gate, which keeps each row at six devices or fewer.
     - The folded graph is in ``tests/cases`` (``case_aoi21_2``, two
       fingers a device, six devices a row, 0 breaks), and
       ``cases::tests::case_aoi21_2`` compares the engine with brute force on
       it. Fingers side by side share one pad on a poly strap
       (``place::tests::strapped_fingers_share_one_pad``), and the order
       search sets them side by side before it shortens inner nets
       (``order::tests::folded_fingers_go_side_by_side_and_inner_nodes_stay_short``).
       re_aoi21_2 is built in the kit's gate order A2 A1 A1 A2 B1 B1 at 7
       sites, and its delay row is met (worst 0.9987 at tt and 0.9977 at
       ss in ``make size`` at commit 79a0bce, doc/sizing.md). re_oai21_2
       is built at 8 sites against o21ai_2's 7 and misses its row by 1.4%
       (the .ci/run at commit 85533a6), which stays in signoff/pending.
   * - R3
     - The sizing loop extracted layout with a Magic script of its own, while
       the re-simulation, the peer rows and the Liberty all use the netlist
       from ``signoff extract``. The sign-off tool's help states that other
       extractions differ from it by more than 5%, and RC from C by 9 to 14%,
       so the planned 3% agreement check fails on a clean tree. The
       pre-layout fault would then fail without its patch and never count
       as caught. A loop that stops at a delay ratio of 1.00 on one netlist
       can also fail the binding row on the other.
     - High
     - Every loop step extracts its candidate with ``signoff extract``
       (Magic, with the configured parasitics) through a configuration kept
       in its own run folder. The loop stops at a delay ratio of 0.98, which
       leaves room for the last width step. Delay and energy must agree with
       the independent bench within 2%.
     - Not built yet. Comes with the sizing loop, as ``make check-sizing`` in
       CI, which must pass on a clean tree and fail with the planted
       pre-layout patch.
   * - R4
     - CI only rebuilt the cells at their committed widths and simulated them
       again. A patch that makes the loop score the hand-written CDL instead
       of its extraction changes no code that CI runs, and would not be
       caught.
     - High
     - ``make check-sizing`` runs one evaluation at the committed widths
       through the loop's code, and compares its delay and energy with the
       peer bench run on the ``signoff extract`` netlist. The fault's command
       is narrowed to one cell at one corner.
     - The fault tests/faults/sizing_scores_the_schematic.patch, whose
       ``[[fault]]`` entry runs ``make check-sizing CELL=re_aoi21_1
       CORNER=tt`` and must print "past the 2% bound". Applied by hand to
       a clean clone of commit 06684c4, it printed "b1_rise_yfall energy
       at cload=20f tin=50p: loop -1.131 fJ, peer bench -0.031 fJ,
       3500.74% apart, past the 2% bound".
   * - R5
     - If re_aoi221_1's pull-up is written in the kit's order (VPWR, A1∥A2,
       B1∥B2, C1, Y), every transistor order needs one break. The engine
       would draw the form with C1 between the two pairs, which needs none,
       but the CDL keeps the old stack and netgen does not swap series
       devices, so LVS fails. Brute force on the written graph would also
       report 1 against the engine's 0, and the comparison would fail on
       exactly the cases that rewrite a form.
     - High
     - restick reports the best form and will not lay out a CDL written in
       any other, and it prints the form that should be written instead.
       Hand-written CDL is kept in the best form. The engine is compared
       with brute force one form at a time, on the graph as written and on
       the best form.
     - ``cases::tests::committed_cells_are_in_their_best_form`` runs form
       choice on every committed CDL and compares the engine with brute
       force on the written and the best form.
       ``tests::build_refuses_a_form_that_is_not_best`` writes re_aoi221_1's
       pull-up in the kit's order and expects the refusal, with C1 between
       the pairs in the form it prints. ``cases::tests::case_a_bc_d``
       (Y = !(A·(B + C)·D), 1 break as written and 0 over every form),
       ``case_mux2i_kit`` and ``case_four_odd`` compare the engine with
       brute force and with the minima worked in their files, form by form.
       The LVS check of ``signoff run`` covers re_aoi221_1.
   * - R6
     - The build wrote LEF, Liberty and Verilog straight over the committed
       views. If a routing change moves re_oai21_1's A2 pin by one track and
       the new LEF is not committed, CI's build overwrites the file and the
       rebuilt check compares it with itself. The stale LEF in git passes.
     - High
     - Views are built under ``build/`` (``lef``, ``lib``, ``verilog`` and
       ``doc``), and ``make views`` copies them to the committed folders
       while designing. Each ``[[rebuilt]]`` entry pairs a committed view
       with its built copy. The library configuration and the routed block
       read the built copies.
     - The rebuilt check in every ``signoff run`` compares the committed LEF
       and Verilog with the copies just built. The check case that edits one
       committed LEF pin is a ``[[fault]]`` entry that must fail rebuilt.
       Liberty and datasheets join the check when they are built.
   * - R7
     - As in the kit's a221oi_1, gate and diffusion contact columns alternate
       at 0.21 um. With li1 at its minimum width of 0.17 um, two nets on li1
       in neighbouring columns are only 0.04 um apart, well below the li.3
       spacing of 0.17 um. The plan wrongly took the spacing as met by the grid
       pitch alone.
     - Medium
     - The routing problem bars two different nets on li1 wherever their
       shapes would be closer than li.3 allows. It computes the clash from
       the real rectangles (squares, segments, contact pads and pin tabs),
       so neighbouring columns 0.24 um apart never carry two nets, while a
       pair 0.34 um apart may. Gates sit at a 0.48 um pitch so that two
       polysilicon contact pads fit side by side in the channel, and where
       a net must pass between two of them the router widens that slot.
     - The cargo test ``two_nets_in_neighbouring_columns_are_refused``
       solves a routing problem of re_oai21_1 that is sat as it stands and
       requires it to turn unsat once two nets are put on neighbouring
       columns. An earlier form of this test started from a problem that was
       already unsat, so it could not fail, and was repaired. The cargo test
       ``tab_beside_a_pad_leaves_no_notch`` covers two pieces of one net
       closer than li.3. Magic and KLayout DRC in ``signoff run`` cover
       both cells, abutted cells and the routed block, and the width sweep
       (``signoff/widths.toml``) covers every cell at its least widths.
   * - R8
     - Every kit peer uses 0.65 um nfets and 1.00 um pfets. From the minimum
       widths of 0.36 um and 0.42 um, each of re_aoi221_1's six width
       variables is 58 or 116 grid steps away. A greedy search at about seven
       trials a move manages some eleven moves in 80 evaluations, so every
       cell would end at its least infeasible point. Each ngspice session
       also spends 5.1 s loading the models.
     - Medium
     - The search starts from the peer's widths clipped to the strip. It
       then narrows one variable at a time by step halving, from 0.08 um down
       to 0.005 um, as long as every arc still meets its peer. This costs
       about (variables + 1) × 5 evaluations, and the count is fixed per
       cell. An evaluation keeps one ngspice session open per corner.
     - Not built yet. Comes with the sizing loop, as ``make size`` on
       re_aoi221_1 reaching a feasible point within its count, with the run
       named in the sizing report.
   * - R9
     - A command fault runs its command on a clean copy and on the patched
       copy. With ``make check-sizing`` at 5 minutes and ``cargo test`` at
       3 minutes, the faults would take 16 minutes, more than the 10 minutes
       budgeted for the whole sign-off run. The LVS faults patch sources of
       GDS that is not committed, so without a rebuild the copy keeps the
       clean GDS and nothing fails.
     - High
     - Every fault has a build line that rebuilds only what the patch
       touches, and its command is narrowed to one cell, one corner or one
       test. cargo's target folder sits inside the build folder by a
       relative path, so the copy rebuilds incrementally. The faults get
       8 minutes of their own in the CI budget, and the block is routed once
       with every cell in the library.
     - .ci/run prints the time of each step and the number of cores, so each
       landing shows where the budget went. The fault entries with build
       lines and narrowed commands come with the planted faults.

Cases from the second review
----------------------------

These cases came from a second reading of the plan. Each row says whether
it held and what was run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In the dual form of re_mux2i_1 the pull-up is (S parallel A1) in
       series with (A0 parallel S_N). With A0 = A1 = 1, a falling S leaves S
       and S_N both low for one inverter delay, so both pull-down branches
       are off while the S and S_N pfets pull Y up through the inner node. Y
       shows a false high pulse that no delay or energy row sees.
     - High
     - Each pull-up branch of the mux must hold a data pfet (for example
       VPWR, A1, S_N, Y and VPWR, S, A0, Y with the gate order S, A1, S_N,
       A0, S), and a bench must show Y's peak as S falls with A0 = A1 = 1.
     - Fixed by the form, and the pulse itself was found small. re_mux2i_1
       has the pull-up VPWR, A1, S_N, Y and VPWR, S, A0, Y and the pull-down
       Y, A1, S, VGND and Y, S_N, A0, VGND, in the order S, A0, S_N, A1, S,
       with no break. The bench case_mux2i_select_pulse in ``signoff run``
       switches S both ways with A0 = A1 high and with both low and takes
       Y's largest excursion from its held level over vdd; its row allows
       0.1. In the .ci/run on a clean clone of commit f759b00, on the
       extracted layout, it read 0.012 to 0.038 over both corners, loads and ramps (0.038 at tt, 5 fF, 200 ps). Simulated on the schematics
       with ``signoff sim --schematic`` at commit f759b00 on a copy whose
       re_mux2i_1.cdl held the dual form of tests/cases, the dual form read
       0.048 against 0.040 for the built form and 0.013 for
       sky130_fd_sc_hd__mux2i_1 (tt, 5 fF, 50 ps), and with the select
       inverter narrowed to 0.42 um in both rows the dual form read
       0.046. While S and S_N cross near half swing both
       pull-down branches still conduct in part, so the dual form's pull-up
       does not carry Y far. The built form's excursion is about three
       times the peer's because S_N's two devices sit next to Y and couple
       its edge onto Y. The kit's form keeps data devices next to Y, which
       costs two breaks here; of the 16 forms that ``restick forms
       re_mux2i_1`` lists, the built one is the only one with no break. tests/bench/case_mux2i_pulse_test.py tests the bench's
       arithmetic on stand-in cells.
   * - C2
     - The best form of re_aoi221_1 puts C1 between the two pairs of the
       pull-up, so the node between C1 and the B pair can start low and
       must charge with Y when C1 falls. The peer has C1 next to Y. The
       widths are already at the strip limit.
     - High
     - Use the form with C1 next to Y, as the peer does. It needs one
       break, and the sizing loop chooses it where the delay row needs it
       (R16). Folding C1 does not help: a folded C1 next to Y still needs a
       break, and with the folded pair between the pairs its inner node
       still moves with Y.
     - Held. The bench case_aoi221_c1_rise in ``signoff run`` measures C1 to
       Y rise at each cell's slowest side state. On the extracted layouts it
       was 4 to 13% slower than the peer over tt and ss, both loads and both
       ramps (13% at tt, 5 fF, 50 ps). The row stays in the pending list
       until the sizing loop is built. ``cases::tests::case_aoi221_c1_folded``
       holds the folded form with C1 next to Y at 1 break as written, worked
       in its file and checked against brute force.
   * - C3
     - On a routing grid of li1 tracks 0.34 um apart, re_mux2i_1 in the order
       S, A1, A0, S_N, S has no room for S_N to pass Y and the pull-up's
       strap, and an unsat routing ended the run with no other order tried.
     - High
     - The routing rows now follow the contacts and the channel rather than
       the track grid, only pins must cover a track crossing, clashes are
       computed from the real shapes, and an order whose routing is unsat is
       excluded before the order problem is solved again.
     - Not seen in the built cell. The case is about the dual form's order,
       which case C1 set aside. re_mux2i_1 routes in its first order,
       S, A0, S_N, A1, S, in eight sites: S_N passes under Y's nfet contact
       on the lower nfet row (doc/layout.md shows the routing). The drc,
       lvs and routed checks of ``signoff run`` in the .ci/run on a clean
       clone of commit f759b00 passed it.

Findings on the geometry amendment
----------------------------------

The plan was amended once the first cells showed that the geometry core
draws only the kit's full widths at a fixed 0.48 um pitch. R10 and R15 came
from measuring the built cells rather than from reading the plan. The
figures in the failing cases of this table and the next are the review's
own, as the design review of the plan gives them. Only the figures under
"Covered by" come from runs of ours, and each names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - signoff's area figure is the bounding box of every drawn layer, with
       the nwell overhang and the rails, while the area rows took the peer's
       boundary from its LEF. re_aoi221_1, exactly as wide as a221oi_1, read
       11.52 um2 against 8.7584 um2.
     - Medium
     - Each area row's limit is the peer's bounding box by the same measure.
     - The spec check of every ``signoff run``. In the .ci/run on a clean
       clone of commit 9b513fd re_aoi221_1 met its row at 11.52 um2, and
       re_oai21_1, one site wider than its peer, read 8.576 um2 against
       7.104 um2. In the .ci/run at commit b924c19 re_oai21_1, four sites
       wide since the geometry core, met its row at 7.104 um2.
   * - R11
     - An nfet at 0.65 um beside one at 0.50 um, 0.42 um apart. The step in
       the diffusion must stand poly.7 0.25 um past the wider gate and poly.4
       0.075 um clear of the narrower one, so the least pitch is 0.475 um.
     - High
     - A slot between devices of different widths is 0.475 um (0.485 um
       where the wider device's licons rise above the narrower one).
     - ``place::tests::a_width_step_at_0_42_um_is_refused_and_at_0_475_um_drawn``
       (a 0.005 um step at 0.42 um is refused, at 0.475 um drawn), and the
       NAME_wmix variants through the drawn checks of signoff/widths.toml in
       .ci/run.
   * - R12
     - A licon raised over a 0.42 um pfet between two 1.00 um pfets passes a
       test of its own column, but the neighbours' diffusion ends 0.065 um
       from it (licon.14, poly.4), and psdm must keep 0.11 um from it
       (licon.9), which neither deck checks against psdm.
     - Medium
     - A pad rises only at a cell's end, jogged outward and clear of every
       neighbouring slot's diffusion, with psdm stepped round it. restick
       keeps licon.9 by construction.
     - ``place::tests::a_pad_rises_only_over_a_pfet_narrowed_enough`` and
       ``place::tests::psdm_steps_round_a_raised_pad_at_licon_9`` (psdm
       0.11 um and 0.105 um from the licon, beside it and above it), and the
       drawn checks of re_oai21_1, whose B1 pad is raised.
   * - R13
     - A cells configuration of width variants ends in ERROR for liberty,
       arcs and routed, and variants renamed only in their configuration
       keep the subcircuit name, so LVS finds no match.
     - High
     - CI runs ``signoff run signoff/widths.toml --only
       drc,abutment,lvs,lef``, and the subcircuit and top cell carry the
       variant's name.
     - The widths step of .ci/run, with its time printed, and
       ``variant::tests``, which check the renamed subcircuit.
   * - R14
     - With pitch as a solver variable, a piece's place depends on every
       pitch to its left and the clause count grows with every slot a run
       spans, while today's routing problems of re_aoi221_1 already take 11
       to 14 s on one core.
     - Medium
     - Least pitches are derived outside the solver, an outer loop tries
       site counts with the few pitch vectors that fit, and one runner
       process serves a build.
     - The pitch work is built (``place::vectors`` and the site loop in
       src/layout.rs, with ``place::tests::roomier_shapes_come_first``).
       One runner process serves a build (``smt::Runner``, with
       ``smt::tests::one_runner_answers_each_problem``).
       ``make bench-layout`` times every cell's layout on one core, and the
       note Layout time in doc/ gives its figures.
   * - R15
     - With parasitics = "rc", ``signoff extract`` gave re_oai21_1 32 wire and
       contact resistors but gave o21ai_1 capacitance only, and re_oai21_1's
       worst tt arc rose from 171 ps to 190 ps while the peer stayed at
       170 ps.
     - Medium
     - The library keeps capacitance-only extraction for every comparison
       with a peer, and contact resistance is met by stacked licons.
     - signoff/restick.toml sets no parasitics, so every extraction is
       capacitance only, the peer benches' included. Every diffusion contact
       takes as many licons as its rows hold where the routing leaves its
       li1 free (``route::tests::full_strips_hold_two_and_three_licons``),
       and ``make licons`` counts them against the kit peers'. A pfet strip
       of 0.59 to 0.645 um or 0.93 to 0.985 um holds one licon fewer than
       the rules allow, which signoff/pending lists.

Findings on the sizing amendment
--------------------------------

At the peers' widths three of the four central cells missed the binding
delay row on one arc, so the plan was amended to let the sizing loop choose
forms as well as widths.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - With C1 folded next to Y, re_aoi221_1's pull-up is VPWR,
       (A1∥A2), (B1∥B2), (C1∥C1), Y, and every common order of it has at
       least one break. The order that the amendment gave has no break only
       with C1 between the pairs, where its inner node still moves with Y.
     - High
     - Folding stays for drive only. The loop's screen takes the engine's
       best forms, the form in the peer's stack order, and for each arc
       that misses the best form with that input next to Y.
     - ``cases::tests::case_aoi221_c1_folded`` states 1 break as written
       and 0 over every form, worked in its file, and compares the engine
       with brute force on both. tests/bench/size_test.py holds the
       screen's test (1.051 dropped, 1.049 kept), and
       reports/sizing/re_aoi221_1.md names the forms screened and the one
       chosen.
   * - R17
     - The plan described re_mux2i_1 with the dual pull-up, in which no
       reordering puts both data pfets next to Y, while the built cell has
       the kit's network.
     - Medium
     - The text describes the built network and its order S, A0, S_N, A1, S.
       A cell whose fast topology is not a reordering of its CDL needs a
       second hand-written CDL.
     - ``cases::tests::case_mux2i_kit`` (2 breaks as written, 0 over every
       form), and the form screen in reports/sizing/re_mux2i_1.md, which
       found the peer's stack order among the reorderings of the CDL.
   * - R18
     - A Yosys and ABC mapping of gcd used restick's inv, oai21, aoi21,
       aoi211 and oai22 and none of aoi221, mux2i, aoi22 or the x2 cells,
       so a routed check on gcd would miss cells.
     - High
     - The routed check stays on the hand-written block, and gcd is a make
       target with a report of the cells it used.
     - The routed check of every ``signoff run`` on block/block.v. ``make
       gcd`` and its report are not built yet.
   * - R19
     - The budget rows added up to 56 minutes, past the amendment's own
       limit, and the sizing check's 3 minutes held 40 ngspice runs.
     - Low
     - gcd leaves CI, and the sizing check runs at tt only.
     - The step times that .ci/run prints on every landing.
   * - R20
     - Five halving steps from 0.08 um move a width at most 0.155 um, so the
       loop never tries below 0.495 um (nfet) or 0.845 um (pfet).
     - Medium
     - Each variable is bisected over its whole range, from 0.42 um to the
       strip, and the pass is repeated once.
     - ``size_test.py``'s bisection test (a stand-in whose threshold lies
       between two grid points keeps the narrowest accepted width, and the
       least width is tried first), and reports/sizing/NAME.md, which lists
       every width evaluated.
   * - R21
     - Measured figures were given under gate orders that did not produce
       them.
     - Low
     - Every measured figure names the gate order behind it.
     - The cells table of doc/engine.md gives each layout's gate order.
   * - R22
     - Nothing that restick.toml runs simulates a 0.36 um nfet, so a row
       under a ``signoff`` check would have nothing failing under it, while
       the kit's combined models have no nfet_01v8 bin below 0.42 um.
     - Low
     - First a row of the project's own stood in the way of a release.
       The third amendment (R26) replaced it. The combined models bin
       special_nfet_01v8 from 0.36 to 0.42 um, the kit's netlist names its
       narrow standard-cell nfets so and Magic extracts them so, and our
       CDL now does the same. A schematic at 0.36 um therefore simulates
       with the sign-off's own models, and the row is gone.
     - ``make least-width`` in .ci/run walks the truth table of
       re_oai21_1_wmin with the combined models at tt and ss, from its
       schematic and from its extraction, and with the older models at tt
       as a second simulation. tests/bench/least_width_test.py holds a
       misnamed 0.36 um nfet_01v8 that must fail and a special_nfet_01v8
       that must pass at both corners, and netlist::tests refuses each
       wrong name just past 0.42 um in both directions.

Findings on the third amendment
-------------------------------

The third amendment lowered the least nfet width to 0.36 um and made one
capped layout search serve the build, the width sweep and the sizing loop.
R22's row above gives the change of the least width.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The search started at the peer's widths and asked for a delay ratio
       of at most 0.98, while re_oai21_1 and re_aoi211_1 measure 0.996 and
       0.995 there, so the two cells that met the row would have come out
       infeasible and no bisection had a passing end.
     - High
     - A point is feasible when it meets the specification's row itself,
       at most 1.0 at every point and corner, read by bench/peer.py's own
       code on the point's extraction. The start is evaluated first, then
       each variable at its least width, and a variable is bisected only
       between a rejected and an accepted point. A form whose start fails
       is reported and not sized.
     - ``size_test.py``: a ratio of 1.001 rejected and 0.999 accepted, the
       worst corner deciding in either order, the bisection stand-in, and an
       infeasible start that is never searched. reports/sizing/re_mux2i_1.md
       reports both of its sized forms as infeasible at their starts.
   * - R24
     - The site window was counted from the least site count, while
       re_oai21_1 at its least widths routed in 6 sites against 4, and a
       0.005 um step that widens a 0.42 um slot to 0.475 um moves the window.
     - High
     - The ceiling is the start's site count, fixed for each form, and
       restick's ``--ceiling`` holds the layout to it. A point that does not
       route within it is rejected with the orders tried.
     - ``size_test.py``'s tests of a point with more sites and of an
       unrouted point, and the rejected points in reports/sizing/NAME.md
       (re_oai21_1's nfets at 0.36 to 0.575 um need 5 sites).
   * - R25
     - ``restick build`` tried up to six orders over three site counts and
       kept the narrowest, so at the committed widths it could draw another
       layout than the loop scored. The width sweep took 423 s of the 801 s
       CI run at 7716fc8.
     - High
     - One capped search (four orders in rank order, site counts up to a
       ceiling) serves the loop, the build and the sweep. cells.toml keeps
       the scored gate order, both strips as drawn and the site count, and
       ``restick build`` solves exactly that problem. Gates alone did not
       fix the flips and breaks of an order with a break, so the strips are
       stored too.
     - ``make check-sizing``, which CI runs at tt for every sized cell and
       which compares the loop's figures with the peer bench on the built
       layout within 2%, ``layout::tests::a_sized_problem_gives_the_searched_order_again``,
       ``tests::a_sized_entry_fixes_the_gates_and_sites`` and
       ``tests::a_ceiling_below_every_order_is_unroutable`` (exactly four
       orders), and the step times of .ci/run.
   * - R26
     - A CDL that names a 0.36 um nfet nfet_01v8 cannot be simulated with
       the combined models, so the planted pre-layout fault would fail on a
       model error rather than on the 2% disagreement.
     - High
     - The CDL names an nfet below 0.42 um special_nfet_01v8, as the kit's
       netlist does, and restick and bench/size.py write it so.
     - ``size_test.py``'s test of the narrow nfet's name, R22's tests, and
       the fault tests/faults/sizing_scores_the_schematic.patch, whose
       [[fault]] entry runs ``make check-sizing CELL=re_aoi21_1 CORNER=tt``
       and must print "past the 2% bound".
   * - R27
     - The bisection kept the narrowest feasible point without comparing
       energy, so a narrow point that costs sites and longer li1 could win.
     - Medium
     - A point is accepted only if it is feasible, fits the start's site
       count and has less energy than the point it replaces. Across forms the
       least energy wins, then fewer sites, then fewer output regions.
     - ``size_test.py``: a narrower point with more sites or with more
       energy rejected, and two designs of unequal energy and unequal sites
       picked right in both orders.

Findings on the fourth amendment
--------------------------------

The fourth amendment lets a pad jog into a neighbouring split slot, so that
li1 can cross a slot at the contact pitch, and lays out the kit peer's own
gate order where the form is the peer's stack order. It also plans strip
and joint moves, the energy-delay-area table, the datasheets and the energy
count, which other issues build. R28 to R30 stay open until those land.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - re_oai21_1 fills four sites with 0.47 um tight ends, and any nfet
       strip below 0.61 um turns both ends to 0.49 um and needs five sites,
       while from 0.61 to 0.645 um the delay row fails, so a move of one
       strip alone finds no point.
     - Medium
     - A joint move narrows both strips by one factor, and each move's least
       span, ends included, is known before layout. Not built yet.
     - The issue "Energy-delay-area table over delay targets, with strip and
       joint moves in the sizing loop", and the open:step:energy-delay-area
       row of signoff/pending until then.
   * - R29
     - Two rows of the planned table can share form, sites and summed device
       width with different widths, and with no gate order kept
       ``check-eda`` would search again and could draw a design that was
       never scored.
     - Medium
     - Each row of reports/eda/NAME.toml keeps form, gate order, strips as
       drawn, sites and strip widths, and ``check-eda`` solves exactly that
       problem. Not built yet.
     - The issue "Energy-delay-area table over delay targets, with strip and
       joint moves in the sizing loop".
   * - R30
     - The kit's Liberty indexes its tables at slews and loads that are not
       bench points, and comes from another flow, so a datasheet ratio
       against it could contradict the sign-off row.
     - Medium
     - Every peer figure on a datasheet comes from the peer bench at the
       specification's four points. Our Liberty values are given at two
       stated index points with no peer column. Not built yet.
     - The issue "Datasheets and the library's energy count", and the
       open:view:datasheet row of signoff/pending until then.
   * - R31
     - The kit's gate order for mux2i_1 (A0 A1 S_N S, then the inverter's S)
       has three breaks, so the capped search, which lays out four orders in
       rank order, never drew it, and the claim that it fits 8 sites rested
       on summed pitches alone.
     - Medium
     - ``make peer-orders`` reads each peer's gate order and stack signature
       from the kit's GDS into cells/peer_orders.toml. Where a form's stack
       signature is the peer's, the peer's gate order is laid out as a fifth
       order, up to the best order's site count, and kept only where it is
       narrower. Pads may jog into a split slot, which is what let
       re_mux2i_1 route at 8 sites in the order S S A1 A0 S_N.
     - ``layout::tests::the_peer_gate_order_goes_with_the_peer_stack_order``,
       ``config::tests::a_peer_order_is_found_by_its_kit_cell``,
       tests/bench/peer_orders_test.py, and the build log of the chosen form
       in ``make size CELL=re_mux2i_1`` at commit 53d3f1d, where the kit's
       order did not route at 8 sites and S S A1 A0 S_N did.
   * - R32
     - The architecture's table bound counted one form, the sizing check for
       ten cells at 40 s a cell overran its 4 min row, and ``check-eda`` had
       no row.
     - Low
     - The architecture's budget gives the sizing check 7 min and
       ``check-eda`` 1.5 min, 52.5 min in all. Steps over their rows stay in
       signoff/pending as open:time rows with the run that measured them.
     - The step times that .ci/run prints, taken on two cores in each
       closing note.
   * - R33
     - The LEF views gave no antenna areas, so the flow's antenna repair
       counted no restick input as a gate.
     - Low
     - Each input's LEF pin gives its gate area and Y its diffusion area.
     - ``make antenna``, ``lef::tests``
