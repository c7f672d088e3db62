# sg13g2_dfrbp_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_dfrbp_2` on vm with 8 cores. It took 16.2 minutes and 12241 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 1.8 % over 588 kit entries (bound 25 %).

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| CLK to outputs | 8x7 | 5 | 0.96 | 0.38 | 117 |  |
| RESET_B to outputs | 9x9 | 8 | 4.42 | 4.35 | 792 |  |
| CLK min_pulse_width rise | 7 | 4 | 3.19 | 0.47 | 346 |  |
| CLK min_pulse_width fall | 6 | 3 | 2.94 | 0.28 | 267 |  |
| D setup_rising rise | 7x9 | 10 | 8.32 | 0.38 | 1576 |  |
| D setup_rising fall | 7x9 | 10 | 17.27 | 1.26 | 1530 |  |
| D hold_rising rise | 9x9 | 12 | 6.22 | 0.40 | 2134 |  |
| D hold_rising fall | 9x9 | 12 | 6.11 | 0.84 | 2127 |  |
| RESET_B recovery_rising rise | 6x7 | 7 | 6.33 | 0.43 | 1113 |  |
| RESET_B removal_rising rise | 6x8 | 8 | 6.93 | 0.42 | 1011 |  |
| RESET_B min_pulse_width fall | 9 | 6 | 3.33 | 0.27 | 187 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise | 7 | pushout 7 of 7 | 1.6 to 114.2 | 27.3 | 2.0 / 11.5 / 13.8 | 35.0 |
| CLK min_pulse_width fall | 6 | pushout 6 of 6 | 2.1 to 40.9 | 24.1 | 2.0 / 10.6 / 11.5 | 34.0 |
| D setup_rising rise | 7x9 | pushout 63 of 63 | 13.6 to 114.5 | 11.1 | 1.0 / 4.3 / 5.8 | 25.0 |
| D setup_rising fall | 7x9 | pushout 63 of 63 | 27.9 to 60.2 | 10.5 | 1.0 / 4.5 / 5.0 | 27.0 |
| D hold_rising rise | 9x9 | pushout 81 of 81 | 23.5 to 260.1 | 11.5 | 1.0 / 4.0 / 6.5 | 29.0 |
| D hold_rising fall | 9x9 | pushout 81 of 81 | 21.7 to 309.6 | 11.1 | 1.0 / 3.9 / 6.1 | 25.0 |
| RESET_B recovery_rising rise | 6x7 | pushout 42 of 42 | 13.8 to 105.4 | 12.3 | 1.0 / 5.2 / 6.1 | 27.0 |
| RESET_B removal_rising rise | 6x8 | pass-fail only |  | 9.9 | 0.0 / 0.0 / 9.9 | 17.0 |
| RESET_B min_pulse_width fall | 9 | pushout 9 of 9 | 10.7 to 121.8 | 11.9 | 1.0 / 5.5 / 5.4 | 19.0 |

Over the whole build, the constraint tables ran 10291 transients at 916 distinct points, 11.23 an entry.

The table below compares each constraint table with the baseline build's criteria, whose first line names it (reports/baseline/sg13g2_dfrbp_1_constraints.csv), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| CLK min_pulse_width rise | 5 | 0.10 | 452.0 | 375.06 to 375.16 |
| CLK min_pulse_width fall | 4 | 0.68 | 2507.4 | 663.25 to 663.92 |
| D setup_rising rise | 20 | 0.36 | 2507.4, 10.0 | 848.73 to 848.36 |
| D setup_rising fall | 16 | 0.13 | 2507.4, 10.0 | 887.94 to 887.81 |
| D hold_rising rise | 25 | 1.09 | 745.6, 10.0 | -232.33 to -233.42 |
| D hold_rising fall | 20 | 0.15 | 10.0, 452.0 | 97.03 to 96.88 |
| RESET_B recovery_rising rise | 16 | 3.14 | 745.6, 10.0 | 489.88 to 493.03 |
| RESET_B removal_rising rise | 20 | 6.02 | 745.6, 10.0 | -428.38 to -422.36 |
| RESET_B min_pulse_width fall | 6 | 7.42 | 10.0 | 145.36 to 152.78 |

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_dfrbp_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| CLK min_pulse_width rise | 5 | 0.04 | 84.2 | 183.34 to 183.29 |
| CLK min_pulse_width fall | 4 | 0.00 | 745.6 | 427.52 to 427.52 |
| D setup_rising rise | 20 | 0.00 | 745.6, 452.0 | 363.64 to 363.64 |
| D setup_rising fall | 16 | 0.00 | 2507.4, 745.6 | 670.10 to 670.10 |
| D hold_rising rise | 25 | 0.00 | 745.6, 745.6 | -211.52 to -211.52 |
| D hold_rising fall | 24 | 0.00 | 10.0, 452.0 | 96.88 to 96.88 |
| RESET_B recovery_rising rise | 16 | 0.06 | 452.0, 2507.4 | 159.26 to 159.32 |
| RESET_B removal_rising rise | 20 | 0.00 | 2507.4, 84.2 | -741.00 to -741.01 |
| RESET_B min_pulse_width fall | 6 | 0.00 | 452.0 | 398.02 to 398.02 |

