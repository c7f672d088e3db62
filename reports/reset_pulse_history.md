# Asynchronous pulse width after a long hold

## 1. Bench

The min_pulse_width deck of an asynchronous pin stores the state that the pin does not force with one clock pulse and then pulses the pin. The spacing is the time from the clock's return to idle to the pulse's leading 50 % point. The bench itself places the pulse half a settling time and one full ramp after that return, which is 0.78 ns at the smallest slew and 4.94 ns at the largest. Each search here runs as the library build runs it, pass-fail and pushout from the committed criteria, with the nominal options of spec/method.toml (.option method=gear reltol=1e-3, a largest step of 5 ps).

## 2. Measured boundaries

The table below gives both criteria and the written value, the larger of the two, at each slew and spacing; the rows marked own are at the bench's own spacing. Times are in ps except the spacing.

| Cell | Pin | Slew (ps) | Spacing (ns) | Pass-fail | Pushout | Written | Transients |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | RESET_B | 10.0 | 0.75 | 138.09 | 152.78 | 152.78 | 8 |
| sg13g2_dfrbp_1 | RESET_B | 10.0 | 0.78 (own) | 138.13 | 152.87 | 152.87 | 8 |
| sg13g2_dfrbp_1 | RESET_B | 10.0 | 3 | 139.15 | 153.89 | 153.89 | 10 |
| sg13g2_dfrbp_1 | RESET_B | 10.0 | 30 | 140.44 | 155.12 | 155.12 | 10 |
| sg13g2_dfrbp_1 | RESET_B | 2507.4 | 0.75 | 776.43 | 898.66 | 898.66 | 13 |
| sg13g2_dfrbp_1 | RESET_B | 2507.4 | 3 | 780.22 | 902.46 | 902.46 | 12 |
| sg13g2_dfrbp_1 | RESET_B | 2507.4 | 4.94 (own) | 781.27 | 903.45 | 903.45 | 12 |
| sg13g2_dfrbp_1 | RESET_B | 2507.4 | 30 | 784.77 | 906.85 | 906.85 | 12 |
| sg13g2_dfrbp_2 | RESET_B | 10.0 | 0.75 | 153.54 | 170.28 | 170.28 | 9 |
| sg13g2_dfrbp_2 | RESET_B | 10.0 | 0.78 (own) | 153.56 | 170.35 | 170.35 | 9 |
| sg13g2_dfrbp_2 | RESET_B | 10.0 | 3 | 154.66 | 171.45 | 171.45 | 10 |
| sg13g2_dfrbp_2 | RESET_B | 10.0 | 30 | 155.98 | 172.72 | 172.72 | 11 |
| sg13g2_dfrbp_2 | RESET_B | 2507.4 | 0.75 | 789.16 | 904.88 | 904.88 | 13 |
| sg13g2_dfrbp_2 | RESET_B | 2507.4 | 3 | 792.94 | 908.61 | 908.61 | 12 |
| sg13g2_dfrbp_2 | RESET_B | 2507.4 | 4.94 (own) | 793.94 | 909.56 | 909.56 | 10 |
| sg13g2_dfrbp_2 | RESET_B | 2507.4 | 30 | 797.40 | 912.97 | 912.97 | 11 |
| sg13g2_dllrq_1 | RESET_B | 10.0 | 0.75 | 113.54 | 113.54 | 113.54 | 8 |
| sg13g2_dllrq_1 | RESET_B | 10.0 | 0.78 (own) | 113.60 | 113.60 | 113.60 | 8 |
| sg13g2_dllrq_1 | RESET_B | 10.0 | 3 | 114.22 | 114.22 | 114.22 | 8 |
| sg13g2_dllrq_1 | RESET_B | 10.0 | 30 | 115.09 | 115.09 | 115.09 | 10 |
| sg13g2_dllrq_1 | RESET_B | 2507.4 | 0.75 | 701.58 | 701.58 | 701.58 | 9 |
| sg13g2_dllrq_1 | RESET_B | 2507.4 | 3 | 703.92 | 703.92 | 703.92 | 11 |
| sg13g2_dllrq_1 | RESET_B | 2507.4 | 4.94 (own) | 704.59 | 704.59 | 704.59 | 5 |
| sg13g2_dllrq_1 | RESET_B | 2507.4 | 30 | 706.80 | 706.80 | 706.80 | 12 |
| sg13g2_sdfbbp_1 | RESET_B | 10.0 | 0.75 | 231.37 | 231.37 | 231.37 | 8 |
| sg13g2_sdfbbp_1 | RESET_B | 10.0 | 0.78 (own) | 231.37 | 231.37 | 231.37 | 8 |
| sg13g2_sdfbbp_1 | RESET_B | 10.0 | 3 | 232.10 | 232.10 | 232.10 | 8 |
| sg13g2_sdfbbp_1 | RESET_B | 10.0 | 30 | 233.09 | 233.09 | 233.09 | 10 |
| sg13g2_sdfbbp_1 | RESET_B | 2507.4 | 0.75 | 809.96 | 927.96 | 927.96 | 13 |
| sg13g2_sdfbbp_1 | RESET_B | 2507.4 | 3 | 810.36 | 928.11 | 928.11 | 10 |
| sg13g2_sdfbbp_1 | RESET_B | 2507.4 | 4.94 (own) | 810.50 | 928.20 | 928.20 | 11 |
| sg13g2_sdfbbp_1 | RESET_B | 2507.4 | 30 | 811.06 | 928.32 | 928.32 | 9 |
| sg13g2_sdfbbp_1 | SET_B | 10.0 | 0.75 | 137.17 | 137.17 | 137.17 | 8 |
| sg13g2_sdfbbp_1 | SET_B | 10.0 | 0.78 (own) | 137.22 | 137.22 | 137.22 | 8 |
| sg13g2_sdfbbp_1 | SET_B | 10.0 | 3 | 137.93 | 137.93 | 137.93 | 10 |
| sg13g2_sdfbbp_1 | SET_B | 10.0 | 30 | 138.85 | 138.85 | 138.85 | 10 |
| sg13g2_sdfbbp_1 | SET_B | 2507.4 | 0.75 | 832.57 | 958.71 | 958.71 | 14 |
| sg13g2_sdfbbp_1 | SET_B | 2507.4 | 3 | 835.02 | 960.36 | 960.36 | 12 |
| sg13g2_sdfbbp_1 | SET_B | 2507.4 | 4.94 (own) | 835.68 | 960.72 | 960.72 | 8 |
| sg13g2_sdfbbp_1 | SET_B | 2507.4 | 30 | 837.91 | 961.96 | 961.96 | 14 |

