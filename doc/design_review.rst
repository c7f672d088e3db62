=============================
jigsaw-corners design review
=============================

1 Findings
==========

The plan was reviewed once before design work, by three readers who hunted ordinary operation, limits and mode changes, and budgets. Its changes to searches and starts were reviewed once more (findings 10 to 14), its changes to the off-grid gate, the precision of boundaries, the fault entries, conditional arcs and refinement a third time (findings 15 to 19), its changes to the linearity check, the corners of every cell, the random residual and their CI steps a fourth time (findings 20 to 25), and its plan for the next release a fifth time (findings 26 to 31, of which the table holds those that are built). The table below gives each finding with its severity, the fix that the design carries and the test or run that covers it. A finding whose covering part is not built yet stands on ``signoff/pending`` under ``project:review:N``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A passing removal, latch hold or clock-gate disable has no output edge, so pushout had no event, and a probe with no crossing left a secant end undefined.
     - high
     - Each check kind has its own metric. Removal is pass-fail alone, a probe with no crossing is a failing probe, and the secant starts only when both bracket ends carry a delay.
     - ``tests/test_search.py`` (searches on probes with no delay) and ``tests/test_second_simulation.py`` (removal of sg13g2_dfrbp_1 judged with Q held low).
   * - 2
     - Constraint axes capped at 5 points missed 5 % or 2 ps where D setup crosses zero at large clock slews.
     - high
     - Constraint axes grow to 9 points, each new point at the arithmetic midpoint of the failing interval.
     - ``tests/test_grid.py`` and the full build of sg13g2_dfrbp_1 (``reports/sg13g2_dfrbp_1.md``, sections 1 and 3). Families that end with 9 points and a final midpoint beyond the bound are left out of the library by the off-grid gate and stand on ``signoff/pending``.
   * - 3
     - The sensitivity sigma held the pushout target fixed and overstated sigma by about 75 %.
     - high
     - Each sensitivity deck captures at the constraint offset and then at a relaxed offset in one transient, and the shift is the delay's change less 1.1 times the relaxed delay's change, over minus the slope from two runs 1 ps either side.
     - ``tests/test_residual_second_simulation.py`` (the deck that captures twice against single decks of RESET_B recovery, and the shift of XP1 on D hold_rising fall at vertex_--- against two full searches, -1.52 against -1.57 ps) and section 3 of ``reports/sg13g2_dfrbp_1_residual.md``, where the Monte Carlo sigma of every entry at every vertex lies within 2 ps of its sensitivity sigma, at most 0.48 ps apart at the reference pair and 0.75 ps at the second point.
   * - 4
     - The linearity check could not fail and could not see a flipped component.
     - high
     - Recomputed coordinates must equal each point's label within 1e-6, and interior points and face centres use an absolute 1 ps bound.
     - ``coordinate_errors`` in ``jigsaw/corners/model.py`` runs on every written corner netlist before any simulation, and ``make corner-netlists`` writes and checks every point of the six cells in CI. The ``[[fault]]`` ``flipped_component`` flips the second kept component where vertices are mapped to lengths, and that step must then fail. ``tests/test_linearity.py`` holds the check of interior points and face centres against the worst vertex on synthetic arcs, and section 5 of ``reports/sg13g2_dfrbp_1_corners.md`` gives it for the 50 interior points and 6 face centres of sg13g2_dfrbp_1.
   * - 5
     - The clock gate came out as a latch or a flip-flop.
     - high
     - A gated-clock experiment runs before the edge and level tests.
     - ``tests/test_discovery.py`` classifies sg13g2_slgcp_1 as a gated clock with CLK to GCLK ``combinational``, ``positive_unate``, and ``make check`` runs discovery of the six cells and the arc comparison (``reports/arcs_vs_kit.md``), which finds the kit's arcs of sg13g2_slgcp_1 exactly. The clock-gate bench (``jigsaw/clockgate.py``, ``tests/test_clockgate_bench.py``) writes its ``statetable`` Liberty, on which signoff's ``liberty``, ``logic`` and ``arcs`` checks pass.
   * - 6
     - The doubled-feedback fault was not caught, because direct runs used the prepared netlist.
     - high
     - Direct runs simulate the kit's own netlist file, and the fault is XP5 on D setup fall.
     - Direct runs use the kit's netlist file (``jigsaw/flow.py``). The ``[[fault]]`` entries ``doubled_feedback_length`` and ``doubled_feedback_length_compare`` (``tests/faults/doubled_feedback_length.patch``) rebuild the smallest-slews row of the D setup fall table with ``make rebuild``, and signoff's ``rebuilt`` check on the row's view and ``make compare`` must fail (finding 15). ``reports/faults.md`` gives the margin of one run.
   * - 7
     - CI did not fit 60 minutes on 2 cores.
     - high
     - The CI sample is CLK to Q and Q_N and D rise setup and hold of sg13g2_dfrbp_1, warm from the committed tables, and each step's transient count is stated and checked.
     - ``make sample``, which fails when a step runs more transients than ``spec/method.toml`` states.
   * - 8
     - signoff judged Liberty that CI had not built.
     - medium
     - The committed library is the product that signoff judges, and ``[[rebuilt]]`` holds the rebuilt sample to it.
     - ``signoff/jigsaw.toml`` and the ``rebuilt`` check of every ``make check``.
   * - 9
     - The statistical checks could not discriminate a factor of 2.
     - medium
     - The linear prediction on the same draws must lie within 20 % of the Monte Carlo sigma, and the generator test pools 10,000 draws.
     - ``tests/test_residual.py`` (both comparisons just inside and just past their bounds, with the Monte Carlo sigma above and below), ``make residual-generator`` with the ``correlated_neighbours`` fault, and sections 3 and 4 of ``reports/sg13g2_dfrbp_1_residual.md``, where the same-draw sigma lies within 7.3 % of the Monte Carlo sigma at the reference pair and within 13.5 % at the second point.
   * - 10
     - Near the pass-fail boundary the delay grows as the logarithm of the margin, so a secant step from two passing probes could land past the boundary and leave the search with no bracket.
     - high
     - Every probe narrows one bracket. A secant step (Illinois) is taken only between two probes that both carry a delay and is clamped inside the bracket, and next to a failing probe the step follows the fitted logarithmic law, with a halving after three landings on one side.
     - ``tests/test_search.py`` (a logarithmic rise with the prediction 6 ps on the relaxed side, a prediction past the boundary, a bracket with no crossing, a probe with no output edge).
   * - 11
     - Checks with pass-fail alone and the first entry of a cold table had no start for their search.
     - medium
     - A pass-fail check starts from its neighbours' pass-fail values, a first entry from the committed criteria file or from the cold step of ``spec/method.toml``, and a point on an inserted line from its solved neighbours along that line.
     - ``tests/test_search.py::test_pass_fail_only`` and ``tests/test_search.py::test_no_start_fails``; the full build of sg13g2_dfrbp_1 (``reports/sg13g2_dfrbp_1.md``, section 2).
   * - 12
     - A clear pin's pulse width never failed when the output was already cleared, and the latch enables and the clock gate's clock had no pulse-width arc.
     - high
     - A clear or set pin is tried only from the stored value opposite to the one it forces, a clock with both data values, and level enables and the clock gate's clock carry ``min_pulse_width``.
     - ``tests/test_discovery.py`` (pulse-width arcs of GATE, GATE_N and the clock gate's CLK), ``tests/test_second_simulation.py`` (RESET_B pulse width against a second simulation) and ``tests/test_latch_second_simulation.py`` (the GATE pulse width of sg13g2_dlhq_1 over both stored values). The clock gate's CLK pulse width is searched high with the gate open and low with both enable values (``tests/test_clockgate_bench.py``).
   * - 13
     - The cost target and the CI budget disagreed with the measured runs.
     - medium
     - At most 11 transients an entry with the relaxed deck and both criteria, step counts stated from a measured sample run, and the CI plan recounted at the measured cost.
     - The full build of sg13g2_dfrbp_1 (``reports/sg13g2_dfrbp_1.md``, section 2) and ``make sample``, which fails when a step runs more transients than ``spec/method.toml`` states.
   * - 14
     - The reference point of the corners had two definitions, and a clause still took the relaxed delay from an earlier cycle of the same deck.
     - medium
     - The reference point is the one slew pair of ``spec/method.toml`` ``[corners]``, and the relaxed delay of an entry is measured once in its own deck.
     - The relaxed deck is ``constraint_task`` in ``jigsaw/characterise.py``, and the corner study of ``jigsaw/corners/study.py`` takes every entry at the slew pair.
   * - 15
     - Both doubled-feedback fault entries rebuilt all 63 entries of sg13g2_dfrbp_1 D setup_rising fall, a table that the off-grid gate leaves out, so the faults check would have crashed, and the two entries took 16.3 of the 31.3 minutes of CI.
     - high
     - Each entry rebuilds only the smallest-slews row, on the grid of the committed criteria file and independent of the written library. ``make compare --row`` compares it with that file at the unseen-point bound, and signoff's ``rebuilt`` check compares its Liberty view with the committed view written from the same file (``reports/views/``). A CI step that names a table the library leaves out stops with one line.
     - ``tests/test_fault_row.py`` (entries just inside and past the bound in both orders, a garbled and a missing criteria row, a row rebuilt with its table left out of the library) and both ``[[fault]]`` entries, caught in each ``signoff run`` (``reports/faults.md``).
   * - 16
     - The precision target was set on boundary values and not on the differences that the corners and the residual compare, and its cost was not in the budget.
     - high
     - ``python -m jigsaw precision sg13g2_dfrbp_1`` measures every constraint at the corners' slew pair, the residual's second point and a flat entry, at the present and four tighter settings, with the shift of every boundary for every device 9 nm longer. Each kind of deck takes the cheapest setting that meets its target, stated in ``spec/method.toml`` ``[options]``, and the study's cost goes into the CI budget.
     - ``reports/boundary_precision.md`` and ``tests/test_precision.py`` (the choice just inside and past each target, the cheapest setting in both orders, and the stated options against the committed study).
   * - 17
     - Tighter options in the last probes of a search would have put a step inside it, since a looser probe then bounds the bracket.
     - medium
     - Every deck of one search, the relaxed deck included, takes the options of its kind. A deck whose solver stops on a time step too small runs once more a fifth of the resolution away with the same options, where it formerly ran with half the step.
     - ``tests/test_search_options.py``, which also applies ``tests/faults/tightened_last_probes.patch`` to a copy and must then fail.
   * - 18
     - Conditional arcs decided from a measured step would have escaped the arc comparison with the kit, and the unseen points would have compared each side state's table with the slowest state's direct value.
     - medium
     - Discovery writes a clear or preset arc once for every side state, with the state's levels as its when, by rule. An asynchronous pin acts whatever the clock does, so the side state decides its path, while edge and gated-clock arcs fire once the clock has closed the input stage and keep one arc. One rule in ``spec/kit_arc_differences.toml`` explains the split against the kit for each cell, and each conditional table, its midpoints and unseen points included, is run in its own state.
     - ``tests/test_discovery.py`` (the rule, the split of sg13g2_dfrbp_1 from its transients, and the six cells against the kit), ``tests/test_arc_compare.py`` (a split told from overlapping whens and from another sense, the rule going stale) and ``tests/test_conditional.py``, which also applies ``tests/faults/slowest_state_unseen.patch`` to a copy and must then fail.
   * - 19
     - A continuity check on table values cannot tell a step from a steep curve, since correct tables change by up to 1,478 ps between neighbours.
     - medium
     - Refinement reads its own record. An interval whose midpoint error stays above 0.75 of its parent's over two halvings in a row holds a step, and the family fails with that cause. Two halvings are needed, because a kink in the outer quarter of an interval keeps its error through the first. Halvings count only from an interval no wider than its low end, where the curvature is even enough for a smooth curve's error to fall by about four.
     - ``tests/test_grid.py`` (a step and a kink each halved twice on one and two axes, the ratio just inside and past 0.75, growth past 9 points, the worst interval first in both orders, and a family that a step ends), and the builds named in each cell's report.
   * - 20
     - A label of 6 significant digits cannot hold a random point, so 12 uniform draws in the box of sg13g2_dfrbp_1 were recomputed 5e-6 from their labels against 1e-6.
     - high
     - Labels carry 12 significant digits.
     - ``tests/test_linearity.py`` (12 random points recomputed within 1e-9 of their labels, and a label just inside and just past 1e-6), and ``make corner-netlists``, which recomputes the 65 points of each of the six cells.
   * - 21
     - The CI corners step would cost three to four times its plan on the arc nearest its worst vertex, which has two side states.
     - high
     - The CI step runs D setup_rising rise of sg13g2_dfrbp_1 at the 8 vertices, the 6 face centres and the 10 interior points nearest its worst vertex, each warm from its committed pass-fail and pushout values.
     - ``make corners-recheck`` and its stated count ``ci_corners`` in ``spec/method.toml``, measured on 2 cores: 196 transients at 24 points in 2.6 minutes, every value within 0.2 ps of its committed row (``python -m jigsaw corners-recheck sg13g2_dfrbp_1 "D setup_rising rise"`` under ``taskset -c 4,5``).
   * - 22
     - The limiting pin was judged at one slew pair, where RESET_B recovery leads D setup of sg13g2_dfrbp_1 by 14.1 ps, while the committed tables put the two 0.03 ps apart at 745.6 ps constrained and 10 ps related slew.
     - high
     - Every cell's study also runs, at the nominal point, the vertices and the face centres, the competing entries at the index point of the committed nominal tables where the two leading pins of each kind are closest: every entry within 20 ps of the leader and the runner-up's leading entry. The answer at each pair is the smallest margin of nominal's limiting pin and its sign.
     - ``tests/test_pairs.py`` (the limiting pin with a scan select's two side states in both orders, a single pin without a runner-up, the closest pair off the shared index points, the window just inside and past 20 ps, a failed point failing the answer) and ``reports/corners.md``, written by ``python -m jigsaw corners-answer`` on the six cells from the 16 runs that it lists. CD flips the limiting pin at the closest setup pair of sg13g2_dfrbp_1 (7 of 15 points, by up to 25.59 ps), sg13g2_dfrbp_2 (10 of 25, 15.87 ps) and sg13g2_sdfbbp_1 (1 of 15, 1.32 ps), and at the closest hold pair of sg13g2_slgcp_1 (6 of 15, 1.72 ps), and at no point of the reference pair.
   * - 23
     - 200 samples at the second point were sized on setup, while hold at 2507.4 ps moves about 1.7 times as much, so a correct build would miss the 2 ps band for hold in about 7 % of runs.
     - medium
     - The second point's data slew is chosen for each entry after the sensitivity decks, as the largest index slew at which its sensitivity sigma is at most 12 ps.
     - Section 4 of ``reports/sg13g2_dfrbp_1_residual.md``, which gives each slew tried with its sensitivity sigma. At vertex_--- the largest index data slew, 2507.4 ps, gives 4.36 ps for D setup and 6.95 ps for D hold, so both run there.
   * - 24
     - A missed interior bound was both a pending item and a CI gate, so one real miss either left CI green or failed it.
     - medium
     - An arc that a face centre or interior point exceeds is reported without a worst vertex and stands on ``signoff/pending`` by name with its excess. The command fails where a reported worst vertex is exceeded, where a point has no value, and in CI where a fresh value misses its committed row.
     - ``tests/test_linearity.py`` (an unbounded arc has no worst vertex in the report, a reported worst vertex that a point exceeds fails, the pending line), and ``test_committed_unbounded_arcs_stand_on_pending``, which holds the committed rows against ``signoff/pending``.
   * - 25
     - Corner rows with only the written value give a CI search no pass-fail start, so D setup_rising rise walks the 40 ps gap between its criteria in about 16 probes.
     - medium
     - Each row carries the pass-fail and pushout offsets, slope and time constant of every side state, and the CI step starts each search from them.
     - ``tests/test_linearity.py`` (rows and criteria written and read back, garbled rows failing) and ``make corners-recheck``. The residual's per-device shifts sit in ``reports/sg13g2_dfrbp_1_residual_shifts.csv`` beside its sample rows, 72 kB together, which ``tests/test_residual_committed.py`` holds under 100 kB and against the report, and ``make residual-recheck`` starts each of its searches from its own row.
   * - 29
     - An early stop on final levels ends every removal probe at once, because Q reaches its cleared level during the RESET_B pulse, so every probe would pass.
     - high
     - A probe whose outputs must stay put stops only once an output leaves its band, armed as judging begins, and otherwise runs to its window's end. A probe whose outputs must change runs to its window's end, because near the boundary of a hold or a pulse width an output can reach its final level and leave it again.
     - ``tests/test_session.py`` (end conditions just inside and past the band for both kinds, a passing removal probe that runs to its window's end, a failing one that stops) and ``python -m jigsaw cost sg13g2_dfrbp_1 --precision`` (``reports/cost.md``), which compares every deck kind of the six cells and every entry of the precision study at three kinds of options with batch runs.
   * - 31
     - CI took 56.5 minutes on 2 cores with the other cores busy and left no room for the next release's rechecks.
     - high
     - One ngspice server a worker, probes resumed from the stretch that a search's probes share, and stops where a verdict is decided, so a constraint entry costs about a third of its batch CPU.
     - ``reports/cost.md`` and the CI run named in the README's commands table.

2 Cases of the second review
============================

A second reading of the plan raised four cases. The table below gives each, in the project's words, with its state.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Case
     - Rule
     - State
   * - 1
     - signoff judged the committed library, so a broken deck for an arc outside the CI sample went unseen.
     - ``make sample`` re-simulates one grid point of every table that is not in the sample, writes the cell with the current writer, and ``[[rebuilt]]`` holds it to the committed file.
     - Built for the six cells in two parts. ``make sample`` runs one grid point of every table of sg13g2_dfrbp_1 outside its sample, and ``make spots`` one of every table of sg13g2_sdfbbp_1 and sg13g2_slgcp_1, each held to its committed file by ``[[rebuilt]]``. The tables of sg13g2_dfrbp_2, sg13g2_dlhq_1 and sg13g2_dllrq_1 have no spot run in CI and are judged by signoff's ``arcs`` check alone.
   * - 2
     - Recovery of a latch's clear pin was taken to the opening edge, where it protects nothing.
     - Latch recovery and removal are taken to the closing edge. Recovery passes when the output rises after release and holds the data after closing, with pushout on the release-to-output delay.
     - Built. ``LatchBench.recovery_deck`` in ``jigsaw/latch.py`` releases the clear before (recovery) or after (removal) the closing edge, ``tests/test_latch_bench.py`` checks those decks, and the tables of sg13g2_dllrq_1 are in ``reports/sg13g2_dllrq_1.md``.
   * - 3
     - The limiting pin was chosen from constraints taken at different slews.
     - Every constraint of a cell is simulated at the one slew pair of ``spec/method.toml`` ``[corners]``, at nominal and at each vertex, before the limiting arc is chosen.
     - Built. ``jigsaw/corners/study.py`` searches every constraint of the cell at the slew pair at nominal, every vertex and every face centre, and ``limiting`` chooses among those values only (``tests/test_corners.py``). Section 6 of ``reports/sg13g2_dfrbp_1_corners.md`` gives the limiting arcs of sg13g2_dfrbp_1.
   * - 4
     - Pulse width was set at the edge of failure with no limit on added delay.
     - Pulse width uses pass-fail and at most 10 % pushout of the clock-to-output or clear-to-output delay against a wide pulse, taking the larger width over both data values.
     - Built. Each clock pulse is searched storing 1 and storing 0, and the larger width is written.

3 Faults found in use
=====================

The table below gives each fault found in the built library or its documents after the reviews, with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - Issue
     - Fault
     - Fix
   * - 40, 44
     - Latch setup and hold decks began from the closed latch storing the other value, then with input-stack nodes unsettled; setup read up to 14.2 and 9.6 ps low.
     - Decks begin with the latch open on settled data (``tests/test_latch_second_simulation.py``).
   * - 41
     - The documents did not say that constraint searches load every output with 1 fF, which decides the clock gate's high pulse width.
     - README section 3 states the load, and that a heavier GCLK load needs a wider pulse.
