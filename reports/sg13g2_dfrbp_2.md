# sg13g2_dfrbp_2 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dllrq_1 sg13g2_dlhq_1 sg13g2_slgcp_1` on vm with 7 cores. It took 38.3 minutes and 14473 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 4.60 % over 912 entries (bound 25 %). An entry is one of its own index points inside the kit's range. Each of its 16 tables written with a when where the kit writes none is compared with the kit's table of the same pins and timing type. The figure is read from `liberty/slow_1p08V_125C/sg13g2_dfrbp_2.lib` with no simulation.

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| CLK to outputs | 7x6 | 3 | 0.96 | 0.48 | 87 |  |
| RESET_B to outputs | 7x8 | 5 | 0.98 | 0.44 | 432 |  |
| CLK min_pulse_width rise | 7 | 4 | 2.68 | 0.29 | 361 |  |
| CLK min_pulse_width fall | 6 | 3 | 2.94 | 0.27 | 270 |  |
| D setup_rising rise | 7x9 | 10 | 7.95 | 0.35 | 1613 |  |
| D setup_rising fall | 7x11 | 12 | 17.66 | 0.47 | 1981 |  |
| D hold_rising rise | 10x12 | 16 | 5.99 | 0.44 | 3048 |  |
| D hold_rising fall | 12x11 | 17 | 6.16 | 0.41 | 3134 |  |
| RESET_B recovery_rising rise | 6x8 | 8 | 6.09 | 0.40 | 1285 |  |
| RESET_B removal_rising rise | 6x8 | 8 | 6.49 | 0.45 | 1007 |  |
| RESET_B min_pulse_width fall | 8 | 5 | 3.20 | 0.42 | 167 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise | 7 | pushout 7 of 7 | 20.0 to 127.4 | 28.8 | 2.0 / 12.6 / 14.1 | 41.0 |
| CLK min_pulse_width fall | 6 | pushout 6 of 6 | 2.1 to 40.2 | 24.6 | 2.0 / 11.1 / 11.4 | 40.0 |
| D setup_rising rise | 7x9 | pushout 63 of 63 | 13.1 to 111.6 | 11.4 | 1.0 / 4.7 / 5.7 | 25.0 |
| D setup_rising fall | 7x11 | pushout 77 of 77 | 27.8 to 62.5 | 11.3 | 1.0 / 5.3 / 5.1 | 30.0 |
| D hold_rising rise | 10x12 | pushout 120 of 120 | 24.4 to 275.6 | 11.4 | 1.0 / 4.3 / 6.1 | 26.0 |
| D hold_rising fall | 12x11 | pushout 132 of 132 | 19.7 to 299.7 | 10.8 | 1.0 / 4.1 / 5.6 | 27.0 |
| RESET_B recovery_rising rise | 6x8 | pushout 48 of 48 | 13.1 to 103.5 | 12.4 | 1.0 / 5.5 / 6.0 | 27.0 |
| RESET_B removal_rising rise | 6x8 | pass-fail only |  | 9.8 | 0.0 / 0.0 / 9.8 | 17.0 |
| RESET_B min_pulse_width fall | 8 | pushout 8 of 8 | 11.4 to 115.6 | 12.4 | 1.0 / 5.0 / 6.5 | 24.0 |

Over the whole build, the constraint tables ran 12866 transients at 1135 distinct points, 11.34 an entry.

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_dfrbp_2_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| CLK min_pulse_width rise | 5 | 0.00 | 84.2 | 230.60 to 230.61 |
| CLK min_pulse_width fall | 4 | 0.00 | 452.0 | 352.63 to 352.63 |
| D setup_rising rise | 20 | 0.00 | 10.0, 84.2 | 180.19 to 180.19 |
| D setup_rising fall | 0 | | | |
| D hold_rising rise | 0 | | | |
| D hold_rising fall | 0 | | | |
| RESET_B recovery_rising rise | 20 | 0.09 | 452.0, 745.6 | 259.83 to 259.92 |
| RESET_B removal_rising rise | 20 | 0.00 | 2507.4, 84.2 | -744.84 to -744.84 |
| RESET_B min_pulse_width fall | 5 | 0.06 | 2507.4 | 912.97 to 912.91 |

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
| RESET_B recovery_rising rise | 10.0, 10.0 | -4.17 | -2.27 | start state alone |
| RESET_B removal_rising rise | 10.0, 10.0 | 4.25 |  | preceding cycle |