## 3 History

Each search deck holds one edge that stores the start state before the test edge. The table
below searches the first index point of each table again with a capture cycle before that
edge. The shift is the value with the cycle less the value without, in ps.

| Table | Slews (ps) | Pass-fail shift | Pushout shift | Written from |
|---|---|---|---|---|
| D setup_rising rise | 10.0, 10.0 | -0.05 | 0.00 | start state alone |
| D setup_rising fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| D hold_rising rise | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| D hold_rising fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| RESET_B recovery_rising rise | 10.0, 10.0 | -4.45 | -2.35 | start state alone |
| RESET_B removal_rising rise | 10.0, 10.0 | 4.19 |  | preceding cycle |

Shifts above 0.1 ps, where the written history decides the value:

- RESET_B recovery_rising rise: a preceding cycle moves the written value by -2.35 ps; it is written from the start state alone, the larger value.
- RESET_B removal_rising rise: a preceding cycle moves the written value by +4.19 ps; it is written from a preceding cycle, the larger value.

## 4 Unseen points

Eight direct runs per table on the kit's own netlist file. A table passes where every error is
within 5 % or 2 ps, the larger (a share of at most 1.00).

| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |
|---|---|---|---|---|---|
| CLK to outputs | Q cell_rise | 3.69 | 0.82 | 0.16 | pass |
| CLK to outputs | Q rise_transition | 0.40 | 0.31 | 0.06 | pass |
| CLK to outputs | Q cell_fall | 4.47 | 1.07 | 0.21 | pass |
| CLK to outputs | Q fall_transition | 0.44 | 0.42 | 0.08 | pass |
| CLK to outputs | Q_N cell_rise | 6.64 | 1.65 | 0.33 | pass |
| CLK to outputs | Q_N rise_transition | 0.91 | 0.63 | 0.13 | pass |
| CLK to outputs | Q_N cell_fall | 8.21 | 1.89 | 0.38 | pass |
| CLK to outputs | Q_N fall_transition | 5.33 | 0.71 | 0.14 | pass |
| RESET_B to outputs | Q cell_fall | 12.05 | 1.49 | 0.30 | pass |
| RESET_B to outputs | Q fall_transition | 1.16 | 0.90 | 0.18 | pass |
| RESET_B to outputs | Q_N cell_rise | 12.08 | 1.61 | 0.32 | pass |
| RESET_B to outputs | Q_N rise_transition | 5.86 | 2.62 | 0.52 | pass |
| CLK min_pulse_width rise | CLK rise_constraint | 6.88 | 2.17 | 0.43 | pass |
| CLK min_pulse_width fall | CLK fall_constraint | 3.62 | 1.52 | 0.30 | pass |
| D setup_rising rise | D rise_constraint | 1.36 | 3.62 | 0.68 | pass |
| D setup_rising fall | D fall_constraint | 3.43 | 1.40 | 0.28 | pass |
| D hold_rising rise | D rise_constraint | 4.74 | 1.80 | 0.36 | pass |
| D hold_rising fall | D fall_constraint | 1.41 | 2.15 | 0.43 | pass |
| RESET_B recovery_rising rise | RESET_B rise_constraint | 4.33 | 2.37 | 0.47 | pass |
| RESET_B removal_rising rise | RESET_B rise_constraint | 2.56 | 2.13 | 0.43 | pass |
| RESET_B min_pulse_width fall | RESET_B fall_constraint | 9.97 | 1.32 | 0.26 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| CLK | 3.544 | 3.566 | 3.544 to 3.545 | 3.566 to 3.566 |
| D | 1.229 | 1.275 | 0.927 to 1.631 | 0.993 to 1.637 |
| RESET_B | 3.891 | 3.795 | 3.633 to 4.167 | 3.537 to 4.072 |

## 6 Left out

Every table passed and is in the written library.

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 12 |
| history | 102 |
| delay tables | 909 |
| constraint tables | 10291 |
| unseen points | 924 |
| all | 12241 |
