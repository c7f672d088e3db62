# sg13g2_dlhq_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dlhq_1 sg13g2_dllrq_1` on vm with 8 cores. It took 6.9 minutes and 9046 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 2.27 % over 192 entries (bound 25 %). An entry is one of its own index points inside the kit's range. The figure is read from `liberty/slow_1p08V_125C/sg13g2_dlhq_1.lib` with no simulation.

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| GATE to outputs | 7x5 | 2 | 0.89 | 0.42 | 72 |  |
| D to outputs | 7x5 | 2 | 0.81 | 0.38 | 72 |  |
| GATE min_pulse_width rise | 9 | 6 | 3.70 | 0.32 | 375 |  |
| D setup_falling rise | 6x6 | 6 | 2.10 | 0.45 | 1129 |  |
| D setup_falling fall | 13x13 | 20 | 7.01 | 0.84 | 3521 |  |
| D hold_falling rise | 7x6 | 7 | 2.23 | 0.21 | 789 |  |
| D hold_falling fall | 13x13 | 20 | 5.80 | 0.49 | 2573 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| GATE min_pulse_width rise | 9 | pushout 9 of 9 | 4.7 to 113.5 | 22.4 | 2.0 / 10.3 / 10.1 | 39.0 |
| D setup_falling rise | 6x6 | pushout 36 of 36 | 3.0 to 287.0 | 14.7 | 1.0 / 6.3 / 7.4 | 26.0 |
| D setup_falling fall | 13x13 | pushout 169 of 169 | 6.4 to 24.2 | 8.7 | 1.0 / 4.0 / 3.7 | 23.0 |
| D hold_falling rise | 7x6 | pass-fail only |  | 8.6 | 0.0 / 0.0 / 8.6 | 15.0 |
| D hold_falling fall | 13x13 | pass-fail only |  | 6.4 | 0.0 / 0.0 / 6.4 | 15.0 |

Over the whole build, the constraint tables ran 8387 transients at 998 distinct points, 8.40 an entry.

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_dlhq_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| GATE min_pulse_width rise | 6 | 0.00 | 2507.4 | 696.66 to 696.66 |
| D setup_falling rise | 16 | 6.80 | 10.0, 2507.4 | 323.64 to 330.45 |
| D setup_falling fall | 42 | 4.18 | 2507.4, 2507.4 | 16.15 to 20.32 |
| D hold_falling rise | 16 | 0.06 | 10.0, 84.2 | -116.10 to -116.04 |
| D hold_falling fall | 36 | 0.08 | 10.0, 2507.4 | 311.88 to 311.80 |

## 3 History

Each search deck holds one edge that stores the start state before the test edge. The table
below searches the first index point of each table again with a capture cycle before that
edge. The shift is the value with the cycle less the value without, in ps.

| Table | Slews (ps) | Pass-fail shift | Pushout shift | Written from |
|---|---|---|---|---|
| D setup_falling rise | 10.0, 10.0 | -2.24 | -2.04 | start state alone |
| D setup_falling fall | 10.0, 10.0 | -2.41 | -2.11 | start state alone |
| D hold_falling rise | 10.0, 10.0 | 0.00 |  | start state alone |
| D hold_falling fall | 10.0, 10.0 | 0.00 |  | start state alone |

Shifts above 0.1 ps, where the written history decides the value:

- D setup_falling rise: a preceding cycle moves the written value by -2.04 ps; it is written from the start state alone, the larger value.
- D setup_falling fall: a preceding cycle moves the written value by -2.11 ps; it is written from the start state alone, the larger value.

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
| GATE min_pulse_width rise | GATE rise_constraint | 9.93 | 1.58 | 0.32 | pass |
| D setup_falling rise | D rise_constraint | 4.54 | 1.67 | 0.33 | pass |
| D setup_falling fall | D fall_constraint | 1.48 | 2.68 | 0.54 | pass |
| D hold_falling rise | D rise_constraint | 1.05 | 2.05 | 0.41 | pass |
| D hold_falling fall | D fall_constraint | 0.17 | 0.44 | 0.08 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| D | 2.643 | 2.658 | 2.643 to 2.643 | 2.658 to 2.659 |
| GATE | 3.043 | 3.067 | 3.043 to 3.043 | 3.067 to 3.067 |

## 6 Left out

A table is written only where every midpoint of its final grid and every unseen point lies within the bound; `reports/offgrid/sg13g2_dlhq_1.csv` holds each of those points.

Every table passed and is in the written library.

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 4 |
| history | 57 |
| delay tables | 144 |
| constraint tables | 8387 |
| unseen points | 451 |
| all | 9046 |
