# sg13g2_sdfbbp_1 at slow_1p08V_125C

Made by `python -m jigsaw library sg13g2_sdfbbp_1` on vm with 6 cores. It took 227.7 minutes and 57313 transients.

The median error of its delay and slew tables against the kit's slow_1p08V_125C tables is 2.71 % over 6432 entries (bound 25 %). An entry is one of its own index points inside the kit's range. Each of its 128 tables written with a when where the kit writes none is compared with the kit's table of the same pins and timing type. The figure is read from `liberty/slow_1p08V_125C/sg13g2_sdfbbp_1.lib` with no simulation.

## 1 Tables

Each family of tables below comes from the same decks. A midpoint error is the worst cell
midpoint against bilinear interpolation, as a share of the unseen-point bound, on the start
grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| CLK to outputs | 7x7 | 4 | 0.78 | 0.35 | 384 |  |
| RESET_B to outputs | 7x5 | 2 | 0.99 | 0.50 | 1168 |  |
| SET_B to outputs | 10x9 | 9 | 1.63 | 0.49 | 2912 |  |
| CLK min_pulse_width rise | 7 | 4 | 3.14 | 0.42 | 346 |  |
| CLK min_pulse_width fall | 7 | 4 | 2.02 | 0.27 | 347 |  |
| D setup_rising rise | 6x8 | 8 | 7.51 | 0.36 | 1271 |  |
| D setup_rising fall | 10x13 | 17 | 34.45 | 0.53 | 2766 |  |
| D hold_rising rise | 6x8 | 8 | 8.46 | 0.46 | 1202 |  |
| D hold_rising fall | 12x13 | 19 | 11.69 | 0.63 | 3218 |  |
| RESET_B recovery_rising rise | 12x12 | 18 | 8.93 | 0.50 | 3086 |  |
| RESET_B removal_rising rise | 12x13 | 19 | 5.78 | 0.42 | 2584 |  |
| RESET_B min_pulse_width fall | 7 | 4 | 3.28 | 0.32 | 161 |  |
| SCD setup_rising rise | 5x6 | 5 | 4.66 | 0.47 | 846 |  |
| SCD setup_rising fall | 7x10 | 11 | 20.25 | 0.48 | 1615 |  |
| SCD hold_rising rise | 6x6 | 6 | 4.10 | 0.33 | 918 |  |
| SCD hold_rising fall | 9x12 | 15 | 24.98 | 0.49 | 2442 |  |
| SCE setup_rising rise | 7x9 | 10 | 16.66 | 0.50 | 3163 |  |
| SCE setup_rising fall | 8x8 | 10 | 4.69 | 0.39 | 3108 |  |
| SCE hold_rising rise | 12x13 | 19 | 17.61 | 0.68 | 6953 |  |
| SCE hold_rising fall | 13x13 | 20 | 11.53 | 0.45 | 7202 |  |
| SET_B recovery_rising rise | 13x13 | 20 | 25.25 | 1.08 | 4605 |  |
| SET_B removal_rising rise | 11x11 | 16 | 5.46 | 0.43 | 1949 |  |
| SET_B min_pulse_width fall | 8 | 5 | 3.75 | 0.38 | 175 |  |
| SET_B non_seq_setup_rising rise | 7x6 | 7 | 2.17 | 0.48 | 807 |  |
| SET_B non_seq_hold_rising rise | 8x8 | 10 | 2.79 | 0.41 | 1104 |  |

## 2 Constraint criteria

The Liberty holds the larger of the pass-fail and pushout values of each entry, where pushout
allows the clock-to-output delay 10 % above the relaxed one, measured once per entry in its
own deck. The gap is pushout minus pass-fail in ps. Transients are per entry, grid points and
midpoints alike, with the relaxed deck and both searches counted; a midpoint kept as a grid
point after an insertion counts in both roles.

