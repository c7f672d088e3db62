# jigsaw-corners

jigsaw-corners characterises the sequential cells of the IHP sg13g2 standard-cell library at slow_1p08V_125C, the lowest supply for which the kit ships a Liberty corner. It reads only the kit's transistor netlist, finds each cell's pins and arcs by simulation, measures delays, slews, timing checks and pin capacitance with ngspice, and writes one Liberty file per cell that OpenSTA and Yosys read.

## 1 Commands

The commands below are all that a user needs. Each creates the virtual environment `.venv` on first use. A full library build takes hours, so a new user should build one cell first, as in the first row.

| Command | What it does | Wall time | Cores |
|---|---|---|---|
| `make library CELLS=sg13g2_dlhq_1` | runs discovery of the six cells and the arc comparison, characterises only the cells that `CELLS` names, and copies their files to `liberty/slow_1p08V_125C/` and `reports/` | about 8 minutes | 8 |
| `make library` | runs discovery of the six cells and the arc comparison, characterises the six cells fully, writes `build/lib/slow_1p08V_125C/`, copies the files to `liberty/slow_1p08V_125C/` and writes the reports in `reports/` | about 5.8 hours, an old figure (below) | 8 |
| `make check` | runs the tests, discovery of the six cells and the arc comparison, rebuilds the CI sample warm from the committed tables, checks its unseen points, runs one grid point of every table of sg13g2_sdfbbp_1 and sg13g2_slgcp_1 again (`make spots`), rebuilds the smallest-slews row of sg13g2_dfrbp_1 D setup_rising fall (`make rebuild`), times the whole paths, writes and checks every corner netlist of the six cells (`make corner-netlists`), runs D setup_rising rise of sg13g2_dfrbp_1 again at 24 corner points (`make corners-recheck`), tests the residual's generator on sg13g2_dfrbp_1 (`make residual-generator`), runs 10 committed residual samples of one vertex again and recomputes the residual's comparisons from its committed rows (`make residual-recheck`), runs `signoff run signoff/jigsaw.toml` and prints `signoff/pending` | about 37 minutes | 2 |

The first row's time comes from `python -m jigsaw library sg13g2_dlhq_1 sg13g2_dllrq_1` at bdb63b7 on all 8 cores of a machine that ran nothing else: 6.9 minutes and 9046 transients for that cell and 14.7 minutes and 14809 transients for sg13g2_dllrq_1, with no table left out, and it wrote the committed files of both. `make library` adds discovery of the six cells and the arc comparison, which took 0.9 minutes on 4 cores in the run of a244f9b. sg13g2_dfrbp_1 was built again by `python -m jigsaw library sg13g2_dfrbp_1` on all 8 cores with nothing else running, in 20.3 minutes and 13109 transients. The first line of each cell's report names its build, cores and wall time, and section 1 of the unseen-points report collects them. The full library has not been built again since the session engine came in, so its figure is old: it comes from the batch engine's builds of sg13g2_dfrbp_2, sg13g2_sdfbbp_1 and sg13g2_slgcp_1 and the earlier builds of the other three, which ran on 2 to 7 cores while other work shared the machine and took 46 core-hours in all (11.7 hours of wall time), about 5.8 hours on 8 cores if a build scales with its worker count. The latches' new builds took 0.9 and 2.0 core-hours (cores times wall time), against 4.3 and 6.9 core-hours in their batch builds (sg13g2_dlhq_1 in 85.9 minutes on 3 cores, and sg13g2_dllrq_1 in 207.7 minutes on 2 cores by `python -m jigsaw library sg13g2_dllrq_1 sg13g2_dlhq_1 sg13g2_slgcp_1`). A machine that other work shares takes longer, since the workers then share its cores. The check time is that of the CI run on a clean clone at ba51d8a with an empty HOME on cores 0 and 1, while the machine's other six cores ran nothing: 36.7 minutes as `time` gave it, of which the unit tests took 11.6 minutes and the sample of sg13g2_dfrbp_1 9.7.

`.ci/run` checks that the machine's tools are present and then calls `make check`. The stages can also be run alone, as listed below.

