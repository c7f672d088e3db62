# sg13g2_slgcp_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dllrq_1 sg13g2_dlhq_1 sg13g2_slgcp_1` on vm with 6 cores. It took 17.8 minutes and 10476 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 0.8 % over 196 kit entries (bound 25 %).

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| CLK to outputs | 9x8 | 7 | 1.32 | 0.38 | 435 |  |
| CLK min_pulse_width rise | 9 | 6 | 3.05 | 0.29 | 182 |  |
| CLK min_pulse_width fall | 8 | 5 | 2.88 | 0.30 | 313 |  |
| GATE setup_rising rise | 7x9 | 10 | 3.10 | 0.28 | 1660 |  |
| GATE setup_rising fall | failed |  | 18.85 |  | 848 | step or discontinuity on axis 0 between 0.158348 and 2.5074: midpoint error 3.1 of the bound before halving and 3.75, 4.41 after 2 halvings, now between 0.158348 and 0.745611 |
| GATE hold_rising rise | 7x8 | 9 | 7.75 | 0.49 | 1048 |  |
| GATE hold_rising fall | failed |  | 13.52 |  | 1385 | step or discontinuity on axis 0 between 0.158348 and 2.5074: midpoint error 3.63 of the bound before halving and 4.63, 6.18 after 2 halvings, now between 0.158348 and 0.745611 |
| SCE setup_rising rise | 6x8 | 8 | 3.00 | 0.47 | 1329 |  |
| SCE setup_rising fall | failed |  | 16.95 |  | 605 | step or discontinuity on axis 0 between 0.158348 and 2.5074: midpoint error 2.79 of the bound before halving and 3.29, 3.49 after 2 halvings, now between 0.158348 and 0.745611 |
| SCE hold_rising rise | 7x7 | 8 | 6.65 | 0.49 | 939 |  |
| SCE hold_rising fall | failed |  | 15.34 |  | 1098 | step or discontinuity on axis 0 between 0.158348 and 2.5074: midpoint error 3.27 of the bound before halving and 4.06, 5.22 after 2 halvings, now between 0.158348 and 0.745611 |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise | 9 | pushout 9 of 9 | 0.0 to 11.9 | 11.4 | 1.0 / 7.0 / 3.3 | 17.0 |
| CLK min_pulse_width fall | 8 | pushout 8 of 8 | 10.9 to 61.9 | 21.6 | 1.0 / 5.2 / 15.4 | 35.0 |
| GATE setup_rising rise | 7x9 | pushout 63 of 63 | 33.9 to 110.1 | 12.2 | 1.0 / 4.5 / 6.7 | 24.0 |
| GATE hold_rising rise | 7x8 | pass-fail only |  | 8.4 | 0.0 / 0.0 / 8.4 | 15.0 |
| SCE setup_rising rise | 6x8 | pushout 48 of 48 | 34.2 to 109.2 | 12.6 | 1.0 / 4.7 / 6.9 | 23.0 |
| SCE hold_rising rise | 7x7 | pass-fail only |  | 8.7 | 0.0 / 0.0 / 8.7 | 17.0 |

Over the whole build, the constraint tables ran 5471 transients at 523 distinct points, 10.46 an entry.

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_slgcp_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| CLK min_pulse_width rise | 4 | 0.36 | 10.0 | 101.88 to 102.24 |
| CLK min_pulse_width fall | 5 | 0.15 | 10.0 | 178.69 to 178.54 |
| GATE setup_rising rise | 20 | 0.61 | 10.0, 2507.4 | 80.95 to 81.56 |
| GATE hold_rising rise | 20 | 1.01 | 10.0, 84.2 | -63.74 to -62.72 |
| SCE setup_rising rise | 20 | 0.51 | 745.6, 10.0 | 429.89 to 429.38 |
| SCE hold_rising rise | 20 | 1.06 | 452.0, 84.2 | -251.33 to -250.26 |

## 3 History

Each search deck holds one edge that stores the start state before the test edge. The table
below searches the first index point of each table again with a capture cycle before that
edge. The shift is the value with the cycle less the value without, in ps.

| Table | Slews (ps) | Pass-fail shift | Pushout shift | Written from |
|---|---|---|---|---|
| GATE setup_rising rise | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| GATE hold_rising rise | 10.0, 10.0 | 0.00 |  | start state alone |
| SCE setup_rising rise | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| SCE hold_rising rise | 10.0, 10.0 | 0.00 |  | start state alone |

No shift exceeds 0.1 ps, so the start state alone serves every table.

## 4 Unseen points

Eight direct runs per table on the kit's own netlist file. A table passes where every error is
within 5 % or 2 ps, the larger (a share of at most 1.00).

| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |
|---|---|---|---|---|---|
| CLK to outputs | GCLK cell_rise | 2.24 | 0.47 | 0.09 | pass |
| CLK to outputs | GCLK rise_transition | 0.87 | 0.65 | 0.13 | pass |
| CLK to outputs | GCLK cell_fall | 1.71 | 0.70 | 0.14 | pass |
| CLK to outputs | GCLK fall_transition | 0.78 | 0.79 | 0.16 | pass |
| CLK min_pulse_width rise | CLK rise_constraint | 1.25 | 1.17 | 0.23 | pass |
| CLK min_pulse_width fall | CLK fall_constraint | 2.48 | 1.41 | 0.28 | pass |
| GATE setup_rising rise | GATE rise_constraint | 0.73 | 0.77 | 0.15 | pass |
| GATE hold_rising rise | GATE rise_constraint | 1.04 | 2.28 | 0.46 | pass |
| SCE setup_rising rise | SCE rise_constraint | 1.27 | 1.41 | 0.28 | pass |
| SCE hold_rising rise | SCE rise_constraint | 1.33 | 2.73 | 0.55 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| CLK | 5.475 | 5.461 | 5.167 to 5.801 | 5.142 to 5.800 |
| GATE | 2.031 | 2.055 | 1.559 to 2.645 | 1.584 to 2.665 |
| SCE | 2.202 | 2.207 | 1.918 to 2.528 | 1.928 to 2.525 |

## 6 Left out

A table is written only where every midpoint of its final grid and every unseen point lies within the bound; `reports/offgrid/sg13g2_slgcp_1.csv` holds each of those points.

These tables are not in the written library.

- GATE setup_rising fall: step or discontinuity on axis 0 between 0.158348 and 2.5074: midpoint error 3.1 of the bound before halving and 3.75, 4.41 after 2 halvings, now between 0.158348 and 0.745611
- GATE hold_rising fall: step or discontinuity on axis 0 between 0.158348 and 2.5074: midpoint error 3.63 of the bound before halving and 4.63, 6.18 after 2 halvings, now between 0.158348 and 0.745611
- SCE setup_rising fall: step or discontinuity on axis 0 between 0.158348 and 2.5074: midpoint error 2.79 of the bound before halving and 3.29, 3.49 after 2 halvings, now between 0.158348 and 0.745611
- SCE hold_rising fall: step or discontinuity on axis 0 between 0.158348 and 2.5074: midpoint error 3.27 of the bound before halving and 4.06, 5.22 after 2 halvings, now between 0.158348 and 0.745611

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 12 |
| history | 52 |
| delay tables | 435 |
| constraint tables | 9407 |
| unseen points | 567 |
| all | 10476 |
