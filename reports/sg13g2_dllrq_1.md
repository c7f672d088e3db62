# sg13g2_dllrq_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_dfrbp_2` on vm with 8 cores. It took 8.5 minutes and 10147 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 1.1 % over 588 kit entries (bound 25 %).

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| GATE_N to outputs | 7x5 | 2 | 0.84 | 0.41 | 72 |  |
| D to outputs | 7x5 | 2 | 0.76 | 0.37 | 72 |  |
| RESET_B release to outputs | 8x7 | 5 | 1.17 | 0.35 | 117 |  |
| RESET_B to outputs | 9x8 | 7 | 1.34 | 0.47 | 435 |  |
| GATE_N min_pulse_width fall | 8 | 5 | 3.56 | 0.35 | 357 |  |
| D setup_rising rise | 9x9 | 12 | 12.47 | 2.95 | 1648 |  |
| D setup_rising fall | 6x7 | 7 | 2.30 | 0.42 | 1173 |  |
| D hold_rising rise | 9x9 | 12 | 10.32 | 2.89 | 1385 |  |
| D hold_rising fall | 7x6 | 7 | 2.46 | 0.31 | 721 |  |
| RESET_B recovery_rising rise | 9x9 | 12 | 5.30 | 6.31 | 1958 |  |
| RESET_B removal_rising rise | 9x9 | 12 | 6.44 | 2.50 | 1289 |  |
| RESET_B min_pulse_width fall | 9 | 6 | 3.49 | 0.29 | 141 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| GATE_N min_pulse_width fall | 8 | pushout 8 of 8 | 6.1 to 102.9 | 24.0 | 2.0 / 11.2 / 10.8 | 41.0 |
| D setup_rising rise | 9x9 | pushout 81 of 81 | 5.6 to 17.7 | 8.9 | 1.0 / 4.5 / 3.4 | 23.0 |
| D setup_rising fall | 6x7 | pushout 42 of 42 | 7.1 to 240.4 | 13.0 | 1.0 / 5.3 / 6.7 | 28.0 |
| D hold_rising rise | 9x9 | pass-fail only |  | 7.6 | 0.0 / 0.0 / 7.6 | 15.0 |
| D hold_rising fall | 7x6 | pass-fail only |  | 7.6 | 0.0 / 0.0 / 7.6 | 15.0 |
| RESET_B recovery_rising rise | 9x9 | pushout 81 of 81 | 21.5 to 69.9 | 10.2 | 1.0 / 4.1 / 5.1 | 21.0 |
| RESET_B removal_rising rise | 9x9 | pass-fail only |  | 6.9 | 0.0 / 0.0 / 6.9 | 15.0 |
| RESET_B min_pulse_width fall | 9 | pushout 9 of 9 | 0.0 to 0.0 | 8.7 | 1.0 / 7.7 / 0.0 | 14.0 |

Over the whole build, the constraint tables ran 8672 transients at 994 distinct points, 8.72 an entry.

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_dllrq_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| GATE_N min_pulse_width fall | 5 | 0.00 | 745.6 | 473.81 to 473.81 |
| D setup_rising rise | 25 | 0.04 | 10.0, 84.2 | 87.93 to 87.97 |
| D setup_rising fall | 20 | 0.00 | 745.6, 84.2 | 305.23 to 305.23 |
| D hold_rising rise | 25 | 0.00 | 84.2, 10.0 | -141.10 to -141.10 |
| D hold_rising fall | 16 | 0.00 | 745.6, 2507.4 | -263.88 to -263.88 |
| RESET_B recovery_rising rise | 25 | 0.05 | 745.6, 2507.4 | -243.05 to -243.09 |
| RESET_B removal_rising rise | 25 | 0.00 | 84.2, 2507.4 | 387.56 to 387.55 |
| RESET_B min_pulse_width fall | 6 | 0.07 | 10.0 | 113.20 to 113.13 |

## 3 History

Each search deck holds one edge that stores the start state before the test edge. The table
below searches the first index point of each table again with a capture cycle before that
edge. The shift is the value with the cycle less the value without, in ps.