| Command | What it does |
|---|---|
| `python -m jigsaw discover CELL...` | finds pins, function and arcs by simulation and writes `build/discovery/CELL.json` |
| `python -m jigsaw arcs CELL...` | compares the discovered arcs with the kit's and writes `build/reports/arcs_vs_kit.md`, failing on any difference that `spec/kit_arc_differences.toml` does not explain |
| `python -m jigsaw capacitance CELL` | measures pin capacitance again and writes it into the committed file, keeping every table |
| `python -m jigsaw sample CELL --spots` (`make spots`) | runs the middle grid point of every committed table of the cell again and writes the committed library with those entries in place to `build/lib/`, which signoff's `rebuilt` check compares with the committed file |
| `python -m jigsaw rewrite CELL [--options KIND]` | writes the committed Liberty again with the current writer, keeping every value; `--options` names the deck options of a file built before its header named them |
| `python -m jigsaw rebuild CELL TABLE...` | rebuilds constraint tables warm on their committed grids, writes the committed library with them in place to `build/lib/`, and reports each entry's change in `build/reports/CELL_rebuild.md` |
| `python -m jigsaw rebuild CELL TABLE... --row` (`make rebuild`) | rebuilds the smallest-slews row of each table on the grid of the committed criteria file, whether or not the library holds the table, and writes its Liberty view to `build/views/` |
| `python -m jigsaw row-view CELL TABLE...` | writes the committed view of each row from the criteria file to `reports/views/`, which signoff's `rebuilt` check compares with the rebuilt one |
| `python -m jigsaw compare CELL TABLE... [--row]` (`make compare`) | fails where a table in `build/lib/`, or with `--row` a row in `build/views/` against the criteria file, misses the committed one by more than the unseen-point bound; runs no simulation |
| `python -m jigsaw offgrid CELL...` | runs every off-grid point of every committed table (each cell midpoint of its grid and its eight unseen points) on the kit's netlist and writes the record `reports/offgrid/CELL.csv` |
| `python -m jigsaw gate CELL...` | writes the committed Liberty again without every table that has a recorded miss or a failed off-grid run, and prints each such table's row for `signoff/pending` |
| `python -m jigsaw families CELL FAMILY...` | characterises delay families afresh, refined and gated as a full build does, puts their tables into the committed Liberty in place of every arc of the same pins and timing types, replaces their rows in the off-grid record and writes `reports/CELL_families.md`; the other tables and the criteria stay as they are |
| `python -m jigsaw.pulse_history CELL...` | searches the pulse width of every asynchronous pin at the smallest and largest slews, 0.75, 3 and 30 ns after the clock that stores the state, and writes `reports/reset_pulse_history.md` |
| `python -m jigsaw cost CELL` | runs a fixed list of entries (every constraint table of the CI sample of sg13g2_dfrbp_1 at its middle grid point, every point of its delay table, and one entry of every other deck kind of the six cells) once with the batch engine and once with the session engine, interleaved on the same workers, and writes `reports/cost.md` and its rows `reports/cost.csv`; `--precision` adds every constraint entry of the precision study's points of CELL at the nominal, corners and residual options, `--rows ROWS` writes the report from recorded rows; fails where an entry fails either way |
| `python -m jigsaw precision CELL` | searches every constraint of the cell at the corners' slew pair, the residual's second point and a flat entry at five simulator settings, nominal and with every gate 9 nm longer, and writes `reports/boundary_precision.md`; `--again ROWS` runs only the searches without a value, `--rows ROWS` writes the report from recorded rows |
| `python -m jigsaw corners CELL` (`make corners` runs it, both closest pairs and `corners-answer` on the six cells) | builds the cell's CD model and principal components, writes one netlist for the nominal point, every vertex, every face centre and, for the cells of `interior_cells`, the interior points, checks their recomputed coordinates, searches every constraint and the clock-to-output delays at each, checks every point against the worst vertex of its arc, and writes `reports/CELL_corners.md`, its rows, its plot and the `signoff/pending` line of each arc that its vertices do not bound to `build/reports/CELL_corners_pending.txt`; `--rows ROWS` writes the report from recorded rows; fails on a failed search, an arc without a value at some point, or a reported worst vertex that a point exceeds |
| `python -m jigsaw corner-netlists CELL...` (`make corner-netlists`) | writes the netlist of every corner point of each cell, interior points included, and fails where a point's coordinates recomputed from its lengths lie more than 1e-6 from its label; runs no simulation |
| `python -m jigsaw corners CELL --closest setup` (or `hold`) | runs the competing entries near the leader at the pair of the committed tables where the two leading pins of that kind are closest, at the nominal point, the vertices and the face centres, with the same face check, into `reports/CELL_corners_KIND_pair.csv`; `--rows ROWS` reads recorded rows and checks that they were run at that pair |
| `python -m jigsaw corners-answer CELLS` (`make corners-answer`) | writes `reports/corners.md`, one row per cell, kind and pair with n, its share of the trace, the limiting pin at nominal, the points where another pin limits and the smallest margin, from the committed rows with no simulation; fails for a cell whose rows are missing or hold a failed search |
| `python -m jigsaw residual-generator CELL` (`make residual-generator`) | draws the stated count of independent length offsets of the cell's transistors, with the kit's own one-sigma length mismatch read from its mismatch parameters, pools every pair of devices adjacent in the layout, and fails where the pooled correlation lies beyond 4 over the square root of the pooled count of zero; no simulation |
| `python -m jigsaw residual CELL` (`make residual`) | runs the random residual of the cell at every vertex: one sensitivity deck a device for each studied entry, the stated samples of each vertex searched warm from the vertex's committed criteria moved by each sample's linear prediction, and the second point of each data-pin entry; writes `reports/CELL_residual.md`, its sample rows and its shifts, and the `signoff/pending` line of each entry that misses a sigma comparison to `build/reports/CELL_residual_pending.txt`; `--rows` writes the report from the committed rows, `--resume` takes the stages that an interrupted run saved; fails on a failed run or search, or an entry that pass-fail governs |
| `python -m jigsaw residual-recheck CELL` (`make residual-recheck`) | searches the stated samples of one vertex again, each warm from its own committed row, and fails where a value misses its row by more than twice the search resolution, where a search fails, where an entry misses a sigma comparison and is not on `signoff/pending`, or where a residual row there names an entry that meets both |
| `python -m jigsaw corners-recheck CELL ARC` (`make corners-recheck`) | searches one constraint arc again at every vertex, every face centre and the 10 interior points nearest its worst vertex, each warm from its committed criteria, and fails where a value misses its committed row by more than twice the search resolution, or where a point lies beyond the worst vertex and the arc is not on `signoff/pending` |
| `python -m jigsaw.compare CELL...` | writes the kit-median line of each cell's report again from its committed Liberty, each side state of a clear or preset arc compared with the kit's arc of the same pins; runs no simulation |
| `python -m jigsaw unseen-report CELL...` | writes `reports/unseen_points.md`, the worst unseen-point error per table and per cell from the cells' reports, and each cell's kit median from signoff's reference entries of the last `signoff run` |
| `python -m jigsaw paths [PATH...]` (`make paths`) | times the paths of `designs/paths.toml` in OpenSTA on the written Liberty and in ngspice on the kit's netlist, writes `reports/timed_paths.md` and fails where an arrival misses by more than the bound |
| `yosys -c sta/map_regbank.tcl` | maps `designs/regbank.v` onto the written flip-flop and latch, and its logic onto the kit's Liberty (`tests/test_mapping.py`) |
| `yosys -c sta/map_allcells.tcl` | maps `designs/allcells.v` onto every written cell, with the clock gate, the scan flip-flop and sg13g2_dfrbp_2 instanced, and reports its area (`tests/test_mapping.py`) |