| Table | Grid | Governing criterion | Gap (ps) | Mean transients | Relaxed / pushout / pass-fail | Largest |
|---|---|---|---|---|---|---|
| CLK min_pulse_width rise | 7 | pushout 7 of 7 | 9.5 to 91.4 | 27.3 | 2.0 / 10.9 / 14.4 | 42.0 |
| CLK min_pulse_width fall | 7 | pushout 7 of 7 | 1.9 to 95.5 | 27.2 | 2.0 / 12.1 / 13.1 | 43.0 |
| D setup_rising rise | 6x8 | pushout 48 of 48 | 9.6 to 61.8 | 11.9 | 1.0 / 5.6 / 5.3 | 28.0 |
| D setup_rising fall | 10x13 | pushout 130 of 130 | 73.2 to 104.7 | 9.7 | 1.0 / 4.0 / 4.7 | 21.0 |
| D hold_rising rise | 6x8 | pushout 48 of 48 | 8.2 to 62.9 | 11.4 | 1.0 / 5.4 / 5.0 | 23.0 |
| D hold_rising fall | 12x13 | pushout 156 of 156 | 13.5 to 57.4 | 9.6 | 1.0 / 4.3 / 4.3 | 20.0 |
| RESET_B recovery_rising rise | 12x12 | pushout 144 of 144 | 37.9 to 83.7 | 9.3 | 1.0 / 4.0 / 4.3 | 24.0 |
| RESET_B removal_rising rise | 12x13 | pass-fail only |  | 7.1 | 0.0 / 0.0 / 7.1 | 17.0 |
| RESET_B min_pulse_width fall | 7 | pushout 7 of 7 | 0.0 to 117.3 | 13.2 | 1.0 / 6.9 / 5.3 | 18.0 |
| SCD setup_rising rise | 5x6 | pushout 30 of 30 | 9.6 to 56.9 | 13.8 | 1.0 / 7.0 / 5.8 | 26.0 |
| SCD setup_rising fall | 7x10 | pushout 70 of 70 | 70.0 to 107.2 | 10.7 | 1.0 / 4.4 / 5.3 | 23.0 |
| SCD hold_rising rise | 6x6 | pushout 36 of 36 | 8.4 to 51.1 | 12.3 | 1.0 / 6.3 / 5.0 | 26.0 |
| SCD hold_rising fall | 9x12 | pushout 108 of 108 | 14.5 to 55.1 | 9.9 | 1.0 / 4.5 / 4.4 | 28.0 |
| SCE setup_rising rise | 7x9 | pushout 63 of 63 | 9.7 to 96.5 | 22.3 | 2.0 / 9.9 / 10.4 | 46.0 |
| SCE setup_rising fall | 8x8 | pushout 64 of 64 | 9.6 to 104.7 | 21.9 | 2.0 / 8.9 / 11.0 | 46.0 |
| SCE hold_rising rise | 12x13 | pushout 156 of 156 | 13.9 to 31.8 | 19.0 | 2.0 / 8.8 / 8.2 | 47.0 |
| SCE hold_rising fall | 13x13 | pushout 169 of 169 | 13.1 to 33.1 | 18.4 | 2.0 / 8.5 / 8.0 | 44.0 |
| SET_B recovery_rising rise | 13x13 | pushout 169 of 169 | 58.3 to 849.3 | 12.3 | 1.0 / 4.4 / 7.0 | 43.0 |
| SET_B removal_rising rise | 11x11 | pass-fail only |  | 7.0 | 0.0 / 0.0 / 7.0 | 15.0 |
| SET_B min_pulse_width fall | 8 | pushout 8 of 8 | 0.0 to 124.0 | 11.8 | 1.0 / 5.3 / 5.5 | 19.0 |
| SET_B non_seq_setup_rising rise | 7x6 | pass-fail only |  | 9.8 | 0.0 / 0.0 / 9.8 | 17.0 |
| SET_B non_seq_hold_rising rise | 8x8 | pass-fail only |  | 8.0 | 0.0 / 0.0 / 8.0 | 17.0 |

Over the whole build, the constraint tables ran 49868 transients at 4103 distinct points, 12.15 an entry.

The table below compares each constraint table with the previous build's criteria file (reports/sg13g2_sdfbbp_1_constraints.csv as it stood before this build), at the index points that both builds ran. The change is that of
the value written to the Liberty, the larger of the two criteria.