At 2507.4 ps of slew the pin's full ramp lasts 4.18 ns, so at a spacing of 0.75 ns it begins before the clock pulse that stores the state has ended.

## 3. Shift from the 0.75 ns history

The table below sets each written value at 0.75 ns beside the spacing that needs the widest pulse and the largest move from it among the asked spacings.

| Cell | Pin | Slew (ps) | Written at 0.75 ns | Widest at (ns) | Written there | Largest shift (ps) | Widest less own (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | RESET_B | 10.0 | 152.78 | 30 | 155.12 | +2.35 | +2.26 |
| sg13g2_dfrbp_1 | RESET_B | 2507.4 | 898.66 | 30 | 906.85 | +8.19 | +3.40 |
| sg13g2_dfrbp_2 | RESET_B | 10.0 | 170.28 | 30 | 172.72 | +2.44 | +2.37 |
| sg13g2_dfrbp_2 | RESET_B | 2507.4 | 904.88 | 30 | 912.97 | +8.09 | +3.40 |
| sg13g2_dllrq_1 | RESET_B | 10.0 | 113.54 | 30 | 115.09 | +1.55 | +1.49 |
| sg13g2_dllrq_1 | RESET_B | 2507.4 | 701.58 | 30 | 706.80 | +5.22 | +2.22 |
| sg13g2_sdfbbp_1 | RESET_B | 10.0 | 231.37 | 30 | 233.09 | +1.72 | +1.72 |
| sg13g2_sdfbbp_1 | RESET_B | 2507.4 | 927.96 | 30 | 928.32 | +0.35 | +0.12 |
| sg13g2_sdfbbp_1 | SET_B | 10.0 | 137.17 | 30 | 138.85 | +1.69 | +1.63 |
| sg13g2_sdfbbp_1 | SET_B | 2507.4 | 958.71 | 30 | 961.96 | +3.24 | +1.24 |

The largest shift from the 0.75 ns history is +8.19 ps, sg13g2_dfrbp_1 RESET_B at 2507.4 ps of slew, where the 30 ns history needs the wider pulse (906.85 ps). At every pin and slew the 30 ns history needs the widest pulse. The bench now places every asynchronous pulse 30 ns after the clock's return (`pulse_spacing_ns` in spec/method.toml), so the written min_pulse_width comes from that history. The own rows above are the bench's earlier place, half a settling time and one full ramp after the return.

## 4. Commands

The records were made by these commands; the wall time is that of their searches, discovery included.

| Command | Cells | Wall time (s) |
|---|---|---|
| `python -m jigsaw.pulse_history sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dllrq_1 sg13g2_sdfbbp_1` | sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dllrq_1, sg13g2_sdfbbp_1 | 303 |
