# sg13g2_dfrbp_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dfrbp_1` on vm with 8 cores. It took 20.3 minutes and 13109 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 2.42 % over 912 entries (bound 25 %). An entry is one of its own index points inside the kit's range. Each of its 16 tables written with a when where the kit writes none is compared with the kit's table of the same pins and timing type. The figure is read from `liberty/slow_1p08V_125C/sg13g2_dfrbp_1.lib` with no simulation.

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| CLK to outputs | 8x7 | 5 | 0.96 | 0.38 | 117 |  |
| RESET_B to outputs | 7x7 | 4 | 0.99 | 0.45 | 392 |  |
| CLK min_pulse_width rise | 7 | 4 | 3.20 | 0.47 | 349 |  |
| CLK min_pulse_width fall | 6 | 3 | 2.95 | 0.30 | 271 |  |
| D setup_rising rise | 7x9 | 10 | 8.19 | 0.36 | 1573 |  |
| D setup_rising fall | 7x11 | 12 | 17.29 | 0.48 | 1757 |  |
| D hold_rising rise | 9x10 | 13 | 5.78 | 0.48 | 2221 |  |
| D hold_rising fall | 12x11 | 17 | 6.11 | 0.42 | 2925 |  |
| RESET_B recovery_rising rise | 6x8 | 8 | 6.26 | 0.42 | 1255 |  |
| RESET_B removal_rising rise | 6x8 | 8 | 6.75 | 0.47 | 1001 |  |
| RESET_B min_pulse_width fall | 9 | 6 | 3.33 | 0.28 | 183 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise | 7 | pushout 7 of 7 | 1.2 to 114.4 | 27.3 | 2.0 / 11.8 / 13.5 | 39.0 |
| CLK min_pulse_width fall | 6 | pushout 6 of 6 | 2.1 to 41.4 | 24.4 | 2.0 / 10.8 / 11.6 | 44.0 |
| D setup_rising rise | 7x9 | pushout 63 of 63 | 13.8 to 115.0 | 11.1 | 1.0 / 4.7 / 5.4 | 24.0 |
| D setup_rising fall | 7x11 | pushout 77 of 77 | 28.1 to 61.6 | 10.2 | 1.0 / 4.8 / 4.4 | 28.0 |
| D hold_rising rise | 9x10 | pushout 90 of 90 | 23.7 to 264.2 | 11.1 | 1.0 / 4.2 / 5.9 | 28.0 |
| D hold_rising fall | 12x11 | pushout 132 of 132 | 21.6 to 308.2 | 10.2 | 1.0 / 4.0 / 5.2 | 24.0 |
| RESET_B recovery_rising rise | 6x8 | pushout 48 of 48 | 13.9 to 105.5 | 12.2 | 1.0 / 5.4 / 5.8 | 26.0 |
| RESET_B removal_rising rise | 6x8 | pass-fail only |  | 9.8 | 0.0 / 0.0 / 9.8 | 17.0 |
| RESET_B min_pulse_width fall | 9 | pushout 9 of 9 | 11.1 to 122.1 | 11.7 | 1.0 / 5.7 / 5.0 | 21.0 |

Over the whole build, the constraint tables ran 11535 transients at 1066 distinct points, 10.82 an entry.

The table below compares each constraint table with the baseline build's criteria, whose first line names it (reports/baseline/sg13g2_dfrbp_1_constraints.csv), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| CLK min_pulse_width rise | 5 | 0.52 | 84.2 | 183.25 to 182.72 |
| CLK min_pulse_width fall | 4 | 0.78 | 2507.4 | 663.25 to 664.03 |
| D setup_rising rise | 20 | 0.77 | 2507.4, 84.2 | 808.40 to 807.62 |
| D setup_rising fall | 16 | 0.69 | 10.0, 452.0 | 37.50 to 38.19 |
| D hold_rising rise | 25 | 5.04 | 2507.4, 452.0 | -437.04 to -432.00 |
| D hold_rising fall | 20 | 1.85 | 2507.4, 452.0 | -426.86 to -425.01 |
| RESET_B recovery_rising rise | 16 | 3.13 | 745.6, 2507.4 | 238.72 to 241.85 |
| RESET_B removal_rising rise | 20 | 6.01 | 745.6, 10.0 | -428.38 to -422.37 |
| RESET_B min_pulse_width fall | 6 | 9.77 | 10.0 | 145.36 to 155.12 |

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_dfrbp_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| CLK min_pulse_width rise | 5 | 0.00 | 745.6 | 485.98 to 485.98 |
| CLK min_pulse_width fall | 4 | 0.00 | 745.6 | 427.72 to 427.72 |
| D setup_rising rise | 20 | 0.00 | 745.6, 84.2 | 447.94 to 447.95 |
| D setup_rising fall | 20 | 0.01 | 745.6, 598.8 | 303.61 to 303.60 |
| D hold_rising rise | 30 | 0.08 | 10.0, 84.2 | -39.70 to -39.78 |
| D hold_rising fall | 36 | 0.09 | 745.6, 10.0 | -234.44 to -234.53 |
| RESET_B recovery_rising rise | 20 | 0.00 | 2507.4, 745.6 | 701.03 to 701.03 |
| RESET_B removal_rising rise | 20 | 0.00 | 745.6, 2507.4 | -222.97 to -222.97 |
| RESET_B min_pulse_width fall | 6 | 0.01 | 745.6 | 516.55 to 516.54 |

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
| RESET_B recovery_rising rise | 10.0, 10.0 | -4.39 | -2.29 | start state alone |
| RESET_B removal_rising rise | 10.0, 10.0 | 4.38 |  | preceding cycle |

