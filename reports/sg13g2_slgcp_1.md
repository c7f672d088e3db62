# sg13g2_slgcp_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_slgcp_1` on vm with 8 cores. It took 12.2 minutes and 13883 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 0.8 % over 196 kit entries (bound 25 %).

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| CLK to outputs | 9x8 | 7 | 1.32 | 0.38 | 435 |  |
| CLK min_pulse_width rise | 7 | 4 | 3.07 | 0.48 | 131 |  |
| CLK min_pulse_width fall | 8 | 5 | 2.88 | 0.28 | 308 |  |
| GATE setup_rising rise | 7x8 | 9 | 3.21 | 0.28 | 1467 |  |
| GATE setup_rising fall | 9x9 | 12 | 19.20 | 1.22 | 1437 |  |
| GATE hold_rising rise | 7x8 | 9 | 8.23 | 0.33 | 1038 |  |
| GATE hold_rising fall | 9x9 | 12 | 13.41 | 1.37 | 2208 |  |
| SCE setup_rising rise | 6x8 | 8 | 3.08 | 0.48 | 1296 |  |
| SCE setup_rising fall | 8x9 | 11 | 17.29 | 0.61 | 1230 |  |
| SCE hold_rising rise | 7x8 | 9 | 6.93 | 0.43 | 1068 |  |
| SCE hold_rising fall | 9x9 | 12 | 15.23 | 0.80 | 2276 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise | 7 | pushout 7 of 7 | 0.0 to 12.1 | 10.9 | 1.0 / 5.5 / 4.4 | 18.0 |
| CLK min_pulse_width fall | 8 | pushout 8 of 8 | 10.9 to 62.3 | 21.4 | 1.0 / 4.9 / 15.4 | 34.0 |
| GATE setup_rising rise | 7x8 | pushout 56 of 56 | 33.9 to 110.1 | 11.9 | 1.0 / 4.3 / 6.6 | 22.0 |
| GATE setup_rising fall | 9x9 | pass-fail only |  | 7.6 | 0.0 / 0.0 / 7.6 | 17.0 |
| GATE hold_rising rise | 7x8 | pass-fail only |  | 8.3 | 0.0 / 0.0 / 8.3 | 15.0 |
| GATE hold_rising fall | 9x9 | pushout 81 of 81 | 0.0 to 110.5 | 11.8 | 1.0 / 6.9 / 3.9 | 28.0 |
| SCE setup_rising rise | 6x8 | pushout 48 of 48 | 34.2 to 109.2 | 12.4 | 1.0 / 4.5 / 6.9 | 22.0 |
| SCE setup_rising fall | 8x9 | pass-fail only |  | 7.8 | 0.0 / 0.0 / 7.8 | 15.0 |
| SCE hold_rising rise | 7x8 | pass-fail only |  | 8.6 | 0.0 / 0.0 / 8.6 | 17.0 |
| SCE hold_rising fall | 9x9 | pushout 81 of 81 | 0.0 to 93.2 | 12.0 | 1.0 / 8.1 / 2.9 | 28.0 |

Over the whole build, the constraint tables ran 12459 transients at 1262 distinct points, 9.87 an entry.

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_slgcp_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| CLK min_pulse_width rise | 4 | 0.00 | 745.6 | 412.78 to 412.78 |
| CLK min_pulse_width fall | 5 | 0.00 | 84.2 | 179.05 to 179.05 |
| GATE setup_rising rise | 20 | 0.00 | 745.6, 10.0 | 407.37 to 407.37 |
| GATE setup_rising fall | 30 | 0.00 | 452.0, 2507.4 | 19.27 to 19.27 |
| GATE hold_rising rise | 20 | 0.00 | 2507.4, 84.2 | -574.84 to -574.84 |
| GATE hold_rising fall | 0 | | | |
| SCE setup_rising rise | 20 | 0.00 | 452.0, 2507.4 | 263.36 to 263.36 |
| SCE setup_rising fall | 20 | 0.00 | 452.0, 2507.4 | 24.64 to 24.64 |
| SCE hold_rising rise | 20 | 0.00 | 2507.4, 84.2 | -627.88 to -627.88 |
| SCE hold_rising fall | 0 | | | |

## 3 History

Each search deck holds one edge that stores the start state before the test edge. The table
below searches the first index point of each table again with a capture cycle before that
edge. The shift is the value with the cycle less the value without, in ps.

| Table | Slews (ps) | Pass-fail shift | Pushout shift | Written from |
|---|---|---|---|---|
| GATE setup_rising rise | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| GATE setup_rising fall | 10.0, 10.0 | 0.00 |  | start state alone |
| GATE hold_rising rise | 10.0, 10.0 | 0.00 |  | start state alone |
| GATE hold_rising fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| SCE setup_rising rise | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| SCE setup_rising fall | 10.0, 10.0 | -1.69 |  | start state alone |
| SCE hold_rising rise | 10.0, 10.0 | 0.00 |  | start state alone |
| SCE hold_rising fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |

Shifts above 0.1 ps, where the written history decides the value:

- SCE setup_rising fall: a preceding cycle moves the written value by -1.69 ps; it is written from the start state alone, the larger value.

## 4 Unseen points

Eight direct runs per table on the kit's own netlist file. A table passes where every error is
within 5 % or 2 ps, the larger (a share of at most 1.00).

| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |
|---|---|---|---|---|---|
| CLK to outputs | GCLK cell_rise | 2.24 | 0.47 | 0.09 | pass |
| CLK to outputs | GCLK rise_transition | 0.87 | 0.65 | 0.13 | pass |
| CLK to outputs | GCLK cell_fall | 1.71 | 0.70 | 0.14 | pass |
| CLK to outputs | GCLK fall_transition | 0.78 | 0.79 | 0.16 | pass |
| CLK min_pulse_width rise | CLK rise_constraint | 4.89 | 4.03 | 0.81 | pass |
| CLK min_pulse_width fall | CLK fall_constraint | 1.82 | 1.03 | 0.21 | pass |
| GATE setup_rising rise | GATE rise_constraint | 1.56 | 0.90 | 0.18 | pass |
| GATE setup_rising fall | GATE fall_constraint | 3.67 | 3.48 | 0.70 | pass |
| GATE hold_rising rise | GATE rise_constraint | 1.73 | 3.87 | 0.77 | pass |
| GATE hold_rising fall | GATE fall_constraint | 0.90 | 2.69 | 0.45 | pass |
| SCE setup_rising rise | SCE rise_constraint | 4.15 | 1.60 | 0.32 | pass |
| SCE setup_rising fall | SCE fall_constraint | 6.19 | 1.97 | 0.39 | pass |
| SCE hold_rising rise | SCE rise_constraint | 1.42 | 2.92 | 0.58 | pass |
| SCE hold_rising fall | SCE fall_constraint | 1.25 | 22.49 | 0.62 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| CLK | 5.475 | 5.461 | 5.167 to 5.801 | 5.142 to 5.800 |
| GATE | 2.031 | 2.055 | 1.559 to 2.645 | 1.584 to 2.665 |
| SCE | 2.202 | 2.207 | 1.918 to 2.528 | 1.928 to 2.525 |

## 6 Left out

Every table passed and is in the written library.

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 12 |
| history | 106 |
| delay tables | 435 |
| constraint tables | 12459 |
| unseen points | 868 |
| all | 13883 |
