# sg13g2_dlhq_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dllrq_1 sg13g2_dlhq_1 sg13g2_slgcp_1` on vm with 6 cores. It took 6.6 minutes and 4494 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 1.3 % over 392 kit entries (bound 25 %).

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| GATE to outputs | 7x5 | 2 | 0.89 | 0.42 | 72 |  |
| D to outputs | 7x5 | 2 | 0.81 | 0.38 | 72 |  |
| GATE min_pulse_width rise | 9 | 6 | 3.70 | 0.31 | 398 |  |
| D setup_falling rise | 6x6 | 6 | 2.11 | 0.48 | 1161 |  |
| D setup_falling fall | failed |  | 6.60 |  | 961 | step or discontinuity on axis 1 between 0.158348 and 2.5074: midpoint error 8.19 of the bound before halving and 9.62, 7.79 after 2 halvings, now between 0.158348 and 0.745611 |
| D hold_falling rise | 7x6 | 7 | 2.23 | 0.21 | 801 |  |
| D hold_falling fall | failed |  | 5.80 |  | 671 | step or discontinuity on axis 1 between 0.158348 and 2.5074: midpoint error 7.18 of the bound before halving and 7.89, 7.5 after 2 halvings, now between 0.158348 and 0.745611 |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| GATE min_pulse_width rise | 9 | pushout 9 of 9 | 4.7 to 113.5 | 23.7 | 2.0 / 10.6 / 11.2 | 45.0 |
| D setup_falling rise | 6x6 | pushout 36 of 36 | 2.6 to 282.2 | 15.0 | 1.0 / 6.3 / 7.8 | 29.0 |
| D hold_falling rise | 7x6 | pass-fail only |  | 8.7 | 0.0 / 0.0 / 8.7 | 15.0 |

Over the whole build, the constraint tables ran 2360 transients at 192 distinct points, 12.29 an entry.

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_dlhq_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| GATE min_pulse_width rise | 6 | 0.64 | 745.6 | 419.96 to 420.60 |
| D setup_falling rise | 16 | 2.19 | 10.0, 2507.4 | 315.88 to 318.07 |
| D hold_falling rise | 16 | 0.80 | 452.0, 84.2 | -261.43 to -260.62 |

## 3 History

Each search deck holds one edge that stores the start state before the test edge. The table
below searches the first index point of each table again with a capture cycle before that
edge. The shift is the value with the cycle less the value without, in ps.

| Table | Slews (ps) | Pass-fail shift | Pushout shift | Written from |
|---|---|---|---|---|
| D setup_falling rise | 10.0, 10.0 | -3.38 | -0.58 | start state alone |
| D hold_falling rise | 10.0, 10.0 | 0.00 |  | start state alone |

Shifts above 0.1 ps, where the written history decides the value:

- D setup_falling rise: a preceding cycle moves the written value by -0.58 ps; it is written from the start state alone, the larger value.

## 4 Unseen points

Eight direct runs per table on the kit's own netlist file. A table passes where every error is
within 5 % or 2 ps, the larger (a share of at most 1.00).

| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |
|---|---|---|---|---|---|
| GATE to outputs | Q cell_rise | 8.55 | 1.47 | 0.29 | pass |
| GATE to outputs | Q rise_transition | 0.76 | 1.55 | 0.31 | pass |
| GATE to outputs | Q cell_fall | 8.91 | 1.56 | 0.31 | pass |
| GATE to outputs | Q fall_transition | 0.47 | 0.87 | 0.17 | pass |
| D to outputs | Q cell_rise | 7.98 | 1.17 | 0.23 | pass |
| D to outputs | Q rise_transition | 0.87 | 1.57 | 0.31 | pass |
| D to outputs | Q cell_fall | 8.46 | 1.39 | 0.28 | pass |
| D to outputs | Q fall_transition | 0.40 | 0.84 | 0.17 | pass |
| GATE min_pulse_width rise | GATE rise_constraint | 9.97 | 1.59 | 0.32 | pass |
| D setup_falling rise | D rise_constraint | 4.51 | 1.68 | 0.34 | pass |
| D hold_falling rise | D rise_constraint | 1.11 | 2.15 | 0.43 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| D | 2.643 | 2.658 | 2.643 to 2.643 | 2.658 to 2.659 |
| GATE | 3.043 | 3.067 | 3.043 to 3.043 | 3.067 to 3.067 |

## 6 Left out

A table is written only where every midpoint of its final grid and every unseen point lies within the bound; `reports/offgrid/sg13g2_dlhq_1.csv` holds each of those points.

These tables are not in the written library.

- D setup_falling fall: step or discontinuity on axis 1 between 0.158348 and 2.5074: midpoint error 8.19 of the bound before halving and 9.62, 7.79 after 2 halvings, now between 0.158348 and 0.745611
- D hold_falling fall: step or discontinuity on axis 1 between 0.158348 and 2.5074: midpoint error 7.18 of the bound before halving and 7.89, 7.5 after 2 halvings, now between 0.158348 and 0.745611

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 4 |
| history | 35 |
| delay tables | 144 |
| constraint tables | 3992 |
| unseen points | 316 |
| all | 4494 |
