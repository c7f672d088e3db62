# sg13g2_dfrbp_2 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_dfrbp_2` on vm with 8 cores. It took 16.8 minutes and 12242 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 4.0 % over 420 kit entries (bound 25 %).

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| CLK to outputs | 7x6 | 3 | 0.96 | 0.48 | 87 |  |
| RESET_B to outputs | 9x9 | 8 | 5.19 | 4.88 | 792 |  |
| CLK min_pulse_width rise | 7 | 4 | 2.68 | 0.29 | 354 |  |
| CLK min_pulse_width fall | 6 | 3 | 2.93 | 0.27 | 267 |  |
| D setup_rising rise | 7x9 | 10 | 8.10 | 0.37 | 1573 |  |
| D setup_rising fall | 7x9 | 10 | 17.64 | 1.24 | 1525 |  |
| D hold_rising rise | 9x9 | 12 | 5.86 | 1.84 | 2112 |  |
| D hold_rising fall | 9x9 | 12 | 6.17 | 1.78 | 2190 |  |
| RESET_B recovery_rising rise | 6x7 | 7 | 6.19 | 0.42 | 1114 |  |
| RESET_B removal_rising rise | 6x8 | 8 | 6.65 | 0.45 | 1011 |  |
| RESET_B min_pulse_width fall | 8 | 5 | 3.20 | 0.41 | 167 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise | 7 | pushout 7 of 7 | 20.3 to 127.0 | 28.2 | 2.0 / 12.1 / 14.1 | 41.0 |
| CLK min_pulse_width fall | 6 | pushout 6 of 6 | 2.1 to 39.8 | 24.5 | 2.0 / 10.9 / 11.6 | 33.0 |
| D setup_rising rise | 7x9 | pushout 63 of 63 | 12.9 to 111.0 | 11.1 | 1.0 / 4.4 / 5.7 | 24.0 |
| D setup_rising fall | 7x9 | pushout 63 of 63 | 27.6 to 61.1 | 10.5 | 1.0 / 4.6 / 4.9 | 26.0 |
| D hold_rising rise | 9x9 | pushout 81 of 81 | 24.1 to 271.7 | 11.0 | 1.0 / 4.1 / 5.9 | 30.0 |
| D hold_rising fall | 9x9 | pushout 81 of 81 | 19.6 to 301.2 | 11.0 | 1.0 / 3.9 / 6.1 | 27.0 |
| RESET_B recovery_rising rise | 6x7 | pushout 42 of 42 | 13.0 to 103.0 | 12.3 | 1.0 / 5.2 / 6.1 | 26.0 |
| RESET_B removal_rising rise | 6x8 | pass-fail only |  | 9.9 | 0.0 / 0.0 / 9.9 | 17.0 |
| RESET_B min_pulse_width fall | 8 | pushout 8 of 8 | 11.3 to 115.4 | 12.2 | 1.0 / 5.3 / 5.9 | 23.0 |

Over the whole build, the constraint tables ran 10313 transients at 936 distinct points, 11.02 an entry.

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_dfrbp_2_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| CLK min_pulse_width rise | 5 | 0.00 | 452.0 | 385.39 to 385.39 |
| CLK min_pulse_width fall | 4 | 0.00 | 745.6 | 428.31 to 428.30 |
| D setup_rising rise | 20 | 0.07 | 10.0, 2507.4 | -13.83 to -13.90 |
| D setup_rising fall | 16 | 0.09 | 452.0, 10.0 | 391.65 to 391.74 |
| D hold_rising rise | 30 | 0.38 | 452.0, 10.0 | -176.98 to -176.60 |
| D hold_rising fall | 20 | 0.01 | 2507.4, 84.2 | -393.81 to -393.81 |
| RESET_B recovery_rising rise | 16 | 0.00 | 745.6, 10.0 | 492.86 to 492.86 |
| RESET_B removal_rising rise | 20 | 0.15 | 2507.4, 10.0 | -773.98 to -774.13 |
| RESET_B min_pulse_width fall | 5 | 0.00 | 745.6 | 514.50 to 514.50 |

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
| RESET_B recovery_rising rise | 10.0, 10.0 | -4.31 | -2.31 | start state alone |
| RESET_B removal_rising rise | 10.0, 10.0 | 4.31 |  | preceding cycle |

Shifts above 0.1 ps, where the written history decides the value:

- RESET_B recovery_rising rise: a preceding cycle moves the written value by -2.31 ps; it is written from the start state alone, the larger value.
- RESET_B removal_rising rise: a preceding cycle moves the written value by +4.31 ps; it is written from a preceding cycle, the larger value.

## 4 Unseen points

Eight direct runs per table on the kit's own netlist file. A table passes where every error is
within 5 % or 2 ps, the larger (a share of at most 1.00).

| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |
|---|---|---|---|---|---|
| CLK to outputs | Q cell_rise | 2.64 | 0.56 | 0.11 | pass |
| CLK to outputs | Q rise_transition | 1.57 | 2.00 | 0.40 | pass |
| CLK to outputs | Q cell_fall | 4.15 | 0.97 | 0.19 | pass |
| CLK to outputs | Q fall_transition | 0.63 | 0.95 | 0.19 | pass |
| CLK to outputs | Q_N cell_rise | 6.34 | 1.74 | 0.35 | pass |
| CLK to outputs | Q_N rise_transition | 5.49 | 1.16 | 0.23 | pass |
| CLK to outputs | Q_N cell_fall | 6.96 | 1.73 | 0.35 | pass |
| CLK to outputs | Q_N fall_transition | 9.63 | 2.43 | 0.49 | pass |
| RESET_B to outputs | Q cell_fall | 11.03 | 1.29 | 0.26 | pass |
| RESET_B to outputs | Q fall_transition | 1.69 | 6.60 | 0.84 | pass |
| RESET_B to outputs | Q_N cell_rise | 12.05 | 1.59 | 0.32 | pass |
| RESET_B to outputs | Q_N rise_transition | 7.07 | 2.05 | 0.41 | pass |
| CLK min_pulse_width rise | CLK rise_constraint | 9.49 | 1.29 | 0.26 | pass |
| CLK min_pulse_width fall | CLK fall_constraint | 3.47 | 1.44 | 0.29 | pass |
| D setup_rising rise | D rise_constraint | 1.35 | 3.50 | 0.68 | pass |
| D setup_rising fall | D fall_constraint | 3.36 | 1.36 | 0.27 | pass |
| D hold_rising rise | D rise_constraint | 18.75 | 7.40 | 1.48 | miss |
| D hold_rising fall | D fall_constraint | 1.37 | 2.11 | 0.42 | pass |
| RESET_B recovery_rising rise | RESET_B rise_constraint | 4.35 | 2.38 | 0.48 | pass |
| RESET_B removal_rising rise | RESET_B rise_constraint | 2.59 | 2.12 | 0.42 | pass |
| RESET_B min_pulse_width fall | RESET_B fall_constraint | 3.59 | 2.06 | 0.41 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| CLK | 3.545 | 3.566 | 3.544 to 3.545 | 3.566 to 3.566 |
| D | 1.229 | 1.275 | 0.927 to 1.631 | 0.993 to 1.637 |
| RESET_B | 3.891 | 3.795 | 3.633 to 4.167 | 3.537 to 4.072 |

## 6 Left out

These tables are not in the written library.

- D hold_rising rise: D rise_constraint: unseen-point error 18.75 ps (1.48 of the bound)

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 12 |
| history | 102 |
| delay tables | 879 |
| constraint tables | 10313 |
| unseen points | 933 |
| all | 12242 |
