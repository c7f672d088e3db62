# Planted faults, one measured run each

## Doubled feedback length

`tests/faults/doubled_feedback_length.patch` sets XP5 of sg13g2_dfrbp_1, the master latch's feedback pull-up, to 260 nm for 130 nm in the netlist that characterisation prepares. In a copy of the project with the patch applied, `python -m jigsaw rebuild sg13g2_dfrbp_1 'D setup_rising fall'` (what `make rebuild` runs) rebuilt the table warm on its committed grid in 3.5 minutes and 1,378 transients on 8 cores, shared with another build, and `python -m jigsaw compare sg13g2_dfrbp_1 'D setup_rising fall'` (`make compare`) then failed.

| Entry | Committed (ps) | With the fault (ps) | Change (ps) | Bound (ps) | Share of bound |
|---|---|---|---|---|---|
| smallest slews, 10.0 and 10.0 ps | 198.02 | 210.95 | +12.93 | 9.90 | 1.31 |
| worst entry, 10.0 ps of D and 452.0 ps of CLK | 37.45 | 47.22 | +9.77 | 2.00 | 4.89 |

33 of the table's 63 entries miss the bound. The design review expected a shift of 11.6 to 12.7 ps against a bound of about 9.6 ps at the smallest slews; this run shows 12.93 ps against 9.90 ps, a margin of 3.0 ps. signoff runs the same patch twice in CI, as `doubled_feedback_length` (its `rebuilt` check must fail) and `doubled_feedback_length_compare` (`make compare` must fail and print "rebuilt table misses the committed one").

## Swapped rise and fall

`tests/faults/swapped_rise_fall.patch` makes the Liberty writer swap the rise and fall tables of the clock arc of Q; `make rewrite` writes the committed library again, and signoff's `arcs` check must fail. signoff's faults check runs it in CI.

## Dropped recovery arc

`tests/faults/dropped_recovery_arc.patch` drops the recovery arc from discovery; `make arcs ARC_CELLS=sg13g2_dfrbp_1` must fail with "missing arc". signoff's faults check runs it in CI.
