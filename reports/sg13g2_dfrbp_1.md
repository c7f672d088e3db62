# sg13g2_dfrbp_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_dfrbp_1` on vm with 8 cores. It took 39.0 minutes and 17827 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 1.8 % over 588 kit entries (bound 25 %).

## 1 Tables

Each family of tables below comes from the same decks. Its midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound.

| Family | Grid | Inserted | Worst midpoint | Transients | Failure |
|---|---|---|---|---|---|
| CLK to outputs | 8x7 | 5 | 0.96 | 117 |  |
| RESET_B to outputs | 9x9 | 8 | 4.42 | 792 |  |
| CLK min_pulse_width rise | 7 | 4 | 3.19 | 504 |  |
| CLK min_pulse_width fall | 6 | 3 | 2.93 | 397 |  |
| D setup_rising rise | 7x9 | 10 | 8.33 | 2444 |  |
| D setup_rising fall | 8x9 | 11 | 17.27 | 2967 |  |
| D hold_rising rise | 9x9 | 12 | 6.24 | 2928 |  |
| D hold_rising fall | 9x9 | 12 | 14.18 | 3136 |  |
| RESET_B recovery_rising rise | 6x7 | 7 | 6.53 | 1560 |  |
| RESET_B removal_rising rise | 7x8 | 9 | 6.83 | 1256 |  |
| RESET_B min_pulse_width fall | 9 | 6 | 3.35 | 288 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one. The gap is pushout minus pass-fail
in ps. Transients are per constraint value, each criterion's search counted as one value.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Largest |
|---|---|---|---|---|---|
| CLK min_pulse_width rise | 7 | pushout 7 of 7 | 2.2 to 114.7 | 19.5 | 23.0 |
| CLK min_pulse_width fall | 6 | pushout 6 of 6 | 2.1 to 40.9 | 17.8 | 20.5 |
| D setup_rising rise | 7x9 | pushout 63 of 63 | 13.6 to 114.7 | 8.5 | 14.0 |
| D setup_rising fall | 8x9 | pushout 72 of 72 | 27.9 to 60.4 | 8.5 | 14.0 |
| D hold_rising rise | 9x9 | pushout 81 of 81 | 23.4 to 260.4 | 7.9 | 13.0 |
| D hold_rising fall | 9x9 | pushout 81 of 81 | 21.6 to 309.5 | 8.0 | 12.5 |
| RESET_B recovery_rising rise | 6x7 | pushout 42 of 42 | 13.8 to 108.2 | 8.5 | 14.5 |
| RESET_B removal_rising rise | 7x8 | pass-fail only |  | 10.5 | 18.0 |
| RESET_B min_pulse_width fall | 9 | pushout 9 of 9 | 10.5 to 121.9 | 8.4 | 12.5 |

## 3 Unseen points

Eight direct runs per table on the kit's own netlist file. A table passes where every error is
within 5 % or 2 ps, the larger (a share of at most 1.00).

| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |
|---|---|---|---|---|---|
| CLK to outputs | Q cell_rise | 2.31 | 0.31 | 0.06 | pass |
| CLK to outputs | Q rise_transition | 0.57 | 1.05 | 0.21 | pass |
| CLK to outputs | Q cell_fall | 2.56 | 0.37 | 0.07 | pass |
| CLK to outputs | Q fall_transition | 0.18 | 0.39 | 0.08 | pass |
| CLK to outputs | Q_N cell_rise | 3.32 | 0.51 | 0.10 | pass |
| CLK to outputs | Q_N rise_transition | 0.62 | 0.85 | 0.17 | pass |
| CLK to outputs | Q_N cell_fall | 3.87 | 0.55 | 0.11 | pass |
| CLK to outputs | Q_N fall_transition | 0.95 | 1.08 | 0.22 | pass |
| RESET_B to outputs | Q cell_fall | 14.00 | 1.50 | 0.30 | pass |
| RESET_B to outputs | Q fall_transition | 0.33 | 0.37 | 0.07 | pass |
| RESET_B to outputs | Q_N cell_rise | 13.99 | 1.48 | 0.30 | pass |
| RESET_B to outputs | Q_N rise_transition | 1.15 | 0.94 | 0.19 | pass |
| CLK min_pulse_width rise | CLK rise_constraint | 6.21 | 1.88 | 0.38 | pass |
| CLK min_pulse_width fall | CLK fall_constraint | 7.78 | 1.28 | 0.26 | pass |
| D setup_rising rise | D rise_constraint | 6.15 | 1.35 | 0.27 | pass |
| D setup_rising fall | D fall_constraint | 1.11 | 6.74 | 0.56 | pass |
| D hold_rising rise | D rise_constraint | 0.69 | 3.79 | 0.34 | pass |
| D hold_rising fall | D fall_constraint | 2.63 | 4.84 | 0.97 | pass |
| RESET_B recovery_rising rise | RESET_B rise_constraint | 5.57 | 1.16 | 0.23 | pass |
| RESET_B removal_rising rise | RESET_B rise_constraint | 5.59 | 1.24 | 0.25 | pass |
| RESET_B min_pulse_width fall | RESET_B fall_constraint | 10.90 | 1.39 | 0.28 | pass |

## 4 Pin capacitance

The values below replace the build's own, which stopped the charge at the end of the ramp and read
the clock pin about 35 % low. They were measured by `python -m jigsaw capacitance sg13g2_dfrbp_1`,
with the charge taken from the start of each ramp until 0.9 ns after its end, outputs at 1 fF, the
geometric mean of the extremes over the other inputs' states.

| Pin | Rise (fF) | Fall (fF) |
|---|---|---|
| CLK | 3.544 | 3.566 |
| D | 1.229 | 1.275 |
| RESET_B | 3.891 | 3.795 |

## 5 Left out

Every table passed and is in the written library.

## 6 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 12 |