A command that fails prints one line on standard error naming the cause and exits with status 1.

## 2 Tools

The machine must provide the tools below. None is installed by the project, and `.ci/run` stops with a message naming any that is missing.

| Tool | Use |
|---|---|
| ngspice 45 and its shared library `libngspice.so` beside it | every simulation, one thread a run: `ngspice -b` in the batch engine, the library in the session engine |
| OpenSTA (`sta`) and Yosys | reading the written Liberty |
| KLayout Python module under `$PYTHON_EXE` | gate positions from the kit's layout |
| `signoff` | the project's sign-off of the written models |
| IHP sg13g2 0.3.0 under `$PDK_ROOT` | netlists, models, Liberty header, LEF |

`signoff` is the project's sign-off. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on `signoff/pending`, and no release is made while that list holds a row.

Python packages come from PyPI through `pyproject.toml`: NumPy, SciPy, pandas, Matplotlib, liberty-parser and pytest.

## 3 Method

Discovery classifies each input by long transients that move one pin at a time from every state reached, sampling the outputs at each step's end. An input takes the first class whose experiment it fits, in this order: asynchronous clear or set, gated clock, edge clock, level enable, data. A data pin whose two levels hand the next state to different data pins is a scan select. The next state is reduced to a sum of products, and the arcs follow from the classes. Two inputs that the function treats alike (the two data inputs of a scan multiplexer, the enable and test pin of a clock gate) are told apart only by their names, and `reports/arcs_vs_kit.md` says so. A `when` is written on an arc that exists in one scan mode and not the other, and on each arc of a clear or preset, which is written once for every side state that discovery finds, with the state's levels as its `when`. An asynchronous pin acts whatever the clock does, so the clock and data levels decide which latches it must force and over which path the force reaches the output, and the slowest state changes inside the table's range. Edge and gated-clock arcs fire once the clock has closed the input stage, so their side states choose only the value stored, and each keeps one arc at its slowest side state. The discovered arcs of every cell are compared with the kit's Liberty, read in place, and each difference must be explained in `spec/kit_arc_differences.toml`, where one rule explains the split of the clear and preset arcs of each cell.

