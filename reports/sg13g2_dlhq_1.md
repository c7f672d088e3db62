# sg13g2_dlhq_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dlhq_1 sg13g2_dllrq_1` on vm with 8 cores. It took 31.1 minutes and 9091 transients.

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
| D setup_falling rise | 6x6 | 6 | 2.11 | 0.46 | 1145 |  |
| D setup_falling fall | 13x13 | 20 | 6.94 | 0.84 | 3532 |  |
| D hold_falling rise | 7x6 | 7 | 2.23 | 0.21 | 789 |  |
| D hold_falling fall | 13x13 | 20 | 5.80 | 0.48 | 2591 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| GATE min_pulse_width rise | 9 | pushout 9 of 9 | 4.7 to 113.5 | 22.4 | 2.0 / 10.3 / 10.1 | 39.0 |
| D setup_falling rise | 6x6 | pushout 36 of 36 | 2.5 to 283.3 | 15.0 | 1.0 / 6.3 / 7.7 | 27.0 |
| D setup_falling fall | 13x13 | pushout 169 of 169 | 6.5 to 23.8 | 8.8 | 1.0 / 4.1 / 3.7 | 26.0 |
| D hold_falling rise | 7x6 | pass-fail only |  | 8.6 | 0.0 / 0.0 / 8.6 | 15.0 |
| D hold_falling fall | 13x13 | pass-fail only |  | 6.6 | 0.0 / 0.0 / 6.5 | 25.0 |

Over the whole build, the constraint tables ran 8432 transients at 996 distinct points, 8.47 an entry.

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_dlhq_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| GATE min_pulse_width rise | 6 | 0.00 | 2507.4 | 696.66 to 696.66 |
| D setup_falling rise | 16 | 5.57 | 10.0, 2507.4 | 318.07 to 323.64 |
| D setup_falling fall | 42 | 9.82 | 2507.4, 10.0 | 414.59 to 424.40 |
| D hold_falling rise | 16 | 0.06 | 10.0, 84.2 | -116.04 to -116.10 |
| D hold_falling fall | 36 | 0.07 | 10.0, 2507.4 | 311.80 to 311.88 |

## 3 History

Each search deck holds one edge that stores the start state before the test edge. The table
below searches the first index point of each table again with a capture cycle before that
edge. The shift is the value with the cycle less the value without, in ps.

| Table | Slews (ps) | Pass-fail shift | Pushout shift | Written from |
|---|---|---|---|---|
| D setup_falling rise | 10.0, 10.0 | -0.50 | 0.00 | start state alone |
| D setup_falling fall | 10.0, 10.0 | -0.00 | -0.00 | start state alone |
| D hold_falling rise | 10.0, 10.0 | 0.00 |  | start state alone |
| D hold_falling fall | 10.0, 10.0 | 0.00 |  | start state alone |

No shift exceeds 0.1 ps, so the start state alone serves every table.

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
| D setup_falling rise | D rise_constraint | 4.54 | 1.68 | 0.34 | pass |
| D setup_falling fall | D fall_constraint | 1.46 | 2.70 | 0.54 | pass |
| D hold_falling rise | D rise_constraint | 1.11 | 2.15 | 0.43 | pass |
| D hold_falling fall | D fall_constraint | 1.08 | 0.38 | 0.08 | pass |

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
| history | 52 |
| delay tables | 144 |
| constraint tables | 8432 |
| unseen points | 456 |
| all | 9091 |