Shifts above 0.1 ps, where the written history decides the value:

- RESET_B recovery_rising rise: a preceding cycle moves the written value by -2.29 ps; it is written from the start state alone, the larger value.
- RESET_B removal_rising rise: a preceding cycle moves the written value by +4.38 ps; it is written from a preceding cycle, the larger value.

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
| RESET_B to outputs | Q cell_fall !CLK&!D | 8.21 | 1.14 | 0.23 | pass |
| RESET_B to outputs | Q fall_transition !CLK&!D | 0.23 | 0.70 | 0.11 | pass |
| RESET_B to outputs | Q cell_fall !CLK&D | 8.19 | 1.14 | 0.23 | pass |
| RESET_B to outputs | Q fall_transition !CLK&D | 0.67 | 0.52 | 0.10 | pass |
| RESET_B to outputs | Q cell_fall CLK&!D | 12.06 | 1.49 | 0.30 | pass |
| RESET_B to outputs | Q fall_transition CLK&!D | 0.14 | 0.50 | 0.07 | pass |
| RESET_B to outputs | Q cell_fall CLK&D | 12.07 | 1.49 | 0.30 | pass |
| RESET_B to outputs | Q fall_transition CLK&D | 0.14 | 0.50 | 0.07 | pass |
| RESET_B to outputs | Q_N cell_rise !CLK&!D | 8.43 | 1.31 | 0.26 | pass |
| RESET_B to outputs | Q_N rise_transition !CLK&!D | 1.65 | 0.89 | 0.18 | pass |
| RESET_B to outputs | Q_N cell_rise !CLK&D | 8.41 | 1.31 | 0.26 | pass |
| RESET_B to outputs | Q_N rise_transition !CLK&D | 1.64 | 0.89 | 0.18 | pass |
| RESET_B to outputs | Q_N cell_rise CLK&!D | 12.18 | 1.62 | 0.32 | pass |
| RESET_B to outputs | Q_N rise_transition CLK&!D | 1.48 | 0.89 | 0.18 | pass |
| RESET_B to outputs | Q_N cell_rise CLK&D | 12.19 | 1.62 | 0.32 | pass |
| RESET_B to outputs | Q_N rise_transition CLK&D | 1.48 | 0.89 | 0.18 | pass |
| CLK min_pulse_width rise | CLK rise_constraint | 6.99 | 2.20 | 0.44 | pass |
| CLK min_pulse_width fall | CLK fall_constraint | 3.45 | 1.44 | 0.29 | pass |
| D setup_rising rise | D rise_constraint | 0.87 | 2.26 | 0.43 | pass |
| D setup_rising fall | D fall_constraint | 5.63 | 1.09 | 0.22 | pass |
| D hold_rising rise | D rise_constraint | 5.97 | 2.28 | 0.46 | pass |
| D hold_rising fall | D fall_constraint | 2.00 | 1.57 | 0.31 | pass |
| RESET_B recovery_rising rise | RESET_B rise_constraint | 2.81 | 1.63 | 0.33 | pass |
| RESET_B removal_rising rise | RESET_B rise_constraint | 1.65 | 1.37 | 0.27 | pass |
| RESET_B min_pulse_width fall | RESET_B fall_constraint | 10.07 | 1.33 | 0.27 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| CLK | 3.544 | 3.566 | 3.544 to 3.545 | 3.566 to 3.566 |
| D | 1.229 | 1.275 | 0.927 to 1.631 | 0.993 to 1.637 |
| RESET_B | 3.891 | 3.795 | 3.633 to 4.167 | 3.537 to 4.072 |

## 6 Left out

A table is written only where every midpoint of its final grid and every unseen point lies within the bound; `reports/offgrid/sg13g2_dfrbp_1.csv` holds each of those points.

Every table passed and is in the written library.

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 12 |
| history | 94 |
| delay tables | 509 |
| constraint tables | 11535 |
| unseen points | 956 |
| all | 13109 |