Every number in the written Liberty comes from the project's own ngspice runs on the kit's plain netlist with the `mos_ss` models. The kit's shipped Liberty is read for its header (units, thresholds, operating conditions, slew and load limits) and, in checks only, for comparison. Input edges are straight ramps whose 20 % to 80 % time equals the index value, and every output is loaded with the index load. The constraint tables have no load index, and their searches load every output with 1 fF.

Each cell kind has its own bench on the shared drivers and measurements: `jigsaw/bench.py` for flip-flops, `jigsaw/latch.py` for latches and `jigsaw/clockgate.py` for clock gates. A latch's enable-to-output delay is taken at the opening edge, its data-to-output delay while it is open, and a clear pin's release through the open latch as a `preset` arc. Setup, hold, recovery and removal of a latch refer to its closing edge: setup by pass-fail and the pushout of the data-to-output delay from the data edge, hold and removal by pass-fail alone, recovery by pass-fail and the pushout of the release-to-output delay. Every setup and hold deck of a latch begins from the operating point with the latch open and the data at its start level, the settled state of a latch whose data has held its level, as the master latch of a flip-flop's deck begins. The latch then closes on that state, stays closed for `latch_closed_ns` and opens again on the same level, so the output does not move at that opening edge, and the data moves `latch_open_ns` later (1.5 ns each in `spec/method.toml` `[constraint]`). A recovery or removal deck opens the latch with the clear asserted, which holds the output at its forced level. Only the open level of a latch's enable has a pulse width.

A clock gate's clock-to-gated-clock delay is taken in every side state that opens the gate, the slowest written. Setup and hold of its enables refer to the rising clock edge. They pass where the gated clock pulses, or stays low, as the latched enable says, and where it pulses the clock-to-gated-clock delay is pushed out as for a flip-flop. A high clock pulse passes where the gated clock, loaded with 1 fF, reaches its rail and falls back. A heavier load on GCLK needs a wider pulse than the table gives. A low pulse passes where it lets a new enable into the latch, tried with both enable values.

The scan flip-flop's scan select moves the next state up or down as the two data pins stand, so each of its setup and hold entries is searched in one side state of each direction and the larger value written. The data pin that the select leaves out is searched once. The order in which the set and clear pins are released is checked with both asserted from the start, where the cell holds the value of `clear_preset_var1`. `non_seq_setup_rising` is the least time by which SET_B must release before RESET_B for the clear to win, and `non_seq_hold_rising` the least time after RESET_B's release before SET_B may release with the output kept, with no glitch. Both are pass-fail checks.

