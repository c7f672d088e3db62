# Planted faults, one measured run each

## Doubled feedback length

`tests/faults/doubled_feedback_length.patch` sets XP5 of sg13g2_dfrbp_1, the master latch's feedback pull-up, to 260 nm for 130 nm in the netlist that characterisation prepares. Both entries rebuild only the smallest-slews row of D setup_rising fall: its nine entries at 10 ps of D over every CLK slew of `reports/sg13g2_dfrbp_1_constraints.csv`, warm from that file and on its grid, so they do not need the table in the committed Liberty. The committed view of the row, `reports/views/sg13g2_dfrbp_1_D_setup_rising_fall_row.lib`, is written from the same file by `python -m jigsaw row-view sg13g2_dfrbp_1 'D setup_rising fall'`.

In a copy of the project with the patch applied, `python -m jigsaw rebuild sg13g2_dfrbp_1 'D setup_rising fall' --row` (what `make rebuild` runs) took 1.2 minutes and 195 transients, and 3 more for discovery, on 2 cores shared with other builds. `python -m jigsaw compare sg13g2_dfrbp_1 'D setup_rising fall' --row` (`make compare`) then failed on 8 of the 9 entries, and `signoff run signoff/jigsaw.toml --only rebuilt` failed on the row's view. On an unpatched copy the same rebuild took 0.5 minutes and 71 transients and moved no entry by more than 0.05 ps, and both checks passed.

| CLK slew (ps) | Committed (ps) | With the fault (ps) | Change (ps) | Unseen-point bound (ps) | Share | signoff rebuilt tolerance (ps) | Share |
|---|---|---|---|---|---|---|---|
| 10.0 | 198.02 | 210.95 | +12.93 | 9.90 | 1.31 | 2.11 | 6.1 |
| 158.3 | 127.68 | 138.44 | +10.76 | 6.38 | 1.69 | 1.38 | 7.8 |
| 452.0 | 37.45 | 47.22 | +9.77 | 2.00 | 4.89 | 0.50 | 19.5 |
| 745.6 | -20.41 | -11.24 | +9.17 | 2.00 | 4.59 | 0.50 | 18.3 |
| 1039.2 | -65.34 | -56.47 | +8.87 | 3.27 | 2.72 | 0.56 | 15.7 |
| 1332.9 | -102.74 | -94.11 | +8.63 | 5.14 | 1.68 | 0.94 | 9.2 |
| 1626.5 | -135.24 | -126.73 | +8.50 | 6.76 | 1.26 | 1.27 | 6.7 |
| 1920.1 | -164.03 | -155.68 | +8.35 | 8.20 | 1.02 | 1.56 | 5.4 |
| 2507.4 | -213.68 | -205.77 | +7.92 | 10.68 | 0.74 | 2.06 | 3.8 |

The unseen-point bound is 5 % of the committed value or 2 ps, the larger; signoff's rebuilt check allows 1 % of the rebuilt value or 0.5 ps. The row holds the table's worst entry, 10.0 ps of D and 452.0 ps of CLK, which misses by 9.77 ps against 2.00 ps as it did when the whole table was rebuilt, and the smallest slews move by 12.93 ps against 9.90 ps, a margin of 3.0 ps. signoff runs the patch twice in CI, as `doubled_feedback_length` (its `rebuilt` check must fail on the row's view) and `doubled_feedback_length_compare` (`make compare` must fail and print "rebuilt table misses the committed one"); each runs the row once, 198 transients, where the whole table ran 1,378.

## Swapped rise and fall

`tests/faults/swapped_rise_fall.patch` makes the Liberty writer swap the rise and fall tables of the clock arc of Q; `make rewrite` writes the committed library again, and signoff's `arcs` check must fail. signoff's faults check runs it in CI.

## Dropped recovery arc

`tests/faults/dropped_recovery_arc.patch` drops the recovery arc from discovery; `make arcs ARC_CELLS=sg13g2_dfrbp_1` must fail with "missing arc". signoff's faults check runs it in CI.

## Failed spot run

`tests/faults/failed_spot_run.patch` ends every ngspice run of a GATE hold deck, which only sg13g2_slgcp_1 has, as if the process had been killed by signal 9. `tests/test_failed_run.py` applies it to a copy of the project, places a stale built library there, and runs `python -m jigsaw sample sg13g2_slgcp_1 --spots`, which must exit 1 with one error line and leave no `build/lib/slow_1p08V_125C/sg13g2_slgcp_1.lib`. Run alone in such a copy, the command took 0.3 minutes, 3 transients of discovery and 68 of spots on 2 cores, and printed "python -m jigsaw sample: sg13g2_slgcp_1: no library written, 2 of 11 families failed to run, first GATE hold_rising rise: ...: GATE hold: ngspice exited -9".
