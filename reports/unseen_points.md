# Unseen points and kit medians of the characterised cells

Made by `python -m jigsaw unseen-report sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_slgcp_1` from section 4 of each cell's report in `reports/`, which its full build
wrote, and from signoff's reference entries in `build/signoff/jigsaw/models/reference.slow_1p08V_125C.csv`, which the last `signoff run` wrote.
A share is the error over the bound, 5 % or 2 ps, the larger; at most 1.00 passes. A table
that misses is left out of the written library and stands on `signoff/pending` by name.
Each cell's kit median is taken over signoff's reference entries of that cell. signoff
judges the delays and slews; constraints, whose definitions differ from the kit's, are
given apart and are not judged.

## 1 Per cell

| Cell | Tables | Left out | Worst share | Worst table | Worst share written | Kit median, delays and slews (%) | Kit entries | Kit median, constraints (%) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 33 | 0 | 0.46 | D hold_rising rise: D rise_constraint | 0.46 | 2.42 | 912 | 6.26 |
| sg13g2_dfrbp_2 | 33 | 0 | 0.49 | CLK to outputs: Q_N fall_transition | 0.49 | 4.60 | 912 | 6.78 |
| sg13g2_sdfbbp_1 | 159 | 1 | 0.65 | SCD hold_rising rise: SCD rise_constraint | 0.65 | 2.71 | 6432 | 9.26 |
| sg13g2_dlhq_1 | 13 | 0 | 0.54 | D setup_falling fall: D fall_constraint | 0.54 | 2.27 | 192 | 7.40 |
| sg13g2_dllrq_1 | 24 | 0 | 0.62 | D hold_rising fall: D fall_constraint | 0.62 | 1.67 | 612 | 16.99 |
| sg13g2_slgcp_1 | 14 | 0 | 0.55 | SCE hold_rising rise: SCE rise_constraint | 0.55 | 1.46 | 224 | 13.70 |

Each cell's full build, as the first line of its report gives it:

| Cell | Build | Cores | Wall time (minutes) | Transients |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | `python -m jigsaw library sg13g2_dfrbp_1` | 8 | 20.3 | 13109 |
| sg13g2_dfrbp_2 | `python -m jigsaw library sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dllrq_1 sg13g2_dlhq_1 sg13g2_slgcp_1` | 7 | 38.3 | 14473 |
| sg13g2_sdfbbp_1 | `python -m jigsaw library sg13g2_sdfbbp_1` | 6 | 227.7 | 57313 |
| sg13g2_dlhq_1 | `python -m jigsaw library sg13g2_dlhq_1 sg13g2_dllrq_1` | 8 | 6.9 | 9046 |
| sg13g2_dllrq_1 | `python -m jigsaw library sg13g2_dlhq_1 sg13g2_dllrq_1` | 8 | 14.7 | 14809 |
| sg13g2_slgcp_1 | `python -m jigsaw library sg13g2_slgcp_1` | 2 | 107.7 | 18385 |

## 2 Per table

