# sg13g2_dfrbp_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dfrbp_1` on vm with 8 cores. It took 21.4 minutes and 14399 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 1.8 % over 588 kit entries (bound 25 %).

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| CLK to outputs | 8x7 | 5 | 0.96 | 0.38 | 117 |  |
| RESET_B to outputs | 9x9 | 8 | 4.42 | 4.35 | 792 |  |
| CLK min_pulse_width rise | 7 | 4 | 3.19 | 0.47 | 454 |  |
| CLK min_pulse_width fall | 6 | 3 | 2.94 | 0.28 | 366 |  |
| D setup_rising rise | 7x9 | 10 | 8.33 | 0.39 | 1866 |  |
| D setup_rising fall | 7x9 | 10 | 17.27 | 1.24 | 1855 |  |
| D hold_rising rise | 9x9 | 12 | 6.20 | 0.43 | 2482 |  |
| D hold_rising fall | 9x9 | 12 | 6.11 | 0.97 | 2526 |  |
| RESET_B recovery_rising rise | 6x7 | 7 | 6.34 | 0.44 | 1311 |  |
| RESET_B removal_rising rise | 6x8 | 8 | 6.94 | 0.43 | 1041 |  |
| RESET_B min_pulse_width fall | 9 | 6 | 3.33 | 0.27 | 215 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise | 7 | pushout 7 of 7 | 1.6 to 114.2 | 35.5 | 2.0 / 16.8 / 16.7 | 43.0 |
| CLK min_pulse_width fall | 6 | pushout 6 of 6 | 2.1 to 40.9 | 33.6 | 2.0 / 17.2 / 14.4 | 43.0 |
| D setup_rising rise | 7x9 | pushout 63 of 63 | 13.7 to 114.5 | 13.1 | 1.0 / 5.2 / 6.8 | 23.0 |
| D setup_rising fall | 7x9 | pushout 63 of 63 | 27.9 to 60.2 | 12.5 | 1.0 / 5.3 / 6.2 | 23.0 |
| D hold_rising rise | 9x9 | pushout 81 of 81 | 23.5 to 260.4 | 13.2 | 1.0 / 4.9 / 7.3 | 26.0 |
| D hold_rising fall | 9x9 | pushout 81 of 81 | 21.7 to 309.6 | 12.8 | 1.0 / 4.8 / 7.0 | 23.0 |
| RESET_B recovery_rising rise | 6x7 | pushout 42 of 42 | 13.8 to 105.4 | 14.4 | 1.0 / 6.1 / 7.2 | 24.0 |
| RESET_B removal_rising rise | 6x8 | pass-fail only |  | 10.1 | 0.0 / 0.0 / 10.1 | 15.0 |
| RESET_B min_pulse_width fall | 9 | pushout 9 of 9 | 10.8 to 121.8 | 13.2 | 1.0 / 6.1 / 6.1 | 19.0 |

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_dfrbp_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| CLK min_pulse_width rise | 5 | 0.04 | 745.6 | 485.51 to 485.54 |
| CLK min_pulse_width fall | 4 | 0.68 | 2507.4 | 663.25 to 663.92 |
| D setup_rising rise | 20 | 0.36 | 2507.4, 10.0 | 848.73 to 848.36 |
| D setup_rising fall | 16 | 0.12 | 2507.4, 10.0 | 887.94 to 887.81 |
| D hold_rising rise | 25 | 0.33 | 452.0, 10.0 | -186.97 to -186.64 |
| D hold_rising fall | 20 | 0.34 | 10.0, 452.0 | 97.03 to 96.69 |
| RESET_B recovery_rising rise | 16 | 3.14 | 745.6, 10.0 | 489.88 to 493.03 |
| RESET_B removal_rising rise | 20 | 5.98 | 745.6, 10.0 | -428.38 to -422.40 |
| RESET_B min_pulse_width fall | 6 | 7.42 | 10.0 | 145.36 to 152.78 |

## 3 History

Each search deck holds one edge that stores the start state before the test edge. The table
below searches the first index point of each table again with a capture cycle before that
edge. The shift is the value with the cycle less the value without, in ps.

| Table | Slews (ps) | Pass-fail shift | Pushout shift | Written from |
|---|---|---|---|---|
| D setup_rising rise | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| D setup_rising fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| D hold_rising rise | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| D hold_rising fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| RESET_B recovery_rising rise | 10.0, 10.0 | -4.45 | -2.38 | start state alone |
| RESET_B removal_rising rise | 10.0, 10.0 | 4.18 |  | preceding cycle |

A shift above 0.1 ps is the clear pin's, whose clear leaves a node that settles over tens
of ns. Recovery is written from RESET_B asserted at the operating point and removal after
a preceding cycle, because each of these needs the later release.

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
| CLK min_pulse_width rise | CLK rise_constraint | 6.90 | 2.18 | 0.44 | pass |
| CLK min_pulse_width fall | CLK fall_constraint | 3.66 | 1.53 | 0.31 | pass |
| D setup_rising rise | D rise_constraint | 1.40 | 3.74 | 0.70 | pass |
| D setup_rising fall | D fall_constraint | 3.37 | 1.37 | 0.27 | pass |
| D hold_rising rise | D rise_constraint | 4.77 | 1.81 | 0.36 | pass |
| D hold_rising fall | D fall_constraint | 1.46 | 2.22 | 0.44 | pass |
| RESET_B recovery_rising rise | RESET_B rise_constraint | 4.38 | 2.40 | 0.48 | pass |
| RESET_B removal_rising rise | RESET_B rise_constraint | 2.53 | 2.11 | 0.42 | pass |
| RESET_B min_pulse_width fall | RESET_B fall_constraint | 10.04 | 1.33 | 0.27 | pass |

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
| history | 112 |