Delay and slew tables start on a 5 by 5 geometric grid. Each cell midpoint is run directly, and where bilinear interpolation misses it by more than half the unseen-point bound, an index point is inserted, up to 13 an axis, into the intervals that miss most first over both axes. An interval whose midpoint error stays above 0.75 of its parent's over two halvings in a row holds a step, not a kink, and the family fails with that cause instead of spending its points there (`tests/test_grid.py`). Halvings count only from an interval no wider than its low end, because slew and load tables curve most near zero, and a wide interval halved towards its low end keeps most of its error while smooth: the first `python -m jigsaw library` of five cells with the rule named steps in 14 constraint families, all in the 158 to 2507 ps interval of the start grid, whose errors held or rose over two halvings towards 746 ps. An edge or gated-clock arc carries the delay of its slowest side state with that state's slew, and each table of a conditional arc, its unseen points included, is run in the state that its `when` names (`tests/test_conditional.py`). Constraints are searched by pass-fail and by a 10 % pushout of the clock-to-output delay, and the Liberty holds the larger. The pushout metric is the delay ratio of the worst output, each output's delay over its own relaxed delay, so Q_N can govern a check that Q alone would pass sooner. The relaxed delay of an entry is measured once, in its own deck at the relaxed offset, and each search deck holds one edge that stores the start state (a whole cycle in a latch, as above), a settling time and the test edge. Removal uses pass-fail alone.

The pushout search starts at the value that the solved neighbours predict (quadratic in log slew on a complete grid, linear along an inserted line, the committed criteria file for the first points of a table) and narrows one bracket with every probe. From the first probe it takes a Newton step with the slope of the nearest solved entry, then secant steps between probes that carry a delay, each aimed just past its estimate so that the next probe can close the bracket; it follows the logarithmic rise of the delay next to a failing probe. While the bracket is open, each outward probe goes at least the widening step, which grows by a fixed factor, so that a boundary is reached from any start within the transient count. The pass-fail search then starts below the pushout result by the neighbours' gap between the two criteria, steps out by 0.2 ps doubling until the bracket closes on a failing and a passing probe, and places later probes by the law delay = a - tau ln(offset - boundary), with tau the median of the solved entries. A clock or enable pulse width is searched storing 1 and storing 0, and each search starts from its own neighbours. Searches stop at 0.1 ps or after 24 transients, and a search that stops on the count gives no value. Every probe's offset is rounded to a 1 fs grid (`offset_grid_fs` in `spec/method.toml`) and a bracket is counted in its steps. Two engines' delays differ in their last bits, and without the grid a bracket of two probes 0.1 ps apart closed in one engine and took one probe more in the other, because the two offsets' difference lay a bit above or below 1e-13 s.

