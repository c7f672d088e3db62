# sg13g2_sdfbbp_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_sdfbbp_1` on vm with 8 cores. It took 77.1 minutes and 44767 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 2.0 % over 784 kit entries (bound 25 %).

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| CLK to outputs | 7x7 | 4 | 0.78 | 0.35 | 384 |  |
| RESET_B to outputs | 7x5 | 2 | 0.98 | 0.49 | 1168 |  |
| SET_B to outputs | 9x9 | 8 | 1.46 | 1.18 | 2976 |  |
| CLK min_pulse_width rise | 7 | 4 | 3.14 | 0.42 | 359 |  |
| CLK min_pulse_width fall | 7 | 4 | 2.01 | 0.27 | 355 |  |
| D setup_rising rise | 6x8 | 8 | 7.55 | 0.38 | 1370 |  |
| D setup_rising fall | 9x9 | 12 | 34.51 | 0.85 | 2037 |  |
| D hold_rising rise | 6x8 | 8 | 8.62 | 0.48 | 1265 |  |
| D hold_rising fall | 9x9 | 12 | 11.76 | 1.34 | 1954 |  |
| RESET_B recovery_rising rise | 9x9 | 12 | 8.89 | 2.61 | 1945 |  |
| RESET_B removal_rising rise | 9x9 | 12 | 5.79 | 2.44 | 1572 |  |
| RESET_B min_pulse_width fall | 7 | 4 | 3.29 | 0.32 | 184 |  |
| SCD setup_rising rise | 5x6 | 5 | 4.67 | 0.47 | 962 |  |
| SCD setup_rising fall | 7x9 | 10 | 20.22 | 0.59 | 1573 |  |
| SCD hold_rising rise | 6x6 | 6 | 4.16 | 0.33 | 1005 |  |
| SCD hold_rising fall | 8x9 | 11 | 25.05 | 0.80 | 1770 |  |
| SCE setup_rising rise | 9x9 | 12 | 16.77 | 0.72 | 4031 |  |
| SCE setup_rising fall | 8x8 | 10 | 4.68 | 0.39 | 3136 |  |
| SCE hold_rising rise | 9x9 | 12 | 17.87 | 1.03 | 3915 |  |
| SCE hold_rising fall | 9x9 | 12 | 11.60 | 1.43 | 3443 |  |
| SET_B recovery_rising rise | 9x9 | 12 | 25.14 | 2.96 | 2734 |  |
| SET_B removal_rising rise | 9x9 | 12 | 5.39 | 2.81 | 1501 |  |
| SET_B min_pulse_width fall | 8 | 5 | 3.76 | 0.42 | 195 |  |
| SET_B non_seq_setup_rising rise | 7x6 | 7 | 2.18 | 0.48 | 906 |  |
| SET_B non_seq_hold_rising rise | 7x8 | 9 | 2.80 | 0.46 | 1080 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise | 7 | pushout 7 of 7 | 9.4 to 91.3 | 27.9 | 2.0 / 11.8 / 14.2 | 48.0 |
| CLK min_pulse_width fall | 7 | pushout 7 of 7 | 1.9 to 95.5 | 27.6 | 2.0 / 12.9 / 12.7 | 42.0 |
| D setup_rising rise | 6x8 | pushout 48 of 48 | 9.6 to 61.7 | 12.7 | 1.0 / 6.1 / 5.6 | 30.0 |
| D setup_rising fall | 9x9 | pushout 81 of 81 | 73.1 to 104.6 | 10.5 | 1.0 / 4.1 / 5.3 | 29.0 |
| D hold_rising rise | 6x8 | pushout 48 of 48 | 8.2 to 62.1 | 11.8 | 1.0 / 5.6 / 5.2 | 26.0 |
| D hold_rising fall | 9x9 | pushout 81 of 81 | 13.0 to 56.6 | 10.5 | 1.0 / 4.6 / 4.9 | 29.0 |
| RESET_B recovery_rising rise | 9x9 | pushout 81 of 81 | 37.8 to 83.5 | 10.3 | 1.0 / 4.2 / 5.1 | 29.0 |
| RESET_B removal_rising rise | 9x9 | pass-fail only |  | 8.3 | 0.0 / 0.0 / 8.3 | 17.0 |
| RESET_B min_pulse_width fall | 7 | pushout 7 of 7 | 0.0 to 117.4 | 14.6 | 1.0 / 8.1 / 5.5 | 26.0 |
| SCD setup_rising rise | 5x6 | pushout 30 of 30 | 9.6 to 56.8 | 15.3 | 1.0 / 8.1 / 6.2 | 29.0 |
| SCD setup_rising fall | 7x9 | pushout 63 of 63 | 70.2 to 106.9 | 11.3 | 1.0 / 4.6 / 5.7 | 29.0 |
| SCD hold_rising rise | 6x6 | pushout 36 of 36 | 8.4 to 50.4 | 13.2 | 1.0 / 6.9 / 5.4 | 28.0 |
| SCD hold_rising fall | 8x9 | pushout 72 of 72 | 14.2 to 54.3 | 10.6 | 1.0 / 4.8 / 4.8 | 29.0 |
| SCE setup_rising rise | 9x9 | pushout 81 of 81 | 9.6 to 96.7 | 21.1 | 2.0 / 9.1 / 10.0 | 58.0 |
| SCE setup_rising fall | 8x8 | pushout 64 of 64 | 9.5 to 104.6 | 21.9 | 2.0 / 8.9 / 11.1 | 56.0 |
| SCE hold_rising rise | 9x9 | pushout 81 of 81 | 13.8 to 31.2 | 20.0 | 2.0 / 8.9 / 9.1 | 53.0 |
| SCE hold_rising fall | 9x9 | pushout 81 of 81 | 13.0 to 30.3 | 19.3 | 2.0 / 8.6 / 8.7 | 53.0 |
| SET_B recovery_rising rise | 9x9 | pushout 81 of 81 | 58.7 to 848.6 | 13.9 | 1.0 / 4.9 / 8.0 | 42.0 |
| SET_B removal_rising rise | 9x9 | pass-fail only |  | 7.9 | 0.0 / 0.0 / 7.9 | 17.0 |
| SET_B min_pulse_width fall | 8 | pushout 8 of 8 | 0.0 to 125.1 | 12.8 | 1.0 / 5.8 / 6.0 | 25.0 |
| SET_B non_seq_setup_rising rise | 7x6 | pass-fail only |  | 10.7 | 0.0 / 0.0 / 10.7 | 19.0 |
| SET_B non_seq_hold_rising rise | 7x8 | pass-fail only |  | 8.9 | 0.0 / 0.0 / 8.9 | 17.0 |