Shifts above 0.1 ps, where the written history decides the value:

- RESET_B recovery_rising rise: a preceding cycle moves the written value by -2.27 ps; it is written from the start state alone, the larger value.
- RESET_B removal_rising rise: a preceding cycle moves the written value by +4.25 ps; it is written from a preceding cycle, the larger value.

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
| RESET_B to outputs | Q cell_fall !CLK&!D | 8.26 | 1.04 | 0.21 | pass |
| RESET_B to outputs | Q fall_transition !CLK&!D | 1.22 | 1.53 | 0.31 | pass |
| RESET_B to outputs | Q cell_fall !CLK&D | 8.25 | 1.04 | 0.21 | pass |
| RESET_B to outputs | Q fall_transition !CLK&D | 1.20 | 1.52 | 0.30 | pass |
| RESET_B to outputs | Q cell_fall CLK&!D | 12.02 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition CLK&!D | 0.74 | 0.98 | 0.20 | pass |
| RESET_B to outputs | Q cell_fall CLK&D | 12.02 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition CLK&D | 0.74 | 0.98 | 0.20 | pass |
| RESET_B to outputs | Q_N cell_rise !CLK&!D | 8.28 | 1.25 | 0.25 | pass |
| RESET_B to outputs | Q_N rise_transition !CLK&!D | 7.15 | 2.08 | 0.42 | pass |
| RESET_B to outputs | Q_N cell_rise !CLK&D | 8.26 | 1.25 | 0.25 | pass |
| RESET_B to outputs | Q_N rise_transition !CLK&D | 7.14 | 2.08 | 0.42 | pass |
| RESET_B to outputs | Q_N cell_rise CLK&!D | 12.06 | 1.59 | 0.32 | pass |
| RESET_B to outputs | Q_N rise_transition CLK&!D | 3.78 | 1.16 | 0.23 | pass |
| RESET_B to outputs | Q_N cell_rise CLK&D | 12.06 | 1.60 | 0.32 | pass |
| RESET_B to outputs | Q_N rise_transition CLK&D | 3.78 | 1.16 | 0.23 | pass |
| CLK min_pulse_width rise | CLK rise_constraint | 9.51 | 1.30 | 0.26 | pass |
| CLK min_pulse_width fall | CLK fall_constraint | 3.31 | 1.38 | 0.28 | pass |
| D setup_rising rise | D rise_constraint | 0.87 | 2.19 | 0.43 | pass |
| D setup_rising fall | D fall_constraint | 5.65 | 1.09 | 0.22 | pass |
| D hold_rising rise | D rise_constraint | 0.98 | 1.03 | 0.21 | pass |
| D hold_rising fall | D fall_constraint | 2.02 | 1.59 | 0.32 | pass |
| RESET_B recovery_rising rise | RESET_B rise_constraint | 2.77 | 1.60 | 0.32 | pass |
| RESET_B removal_rising rise | RESET_B rise_constraint | 1.68 | 1.38 | 0.28 | pass |
| RESET_B min_pulse_width fall | RESET_B fall_constraint | 3.62 | 2.05 | 0.41 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| CLK | 3.545 | 3.566 | 3.544 to 3.545 | 3.566 to 3.566 |
| D | 1.229 | 1.275 | 0.927 to 1.631 | 0.993 to 1.637 |
| RESET_B | 3.891 | 3.795 | 3.633 to 4.167 | 3.537 to 4.072 |

## 6 Left out

A table is written only where every midpoint of its final grid and every unseen point lies within the bound; `reports/offgrid/sg13g2_dfrbp_2.csv` holds each of those points.

Every table passed and is in the written library.

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 12 |
| history | 101 |
| delay tables | 519 |
| constraint tables | 12866 |
| unseen points | 972 |
| all | 14473 |