The history of the clear pin moves its checks by about 4 ps (section 3 of `reports/sg13g2_dfrbp_1.md`), because a node that the clear leaves settles over tens of ns. Recovery is therefore searched with RESET_B asserted from the operating point and removal after a preceding capture cycle, each the history that needs the later release (`tests/test_history.py`). A preceding cycle moves the written setup and hold of the flip-flops' data pins by at most 0.1 ps, the latches' setup down by up to 2.23 ps, and the setup and hold of the scan pins (SCD and SCE of sg13g2_sdfbbp_1, SCE of sg13g2_slgcp_1) down by up to 13.4 ps, so each is written from the start state alone, the larger value (section 3 of each cell's report). From the settled start, the time that a latch stays open before its data moves does not move its setup or hold: open phases of 1.5 ns and 30 ns gave values within 0.07 ps of each other at three slew pairs of every D setup and hold table of both latches (the probe runs listed in the message of commit bdb63b7). The pulse width of an asynchronous pin is searched 30 ns after the clock that stores the state returns to idle, because a shorter hold needs a narrower pulse, by up to 8.19 ps against a 0.75 ns hold (`reports/reset_pulse_history.md`).

Every table is checked at every off-grid point: the midpoint of each cell of its final grid and eight unseen points, drawn from a fixed seed with one in the last interval of each axis. The unseen points run on the kit's own netlist file, and so do the midpoints of `python -m jigsaw offgrid`, while a build takes the midpoints that its refinement ran. A table with any off-grid error beyond 5 % or 2 ps, the larger, is left out of the library and listed. `reports/offgrid/CELL.csv` records every off-grid run of the written tables (point, direct value, interpolated value), and `tests/test_offgrid.py` fails where a written table has a recorded miss, a failed run or a missing point.

Every transient runs in one of two engines, chosen by `engine` in `spec/method.toml` `[simulation]`. The session engine, the default, keeps one server of ngspice's shared library `libngspice.so` a worker. The library is used rather than ngspice's pipe mode because a paused transient in it can be forked. The server loads a circuit once, changes only the sources and loads that differ from the last deck with `alter`, and runs each deck in a child process, so a failed run leaves the server's circuit as it was. The probes of one constraint search drive every pin alike up to the earliest point where the two ends of the deck's offset range part. A PWL source sets its next corner as a breakpoint only when the transient reaches its previous one, so every source is given a point of its own level at every corner of the others before that point, and every probe of the search then steps alike up to the last such corner. The search's first probe runs whole and shows how many time points come before that corner. The server then runs its own transient for exactly that many points (`stop after`, which adds no breakpoint, where a stop on a time would) and holds it there. ngspice may place the point on a corner a rounding error short of it, and such a point counts as the corner: a pause on the corner itself would keep the next breakpoint of the first probe's waveform, and a narrower clock pulse would then miss its own peak. Every later probe resumes from the paused state in a child of its own, so each probe keeps exactly the time points that it has when the session runs it whole. A probe whose outputs must stay put (removal, a latch's hold, a clock gate's disable, a hold between asynchronous pins) ends once an output leaves its settle band, since it has then failed. The clock-to-output deck of a flip-flop ends once every output holds its final level after its last measured clock edge. A constraint probe whose outputs must change runs to the end of its window, because near the boundary of a hold or a pulse width an output can reach its final level and leave it again. A run that fails in any way ends the server, and the worker's next deck starts a fresh one. The corner points change which breakpoint ngspice looks ahead to, so a session run can stop on a time step too small where the deck as written does not; such a deck runs once more as the batch engine runs it, and that run counts as a transient of its own. The library cuts a command line at 1024 characters, so a deck whose `alter` would be longer loads its circuit afresh. The batch engine starts `ngspice -b` once a deck, as the builds before the session engine did, and `python -m jigsaw cost` runs both side by side (`reports/cost.md`).

Each kind of deck has one set of simulator options in `spec/method.toml` `[options]`: nominal decks (the library and its direct runs), corner decks and residual decks. The precision study of `reports/boundary_precision.md` chose each set as the cheapest of five settings that meets its target against the tightest: a written value within a quarter of its unseen-point bound, and a difference that the corners or the residual compare (the shift for every gate 9 nm longer) within 0.1 ps. The time step, not reltol, sets most of the error. Every deck of one search, the relaxed deck included, runs with one set, because a bracket end from looser probes would set the result. A deck whose solver stops on a time step too small runs once more a fifth of the resolution away with the same options, and a stop at the stop time itself, a rounding error short of it, counts as a complete run. A corner that comes before the pin's own edge, such as a latch hold deck's closing edge, does not move with the offset, so where that run stops too, a third runs at the first offset with every other interval of the deck 1e-5 longer (`STRETCH` in `jigsaw/characterise.py`). The leading comment of every written Liberty names the options of its decks, and every run that is held to a committed file (the sample, the spots, the rebuilt row, the off-grid record) uses the options that the file names.

Systematic gate-length corners follow Bashir and Milor, "Determining the Impact of Within-Die Variation on Circuit Timing" (the workflow of the overview, steps 3 to 7). Each transistor's class is its stack position (alone, at the rail, inner, at the output node) and its finger count, read from the netlist, where a series stack is traced through internal nets that join exactly two channels and reach no gate. Gate positions come from the kit's KLayout LVS deck, run in deep mode with the kit's whole CDL file and the cell as top, whose cross-reference pairs every netlist device with a layout device (CDL MN11 is SPICE XN11). The deck exits 0 on a mismatch too, so a cross-reference status other than Match, or any device without a partner, stops the study with no default position. The covariance of the gate lengths is a bias shared by each class, correlated between classes, plus x and y gradients times the positions scaled to -1 to 1 across the cell. No CD data exist for this kit, so these values are assumptions stated in `spec/method.toml` `[corners]`. The fewest principal components that hold 90 % of the trace are kept, and each point writes its own netlist with its label in the title line and every deck's title. Every point's coordinates are recomputed from the lengths in its netlist before any simulation, and the limiting arc is chosen among constraints taken at the one slew pair of `[corners]`.

The vertices stand for the box only where the arcs are close to linear in the components. For the cells of `interior_cells` in `spec/method.toml`, 50 interior points are drawn uniformly in the box from the seed of `spec/accuracy.toml`, each with its own netlist and a label of 12 significant digits. No face centre or interior point may lie more than 1 ps beyond the worst vertex of its arc, above the largest vertex for a constraint and above the slowest or below the fastest for a delay. An arc that a point exceeds is reported without a worst vertex and stands on `signoff/pending` by name with its excess. A first-order model fitted to the face centres is evaluated at each vertex, and its residual is reported without a limit. Each row of the study keeps the pass-fail and pushout offsets, slope and time constant of every side state, so that a later run at the same point starts each search where the study ended.

The specification asks of every cell whether CD can move setup and hold far enough to flip which pin limits it. Setup and recovery entries to the cell's clock edge compete, and so do hold and removal entries; for the latches the edge is the closing edge and for the clock gate the rising edge. Checks between two asynchronous pins (`non_seq_setup_rising`, `non_seq_hold_rising`) and pulse widths are reported at each point but do not compete. A pin's value is its largest entry, so its rise and fall entries, and a scan select's two side states, count once; a kind that one pin alone constrains has no runner-up and no margin. The limiting pin already changes across the slew plane at nominal, so one slew pair cannot answer the question. For each kind, `python -m jigsaw corners CELL --closest setup` (or `hold`) takes the index point of the committed nominal tables, over the index points of the competing tables, where the two leading pins are closest, and runs there, at the nominal point, every vertex and every face centre, each entry within `closest_window_ps` of `spec/method.toml` `[corners]` (20 ps) of the leader, and the runner-up's leading entry. The margin at a point is the value of nominal's limiting pin less the largest value of any other pin, and the answer at each pair is the smallest margin over the points with its sign: below zero, another pin limits there. `python -m jigsaw corners-answer CELLS` writes `reports/corners.md` from the committed rows; a cell whose rows are missing, or a point whose search failed, fails the command and is never dropped. At the reference pair no cell's limiting pin changes at any vertex or face centre. At the closest pairs it does for four cells, as `reports/corners.md` gives point by point: setup of sg13g2_dfrbp_1 and sg13g2_dfrbp_2, where D setup and RESET_B recovery trade places at 745.6 ps constrained and 10 ps related slew, setup of sg13g2_sdfbbp_1, where SCE takes over from SCD at one face centre, and hold of sg13g2_slgcp_1, where GATE and SCE trade places by up to 1.7 ps.

The random residual follows the same paper (section "Workflow", steps 8 and 9). Each transistor receives an independent normal length offset, drawn with PCG64 from the seed of `spec/method.toml` `[residual]`, one stream a vertex, whose sigma is the kit's own one-sigma length mismatch (`sg13g2_lv_nmos_dl_mm` and `sg13g2_lv_pmos_dl_mm` in the kit's `sg13g2_moslv_mismatch.lib`, 2 nm each, read at run time). Only the length varies; the kit's threshold, width and mobility mismatch belong to the next release. Each sample is one netlist, the vertex's lengths plus the sample's offsets, with its vertex and sample number in the title line, and its lengths are checked against its title before it runs. The generator test draws 10,000 samples and pools every pair of devices adjacent in the layout, where a device's neighbour is its nearest other device by gate position in micrometres (every equally near one too, each pair counted once). The pooled correlation must lie within 4 over the square root of the pooled count of zero.