| Cell | Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK to outputs | Q cell_rise | 3.69 | 0.82 | 0.16 | pass |
| sg13g2_dfrbp_1 | CLK to outputs | Q rise_transition | 0.40 | 0.31 | 0.06 | pass |
| sg13g2_dfrbp_1 | CLK to outputs | Q cell_fall | 4.47 | 1.07 | 0.21 | pass |
| sg13g2_dfrbp_1 | CLK to outputs | Q fall_transition | 0.44 | 0.42 | 0.08 | pass |
| sg13g2_dfrbp_1 | CLK to outputs | Q_N cell_rise | 6.64 | 1.65 | 0.33 | pass |
| sg13g2_dfrbp_1 | CLK to outputs | Q_N rise_transition | 0.91 | 0.63 | 0.13 | pass |
| sg13g2_dfrbp_1 | CLK to outputs | Q_N cell_fall | 8.21 | 1.89 | 0.38 | pass |
| sg13g2_dfrbp_1 | CLK to outputs | Q_N fall_transition | 5.33 | 0.71 | 0.14 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q cell_fall !CLK&!D | 8.21 | 1.14 | 0.23 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q fall_transition !CLK&!D | 0.23 | 0.70 | 0.11 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q cell_fall !CLK&D | 8.19 | 1.14 | 0.23 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q fall_transition !CLK&D | 0.67 | 0.52 | 0.10 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q cell_fall CLK&!D | 12.06 | 1.49 | 0.30 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q fall_transition CLK&!D | 0.14 | 0.50 | 0.07 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q cell_fall CLK&D | 12.07 | 1.49 | 0.30 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q fall_transition CLK&D | 0.14 | 0.50 | 0.07 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q_N cell_rise !CLK&!D | 8.43 | 1.31 | 0.26 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q_N rise_transition !CLK&!D | 1.65 | 0.89 | 0.18 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q_N cell_rise !CLK&D | 8.41 | 1.31 | 0.26 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q_N rise_transition !CLK&D | 1.64 | 0.89 | 0.18 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q_N cell_rise CLK&!D | 12.18 | 1.62 | 0.32 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q_N rise_transition CLK&!D | 1.48 | 0.89 | 0.18 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q_N cell_rise CLK&D | 12.19 | 1.62 | 0.32 | pass |
| sg13g2_dfrbp_1 | RESET_B to outputs | Q_N rise_transition CLK&D | 1.48 | 0.89 | 0.18 | pass |
| sg13g2_dfrbp_1 | CLK min_pulse_width rise | CLK rise_constraint | 6.99 | 2.20 | 0.44 | pass |
| sg13g2_dfrbp_1 | CLK min_pulse_width fall | CLK fall_constraint | 3.45 | 1.44 | 0.29 | pass |
| sg13g2_dfrbp_1 | D setup_rising rise | D rise_constraint | 0.87 | 2.26 | 0.43 | pass |
| sg13g2_dfrbp_1 | D setup_rising fall | D fall_constraint | 5.63 | 1.09 | 0.22 | pass |
| sg13g2_dfrbp_1 | D hold_rising rise | D rise_constraint | 5.97 | 2.28 | 0.46 | pass |
| sg13g2_dfrbp_1 | D hold_rising fall | D fall_constraint | 2.00 | 1.57 | 0.31 | pass |
| sg13g2_dfrbp_1 | RESET_B recovery_rising rise | RESET_B rise_constraint | 2.81 | 1.63 | 0.33 | pass |
| sg13g2_dfrbp_1 | RESET_B removal_rising rise | RESET_B rise_constraint | 1.65 | 1.37 | 0.27 | pass |
| sg13g2_dfrbp_1 | RESET_B min_pulse_width fall | RESET_B fall_constraint | 10.07 | 1.33 | 0.27 | pass |
| sg13g2_dfrbp_2 | CLK to outputs | Q cell_rise | 2.64 | 0.56 | 0.11 | pass |
| sg13g2_dfrbp_2 | CLK to outputs | Q rise_transition | 1.57 | 2.00 | 0.40 | pass |
| sg13g2_dfrbp_2 | CLK to outputs | Q cell_fall | 4.15 | 0.97 | 0.19 | pass |
| sg13g2_dfrbp_2 | CLK to outputs | Q fall_transition | 0.63 | 0.95 | 0.19 | pass |
| sg13g2_dfrbp_2 | CLK to outputs | Q_N cell_rise | 6.34 | 1.74 | 0.35 | pass |
| sg13g2_dfrbp_2 | CLK to outputs | Q_N rise_transition | 5.49 | 1.16 | 0.23 | pass |
| sg13g2_dfrbp_2 | CLK to outputs | Q_N cell_fall | 6.96 | 1.73 | 0.35 | pass |
| sg13g2_dfrbp_2 | CLK to outputs | Q_N fall_transition | 9.63 | 2.43 | 0.49 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q cell_fall !CLK&!D | 8.26 | 1.04 | 0.21 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q fall_transition !CLK&!D | 1.22 | 1.53 | 0.31 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q cell_fall !CLK&D | 8.25 | 1.04 | 0.21 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q fall_transition !CLK&D | 1.20 | 1.52 | 0.30 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q cell_fall CLK&!D | 12.02 | 1.41 | 0.28 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q fall_transition CLK&!D | 0.74 | 0.98 | 0.20 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q cell_fall CLK&D | 12.02 | 1.41 | 0.28 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q fall_transition CLK&D | 0.74 | 0.98 | 0.20 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q_N cell_rise !CLK&!D | 8.28 | 1.25 | 0.25 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q_N rise_transition !CLK&!D | 7.15 | 2.08 | 0.42 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q_N cell_rise !CLK&D | 8.26 | 1.25 | 0.25 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q_N rise_transition !CLK&D | 7.14 | 2.08 | 0.42 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q_N cell_rise CLK&!D | 12.06 | 1.59 | 0.32 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q_N rise_transition CLK&!D | 3.78 | 1.16 | 0.23 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q_N cell_rise CLK&D | 12.06 | 1.60 | 0.32 | pass |
| sg13g2_dfrbp_2 | RESET_B to outputs | Q_N rise_transition CLK&D | 3.78 | 1.16 | 0.23 | pass |
| sg13g2_dfrbp_2 | CLK min_pulse_width rise | CLK rise_constraint | 9.51 | 1.30 | 0.26 | pass |
| sg13g2_dfrbp_2 | CLK min_pulse_width fall | CLK fall_constraint | 3.31 | 1.38 | 0.28 | pass |
| sg13g2_dfrbp_2 | D setup_rising rise | D rise_constraint | 0.87 | 2.19 | 0.43 | pass |
| sg13g2_dfrbp_2 | D setup_rising fall | D fall_constraint | 5.65 | 1.09 | 0.22 | pass |
| sg13g2_dfrbp_2 | D hold_rising rise | D rise_constraint | 0.98 | 1.03 | 0.21 | pass |
| sg13g2_dfrbp_2 | D hold_rising fall | D fall_constraint | 2.02 | 1.59 | 0.32 | pass |
| sg13g2_dfrbp_2 | RESET_B recovery_rising rise | RESET_B rise_constraint | 2.77 | 1.60 | 0.32 | pass |
| sg13g2_dfrbp_2 | RESET_B removal_rising rise | RESET_B rise_constraint | 1.68 | 1.38 | 0.28 | pass |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width fall | RESET_B fall_constraint | 3.62 | 2.05 | 0.41 | pass |
| sg13g2_sdfbbp_1 | CLK to outputs | Q cell_rise | 4.10 | 0.67 | 0.13 | pass |
| sg13g2_sdfbbp_1 | CLK to outputs | Q rise_transition | 0.45 | 0.38 | 0.08 | pass |
| sg13g2_sdfbbp_1 | CLK to outputs | Q cell_fall | 3.80 | 0.71 | 0.14 | pass |
| sg13g2_sdfbbp_1 | CLK to outputs | Q fall_transition | 0.50 | 0.47 | 0.09 | pass |
| sg13g2_sdfbbp_1 | CLK to outputs | Q_N cell_rise | 5.52 | 1.09 | 0.22 | pass |
| sg13g2_sdfbbp_1 | CLK to outputs | Q_N rise_transition | 1.00 | 0.71 | 0.14 | pass |
| sg13g2_sdfbbp_1 | CLK to outputs | Q_N cell_fall | 7.97 | 1.38 | 0.28 | pass |
| sg13g2_sdfbbp_1 | CLK to outputs | Q_N fall_transition | 3.99 | 0.53 | 0.11 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall !CLK&!D&!SCD&!SCE&SET_B | 9.15 | 1.44 | 0.29 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition !CLK&!D&!SCD&!SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall !CLK&!D&!SCD&SCE&SET_B | 9.15 | 1.44 | 0.29 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition !CLK&!D&!SCD&SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall !CLK&!D&SCD&!SCE&SET_B | 9.15 | 1.44 | 0.29 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition !CLK&!D&SCD&!SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall !CLK&!D&SCD&SCE&SET_B | 9.10 | 1.41 | 0.28 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition !CLK&!D&SCD&SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall !CLK&D&!SCD&!SCE&SET_B | 9.10 | 1.41 | 0.28 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition !CLK&D&!SCD&!SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall !CLK&D&!SCD&SCE&SET_B | 9.15 | 1.44 | 0.29 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition !CLK&D&!SCD&SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall !CLK&D&SCD&!SCE&SET_B | 9.10 | 1.41 | 0.28 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition !CLK&D&SCD&!SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall !CLK&D&SCD&SCE&SET_B | 9.10 | 1.41 | 0.28 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition !CLK&D&SCD&SCE&SET_B | 0.99 | 0.77 | 0.15 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall CLK&!D&!SCD&!SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition CLK&!D&!SCD&!SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall CLK&!D&!SCD&SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition CLK&!D&!SCD&SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall CLK&!D&SCD&!SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition CLK&!D&SCD&!SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall CLK&!D&SCD&SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition CLK&!D&SCD&SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall CLK&D&!SCD&!SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition CLK&D&!SCD&!SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall CLK&D&!SCD&SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition CLK&D&!SCD&SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall CLK&D&SCD&!SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition CLK&D&SCD&!SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q cell_fall CLK&D&SCD&SCE&SET_B | 9.11 | 1.41 | 0.28 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q fall_transition CLK&D&SCD&SCE&SET_B | 0.92 | 0.71 | 0.14 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise !CLK&!D&!SCD&!SCE&SET_B | 9.35 | 1.66 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition !CLK&!D&!SCD&!SCE&SET_B | 1.08 | 0.63 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise !CLK&!D&!SCD&SCE&SET_B | 9.35 | 1.66 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition !CLK&!D&!SCD&SCE&SET_B | 1.08 | 0.63 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise !CLK&!D&SCD&!SCE&SET_B | 9.35 | 1.66 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition !CLK&!D&SCD&!SCE&SET_B | 1.08 | 0.63 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise !CLK&!D&SCD&SCE&SET_B | 9.34 | 1.64 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition !CLK&!D&SCD&SCE&SET_B | 1.14 | 0.66 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise !CLK&D&!SCD&!SCE&SET_B | 9.34 | 1.64 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition !CLK&D&!SCD&!SCE&SET_B | 1.14 | 0.66 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise !CLK&D&!SCD&SCE&SET_B | 9.35 | 1.66 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition !CLK&D&!SCD&SCE&SET_B | 1.08 | 0.63 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise !CLK&D&SCD&!SCE&SET_B | 9.34 | 1.64 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition !CLK&D&SCD&!SCE&SET_B | 1.14 | 0.66 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise !CLK&D&SCD&SCE&SET_B | 9.34 | 1.64 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition !CLK&D&SCD&SCE&SET_B | 1.14 | 0.66 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise CLK&!D&!SCD&!SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition CLK&!D&!SCD&!SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise CLK&!D&!SCD&SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition CLK&!D&!SCD&SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise CLK&!D&SCD&!SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition CLK&!D&SCD&!SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise CLK&!D&SCD&SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition CLK&!D&SCD&SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise CLK&D&!SCD&!SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition CLK&D&!SCD&!SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise CLK&D&!SCD&SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition CLK&D&!SCD&SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise CLK&D&SCD&!SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition CLK&D&SCD&!SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N cell_rise CLK&D&SCD&SCE&SET_B | 9.33 | 1.63 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B to outputs | Q_N rise_transition CLK&D&SCD&SCE&SET_B | 1.39 | 0.65 | 0.13 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise !CLK&!D&RESET_B&!SCD&!SCE | 4.37 | 0.54 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition !CLK&!D&RESET_B&!SCD&!SCE | 0.50 | 1.01 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise !CLK&!D&RESET_B&!SCD&SCE | 4.37 | 0.54 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition !CLK&!D&RESET_B&!SCD&SCE | 0.50 | 1.01 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise !CLK&!D&RESET_B&SCD&!SCE | 4.37 | 0.54 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition !CLK&!D&RESET_B&SCD&!SCE | 0.50 | 1.01 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise !CLK&!D&RESET_B&SCD&SCE | 4.38 | 0.54 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition !CLK&!D&RESET_B&SCD&SCE | 0.50 | 1.01 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise !CLK&D&RESET_B&!SCD&!SCE | 4.38 | 0.54 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition !CLK&D&RESET_B&!SCD&!SCE | 0.50 | 1.01 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise !CLK&D&RESET_B&!SCD&SCE | 4.37 | 0.54 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition !CLK&D&RESET_B&!SCD&SCE | 0.50 | 1.01 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise !CLK&D&RESET_B&SCD&!SCE | 4.38 | 0.54 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition !CLK&D&RESET_B&SCD&!SCE | 0.50 | 1.01 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise !CLK&D&RESET_B&SCD&SCE | 4.38 | 0.54 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition !CLK&D&RESET_B&SCD&SCE | 0.50 | 1.01 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise CLK&!D&RESET_B&!SCD&!SCE | 4.43 | 0.55 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition CLK&!D&RESET_B&!SCD&!SCE | 0.48 | 0.97 | 0.19 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise CLK&!D&RESET_B&!SCD&SCE | 4.43 | 0.55 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition CLK&!D&RESET_B&!SCD&SCE | 0.49 | 1.00 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise CLK&!D&RESET_B&SCD&!SCE | 4.43 | 0.55 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition CLK&!D&RESET_B&SCD&!SCE | 0.49 | 1.00 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise CLK&!D&RESET_B&SCD&SCE | 4.43 | 0.55 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition CLK&!D&RESET_B&SCD&SCE | 0.49 | 1.00 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise CLK&D&RESET_B&!SCD&!SCE | 4.43 | 0.55 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition CLK&D&RESET_B&!SCD&!SCE | 0.49 | 1.00 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise CLK&D&RESET_B&!SCD&SCE | 4.43 | 0.55 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition CLK&D&RESET_B&!SCD&SCE | 0.49 | 1.00 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise CLK&D&RESET_B&SCD&!SCE | 4.43 | 0.55 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition CLK&D&RESET_B&SCD&!SCE | 0.49 | 1.00 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q cell_rise CLK&D&RESET_B&SCD&SCE | 4.43 | 0.55 | 0.11 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q rise_transition CLK&D&RESET_B&SCD&SCE | 0.49 | 1.00 | 0.20 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall !CLK&!D&RESET_B&!SCD&!SCE | 2.68 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition !CLK&!D&RESET_B&!SCD&!SCE | 3.07 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall !CLK&!D&RESET_B&!SCD&SCE | 2.68 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition !CLK&!D&RESET_B&!SCD&SCE | 3.07 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall !CLK&!D&RESET_B&SCD&!SCE | 2.68 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition !CLK&!D&RESET_B&SCD&!SCE | 3.07 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall !CLK&!D&RESET_B&SCD&SCE | 2.68 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition !CLK&!D&RESET_B&SCD&SCE | 3.07 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall !CLK&D&RESET_B&!SCD&!SCE | 2.68 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition !CLK&D&RESET_B&!SCD&!SCE | 3.07 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall !CLK&D&RESET_B&!SCD&SCE | 2.68 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition !CLK&D&RESET_B&!SCD&SCE | 3.07 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall !CLK&D&RESET_B&SCD&!SCE | 2.68 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition !CLK&D&RESET_B&SCD&!SCE | 3.07 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall !CLK&D&RESET_B&SCD&SCE | 2.68 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition !CLK&D&RESET_B&SCD&SCE | 3.07 | 0.74 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall CLK&!D&RESET_B&!SCD&!SCE | 2.66 | 0.73 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition CLK&!D&RESET_B&!SCD&!SCE | 0.73 | 1.08 | 0.22 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall CLK&!D&RESET_B&!SCD&SCE | 2.67 | 0.73 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition CLK&!D&RESET_B&!SCD&SCE | 0.73 | 1.07 | 0.21 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall CLK&!D&RESET_B&SCD&!SCE | 2.67 | 0.73 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition CLK&!D&RESET_B&SCD&!SCE | 0.73 | 1.07 | 0.21 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall CLK&!D&RESET_B&SCD&SCE | 2.67 | 0.73 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition CLK&!D&RESET_B&SCD&SCE | 0.73 | 1.07 | 0.21 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall CLK&D&RESET_B&!SCD&!SCE | 2.67 | 0.73 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition CLK&D&RESET_B&!SCD&!SCE | 0.73 | 1.07 | 0.21 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall CLK&D&RESET_B&!SCD&SCE | 2.67 | 0.73 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition CLK&D&RESET_B&!SCD&SCE | 0.73 | 1.07 | 0.21 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall CLK&D&RESET_B&SCD&!SCE | 2.67 | 0.73 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition CLK&D&RESET_B&SCD&!SCE | 0.73 | 1.07 | 0.21 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N cell_fall CLK&D&RESET_B&SCD&SCE | 2.67 | 0.73 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SET_B to outputs | Q_N fall_transition CLK&D&RESET_B&SCD&SCE | 0.73 | 1.07 | 0.21 | pass |
| sg13g2_sdfbbp_1 | CLK min_pulse_width rise | CLK rise_constraint | 5.65 | 1.87 | 0.37 | pass |
| sg13g2_sdfbbp_1 | CLK min_pulse_width fall | CLK fall_constraint | 2.06 | 0.39 | 0.08 | pass |
| sg13g2_sdfbbp_1 | D setup_rising rise | D rise_constraint | 1.78 | 1.54 | 0.31 | pass |
| sg13g2_sdfbbp_1 | D setup_rising fall | D fall_constraint | 3.52 | 0.67 | 0.13 | pass |
| sg13g2_sdfbbp_1 | D hold_rising rise | D rise_constraint | 7.16 | 1.48 | 0.30 | pass |
| sg13g2_sdfbbp_1 | D hold_rising fall | D fall_constraint | 2.05 | 1.64 | 0.33 | pass |
| sg13g2_sdfbbp_1 | RESET_B recovery_rising rise | RESET_B rise_constraint | 0.95 | 2.53 | 0.47 | pass |
| sg13g2_sdfbbp_1 | RESET_B removal_rising rise | RESET_B rise_constraint | 0.60 | 0.72 | 0.14 | pass |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width fall | RESET_B fall_constraint | 11.99 | 1.52 | 0.30 | pass |
| sg13g2_sdfbbp_1 | SCD setup_rising rise | SCD rise_constraint | 5.81 | 2.13 | 0.43 | pass |
| sg13g2_sdfbbp_1 | SCD setup_rising fall | SCD fall_constraint | 0.54 | 1.08 | 0.22 | pass |
| sg13g2_sdfbbp_1 | SCD hold_rising rise | SCD rise_constraint | 1.52 | 3.27 | 0.65 | pass |
| sg13g2_sdfbbp_1 | SCD hold_rising fall | SCD fall_constraint | 0.75 | 1.45 | 0.29 | pass |
| sg13g2_sdfbbp_1 | SCE setup_rising rise | SCE rise_constraint | 8.44 | 1.36 | 0.27 | pass |
| sg13g2_sdfbbp_1 | SCE setup_rising fall | SCE fall_constraint | 2.34 | 0.73 | 0.15 | pass |
| sg13g2_sdfbbp_1 | SCE hold_rising rise | SCE rise_constraint | 0.56 | 1.98 | 0.28 | pass |
| sg13g2_sdfbbp_1 | SCE hold_rising fall | SCE fall_constraint | 1.28 | 0.95 | 0.19 | pass |
| sg13g2_sdfbbp_1 | SET_B recovery_rising rise | SET_B rise_constraint | 1.96 | 1.65 | 0.33 | pass |
| sg13g2_sdfbbp_1 | SET_B removal_rising rise | SET_B rise_constraint | 0.35 | 1.16 | 0.18 | pass |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width fall | SET_B fall_constraint | 12.40 | 1.46 | 0.29 | pass |
| sg13g2_sdfbbp_1 | SET_B non_seq_setup_rising rise | SET_B rise_constraint | 3.41 | 1.84 | 0.37 | pass |
| sg13g2_sdfbbp_1 | SET_B non_seq_hold_rising rise | SET_B rise_constraint | 1.68 | 1.42 | 0.28 | pass |
| sg13g2_dlhq_1 | GATE to outputs | Q cell_rise | 8.55 | 1.47 | 0.29 | pass |
| sg13g2_dlhq_1 | GATE to outputs | Q rise_transition | 0.76 | 1.55 | 0.31 | pass |
| sg13g2_dlhq_1 | GATE to outputs | Q cell_fall | 8.91 | 1.56 | 0.31 | pass |
| sg13g2_dlhq_1 | GATE to outputs | Q fall_transition | 0.47 | 0.87 | 0.17 | pass |
| sg13g2_dlhq_1 | D to outputs | Q cell_rise | 7.98 | 1.17 | 0.23 | pass |
| sg13g2_dlhq_1 | D to outputs | Q rise_transition | 0.87 | 1.57 | 0.31 | pass |
| sg13g2_dlhq_1 | D to outputs | Q cell_fall | 8.46 | 1.39 | 0.28 | pass |
| sg13g2_dlhq_1 | D to outputs | Q fall_transition | 0.40 | 0.84 | 0.17 | pass |
| sg13g2_dlhq_1 | GATE min_pulse_width rise | GATE rise_constraint | 9.93 | 1.58 | 0.32 | pass |
| sg13g2_dlhq_1 | D setup_falling rise | D rise_constraint | 4.54 | 1.67 | 0.33 | pass |
| sg13g2_dlhq_1 | D setup_falling fall | D fall_constraint | 1.48 | 2.68 | 0.54 | pass |
| sg13g2_dlhq_1 | D hold_falling rise | D rise_constraint | 1.05 | 2.05 | 0.41 | pass |
| sg13g2_dlhq_1 | D hold_falling fall | D fall_constraint | 0.17 | 0.44 | 0.08 | pass |
| sg13g2_dllrq_1 | GATE_N to outputs | Q cell_rise | 4.58 | 1.08 | 0.22 | pass |
| sg13g2_dllrq_1 | GATE_N to outputs | Q rise_transition | 0.16 | 0.47 | 0.08 | pass |
| sg13g2_dllrq_1 | GATE_N to outputs | Q cell_fall | 4.14 | 1.16 | 0.23 | pass |
| sg13g2_dllrq_1 | GATE_N to outputs | Q fall_transition | 0.14 | 0.49 | 0.07 | pass |
| sg13g2_dllrq_1 | D to outputs | Q cell_rise | 8.39 | 1.18 | 0.24 | pass |
| sg13g2_dllrq_1 | D to outputs | Q rise_transition | 0.52 | 0.84 | 0.17 | pass |
| sg13g2_dllrq_1 | D to outputs | Q cell_fall | 8.39 | 1.34 | 0.27 | pass |
| sg13g2_dllrq_1 | D to outputs | Q fall_transition | 1.13 | 0.55 | 0.11 | pass |
| sg13g2_dllrq_1 | RESET_B release to outputs | Q cell_rise | 3.77 | 1.00 | 0.20 | pass |
| sg13g2_dllrq_1 | RESET_B release to outputs | Q rise_transition | 0.71 | 0.92 | 0.18 | pass |
| sg13g2_dllrq_1 | RESET_B to outputs | Q cell_fall !D&GATE_N | 3.03 | 0.62 | 0.12 | pass |
| sg13g2_dllrq_1 | RESET_B to outputs | Q fall_transition !D&GATE_N | 4.69 | 0.94 | 0.19 | pass |
| sg13g2_dllrq_1 | RESET_B to outputs | Q cell_fall D&!GATE_N | 3.04 | 0.63 | 0.13 | pass |
| sg13g2_dllrq_1 | RESET_B to outputs | Q fall_transition D&!GATE_N | 0.51 | 0.66 | 0.13 | pass |
| sg13g2_dllrq_1 | RESET_B to outputs | Q cell_fall D&GATE_N | 3.03 | 0.62 | 0.12 | pass |
| sg13g2_dllrq_1 | RESET_B to outputs | Q fall_transition D&GATE_N | 4.68 | 0.94 | 0.19 | pass |
| sg13g2_dllrq_1 | GATE_N min_pulse_width fall | GATE_N fall_constraint | 9.29 | 1.32 | 0.26 | pass |
| sg13g2_dllrq_1 | D setup_rising rise | D rise_constraint | 1.34 | 1.10 | 0.22 | pass |
| sg13g2_dllrq_1 | D setup_rising fall | D fall_constraint | 2.40 | 1.86 | 0.37 | pass |
| sg13g2_dllrq_1 | D hold_rising rise | D rise_constraint | 0.46 | 5.43 | 0.23 | pass |
| sg13g2_dllrq_1 | D hold_rising fall | D fall_constraint | 3.08 | 3.08 | 0.62 | pass |
| sg13g2_dllrq_1 | RESET_B recovery_rising rise | RESET_B rise_constraint | 1.21 | 2.54 | 0.51 | pass |
| sg13g2_dllrq_1 | RESET_B removal_rising rise | RESET_B rise_constraint | 0.51 | 3.63 | 0.26 | pass |
| sg13g2_dllrq_1 | RESET_B min_pulse_width fall | RESET_B fall_constraint | 8.31 | 1.36 | 0.27 | pass |
| sg13g2_slgcp_1 | CLK to outputs | GCLK cell_rise | 2.24 | 0.47 | 0.09 | pass |
| sg13g2_slgcp_1 | CLK to outputs | GCLK rise_transition | 0.87 | 0.65 | 0.13 | pass |
| sg13g2_slgcp_1 | CLK to outputs | GCLK cell_fall | 1.71 | 0.70 | 0.14 | pass |
| sg13g2_slgcp_1 | CLK to outputs | GCLK fall_transition | 0.78 | 0.79 | 0.16 | pass |
| sg13g2_slgcp_1 | CLK min_pulse_width rise | CLK rise_constraint | 1.25 | 1.17 | 0.23 | pass |
| sg13g2_slgcp_1 | CLK min_pulse_width fall | CLK fall_constraint | 2.48 | 1.41 | 0.28 | pass |
| sg13g2_slgcp_1 | GATE setup_rising rise | GATE rise_constraint | 0.73 | 0.77 | 0.15 | pass |
| sg13g2_slgcp_1 | GATE setup_rising fall | GATE fall_constraint | 1.76 | 1.32 | 0.26 | pass |
| sg13g2_slgcp_1 | GATE hold_rising rise | GATE rise_constraint | 1.04 | 2.28 | 0.46 | pass |
| sg13g2_slgcp_1 | GATE hold_rising fall | GATE fall_constraint | 0.62 | 1.04 | 0.21 | pass |
| sg13g2_slgcp_1 | SCE setup_rising rise | SCE rise_constraint | 1.27 | 1.42 | 0.28 | pass |
| sg13g2_slgcp_1 | SCE setup_rising fall | SCE fall_constraint | 6.32 | 2.00 | 0.40 | pass |
| sg13g2_slgcp_1 | SCE hold_rising rise | SCE rise_constraint | 1.33 | 2.73 | 0.55 | pass |
| sg13g2_slgcp_1 | SCE hold_rising fall | SCE fall_constraint | 0.53 | 9.58 | 0.27 | pass |