| Table | Common points | Largest change (ps) | At slews (ps) | Previous to now (ps) |
|---|---|---|---|---|
| CLK min_pulse_width rise | 5 | 0.30 | 10.0 | 169.47 to 169.77 |
| CLK min_pulse_width fall | 4 | 0.41 | 10.0 | 291.18 to 290.78 |
| D setup_rising rise | 16 | 0.50 | 10.0, 2507.4 | 4.66 to 5.16 |
| D setup_rising fall | 24 | 0.67 | 452.0, 10.0 | 457.27 to 456.60 |
| D hold_rising rise | 20 | 1.18 | 2507.4, 10.0 | -709.30 to -708.12 |
| D hold_rising fall | 20 | 1.56 | 452.0, 10.0 | -319.10 to -317.53 |
| RESET_B recovery_rising rise | 20 | 0.53 | 10.0, 2507.4 | -255.40 to -254.88 |
| RESET_B removal_rising rise | 20 | 0.72 | 452.0, 10.0 | -233.67 to -232.94 |
| RESET_B min_pulse_width fall | 5 | 2.13 | 10.0 | 230.96 to 233.09 |
| SCD setup_rising rise | 12 | 0.39 | 10.0, 2507.4 | 49.33 to 49.72 |
| SCD setup_rising fall | 20 | 0.73 | 452.0, 10.0 | 507.60 to 506.87 |
| SCD hold_rising rise | 16 | 0.99 | 2507.4, 10.0 | -840.57 to -839.58 |
| SCD hold_rising fall | 20 | 1.66 | 2507.4, 10.0 | -742.73 to -741.07 |
| SCE setup_rising rise | 20 | 0.83 | 452.0, 10.0 | 492.73 to 491.90 |
| SCE setup_rising fall | 16 | 0.74 | 452.0, 10.0 | 450.93 to 450.18 |
| SCE hold_rising rise | 30 | 1.64 | 745.6, 10.0 | -400.13 to -398.49 |
| SCE hold_rising fall | 25 | 1.42 | 452.0, 10.0 | -308.50 to -307.08 |
| SET_B recovery_rising rise | 20 | 2.79 | 2507.4, 452.0 | 804.42 to 807.21 |
| SET_B removal_rising rise | 20 | 0.68 | 84.2, 10.0 | 25.58 to 26.26 |
| SET_B min_pulse_width fall | 5 | 2.21 | 10.0 | 136.64 to 138.85 |
| SET_B non_seq_setup_rising rise | 20 | 0.56 | 452.0, 84.2 | 308.62 to 308.06 |
| SET_B non_seq_hold_rising rise | 30 | 2.99 | 2507.4, 47.1 | -512.32 to -509.33 |

## 3 History

Each search deck holds one edge that stores the start state before the test edge. The table
below searches the first index point of each table again with a capture cycle before that
edge. The shift is the value with the cycle less the value without, in ps.

| Table | Slews (ps) | Pass-fail shift | Pushout shift | Written from |
|---|---|---|---|---|
| D setup_rising rise | 10.0, 10.0 | -0.01 | -0.01 | start state alone |
| D setup_rising fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| D hold_rising rise | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| D hold_rising fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| RESET_B recovery_rising rise | 10.0, 10.0 | -7.45 | -6.05 | start state alone |
| RESET_B removal_rising rise | 10.0, 10.0 | 7.44 |  | preceding cycle |
| SCD setup_rising rise | 10.0, 10.0 | -1.59 | -1.59 | start state alone |
| SCD setup_rising fall | 10.0, 10.0 | -5.85 | -5.90 | start state alone |
| SCD hold_rising rise | 10.0, 10.0 | -0.00 | -0.00 | start state alone |
| SCD hold_rising fall | 10.0, 10.0 | 0.00 | 0.00 | start state alone |
| SCE setup_rising rise | 10.0, 10.0 | -13.35 | -13.37 | start state alone |
| SCE setup_rising fall | 10.0, 10.0 | -1.83 | -1.88 | start state alone |
| SCE hold_rising rise | 10.0, 10.0 | -3.00 | -2.80 | start state alone |
| SCE hold_rising fall | 10.0, 10.0 | -0.00 | -0.00 | start state alone |
| SET_B recovery_rising rise | 10.0, 10.0 | -8.23 | -10.58 | start state alone |
| SET_B removal_rising rise | 10.0, 10.0 | 8.19 |  | preceding cycle |

Shifts above 0.1 ps, where the written history decides the value:

- RESET_B recovery_rising rise: a preceding cycle moves the written value by -6.05 ps; it is written from the start state alone, the larger value.
- RESET_B removal_rising rise: a preceding cycle moves the written value by +7.44 ps; it is written from a preceding cycle, the larger value.
- SCD setup_rising rise: a preceding cycle moves the written value by -1.59 ps; it is written from the start state alone, the larger value.
- SCD setup_rising fall: a preceding cycle moves the written value by -5.90 ps; it is written from the start state alone, the larger value.
- SCE setup_rising rise: a preceding cycle moves the written value by -13.37 ps; it is written from the start state alone, the larger value.
- SCE setup_rising fall: a preceding cycle moves the written value by -1.88 ps; it is written from the start state alone, the larger value.
- SCE hold_rising rise: a preceding cycle moves the written value by -2.80 ps; it is written from the start state alone, the larger value.
- SET_B recovery_rising rise: a preceding cycle moves the written value by -10.58 ps; it is written from the start state alone, the larger value.
- SET_B removal_rising rise: a preceding cycle moves the written value by +8.19 ps; it is written from a preceding cycle, the larger value.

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
| RESET_B to outputs | Q cell_fall !CLK&!D&!SCD&!SCE&SET_B | 9.15 | 1.44 | 0.29 | pass |
| RESET_B to outputs | Q fall_transition !CLK&!D&!SCD&!SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| RESET_B to outputs | Q cell_fall !CLK&!D&!SCD&SCE&SET_B | 9.15 | 1.44 | 0.29 | pass |
| RESET_B to outputs | Q fall_transition !CLK&!D&!SCD&SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| RESET_B to outputs | Q cell_fall !CLK&!D&SCD&!SCE&SET_B | 9.15 | 1.44 | 0.29 | pass |
| RESET_B to outputs | Q fall_transition !CLK&!D&SCD&!SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| RESET_B to outputs | Q cell_fall !CLK&!D&SCD&SCE&SET_B | 9.10 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition !CLK&!D&SCD&SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| RESET_B to outputs | Q cell_fall !CLK&D&!SCD&!SCE&SET_B | 9.10 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition !CLK&D&!SCD&!SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| RESET_B to outputs | Q cell_fall !CLK&D&!SCD&SCE&SET_B | 9.15 | 1.44 | 0.29 | pass |
| RESET_B to outputs | Q fall_transition !CLK&D&!SCD&SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| RESET_B to outputs | Q cell_fall !CLK&D&SCD&!SCE&SET_B | 9.10 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition !CLK&D&SCD&!SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| RESET_B to outputs | Q cell_fall !CLK&D&SCD&SCE&SET_B | 9.10 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition !CLK&D&SCD&SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| RESET_B to outputs | Q cell_fall CLK&!D&!SCD&!SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition CLK&!D&!SCD&!SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| RESET_B to outputs | Q cell_fall CLK&!D&!SCD&SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition CLK&!D&!SCD&SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| RESET_B to outputs | Q cell_fall CLK&!D&SCD&!SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition CLK&!D&SCD&!SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| RESET_B to outputs | Q cell_fall CLK&!D&SCD&SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition CLK&!D&SCD&SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| RESET_B to outputs | Q cell_fall CLK&D&!SCD&!SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition CLK&D&!SCD&!SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| RESET_B to outputs | Q cell_fall CLK&D&!SCD&SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition CLK&D&!SCD&SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| RESET_B to outputs | Q cell_fall CLK&D&SCD&!SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition CLK&D&SCD&!SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| RESET_B to outputs | Q cell_fall CLK&D&SCD&SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| RESET_B to outputs | Q fall_transition CLK&D&SCD&SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| RESET_B to outputs | Q_N cell_rise !CLK&!D&!SCD&!SCE&SET_B | 9.35 | 1.66 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition !CLK&!D&!SCD&!SCE&SET_B | 1.08 | 0.63 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise !CLK&!D&!SCD&SCE&SET_B | 9.35 | 1.66 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition !CLK&!D&!SCD&SCE&SET_B | 1.08 | 0.63 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise !CLK&!D&SCD&!SCE&SET_B | 9.35 | 1.66 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition !CLK&!D&SCD&!SCE&SET_B | 1.08 | 0.63 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise !CLK&!D&SCD&SCE&SET_B | 9.34 | 1.64 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition !CLK&!D&SCD&SCE&SET_B | 1.14 | 0.66 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise !CLK&D&!SCD&!SCE&SET_B | 9.34 | 1.64 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition !CLK&D&!SCD&!SCE&SET_B | 1.14 | 0.66 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise !CLK&D&!SCD&SCE&SET_B | 9.35 | 1.66 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition !CLK&D&!SCD&SCE&SET_B | 1.08 | 0.63 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise !CLK&D&SCD&!SCE&SET_B | 9.34 | 1.64 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition !CLK&D&SCD&!SCE&SET_B | 1.14 | 0.66 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise !CLK&D&SCD&SCE&SET_B | 9.34 | 1.64 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition !CLK&D&SCD&SCE&SET_B | 1.14 | 0.66 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise CLK&!D&!SCD&!SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition CLK&!D&!SCD&!SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise CLK&!D&!SCD&SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition CLK&!D&!SCD&SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise CLK&!D&SCD&!SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition CLK&!D&SCD&!SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise CLK&!D&SCD&SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition CLK&!D&SCD&SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise CLK&D&!SCD&!SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition CLK&D&!SCD&!SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise CLK&D&!SCD&SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition CLK&D&!SCD&SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise CLK&D&SCD&!SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition CLK&D&SCD&!SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| RESET_B to outputs | Q_N cell_rise CLK&D&SCD&SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| RESET_B to outputs | Q_N rise_transition CLK&D&SCD&SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| SET_B to outputs | Q cell_rise !CLK&!D&RESET_B&!SCD&!SCE | 4.37 | 0.54 | 0.11 | pass |
| SET_B to outputs | Q rise_transition !CLK&!D&RESET_B&!SCD&!SCE | 0.50 | 1.01 | 0.20 | pass |
| SET_B to outputs | Q cell_rise !CLK&!D&RESET_B&!SCD&SCE | 4.37 | 0.54 | 0.11 | pass |
| SET_B to outputs | Q rise_transition !CLK&!D&RESET_B&!SCD&SCE | 0.50 | 1.01 | 0.20 | pass |
| SET_B to outputs | Q cell_rise !CLK&!D&RESET_B&SCD&!SCE | 4.37 | 0.54 | 0.11 | pass |
| SET_B to outputs | Q rise_transition !CLK&!D&RESET_B&SCD&!SCE | 0.50 | 1.01 | 0.20 | pass |
| SET_B to outputs | Q cell_rise !CLK&!D&RESET_B&SCD&SCE | 4.38 | 0.54 | 0.11 | pass |
| SET_B to outputs | Q rise_transition !CLK&!D&RESET_B&SCD&SCE | 0.50 | 1.01 | 0.20 | pass |
| SET_B to outputs | Q cell_rise !CLK&D&RESET_B&!SCD&!SCE | 4.38 | 0.54 | 0.11 | pass |
| SET_B to outputs | Q rise_transition !CLK&D&RESET_B&!SCD&!SCE | 0.50 | 1.01 | 0.20 | pass |
| SET_B to outputs | Q cell_rise !CLK&D&RESET_B&!SCD&SCE | 4.37 | 0.54 | 0.11 | pass |
| SET_B to outputs | Q rise_transition !CLK&D&RESET_B&!SCD&SCE | 0.50 | 1.01 | 0.20 | pass |
| SET_B to outputs | Q cell_rise !CLK&D&RESET_B&SCD&!SCE | 4.38 | 0.54 | 0.11 | pass |
| SET_B to outputs | Q rise_transition !CLK&D&RESET_B&SCD&!SCE | 0.50 | 1.01 | 0.20 | pass |
| SET_B to outputs | Q cell_rise !CLK&D&RESET_B&SCD&SCE | 4.38 | 0.54 | 0.11 | pass |
| SET_B to outputs | Q rise_transition !CLK&D&RESET_B&SCD&SCE | 0.50 | 1.01 | 0.20 | pass |
| SET_B to outputs | Q cell_rise CLK&!D&RESET_B&!SCD&!SCE | 4.43 | 0.55 | 0.11 | pass |
| SET_B to outputs | Q rise_transition CLK&!D&RESET_B&!SCD&!SCE | 0.48 | 0.97 | 0.19 | pass |
| SET_B to outputs | Q cell_rise CLK&!D&RESET_B&!SCD&SCE | 4.43 | 0.55 | 0.11 | pass |
| SET_B to outputs | Q rise_transition CLK&!D&RESET_B&!SCD&SCE | 0.49 | 1.00 | 0.20 | pass |
| SET_B to outputs | Q cell_rise CLK&!D&RESET_B&SCD&!SCE | 4.43 | 0.55 | 0.11 | pass |
| SET_B to outputs | Q rise_transition CLK&!D&RESET_B&SCD&!SCE | 0.49 | 1.00 | 0.20 | pass |
| SET_B to outputs | Q cell_rise CLK&!D&RESET_B&SCD&SCE | 4.43 | 0.55 | 0.11 | pass |
| SET_B to outputs | Q rise_transition CLK&!D&RESET_B&SCD&SCE | 0.49 | 1.00 | 0.20 | pass |
| SET_B to outputs | Q cell_rise CLK&D&RESET_B&!SCD&!SCE | 4.43 | 0.55 | 0.11 | pass |
| SET_B to outputs | Q rise_transition CLK&D&RESET_B&!SCD&!SCE | 0.49 | 1.00 | 0.20 | pass |
| SET_B to outputs | Q cell_rise CLK&D&RESET_B&!SCD&SCE | 4.43 | 0.55 | 0.11 | pass |
| SET_B to outputs | Q rise_transition CLK&D&RESET_B&!SCD&SCE | 0.49 | 1.00 | 0.20 | pass |
| SET_B to outputs | Q cell_rise CLK&D&RESET_B&SCD&!SCE | 4.43 | 0.55 | 0.11 | pass |
| SET_B to outputs | Q rise_transition CLK&D&RESET_B&SCD&!SCE | 0.49 | 1.00 | 0.20 | pass |
| SET_B to outputs | Q cell_rise CLK&D&RESET_B&SCD&SCE | 4.43 | 0.55 | 0.11 | pass |
| SET_B to outputs | Q rise_transition CLK&D&RESET_B&SCD&SCE | 0.49 | 1.00 | 0.20 | pass |
| SET_B to outputs | Q_N cell_fall !CLK&!D&RESET_B&!SCD&!SCE | 2.68 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition !CLK&!D&RESET_B&!SCD&!SCE | 3.07 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N cell_fall !CLK&!D&RESET_B&!SCD&SCE | 2.68 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition !CLK&!D&RESET_B&!SCD&SCE | 3.07 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N cell_fall !CLK&!D&RESET_B&SCD&!SCE | 2.68 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition !CLK&!D&RESET_B&SCD&!SCE | 3.07 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N cell_fall !CLK&!D&RESET_B&SCD&SCE | 2.68 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition !CLK&!D&RESET_B&SCD&SCE | 3.07 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N cell_fall !CLK&D&RESET_B&!SCD&!SCE | 2.68 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition !CLK&D&RESET_B&!SCD&!SCE | 3.07 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N cell_fall !CLK&D&RESET_B&!SCD&SCE | 2.68 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition !CLK&D&RESET_B&!SCD&SCE | 3.07 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N cell_fall !CLK&D&RESET_B&SCD&!SCE | 2.68 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition !CLK&D&RESET_B&SCD&!SCE | 3.07 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N cell_fall !CLK&D&RESET_B&SCD&SCE | 2.68 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition !CLK&D&RESET_B&SCD&SCE | 3.07 | 0.74 | 0.15 | pass |
| SET_B to outputs | Q_N cell_fall CLK&!D&RESET_B&!SCD&!SCE | 2.66 | 0.73 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition CLK&!D&RESET_B&!SCD&!SCE | 0.73 | 1.08 | 0.22 | pass |
| SET_B to outputs | Q_N cell_fall CLK&!D&RESET_B&!SCD&SCE | 2.67 | 0.73 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition CLK&!D&RESET_B&!SCD&SCE | 0.73 | 1.07 | 0.21 | pass |
| SET_B to outputs | Q_N cell_fall CLK&!D&RESET_B&SCD&!SCE | 2.67 | 0.73 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition CLK&!D&RESET_B&SCD&!SCE | 0.73 | 1.07 | 0.21 | pass |
| SET_B to outputs | Q_N cell_fall CLK&!D&RESET_B&SCD&SCE | 2.67 | 0.73 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition CLK&!D&RESET_B&SCD&SCE | 0.73 | 1.07 | 0.21 | pass |
| SET_B to outputs | Q_N cell_fall CLK&D&RESET_B&!SCD&!SCE | 2.67 | 0.73 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition CLK&D&RESET_B&!SCD&!SCE | 0.73 | 1.07 | 0.21 | pass |
| SET_B to outputs | Q_N cell_fall CLK&D&RESET_B&!SCD&SCE | 2.67 | 0.73 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition CLK&D&RESET_B&!SCD&SCE | 0.73 | 1.07 | 0.21 | pass |
| SET_B to outputs | Q_N cell_fall CLK&D&RESET_B&SCD&!SCE | 2.67 | 0.73 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition CLK&D&RESET_B&SCD&!SCE | 0.73 | 1.07 | 0.21 | pass |
| SET_B to outputs | Q_N cell_fall CLK&D&RESET_B&SCD&SCE | 2.67 | 0.73 | 0.15 | pass |
| SET_B to outputs | Q_N fall_transition CLK&D&RESET_B&SCD&SCE | 0.73 | 1.07 | 0.21 | pass |
| CLK min_pulse_width rise | CLK rise_constraint | 5.65 | 1.87 | 0.37 | pass |
| CLK min_pulse_width fall | CLK fall_constraint | 2.06 | 0.39 | 0.08 | pass |
| D setup_rising rise | D rise_constraint | 1.78 | 1.54 | 0.31 | pass |
| D setup_rising fall | D fall_constraint | 3.52 | 0.67 | 0.13 | pass |
| D hold_rising rise | D rise_constraint | 7.16 | 1.48 | 0.30 | pass |
| D hold_rising fall | D fall_constraint | 2.05 | 1.64 | 0.33 | pass |
| RESET_B recovery_rising rise | RESET_B rise_constraint | 0.95 | 2.53 | 0.47 | pass |
| RESET_B removal_rising rise | RESET_B rise_constraint | 0.60 | 0.72 | 0.14 | pass |
| RESET_B min_pulse_width fall | RESET_B fall_constraint | 11.99 | 1.52 | 0.30 | pass |
| SCD setup_rising rise | SCD rise_constraint | 5.81 | 2.13 | 0.43 | pass |
| SCD setup_rising fall | SCD fall_constraint | 0.54 | 1.08 | 0.22 | pass |
| SCD hold_rising rise | SCD rise_constraint | 1.52 | 3.27 | 0.65 | pass |
| SCD hold_rising fall | SCD fall_constraint | 0.75 | 1.45 | 0.29 | pass |
| SCE setup_rising rise | SCE rise_constraint | 8.44 | 1.36 | 0.27 | pass |
| SCE setup_rising fall | SCE fall_constraint | 2.34 | 0.73 | 0.15 | pass |
| SCE hold_rising rise | SCE rise_constraint | 0.56 | 1.98 | 0.28 | pass |
| SCE hold_rising fall | SCE fall_constraint | 1.28 | 0.95 | 0.19 | pass |
| SET_B recovery_rising rise | SET_B rise_constraint | 1.96 | 1.65 | 0.33 | pass |
| SET_B removal_rising rise | SET_B rise_constraint | 0.35 | 1.16 | 0.18 | pass |
| SET_B min_pulse_width fall | SET_B fall_constraint | 12.40 | 1.46 | 0.29 | pass |
| SET_B non_seq_setup_rising rise | SET_B rise_constraint | 3.41 | 1.84 | 0.37 | pass |
| SET_B non_seq_hold_rising rise | SET_B rise_constraint | 1.68 | 1.42 | 0.28 | pass |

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

A table is written only where every midpoint of its final grid and every unseen point lies within the bound; `reports/offgrid/sg13g2_sdfbbp_1.csv` holds each of those points.

These tables are not in the written library.

- SET_B recovery_rising rise: SET_B rise_constraint: off-grid error 2.17 ps (1.08 of the bound) at the midpoint with slews (305.2 ps, 525.4 ps)

## 7 Transients by step

| Step | Transients |
|---|---|
| discovery | 3 |
| capacitance | 192 |
| history | 324 |
| delay tables | 4464 |
| constraint tables | 49868 |
| unseen points | 2462 |
| all | 57313 |