| Table | Slews (ps) | Pass-fail shift | Pushout shift | Written from |
|---|---|---|---|---|
| D setup_rising rise | 10.0, 10.0 | -0.40 | -0.50 | start state alone |
| D setup_rising fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| D hold_rising rise | 10.0, 10.0 | 0.00 |  | start state alone |
| D hold_rising fall | 10.0, 10.0 | 0.00 |  | start state alone |
| RESET_B recovery_rising rise | 10.0, 10.0 | -3.15 | -12.35 | start state alone |
| RESET_B removal_rising rise | 10.0, 10.0 | 2.69 |  | preceding cycle |

Shifts above 0.1 ps, where the written history decides the value:

- D setup_rising rise: a preceding cycle moves the written value by -0.50 ps; it is written from the start state alone, the larger value.
- RESET_B recovery_rising rise: a preceding cycle moves the written value by -12.35 ps; it is written from the start state alone, the larger value.
- RESET_B removal_rising rise: a preceding cycle moves the written value by +2.69 ps; it is written from a preceding cycle, the larger value.

## 4 Unseen points

Eight direct runs per table on the kit's own netlist file. A table passes where every error is
within 5 % or 2 ps, the larger (a share of at most 1.00).

| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |
|---|---|---|---|---|---|
| GATE_N to outputs | Q cell_rise | 4.58 | 1.08 | 0.22 | pass |
| GATE_N to outputs | Q rise_transition | 0.16 | 0.47 | 0.08 | pass |
| GATE_N to outputs | Q cell_fall | 4.14 | 1.16 | 0.23 | pass |
| GATE_N to outputs | Q fall_transition | 0.14 | 0.49 | 0.07 | pass |
| D to outputs | Q cell_rise | 8.39 | 1.18 | 0.24 | pass |
| D to outputs | Q rise_transition | 0.52 | 0.84 | 0.17 | pass |
| D to outputs | Q cell_fall | 8.39 | 1.34 | 0.27 | pass |
| D to outputs | Q fall_transition | 1.13 | 0.55 | 0.11 | pass |
| RESET_B release to outputs | Q cell_rise | 3.77 | 1.00 | 0.20 | pass |
| RESET_B release to outputs | Q rise_transition | 0.71 | 0.92 | 0.18 | pass |
| RESET_B to outputs | Q cell_fall | 3.03 | 0.62 | 0.12 | pass |
| RESET_B to outputs | Q fall_transition | 4.69 | 0.94 | 0.19 | pass |
| GATE_N min_pulse_width fall | GATE_N fall_constraint | 9.31 | 1.32 | 0.26 | pass |
| D setup_rising rise | D rise_constraint | 2.01 | 1.58 | 0.32 | pass |
| D setup_rising fall | D fall_constraint | 2.45 | 1.95 | 0.39 | pass |
| D hold_rising rise | D rise_constraint | 1.11 | 1.73 | 0.35 | pass |
| D hold_rising fall | D fall_constraint | 3.47 | 3.48 | 0.70 | pass |
| RESET_B recovery_rising rise | RESET_B rise_constraint | 13.49 | 12.98 | 2.60 | miss |
| RESET_B removal_rising rise | RESET_B rise_constraint | 1.16 | 6.74 | 0.58 | pass |
| RESET_B min_pulse_width fall | RESET_B fall_constraint | 8.29 | 1.36 | 0.27 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| D | 2.642 | 2.658 | 2.642 to 2.643 | 2.658 to 2.658 |
| GATE_N | 3.042 | 3.067 | 3.042 to 3.043 | 3.067 to 3.067 |
| RESET_B | 2.845 | 2.803 | 2.497 to 3.241 | 2.442 to 3.216 |

## 6 Left out

These tables are not in the written library.

- RESET_B recovery_rising rise: RESET_B rise_constraint: unseen-point error 13.49 ps (2.60 of the bound)

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 12 |
| history | 93 |
| delay tables | 696 |
| constraint tables | 8672 |
| unseen points | 671 |
| all | 10147 |
