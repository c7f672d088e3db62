# sg13g2_slgcp_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_slgcp_1` on vm with 2 cores. It took 107.7 minutes and 18385 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 1.46 % over 224 entries (bound 25 %). An entry is one of its own index points inside the kit's range. The figure is read from `liberty/slow_1p08V_125C/sg13g2_slgcp_1.lib` with no simulation.

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| CLK to outputs | 9x8 | 7 | 1.32 | 0.38 | 435 |  |
| CLK min_pulse_width rise | 9 | 6 | 3.05 | 0.29 | 181 |  |
| CLK min_pulse_width fall | 8 | 5 | 2.88 | 0.30 | 308 |  |
| GATE setup_rising rise | 7x9 | 10 | 3.10 | 0.28 | 1633 |  |
| GATE setup_rising fall | 11x13 | 18 | 18.84 | 0.47 | 2262 |  |
| GATE hold_rising rise | 7x8 | 9 | 7.75 | 0.49 | 1036 |  |
| GATE hold_rising fall | 13x13 | 20 | 13.52 | 0.67 | 4158 |  |
| SCE setup_rising rise | 6x8 | 8 | 3.00 | 0.47 | 1323 |  |
| SCE setup_rising fall | 8x11 | 13 | 16.94 | 0.43 | 1529 |  |
| SCE hold_rising rise | 7x7 | 8 | 6.65 | 0.49 | 929 |  |
| SCE hold_rising fall | 12x12 | 18 | 15.36 | 0.40 | 3647 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise | 9 | pushout 9 of 9 | 0.0 to 11.9 | 11.7 | 1.0 / 6.8 / 3.9 | 18.0 |
| CLK min_pulse_width fall | 8 | pushout 8 of 8 | 11.0 to 61.9 | 21.4 | 1.0 / 5.1 / 15.2 | 35.0 |
| GATE setup_rising rise | 7x9 | pushout 63 of 63 | 33.9 to 110.1 | 12.0 | 1.0 / 4.4 / 6.6 | 23.0 |
| GATE setup_rising fall | 11x13 | pass-fail only |  | 7.1 | 0.0 / 0.0 / 7.1 | 19.0 |
| GATE hold_rising rise | 7x8 | pass-fail only |  | 8.3 | 0.0 / 0.0 / 8.3 | 15.0 |
| GATE hold_rising fall | 13x13 | pushout 169 of 169 | 0.0 to 111.2 | 11.2 | 1.0 / 6.8 / 3.4 | 30.0 |
| SCE setup_rising rise | 6x8 | pushout 48 of 48 | 34.1 to 109.2 | 12.6 | 1.0 / 4.6 / 7.0 | 23.0 |
| SCE setup_rising fall | 8x11 | pass-fail only |  | 8.1 | 0.0 / 0.0 / 8.1 | 19.0 |
| SCE hold_rising rise | 7x7 | pass-fail only |  | 8.6 | 0.0 / 0.0 / 8.6 | 17.0 |
| SCE hold_rising fall | 12x12 | pushout 144 of 144 | 0.0 to 93.6 | 11.8 | 1.0 / 7.6 / 3.1 | 30.0 |

Over the whole build, the constraint tables ran 17006 transients at 1734 distinct points, 9.81 an entry.

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_slgcp_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| CLK min_pulse_width rise | 6 | 0.00 | 84.2 | 144.92 to 144.92 |
| CLK min_pulse_width fall | 5 | 0.00 | 84.2 | 178.95 to 178.95 |
| GATE setup_rising rise | 20 | 0.02 | 2507.4, 84.2 | 665.56 to 665.58 |
| GATE setup_rising fall | 0 | | | |
| GATE hold_rising rise | 20 | 0.00 | 2507.4, 745.6 | -512.35 to -512.35 |
| GATE hold_rising fall | 0 | | | |
| SCE setup_rising rise | 20 | 0.01 | 2507.4, 84.2 | 715.07 to 715.08 |
| SCE setup_rising fall | 0 | | | |
| SCE hold_rising rise | 20 | 0.00 | 2507.4, 84.2 | -627.16 to -627.16 |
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
| CLK min_pulse_width rise | CLK rise_constraint | 1.25 | 1.17 | 0.23 | pass |
| CLK min_pulse_width fall | CLK fall_constraint | 2.48 | 1.41 | 0.28 | pass |
| GATE setup_rising rise | GATE rise_constraint | 0.73 | 0.77 | 0.15 | pass |
| GATE setup_rising fall | GATE fall_constraint | 1.76 | 1.32 | 0.26 | pass |
| GATE hold_rising rise | GATE rise_constraint | 1.04 | 2.28 | 0.46 | pass |
| GATE hold_rising fall | GATE fall_constraint | 0.62 | 1.04 | 0.21 | pass |
| SCE setup_rising rise | SCE rise_constraint | 1.27 | 1.42 | 0.28 | pass |
| SCE setup_rising fall | SCE fall_constraint | 6.32 | 2.00 | 0.40 | pass |
| SCE hold_rising rise | SCE rise_constraint | 1.33 | 2.73 | 0.55 | pass |
| SCE hold_rising fall | SCE fall_constraint | 0.53 | 9.58 | 0.27 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| CLK | 5.475 | 5.461 | 5.167 to 5.801 | 5.142 to 5.800 |
| GATE | 2.031 | 2.055 | 1.559 to 2.645 | 1.584 to 2.665 |
| SCE | 2.202 | 2.207 | 1.918 to 2.528 | 1.928 to 2.525 |

## 6 Left out

A table is written only where every midpoint of its final grid and every unseen point lies within the bound; `reports/offgrid/sg13g2_slgcp_1.csv` holds each of those points.

Every table passed and is in the written library.

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 12 |
| history | 106 |
| delay tables | 435 |
| constraint tables | 17006 |
| unseen points | 823 |
| all | 18385 |