At each vertex of sg13g2_dfrbp_1, 50 samples search the studied entries by both criteria at the reference pair: D's setup and hold entries of the edge that limits at nominal, and every other pin's entry within 20 ps of its kind's limiting entry (D setup_rising rise, D hold_rising fall and RESET_B recovery_rising rise, 14.1 ps above D setup). Each search starts from the vertex's committed pass-fail and pushout offsets moved by the sample's linear prediction. The sensitivity sigma takes one deck a device, one sigma longer, that captures at the vertex's pushout offset t from the operating point, as a search's probe does, and then at the relaxed offset in the same transient. Two runs of the vertex at t less and plus 1 ps give the slope of the delay, and a device's shift is (change of the delay at t less 1.1 times the change of the relaxed delay) over minus the slope. The capture at t must come first, because a recovery deck that follows an earlier capture gives a delay 2.8 ps shorter at the same offset. The Monte Carlo sigma must lie within 2 ps of the root sum of squares of the shifts, and the sigma of the linear prediction on the same draws within 20 % of the Monte Carlo sigma. D's setup and hold run again with 200 samples at the vertex where their sensitivity sigma is largest, with the reference clock slew and the largest index data slew at which that sigma is at most 12 ps. The reference pair runs at the corners options and the second point at the residual options. An entry that misses a comparison is not reported as modelled and stands on `signoff/pending` by name. `reports/sg13g2_dfrbp_1_residual.md` gives the figures, recomputed from its sample rows and its table of shifts, and the share of samples at each vertex whose limiting pin of setup is not nominal's, with its exact binomial interval. In `python -m jigsaw residual sg13g2_dfrbp_1` (18,052 transients, 149.7 minutes on 7 cores) every entry meets both comparisons at every vertex and at the second point, which for both D entries lies at vertex_--- and the largest index data slew, 2507.4 ps (sensitivity sigma 4.36 ps for setup and 6.95 ps for hold). No sample at any vertex flips the limiting pin of setup. RESET_B recovery leads D setup by 13.7 to 14.3 ps on average with a margin sigma of at most 0.63 ps, because the devices that move D setup most (XP8, XN1 and XN0) move RESET_B recovery almost alike.

