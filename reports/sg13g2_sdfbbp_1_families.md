# sg13g2_sdfbbp_1 delay families at slow_1p08V_125C

Made by `python -m jigsaw families sg13g2_sdfbbp_1 'RESET_B to outputs' 'SET_B to outputs'` on vm with 2 cores. It took 34.8 minutes and 4339 transients. Only these families were built again, and the other tables of the cell stay as its report gives them.

## 1 Tables

A midpoint error is the worst cell midpoint against bilinear interpolation, as a share of the
unseen-point bound, on the start grid (first round) and on the final grid.

| Family | Grid | Inserted | First-round midpoint | Final midpoint | Transients | Failure |
|---|---|---|---|---|---|---|
| RESET_B to outputs | 7x5 | 2 | 0.99 | 0.50 | 1168 |  |
| SET_B to outputs | 10x9 | 9 | 1.63 | 0.49 | 2912 |  |

## 2 Unseen points

Eight direct runs per table on the kit's own netlist file, each in the side state of its table.

| Family | Table | Worst error (ps) | Worst error (%) | Share of bound | Result |
|---|---|---|---|---|---|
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

## 3 Left out

None.