Over the whole build, the constraint tables ran 37292 transients at 2809 distinct points, 13.28 an entry.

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
| RESET_B recovery_rising rise | 10.0, 10.0 | -7.26 | -6.06 | start state alone |
| RESET_B removal_rising rise | 10.0, 10.0 | 7.25 |  | preceding cycle |
| SCD setup_rising rise | 10.0, 10.0 | -1.88 | -1.48 | start state alone |
| SCD setup_rising fall | 10.0, 10.0 | -5.82 | -5.52 | start state alone |
| SCD hold_rising rise | 10.0, 10.0 | -0.00 | -0.00 | start state alone |
| SCD hold_rising fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| SCE setup_rising rise | 10.0, 10.0 | -13.35 | -13.40 | start state alone |
| SCE setup_rising fall | 10.0, 10.0 | -1.72 | -1.77 | start state alone |
| SCE hold_rising rise | 10.0, 10.0 | -3.02 | -2.77 | start state alone |
| SCE hold_rising fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| SET_B recovery_rising rise | 10.0, 10.0 | -7.49 | -10.64 | start state alone |
| SET_B removal_rising rise | 10.0, 10.0 | 7.50 |  | preceding cycle |

Shifts above 0.1 ps, where the written history decides the value:

- RESET_B recovery_rising rise: a preceding cycle moves the written value by -6.06 ps; it is written from the start state alone, the larger value.
- RESET_B removal_rising rise: a preceding cycle moves the written value by +7.25 ps; it is written from a preceding cycle, the larger value.
- SCD setup_rising rise: a preceding cycle moves the written value by -1.48 ps; it is written from the start state alone, the larger value.
- SCD setup_rising fall: a preceding cycle moves the written value by -5.52 ps; it is written from the start state alone, the larger value.
- SCE setup_rising rise: a preceding cycle moves the written value by -13.40 ps; it is written from the start state alone, the larger value.
- SCE setup_rising fall: a preceding cycle moves the written value by -1.77 ps; it is written from the start state alone, the larger value.
- SCE hold_rising rise: a preceding cycle moves the written value by -2.77 ps; it is written from the start state alone, the larger value.
- SET_B recovery_rising rise: a preceding cycle moves the written value by -10.64 ps; it is written from the start state alone, the larger value.
- SET_B removal_rising rise: a preceding cycle moves the written value by +7.50 ps; it is written from a preceding cycle, the larger value.

## 4 Unseen points

Eight direct runs per table on the kit's own netlist file. A table passes where every error is
within 5 % or 2 ps, the larger (a share of at most 1.00).

| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |
|---|---|---|---|---|---|
| CLK to outputs | Q cell_rise | 4.10 | 0.67 | 0.13 | pass |
| CLK to outputs | Q rise_transition | 0.45 | 0.38 | 0.08 | pass |
| CLK to outputs | Q cell_fall | 3.80 | 0.71 | 0.14 | pass |
| CLK to outputs | Q fall_transition | 0.50 | 0.47 | 0.09 | pass |
| CLK to outputs | Q_N cell_rise | 5.52 | 1.09 | 0.22 | pass |
| CLK to outputs | Q_N rise_transition | 1.00 | 0.71 | 0.14 | pass |
| CLK to outputs | Q_N cell_fall | 7.97 | 1.38 | 0.28 | pass |
| CLK to outputs | Q_N fall_transition | 3.99 | 0.53 | 0.11 | pass |
| RESET_B to outputs | Q cell_fall | 9.11 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition | 0.92 | 0.71 | 0.14 | pass |
| RESET_B to outputs | Q_N cell_rise | 9.33 | 1.63 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition | 3.35 | 1.56 | 0.31 | pass |
| SET_B to outputs | Q cell_rise | 4.43 | 0.55 | 0.11 | pass |
| SET_B to outputs | Q rise_transition | 0.48 | 0.97 | 0.19 | pass |
| SET_B to outputs | Q_N cell_fall | 2.65 | 0.73 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition | 0.72 | 1.06 | 0.21 | pass |
| CLK min_pulse_width rise | CLK rise_constraint | 5.75 | 1.90 | 0.38 | pass |
| CLK min_pulse_width fall | CLK fall_constraint | 1.92 | 0.36 | 0.07 | pass |
| D setup_rising rise | D rise_constraint | 0.93 | 1.81 | 0.36 | pass |
| D setup_rising fall | D fall_constraint | 3.76 | 1.23 | 0.25 | pass |
| D hold_rising rise | D rise_constraint | 7.16 | 1.48 | 0.30 | pass |
| D hold_rising fall | D fall_constraint | 1.35 | 6.48 | 0.68 | pass |
| RESET_B recovery_rising rise | RESET_B rise_constraint | 1.81 | 2.49 | 0.50 | pass |
| RESET_B removal_rising rise | RESET_B rise_constraint | 4.31 | 25.28 | 2.15 | miss |
| RESET_B min_pulse_width fall | RESET_B fall_constraint | 12.00 | 1.52 | 0.30 | pass |
| SCD setup_rising rise | SCD rise_constraint | 5.84 | 2.15 | 0.43 | pass |
| SCD setup_rising fall | SCD fall_constraint | 0.75 | 2.12 | 0.38 | pass |
| SCD hold_rising rise | SCD rise_constraint | 1.84 | 4.02 | 0.80 | pass |
| SCD hold_rising fall | SCD fall_constraint | 1.03 | 7.76 | 0.52 | pass |
| SCE setup_rising rise | SCE rise_constraint | 8.38 | 1.35 | 0.27 | pass |
| SCE setup_rising fall | SCE fall_constraint | 2.84 | 0.88 | 0.18 | pass |
| SCE hold_rising rise | SCE rise_constraint | 5.37 | 6.36 | 1.27 | miss |
| SCE hold_rising fall | SCE fall_constraint | 1.32 | 59.23 | 0.66 | pass |
| SET_B recovery_rising rise | SET_B rise_constraint | 1.84 | 15.61 | 0.92 | pass |
| SET_B removal_rising rise | SET_B rise_constraint | 5.92 | 1.40 | 0.28 | pass |
| SET_B min_pulse_width fall | SET_B fall_constraint | 2.69 | 1.62 | 0.32 | pass |
| SET_B non_seq_setup_rising rise | SET_B rise_constraint | 3.44 | 1.85 | 0.37 | pass |
| SET_B non_seq_hold_rising rise | SET_B rise_constraint | 1.70 | 1.44 | 0.29 | pass |

## 5 Pin capacitance

Charge over swing with the outputs at 1 fF, the geometric mean of the extremes over states.

| Pin | Rise (fF) | Fall (fF) | Rise range (fF) | Fall range (fF) |
|---|---|---|---|---|
| CLK | 3.544 | 3.566 | 3.544 to 3.544 | 3.565 to 3.566 |
| D | 1.537 | 1.531 | 1.165 to 2.027 | 1.153 to 2.032 |
| RESET_B | 2.016 | 2.028 | 2.015 to 2.016 | 2.028 to 2.028 |
| SCD | 1.647 | 1.613 | 1.448 to 1.874 | 1.415 to 1.839 |
| SCE | 3.397 | 3.454 | 2.925 to 3.946 | 3.022 to 3.948 |
| SET_B | 5.142 | 5.045 | 4.516 to 5.855 | 4.413 to 5.767 |

## 6 Left out

These tables are not in the written library.

- RESET_B removal_rising rise: RESET_B rise_constraint: unseen-point error 4.31 ps (2.15 of the bound)
- SCE hold_rising rise: SCE rise_constraint: unseen-point error 5.37 ps (1.27 of the bound)

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 192 |
| history | 329 |
| delay tables | 4528 |
| constraint tables | 37292 |
| unseen points | 2423 |
| all | 44767 |
