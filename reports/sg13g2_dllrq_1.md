# sg13g2_dllrq_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dlhq_1 sg13g2_dllrq_1` on vm with 8 cores. It took 14.7 minutes and 14809 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 1.67 % over 612 entries (bound 25 %). An entry is one of its own index points inside the kit's range. Each of its 6 tables written with a when where the kit writes none is compared with the kit's table of the same pins and timing type. The figure is read from `liberty/slow_1p08V_125C/sg13g2_dllrq_1.lib` with no simulation.

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| GATE_N to outputs | 7x5 | 2 | 0.84 | 0.41 | 72 |  |
| D to outputs | 7x5 | 2 | 0.76 | 0.37 | 72 |  |
| RESET_B release to outputs | 8x7 | 5 | 1.17 | 0.35 | 117 |  |
| RESET_B to outputs | 9x8 | 7 | 1.34 | 0.36 | 435 |  |
| GATE_N min_pulse_width fall | 8 | 5 | 3.54 | 0.26 | 349 |  |
| D setup_rising rise | 11x13 | 18 | 14.09 | 0.63 | 2878 |  |
| D setup_rising fall | 6x7 | 7 | 2.26 | 0.40 | 1245 |  |
| D hold_rising rise | 11x13 | 18 | 10.34 | 0.64 | 2308 |  |
| D hold_rising fall | 7x6 | 7 | 2.42 | 0.25 | 709 |  |
| RESET_B recovery_rising rise | 12x13 | 19 | 5.31 | 0.47 | 3199 |  |
| RESET_B removal_rising rise | 13x13 | 20 | 6.54 | 0.38 | 2491 |  |
| RESET_B min_pulse_width fall | 9 | 6 | 3.49 | 0.29 | 143 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| GATE_N min_pulse_width fall | 8 | pushout 8 of 8 | 6.0 to 103.2 | 23.5 | 2.0 / 11.8 / 9.7 | 35.0 |
| D setup_rising rise | 11x13 | pushout 143 of 143 | 5.1 to 21.8 | 8.6 | 1.0 / 4.4 / 3.3 | 22.0 |
| D setup_rising fall | 6x7 | pushout 42 of 42 | 5.6 to 243.4 | 13.8 | 1.0 / 5.7 / 7.1 | 28.0 |
| D hold_rising rise | 11x13 | pass-fail only |  | 7.1 | 0.0 / 0.0 / 7.1 | 15.0 |
| D hold_rising fall | 7x6 | pass-fail only |  | 7.5 | 0.0 / 0.0 / 7.5 | 15.0 |
| RESET_B recovery_rising rise | 12x13 | pushout 156 of 156 | 21.5 to 68.1 | 8.8 | 1.0 / 4.0 / 3.8 | 21.0 |
| RESET_B removal_rising rise | 13x13 | pass-fail only |  | 6.4 | 0.0 / 0.0 / 6.4 | 15.0 |
| RESET_B min_pulse_width fall | 9 | pushout 9 of 9 | 0.0 to 0.0 | 8.8 | 1.0 / 7.8 / 0.0 | 15.0 |

Over the whole build, the constraint tables ran 13322 transients at 1671 distinct points, 7.97 an entry.

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_dllrq_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| GATE_N min_pulse_width fall | 5 | 0.00 | 84.2 | 162.99 to 162.99 |
| D setup_rising rise | 35 | 2.74 | 2507.4, 2507.4 | 180.90 to 183.63 |
| D setup_rising fall | 20 | 9.58 | 10.0, 2507.4 | 329.75 to 339.33 |
| D hold_rising rise | 35 | 0.06 | 452.0, 745.6 | -63.64 to -63.58 |
| D hold_rising fall | 16 | 0.06 | 745.6, 84.2 | -295.77 to -295.83 |
| RESET_B recovery_rising rise | 42 | 0.00 | 2507.4, 47.1 | 209.30 to 209.30 |
| RESET_B removal_rising rise | 49 | 0.00 | 84.2, 2507.4 | 387.78 to 387.78 |
| RESET_B min_pulse_width fall | 6 | 0.00 | 745.6 | 438.97 to 438.97 |

