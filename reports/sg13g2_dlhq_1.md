# sg13g2_dlhq_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_dfrbp_2` on vm with 8 cores. It took 7.1 minutes and 6199 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 1.3 % over 392 kit entries (bound 25 %).

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| GATE to outputs | 7x5 | 2 | 0.89 | 0.42 | 72 |  |
| D to outputs | 7x5 | 2 | 0.81 | 0.38 | 72 |  |
| GATE min_pulse_width rise | 9 | 6 | 3.70 | 0.32 | 380 |  |
| D setup_falling rise | 6x6 | 6 | 2.11 | 0.42 | 1229 |  |
| D setup_falling fall | 9x9 | 12 | 6.53 | 3.25 | 1789 |  |
| D hold_falling rise | 7x6 | 7 | 2.23 | 0.28 | 801 |  |
| D hold_falling fall | 9x9 | 12 | 5.75 | 2.89 | 1357 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| GATE min_pulse_width rise | 9 | pushout 9 of 9 | 4.7 to 113.1 | 22.9 | 2.0 / 10.0 / 10.9 | 39.0 |
| D setup_falling rise | 6x6 | pushout 36 of 36 | 2.7 to 280.0 | 15.6 | 1.0 / 7.0 / 7.6 | 28.0 |
| D setup_falling fall | 9x9 | pushout 81 of 81 | 7.3 to 24.0 | 8.9 | 1.0 / 3.7 / 4.1 | 25.0 |
| D hold_falling rise | 7x6 | pass-fail only |  | 8.7 | 0.0 / 0.0 / 8.7 | 15.0 |
| D hold_falling fall | 9x9 | pass-fail only |  | 6.9 | 0.0 / 0.0 / 6.9 | 15.0 |

Over the whole build, the constraint tables ran 5556 transients at 602 distinct points, 9.23 an entry.

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_dlhq_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| GATE min_pulse_width rise | 6 | 0.00 | 47.1 | 126.93 to 126.93 |
| D setup_falling rise | 0 | | | |
| D setup_falling fall | 30 | 0.00 | 84.2, 745.6 | -94.02 to -94.02 |
| D hold_falling rise | 16 | 0.00 | 2507.4, 84.2 | -517.58 to -517.58 |
| D hold_falling fall | 30 | 0.00 | 2507.4, 745.6 | -190.19 to -190.19 |

## 3 History

Each search deck holds one edge that stores the start state before the test edge. The table
below searches the first index point of each table again with a capture cycle before that
edge. The shift is the value with the cycle less the value without, in ps.

| Table | Slews (ps) | Pass-fail shift | Pushout shift | Written from |
|---|---|---|---|---|
| D setup_falling rise | 10.0, 10.0 | -3.34 | -0.59 | start state alone |
| D setup_falling fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| D hold_falling rise | 10.0, 10.0 | 0.00 |  | start state alone |
| D hold_falling fall | 10.0, 10.0 | 0.06 |  | start state alone |

Shifts above 0.1 ps, where the written history decides the value:

- D setup_falling rise: a preceding cycle moves the written value by -0.59 ps; it is written from the start state alone, the larger value.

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
| GATE min_pulse_width rise | GATE rise_constraint | 10.03 | 1.60 | 0.32 | pass |
| D setup_falling rise | D rise_constraint | 4.58 | 1.70 | 0.34 | pass |
| D setup_falling fall | D fall_constraint | 2.80 | 14.36 | 1.40 | miss |
| D hold_falling rise | D rise_constraint | 1.67 | 3.29 | 0.66 | pass |
| D hold_falling fall | D fall_constraint | 3.57 | 4.95 | 0.99 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| D | 2.643 | 2.658 | 2.643 to 2.643 | 2.658 to 2.659 |
| GATE | 3.043 | 3.067 | 3.043 to 3.043 | 3.067 to 3.067 |

## 6 Left out

These tables are not in the written library.

- D setup_falling fall: D fall_constraint: unseen-point error 2.80 ps (1.40 of the bound)

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 4 |
| history | 60 |
| delay tables | 144 |
| constraint tables | 5556 |
| unseen points | 432 |
| all | 6199 |