Whole timed paths are checked against ngspice on the small designs in `designs/`, which `designs/paths.toml` lists with their stimulus and endpoints: a shift register of two sg13g2_dfrbp_1, a clock gated by sg13g2_slgcp_1 into a sg13g2_dfrbp_1 and a sg13g2_dfrbp_2, a sg13g2_dlhq_1 feeding a sg13g2_dfrbp_1, and a sg13g2_sdfbbp_1 in scan mode feeding a sg13g2_dllrq_1. OpenSTA reads only the written Liberty and `sta/timed_paths.sdc`, whose clock is ideal at its port and propagated through the cells, so that the clock gate's delay counts. An endpoint that no check ends, because its setup table is left out of the library, is reported as unconstrained, and its launch is read from the clock port's row. The testbench places the same instances of the kit's transistor subcircuits on ideal wires and takes the period, input slews, input delay and load from the same SDC. An arrival is measured from the 50 % crossing of the launching clock edge to the 50 % crossing at a data pin of the capturing cell or at the output port after it, rise and fall, in cycles after every register on the path has been loaded once. The worst error over paths and edges, (STA - ngspice) / ngspice, must lie within `spec/accuracy.toml` [paths], and a miss fails the command. A path whose cells are not all written is not run and must stand on `signoff/pending` by name, or the command fails. A listed path that runs also fails it until its row is removed.

## 4 Files

The repository is laid out by stage.

| Path | Contents |
|---|---|
| `jigsaw/` | the package: kit access, netlist, simulation layer, measurement, discovery, searches, tables, Liberty writer, the cell context and committed files that every command shares (`jigsaw/workspace.py`), flow |
| `jigsaw/residual/` | random residual: per-transistor length offsets, sample netlists and the generator test, the sensitivity decks, the Monte Carlo at every vertex, the two sigma comparisons, the flip share, the rows, the report and the CI recheck |
| `jigsaw/corners/` | systematic gate-length corners: device classes, positions from the kit's LVS, CD model and components, the study, the linearity check, the CI recheck, and the limiting pin at the reference and closest pairs |
| `jigsaw/spice/` | deck templates |
| `spec/method.toml` | grids, search settings, simulator options of each kind of deck, seeds and transient budgets |
| `spec/kit_arc_differences.toml` | differences from the kit's arcs, each with its reason |
| `spec/accuracy.toml`, `signoff/jigsaw.limits.toml` | the specification's bounds, locked |
| `signoff/jigsaw.toml`, `signoff/pending` | signoff configuration and the open items |
| `liberty/slow_1p08V_125C/` | the committed library, generated by `make library` |
| `reports/` | short reports, each naming the command that made it |
| `reports/offgrid/` | the record of every off-grid run of the written tables, one file a cell |
| `reports/views/` | Liberty views of single rows, written from a criteria file, that the doubled-feedback fault entries rebuild |
| `reports/boundary_precision.md`, `reports/boundary_precision.csv` | the precision study of constraint boundaries and its recorded rows |
| `doc/design_review.rst` | review findings and the test or run that covers each |
| `designs/`, `sta/` | small designs and the Yosys and Tcl scripts that map and time them |
| `reports/baseline/` | the criteria of an earlier build that a cell's report compares with, its first line naming the build |
| `tests/` | tests, own inputs in `tests/cases/` (small cells drawn from the kit's devices among them), planted faults in `tests/faults/` |

Power and leakage are not characterised, so the Liberty holds no `internal_power` or `leakage_power` group and signoff does not judge energy.