## 3 History

Each search deck holds one edge that stores the start state before the test edge. The table
below searches the first index point of each table again with a capture cycle before that
edge. The shift is the value with the cycle less the value without, in ps.

| Table | Slews (ps) | Pass-fail shift | Pushout shift | Written from |
|---|---|---|---|---|
| D setup_rising rise | 10.0, 10.0 | -2.13 | -1.93 | start state alone |
| D setup_rising fall | 10.0, 10.0 | -2.33 | -2.23 | start state alone |
| D hold_rising rise | 10.0, 10.0 | 0.00 |  | start state alone |
| D hold_rising fall | 10.0, 10.0 | 0.00 |  | start state alone |
| RESET_B recovery_rising rise | 10.0, 10.0 | -3.27 | -12.47 | start state alone |
| RESET_B removal_rising rise | 10.0, 10.0 | 3.19 |  | preceding cycle |

Shifts above 0.1 ps, where the written history decides the value:

- D setup_rising rise: a preceding cycle moves the written value by -1.93 ps; it is written from the start state alone, the larger value.
- D setup_rising fall: a preceding cycle moves the written value by -2.23 ps; it is written from the start state alone, the larger value.
- RESET_B recovery_rising rise: a preceding cycle moves the written value by -12.47 ps; it is written from the start state alone, the larger value.
- RESET_B removal_rising rise: a preceding cycle moves the written value by +3.19 ps; it is written from a preceding cycle, the larger value.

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
| RESET_B to outputs | Q cell_fall !D&GATE_N | 3.03 | 0.62 | 0.12 | pass |
| RESET_B to outputs | Q fall_transition !D&GATE_N | 4.69 | 0.94 | 0.19 | pass |
| RESET_B to outputs | Q cell_fall D&!GATE_N | 3.04 | 0.63 | 0.13 | pass |
| RESET_B to outputs | Q fall_transition D&!GATE_N | 0.51 | 0.66 | 0.13 | pass |
| RESET_B to outputs | Q cell_fall D&GATE_N | 3.03 | 0.62 | 0.12 | pass |
| RESET_B to outputs | Q fall_transition D&GATE_N | 4.68 | 0.94 | 0.19 | pass |
| GATE_N min_pulse_width fall | GATE_N fall_constraint | 9.29 | 1.32 | 0.26 | pass |
| D setup_rising rise | D rise_constraint | 1.34 | 1.10 | 0.22 | pass |
| D setup_rising fall | D fall_constraint | 2.40 | 1.86 | 0.37 | pass |
| D hold_rising rise | D rise_constraint | 0.46 | 5.43 | 0.23 | pass |
| D hold_rising fall | D fall_constraint | 3.08 | 3.08 | 0.62 | pass |
| RESET_B recovery_rising rise | RESET_B rise_constraint | 1.21 | 2.54 | 0.51 | pass |
| RESET_B removal_rising rise | RESET_B rise_constraint | 0.51 | 3.63 | 0.26 | pass |
| RESET_B min_pulse_width fall | RESET_B fall_constraint | 8.31 | 1.36 | 0.27 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| D | 2.642 | 2.658 | 2.642 to 2.643 | 2.658 to 2.658 |
| GATE_N | 3.042 | 3.067 | 3.042 to 3.043 | 3.067 to 3.067 |
| RESET_B | 2.845 | 2.803 | 2.497 to 3.241 | 2.442 to 3.216 |

## 6 Left out

A table is written only where every midpoint of its final grid and every unseen point lies within the bound; `reports/offgrid/sg13g2_dllrq_1.csv` holds each of those points.

Every table passed and is in the written library.

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 12 |
| history | 100 |
| delay tables | 696 |
| constraint tables | 13322 |
| unseen points | 676 |
| all | 14809 |
