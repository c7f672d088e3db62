# Boundary precision of sg13g2_dfrbp_1

Written by `python -m jigsaw precision sg13g2_dfrbp_1 --rows reports/boundary_precision.csv` from the recorded rows of earlier runs (reports/boundary_precision.csv), with no simulation. Its searches hold 4649 transients and 218 CPU-minutes of ngspice. Every search ran on the project's own benches, as the library build runs it, warm from the committed criteria file, with every deck of one search at one setting.

## 1 Settings

The settings below were compared. The last is the reference against which the others are judged. CPU-seconds are those of the ngspice runs, a transient on average.

| Setting | .option | Delay step (ps) | Constraint step (ps) | CPU-seconds a transient |
|---|---|---|---|---|
| present | method=gear reltol=1e-3 | 5 | 10 | 0.52 |
| step_5ps | method=gear reltol=1e-3 | 5 | 5 | 0.88 |
| step_2ps | method=gear reltol=1e-3 | 2 | 2 | 1.74 |
| step_1ps_reltol_1e-4 | method=gear reltol=1e-4 | 1 | 1 | 3.56 |
| step_0p5ps_reltol_1e-5 | method=gear reltol=1e-5 | 0.5 | 0.5 | 6.83 |

## 2 Values against the reference setting

Each row is one criterion of one entry at a study point (corners: the corners' slew pair; residual: the largest constrained slew with the reference related slew; flat: 745.6 ps and 10.0 ps). The reference value is in ps, and each other column is that setting's value less the reference, in ps.

| Family | Point | Slews (ps) | Criterion | Variant | Reference | present | step_5ps | step_2ps | step_1ps_reltol_1e-4 |
|---|---|---|---|---|---|---|---|---|---|
| CLK min_pulse_width fall | corners | 158.0 | pass_fail | 0 | 217.56 | +0.29 | +0.04 | +0.00 | +0.00 |
| CLK min_pulse_width fall | corners | 158.0 | pass_fail | 1 | 220.42 | -0.22 | -0.06 | -0.01 | -0.00 |
| CLK min_pulse_width fall | corners | 158.0 | pushout | 0 | 241.78 | +0.39 | +0.09 | +0.00 | +0.00 |
| CLK min_pulse_width fall | corners | 158.0 | pushout | 1 | 241.20 | -0.12 | -0.06 | -0.01 | -0.00 |
| CLK min_pulse_width fall | corners | 158.0 | value | 0 | 241.78 | +0.39 | +0.09 | +0.00 | +0.00 |
| CLK min_pulse_width fall | corners | 158.0 | value | 1 | 241.20 | -0.12 | -0.06 | -0.01 | -0.00 |
| CLK min_pulse_width fall | flat | 745.6 | pass_fail | 0 | 382.68 | +0.07 | +0.00 | +0.00 | +0.00 |
| CLK min_pulse_width fall | flat | 745.6 | pass_fail | 1 | 419.83 | -0.05 | -0.03 | +0.05 | -0.00 |
| CLK min_pulse_width fall | flat | 745.6 | pushout | 0 | 385.60 | +0.00 | +0.00 | +0.00 | +0.00 |
| CLK min_pulse_width fall | flat | 745.6 | pushout | 1 | 427.77 | -0.25 | -0.03 | +0.05 | -0.00 |
| CLK min_pulse_width fall | flat | 745.6 | value | 0 | 385.60 | +0.00 | +0.00 | +0.00 | +0.00 |
| CLK min_pulse_width fall | flat | 745.6 | value | 1 | 427.77 | -0.25 | -0.03 | +0.05 | -0.00 |
| CLK min_pulse_width fall | residual | 2507.4 | pass_fail | 0 | 595.08 | +0.05 | +0.01 |  | +0.00 |
| CLK min_pulse_width fall | residual | 2507.4 | pass_fail | 1 | 661.88 | -0.08 | +0.02 |  | +0.00 |
| CLK min_pulse_width fall | residual | 2507.4 | pushout | 0 | 595.95 | +0.05 | +0.01 |  | +0.00 |
| CLK min_pulse_width fall | residual | 2507.4 | pushout | 1 | 664.06 | -0.13 | -0.03 |  | +0.00 |
| CLK min_pulse_width fall | residual | 2507.4 | value | 0 | 595.95 | +0.05 | +0.01 |  | +0.00 |
| CLK min_pulse_width fall | residual | 2507.4 | value | 1 | 664.06 | -0.13 | -0.03 |  | +0.00 |
| CLK min_pulse_width rise | corners | 158.0 | pass_fail | 0 | 179.56 | -0.35 | -0.10 | -0.05 | +0.00 |
| CLK min_pulse_width rise | corners | 158.0 | pass_fail | 1 | 217.74 | -0.31 | -0.12 | -0.05 | -0.00 |
| CLK min_pulse_width rise | corners | 158.0 | pushout | 0 | 191.43 | -0.62 | -0.23 | -0.04 | -0.01 |
| CLK min_pulse_width rise | corners | 158.0 | pushout | 1 | 222.17 | -0.06 | -0.02 | -0.00 | -0.00 |
| CLK min_pulse_width rise | corners | 158.0 | value | 0 | 191.43 | -0.62 | -0.23 | -0.04 | -0.01 |
| CLK min_pulse_width rise | corners | 158.0 | value | 1 | 222.17 | -0.06 | -0.02 | -0.00 | -0.00 |
| CLK min_pulse_width rise | flat | 745.6 | pass_fail | 0 | 367.65 | -0.11 | +0.02 | +0.03 | +0.05 |
| CLK min_pulse_width rise | flat | 745.6 | pass_fail | 1 | 440.79 | -0.12 | -0.01 | -0.03 | -0.01 |
| CLK min_pulse_width rise | flat | 745.6 | pushout | 0 | 415.57 | -0.51 | -0.13 | -0.02 | -0.00 |
| CLK min_pulse_width rise | flat | 745.6 | pushout | 1 | 486.05 | -0.52 | -0.16 | -0.03 | -0.01 |
| CLK min_pulse_width rise | flat | 745.6 | value | 0 | 415.57 | -0.51 | -0.13 | -0.02 | -0.00 |
| CLK min_pulse_width rise | flat | 745.6 | value | 1 | 486.05 | -0.52 | -0.16 | -0.03 | -0.01 |
| CLK min_pulse_width rise | residual | 2507.4 | pass_fail | 0 | 620.59 | -0.08 | -0.03 | -0.02 | -0.04 |
| CLK min_pulse_width rise | residual | 2507.4 | pass_fail | 1 | 750.31 | -0.05 | -0.02 | -0.01 | -0.01 |
| CLK min_pulse_width rise | residual | 2507.4 | pushout | 0 | 700.34 | -0.37 | -0.11 | -0.01 | -0.03 |
| CLK min_pulse_width rise | residual | 2507.4 | pushout | 1 | 864.77 | -0.35 | -0.12 | -0.01 | +0.04 |
| CLK min_pulse_width rise | residual | 2507.4 | value | 0 | 700.34 | -0.37 | -0.11 | -0.01 | -0.03 |
| CLK min_pulse_width rise | residual | 2507.4 | value | 1 | 864.77 | -0.35 | -0.12 | -0.01 | +0.04 |
| D hold_rising fall | corners | 158.0, 158.0 | pass_fail |  | -91.08 | -0.56 | -0.15 | -0.04 | -0.06 |
| D hold_rising fall | corners | 158.0, 158.0 | pushout |  | -36.63 | -0.70 | -0.25 | -0.03 | -0.01 |
| D hold_rising fall | corners | 158.0, 158.0 | value |  | -36.63 | -0.70 | -0.25 | -0.03 | -0.01 |
| D hold_rising fall | flat | 745.6, 10.0 | pass_fail |  | -367.51 | -2.25 | -1.05 |  | -0.06 |
| D hold_rising fall | flat | 745.6, 10.0 | pushout |  | -234.31 | +0.05 | -0.25 |  | -0.01 |
| D hold_rising fall | flat | 745.6, 10.0 | value |  | -234.31 | +0.05 | -0.25 |  | -0.01 |
| D hold_rising fall | residual | 2507.4, 158.0 | pass_fail |  | -642.85 | -1.34 | -0.40 | -0.05 | -0.01 |
| D hold_rising fall | residual | 2507.4, 158.0 | pushout |  | -410.09 | -0.79 | -0.40 | -0.05 | -0.01 |
| D hold_rising fall | residual | 2507.4, 158.0 | value |  | -410.09 | -0.79 | -0.40 | -0.05 | -0.01 |
| D hold_rising rise | corners | 158.0, 158.0 | pass_fail |  | -139.70 | -0.69 | -0.14 | -0.01 | +0.03 |
| D hold_rising rise | corners | 158.0, 158.0 | pushout |  | -84.57 | -2.69 | -0.74 | -0.11 | -0.02 |
| D hold_rising rise | corners | 158.0, 158.0 | value |  | -84.57 | -2.69 | -0.74 | -0.11 | -0.02 |
| D hold_rising rise | flat | 745.6, 10.0 | pass_fail |  | -365.55 | -1.40 | -0.86 |  | +0.00 |
| D hold_rising rise | flat | 745.6, 10.0 | pushout |  | -228.57 | -4.85 | -1.21 |  | +0.05 |
| D hold_rising rise | flat | 745.6, 10.0 | value |  | -228.57 | -4.85 | -1.21 |  | +0.05 |
| D hold_rising rise | residual | 2507.4, 158.0 | pass_fail |  | -590.47 | -1.00 | -0.28 |  | -0.02 |
| D hold_rising rise | residual | 2507.4, 158.0 | pushout |  | -370.68 | -8.35 | -2.13 |  | -0.07 |
| D hold_rising rise | residual | 2507.4, 158.0 | value |  | -370.68 | -8.35 | -2.13 |  | -0.07 |
| D setup_rising fall | corners | 158.0, 158.0 | pass_fail |  | 155.90 | +0.24 | +0.08 | +0.03 | +0.05 |
| D setup_rising fall | corners | 158.0, 158.0 | pushout |  | 195.04 | -0.16 | -0.07 | -0.02 | -0.00 |
| D setup_rising fall | corners | 158.0, 158.0 | value |  | 195.04 | -0.16 | -0.07 | -0.02 | -0.00 |
| D setup_rising fall | flat | 745.6, 10.0 | pass_fail |  | 450.21 | +1.60 | +0.81 | +0.15 | +0.03 |
| D setup_rising fall | flat | 745.6, 10.0 | pushout |  | 492.12 | +1.19 | +0.71 | +0.15 | +0.03 |
| D setup_rising fall | flat | 745.6, 10.0 | value |  | 492.12 | +1.19 | +0.71 | +0.15 | +0.03 |
| D setup_rising fall | residual | 2507.4, 158.0 | pass_fail |  | 766.38 | +0.77 | +0.15 | +0.01 | -0.01 |
| D setup_rising fall | residual | 2507.4, 158.0 | pushout |  | 814.78 | -0.43 | -0.15 | +0.01 | -0.01 |
| D setup_rising fall | residual | 2507.4, 158.0 | value |  | 814.78 | -0.43 | -0.15 | +0.01 | -0.01 |
| D setup_rising rise | corners | 158.0, 158.0 | pass_fail |  | 174.69 | +0.51 | +0.17 | +0.05 | +0.05 |
| D setup_rising rise | corners | 158.0, 158.0 | pushout |  | 214.72 | +0.16 | -0.03 | -0.00 | -0.00 |
| D setup_rising rise | corners | 158.0, 158.0 | value |  | 214.72 | +0.16 | -0.03 | -0.00 | -0.00 |
| D setup_rising rise | flat | 745.6, 10.0 | pass_fail |  | 420.29 | +1.06 | +0.75 | +0.12 | +0.04 |
| D setup_rising rise | flat | 745.6, 10.0 | pushout |  | 484.41 | +0.66 | +0.75 | +0.17 | +0.04 |
| D setup_rising rise | flat | 745.6, 10.0 | value |  | 484.41 | +0.66 | +0.75 | +0.17 | +0.04 |
| D setup_rising rise | residual | 2507.4, 158.0 | pass_fail |  | 678.80 | +0.45 | +0.08 | +0.02 | +0.00 |
| D setup_rising rise | residual | 2507.4, 158.0 | pushout |  | 775.98 | +0.05 | -0.02 | +0.02 | +0.00 |
| D setup_rising rise | residual | 2507.4, 158.0 | value |  | 775.98 | +0.05 | -0.02 | +0.02 | +0.00 |
| RESET_B min_pulse_width fall | corners | 158.0 | pass_fail |  | 218.47 | -0.61 | -0.15 | +0.01 | -0.01 |
| RESET_B min_pulse_width fall | corners | 158.0 | pushout |  | 230.18 | -0.86 | -0.30 | -0.04 | -0.01 |
| RESET_B min_pulse_width fall | corners | 158.0 | value |  | 230.18 | -0.86 | -0.30 | -0.04 | -0.01 |
| RESET_B min_pulse_width fall | flat | 745.6 | pass_fail |  | 459.20 | -0.21 | -0.08 | -0.01 | -0.01 |
| RESET_B min_pulse_width fall | flat | 745.6 | pushout |  | 514.40 | -0.51 | -0.13 | -0.01 | -0.01 |
| RESET_B min_pulse_width fall | flat | 745.6 | value |  | 514.40 | -0.51 | -0.13 | -0.01 | -0.01 |
| RESET_B min_pulse_width fall | residual | 2507.4 | pass_fail |  | 781.26 | -0.06 | +0.02 | +0.06 | -0.00 |
| RESET_B min_pulse_width fall | residual | 2507.4 | pushout |  | 903.60 | -0.56 | -0.18 | +0.01 | -0.00 |
| RESET_B min_pulse_width fall | residual | 2507.4 | value |  | 903.60 | -0.56 | -0.18 | +0.01 | -0.00 |
| RESET_B recovery_rising rise | corners | 158.0, 158.0 | pass_fail |  | 187.19 | +0.69 | +0.18 | +0.05 | +0.00 |
| RESET_B recovery_rising rise | corners | 158.0, 158.0 | pushout |  | 228.81 | +0.09 | -0.02 | -0.00 | +0.00 |
| RESET_B recovery_rising rise | corners | 158.0, 158.0 | value |  | 228.81 | +0.09 | -0.02 | -0.00 | +0.00 |
| RESET_B recovery_rising rise | flat | 745.6, 10.0 | pass_fail |  | 427.22 | +1.23 | +0.86 | +0.17 | +0.04 |
| RESET_B recovery_rising rise | flat | 745.6, 10.0 | pushout |  | 492.20 | +0.83 | +0.76 | +0.17 | +0.04 |
| RESET_B recovery_rising rise | flat | 745.6, 10.0 | value |  | 492.20 | +0.83 | +0.76 | +0.17 | +0.04 |
| RESET_B recovery_rising rise | residual | 2507.4, 158.0 | pass_fail |  | 723.36 | +0.45 | +0.16 | +0.01 | -0.00 |
| RESET_B recovery_rising rise | residual | 2507.4, 158.0 | pushout |  | 811.51 | +0.00 | -0.09 | +0.01 | -0.00 |
| RESET_B recovery_rising rise | residual | 2507.4, 158.0 | value |  | 811.51 | +0.00 | -0.09 | +0.01 | -0.00 |
| RESET_B removal_rising rise | corners | 158.0, 158.0 | pass_fail |  | -182.96 | -0.61 | -0.16 | -0.09 | -0.01 |
| RESET_B removal_rising rise | corners | 158.0, 158.0 | value |  | -182.96 | -0.61 | -0.16 | -0.09 | -0.01 |
| RESET_B removal_rising rise | flat | 745.6, 10.0 | pass_fail |  | -421.61 | -0.75 | -0.75 | -0.15 | +0.00 |
| RESET_B removal_rising rise | flat | 745.6, 10.0 | value |  | -421.61 | -0.75 | -0.75 | -0.15 | +0.00 |
| RESET_B removal_rising rise | residual | 2507.4, 158.0 | pass_fail |  | -719.62 | -0.45 | -0.15 | +0.00 | +0.00 |
| RESET_B removal_rising rise | residual | 2507.4, 158.0 | value |  | -719.62 | -0.45 | -0.15 | +0.00 | +0.00 |

## 3 Shift of every boundary with every device 9 nm longer

The shift is the value with every gate 9 nm longer less the nominal value, as a corner or a residual compares them. The reference shift is in ps, and each other column is that setting's shift less the reference shift, in ps.

| Family | Point | Criterion | Variant | Reference shift | present | step_5ps | step_2ps | step_1ps_reltol_1e-4 |
|---|---|---|---|---|---|---|---|---|
| CLK min_pulse_width fall | corners | pass_fail | 0 | +14.43 | -0.05 | +0.02 | +0.00 | +0.00 |
| CLK min_pulse_width fall | corners | pass_fail | 1 | +11.19 | -0.03 | +0.01 | +0.00 | +0.00 |
| CLK min_pulse_width fall | corners | pushout | 0 | +16.88 | -0.10 | -0.03 | +0.00 | +0.00 |
| CLK min_pulse_width fall | corners | pushout | 1 | +13.04 | +0.02 | +0.01 | +0.00 | +0.00 |
| CLK min_pulse_width fall | corners | value | 0 | +16.88 | -0.10 | -0.03 | +0.00 | +0.00 |
| CLK min_pulse_width fall | corners | value | 1 | +13.04 | +0.02 | +0.01 | +0.00 | +0.00 |
| CLK min_pulse_width fall | residual | pass_fail | 0 | +66.21 | +0.04 | -0.01 |  | +0.00 |
| CLK min_pulse_width fall | residual | pass_fail | 1 | +64.20 | -0.02 | -0.04 |  | -0.00 |
| CLK min_pulse_width fall | residual | pushout | 0 | +66.25 | +0.04 | +0.01 |  | +0.00 |
| CLK min_pulse_width fall | residual | pushout | 1 | +64.15 | +0.03 | +0.00 |  | -0.00 |
| CLK min_pulse_width fall | residual | value | 0 | +66.25 | +0.04 | +0.01 |  | +0.00 |
| CLK min_pulse_width fall | residual | value | 1 | +64.15 | +0.03 | +0.00 |  | -0.00 |
| CLK min_pulse_width rise | corners | pass_fail | 0 | +0.80 | +0.10 | +0.00 | +0.05 | +0.00 |
| CLK min_pulse_width rise | corners | pass_fail | 1 | +4.93 | +0.10 | +0.07 | +0.05 | +0.00 |
| CLK min_pulse_width rise | corners | pushout | 0 | -0.39 | -0.04 | +0.01 | +0.00 | +0.00 |
| CLK min_pulse_width rise | corners | pushout | 1 | +4.31 | +0.08 | +0.01 | +0.00 | +0.00 |
| CLK min_pulse_width rise | corners | value | 0 | -0.39 | -0.04 | +0.01 | +0.00 | +0.00 |
| CLK min_pulse_width rise | corners | value | 1 | +4.31 | +0.08 | +0.01 | +0.00 | +0.00 |
| CLK min_pulse_width rise | residual | pass_fail | 0 | -43.63 | +0.06 | +0.03 | +0.01 | +0.04 |
| CLK min_pulse_width rise | residual | pass_fail | 1 | -43.01 | +0.02 | +0.02 | -0.01 | +0.00 |
| CLK min_pulse_width rise | residual | pushout | 0 | -40.56 | -0.05 | +0.01 | +0.00 | +0.02 |
| CLK min_pulse_width rise | residual | pushout | 1 | -40.81 | -0.13 | -0.03 | -0.01 | -0.05 |
| CLK min_pulse_width rise | residual | value | 0 | -40.56 | -0.05 | +0.01 | +0.00 | +0.02 |
| CLK min_pulse_width rise | residual | value | 1 | -40.81 | -0.13 | -0.03 | -0.01 | -0.05 |
| D hold_rising fall | corners | pass_fail |  | -9.52 | +0.22 | +0.10 | +0.06 | +0.05 |
| D hold_rising fall | corners | pushout |  | -6.56 | -0.03 | +0.05 | +0.01 | +0.00 |
| D hold_rising fall | corners | value |  | -6.56 | -0.03 | +0.05 | +0.01 | +0.00 |
| D hold_rising fall | residual | pass_fail |  | -31.15 | +0.13 | +0.07 |  | +0.00 |
| D hold_rising fall | residual | pushout |  | -36.25 | -0.22 | +0.12 |  | +0.00 |
| D hold_rising fall | residual | value |  | -36.25 | -0.22 | +0.12 |  | +0.00 |
| D hold_rising rise | corners | pass_fail |  | -3.53 | +0.07 | -0.04 | -0.03 | +0.00 |
| D hold_rising rise | corners | pushout |  | -6.23 | +0.57 | +0.21 | +0.02 | +0.00 |
| D hold_rising rise | corners | value |  | -6.23 | +0.57 | +0.21 | +0.02 | +0.00 |
| D hold_rising rise | residual | pass_fail |  | +21.54 | +0.01 | +0.05 |  | +0.11 |
| D hold_rising rise | residual | pushout |  | +8.44 | +0.51 | +0.20 |  | +0.01 |
| D hold_rising rise | residual | value |  | +8.44 | +0.51 | +0.20 |  | +0.01 |
| D setup_rising fall | corners | pass_fail |  | +13.65 | -0.07 | -0.02 | -0.00 | -0.00 |
| D setup_rising fall | corners | pushout |  | +14.55 | -0.12 | -0.02 | -0.00 | -0.00 |
| D setup_rising fall | corners | value |  | +14.55 | -0.12 | -0.02 | -0.00 | -0.00 |
| D setup_rising fall | residual | pass_fail |  | +33.34 | -0.20 | -0.04 | -0.02 | +0.00 |
| D setup_rising fall | residual | pushout |  | +32.99 | +0.04 | +0.01 | +0.03 | +0.00 |
| D setup_rising fall | residual | value |  | +32.99 | +0.04 | +0.01 | +0.03 | +0.00 |
| D setup_rising rise | corners | pass_fail |  | +4.84 | -0.02 | -0.03 | -0.05 | -0.05 |
| D setup_rising rise | corners | pushout |  | +6.69 | -0.07 | +0.02 | +0.00 | +0.00 |
| D setup_rising rise | corners | value |  | +6.69 | -0.07 | +0.02 | +0.00 | +0.00 |
| D setup_rising rise | residual | pass_fail |  | -20.84 | -0.07 | -0.00 | -0.03 | -0.00 |
| D setup_rising rise | residual | pushout |  | -21.64 | -0.02 | -0.00 | +0.02 | -0.00 |
| D setup_rising rise | residual | value |  | -21.64 | -0.02 | -0.00 | +0.02 | -0.00 |
| RESET_B min_pulse_width fall | corners | pass_fail |  | +9.30 | +0.06 | +0.03 | +0.01 | +0.00 |
| RESET_B min_pulse_width fall | corners | pushout |  | +8.90 | +0.06 | +0.08 | +0.01 | +0.00 |
| RESET_B min_pulse_width fall | corners | value |  | +8.90 | +0.06 | +0.08 | +0.01 | +0.00 |
| RESET_B min_pulse_width fall | residual | pass_fail |  | +58.42 | +0.00 | -0.03 | -0.05 | +0.00 |
| RESET_B min_pulse_width fall | residual | pushout |  | +49.62 | +0.10 | +0.07 | +0.00 | +0.00 |
| RESET_B min_pulse_width fall | residual | value |  | +49.62 | +0.10 | +0.07 | +0.00 | +0.00 |
| RESET_B recovery_rising rise | corners | pass_fail |  | +4.60 | -0.02 | -0.04 | +0.00 | +0.05 |
| RESET_B recovery_rising rise | corners | pushout |  | +6.45 | +0.03 | +0.01 | +0.00 | +0.00 |
| RESET_B recovery_rising rise | corners | value |  | +6.45 | +0.03 | +0.01 | +0.00 | +0.00 |
| RESET_B recovery_rising rise | residual | pass_fail |  | -23.07 | -0.04 | -0.09 | +0.01 | +0.00 |
| RESET_B recovery_rising rise | residual | pushout |  | -22.92 | +0.01 | +0.06 | +0.01 | +0.00 |
| RESET_B recovery_rising rise | residual | value |  | -22.92 | +0.01 | +0.06 | +0.01 | +0.00 |
| RESET_B removal_rising rise | corners | pass_fail |  | -4.87 | +0.07 | +0.07 | +0.07 | +0.07 |
| RESET_B removal_rising rise | corners | value |  | -4.87 | +0.07 | +0.07 | +0.07 | +0.07 |
| RESET_B removal_rising rise | residual | pass_fail |  | +22.50 | +0.08 | +0.07 | +0.00 | +0.00 |
| RESET_B removal_rising rise | residual | value |  | +22.50 | +0.08 | +0.07 | +0.00 | +0.00 |

## 4 Delay at the pushout boundary

The delay of the worst output was measured at the pushout boundary and 0.1 ps past it. The predicted change is the search's own slope times 0.1 ps. A measured change far from the prediction, or of the other sign, is the solver's noise.

| Family | Point | Variant | Setting | Measured change (ps) | Predicted change (ps) |
|---|---|---|---|---|---|
| CLK min_pulse_width rise | corners | 1 | present | -0.372 | -0.375 |
| CLK min_pulse_width rise | corners | 0 | present | -0.135 | -0.136 |
| CLK min_pulse_width rise | residual | 1 | present | -0.071 | -0.067 |
| CLK min_pulse_width rise | residual | 0 | present | -0.080 | -0.081 |
| CLK min_pulse_width rise | flat | 1 | present | -0.120 | -0.120 |
| CLK min_pulse_width rise | flat | 0 | present | -0.080 | -0.079 |
| CLK min_pulse_width fall | corners | 1 | present | -0.136 | -0.137 |
| CLK min_pulse_width fall | corners | 0 | present | -0.204 | -0.206 |
| CLK min_pulse_width fall | residual | 1 | present | -3.793 | -3.627 |
| CLK min_pulse_width fall | residual | 0 | present | -9.596 | -9.836 |
| CLK min_pulse_width fall | flat | 1 | present | -0.717 | -0.719 |
| CLK min_pulse_width fall | flat | 0 | present | -2.687 | -2.990 |
| D setup_rising rise | corners |  | present | -0.088 | -0.089 |
| D setup_rising rise | residual |  | present | -0.042 | -0.042 |
| D setup_rising rise | flat |  | present | -0.053 | -0.054 |
| D setup_rising fall | corners |  | present | -0.155 | -0.156 |
| D setup_rising fall | residual |  | present | -0.083 | -0.084 |
| D setup_rising fall | flat |  | present | -0.100 | -0.093 |
| D hold_rising rise | corners |  | present | -0.046 | -0.046 |
| D hold_rising rise | residual |  | present | -0.013 | -0.013 |
| D hold_rising rise | flat |  | present | +0.026 | -0.017 |
| D hold_rising fall | corners |  | present | -0.097 | -0.097 |
| D hold_rising fall | residual |  | present | -0.014 | -0.014 |
| D hold_rising fall | flat |  | present | -0.022 | -0.022 |
| RESET_B recovery_rising rise | corners |  | present | -0.090 | -0.090 |
| RESET_B recovery_rising rise | residual |  | present | -0.049 | -0.049 |
| RESET_B recovery_rising rise | flat |  | present | -0.083 | -0.078 |
| RESET_B min_pulse_width fall | corners |  | present | -0.405 | -0.410 |
| RESET_B min_pulse_width fall | residual |  | present | -0.080 | -0.083 |
| RESET_B min_pulse_width fall | flat |  | present | -0.108 | -0.107 |
| CLK min_pulse_width rise | corners | 1 | step_5ps | -0.374 | -0.376 |
| CLK min_pulse_width rise | corners | 0 | step_5ps | -0.138 | -0.139 |
| CLK min_pulse_width rise | residual | 1 | step_5ps | -0.076 | -0.074 |
| CLK min_pulse_width rise | residual | 0 | step_5ps | -0.076 | -0.078 |
| CLK min_pulse_width rise | flat | 1 | step_5ps | -0.118 | -0.115 |
| CLK min_pulse_width rise | flat | 0 | step_5ps | -0.079 | -0.080 |
| CLK min_pulse_width fall | corners | 1 | step_5ps | -0.137 | -0.138 |
| CLK min_pulse_width fall | corners | 0 | step_5ps | -0.202 | -0.212 |
| CLK min_pulse_width fall | residual | 1 | step_5ps | -3.624 | -3.915 |
| CLK min_pulse_width fall | residual | 0 | step_5ps | -9.789 | -9.644 |
| CLK min_pulse_width fall | flat | 1 | step_5ps | -0.711 | -0.709 |
| CLK min_pulse_width fall | flat | 0 | step_5ps | -2.768 | -2.891 |
| D setup_rising rise | corners |  | step_5ps | -0.089 | -0.089 |
| D setup_rising rise | residual |  | step_5ps | -0.042 | -0.042 |
| D setup_rising rise | flat |  | step_5ps | -0.057 | -0.054 |
| D setup_rising fall | corners |  | step_5ps | -0.154 | -0.156 |
| D setup_rising fall | residual |  | step_5ps | -0.071 | -0.082 |
| D setup_rising fall | flat |  | step_5ps | -0.105 | -0.106 |
| D hold_rising rise | corners |  | step_5ps | -0.045 | -0.045 |
| D hold_rising rise | residual |  | step_5ps | -0.013 | -0.013 |
| D hold_rising rise | flat |  | step_5ps | -0.014 | -0.017 |
| D hold_rising fall | corners |  | step_5ps | -0.102 | -0.102 |
| D hold_rising fall | residual |  | step_5ps | -0.014 | -0.014 |
| D hold_rising fall | flat |  | step_5ps | +0.054 | -0.154 |
| RESET_B recovery_rising rise | corners |  | step_5ps | -0.089 | -0.089 |
| RESET_B recovery_rising rise | residual |  | step_5ps | -0.049 | -0.049 |
| RESET_B recovery_rising rise | flat |  | step_5ps | -0.054 | -0.054 |
| RESET_B min_pulse_width fall | corners |  | step_5ps | -0.425 | -0.433 |
| RESET_B min_pulse_width fall | residual |  | step_5ps | -0.070 | -0.081 |
| RESET_B min_pulse_width fall | flat |  | step_5ps | -0.106 | -0.108 |
| CLK min_pulse_width rise | corners | 1 | step_2ps | -0.377 | -0.387 |
| CLK min_pulse_width rise | corners | 0 | step_2ps | -0.137 | -0.138 |
| CLK min_pulse_width rise | residual | 1 | step_2ps | -0.075 | -0.068 |
| CLK min_pulse_width rise | residual | 0 | step_2ps | -0.077 | -0.079 |
| CLK min_pulse_width rise | flat | 1 | step_2ps | -0.114 | -0.116 |
| CLK min_pulse_width rise | flat | 0 | step_2ps | -0.080 | -0.081 |
| CLK min_pulse_width fall | corners | 1 | step_2ps | -0.137 | -0.138 |
| CLK min_pulse_width fall | corners | 0 | step_2ps | -0.207 | -0.207 |
| CLK min_pulse_width fall | flat | 1 | step_2ps | -0.697 | -0.743 |
| CLK min_pulse_width fall | flat | 0 | step_2ps | -2.789 | -2.872 |
| D setup_rising rise | corners |  | step_2ps | -0.089 | -0.089 |
| D setup_rising rise | residual |  | step_2ps | -0.042 | -0.042 |
| D setup_rising rise | flat |  | step_2ps | -0.053 | -0.053 |
| D setup_rising fall | corners |  | step_2ps | -0.157 | -0.154 |
| D setup_rising fall | residual |  | step_2ps | -0.080 | -0.081 |
| D setup_rising fall | flat |  | step_2ps | -0.104 | -0.105 |
| D hold_rising rise | corners |  | step_2ps | -0.044 | -0.045 |
| D hold_rising fall | corners |  | step_2ps | -0.102 | -0.102 |
| D hold_rising fall | residual |  | step_2ps | -0.014 | -0.014 |
| RESET_B recovery_rising rise | corners |  | step_2ps | -0.088 | -0.089 |
| RESET_B recovery_rising rise | residual |  | step_2ps | -0.049 | -0.049 |
| RESET_B recovery_rising rise | flat |  | step_2ps | -0.054 | -0.054 |
| RESET_B min_pulse_width fall | corners |  | step_2ps | -0.411 | -0.412 |
| RESET_B min_pulse_width fall | residual |  | step_2ps | -0.076 | -0.074 |
| RESET_B min_pulse_width fall | flat |  | step_2ps | -0.107 | -0.105 |
| CLK min_pulse_width rise | corners | 1 | step_1ps_reltol_1e-4 | -0.379 | -0.386 |
| CLK min_pulse_width rise | corners | 0 | step_1ps_reltol_1e-4 | -0.137 | -0.138 |
| CLK min_pulse_width rise | residual | 1 | step_1ps_reltol_1e-4 | -0.073 | -0.075 |
| CLK min_pulse_width rise | residual | 0 | step_1ps_reltol_1e-4 | -0.077 | -0.077 |
| CLK min_pulse_width rise | flat | 1 | step_1ps_reltol_1e-4 | -0.117 | -0.117 |
| CLK min_pulse_width rise | flat | 0 | step_1ps_reltol_1e-4 | -0.082 | -0.080 |
| CLK min_pulse_width fall | corners | 1 | step_1ps_reltol_1e-4 | -0.137 | -0.138 |
| CLK min_pulse_width fall | corners | 0 | step_1ps_reltol_1e-4 | -0.207 | -0.209 |
| CLK min_pulse_width fall | residual | 1 | step_1ps_reltol_1e-4 | -3.611 | -3.881 |
| CLK min_pulse_width fall | residual | 0 | step_1ps_reltol_1e-4 | -9.686 | -9.949 |
| CLK min_pulse_width fall | flat | 1 | step_1ps_reltol_1e-4 | -0.702 | -0.716 |
| CLK min_pulse_width fall | flat | 0 | step_1ps_reltol_1e-4 | -2.788 | -2.866 |
| D setup_rising rise | corners |  | step_1ps_reltol_1e-4 | -0.089 | -0.089 |
| D setup_rising rise | residual |  | step_1ps_reltol_1e-4 | -0.042 | -0.042 |
| D setup_rising rise | flat |  | step_1ps_reltol_1e-4 | -0.053 | -0.054 |
| D setup_rising fall | corners |  | step_1ps_reltol_1e-4 | -0.155 | -0.155 |
| D setup_rising fall | residual |  | step_1ps_reltol_1e-4 | -0.080 | -0.080 |
| D setup_rising fall | flat |  | step_1ps_reltol_1e-4 | -0.104 | -0.105 |
| D hold_rising rise | corners |  | step_1ps_reltol_1e-4 | -0.044 | -0.044 |
| D hold_rising rise | residual |  | step_1ps_reltol_1e-4 | -0.013 | -0.013 |
| D hold_rising rise | flat |  | step_1ps_reltol_1e-4 | -0.017 | -0.016 |
| D hold_rising fall | corners |  | step_1ps_reltol_1e-4 | -0.101 | -0.102 |
| D hold_rising fall | residual |  | step_1ps_reltol_1e-4 | -0.014 | -0.014 |
| D hold_rising fall | flat |  | step_1ps_reltol_1e-4 | -0.023 | -0.023 |
| RESET_B recovery_rising rise | corners |  | step_1ps_reltol_1e-4 | -0.088 | -0.089 |
| RESET_B recovery_rising rise | residual |  | step_1ps_reltol_1e-4 | -0.049 | -0.049 |
| RESET_B recovery_rising rise | flat |  | step_1ps_reltol_1e-4 | -0.054 | -0.054 |
| RESET_B min_pulse_width fall | corners |  | step_1ps_reltol_1e-4 | -0.410 | -0.411 |
| RESET_B min_pulse_width fall | residual |  | step_1ps_reltol_1e-4 | -0.076 | -0.075 |
| RESET_B min_pulse_width fall | flat |  | step_1ps_reltol_1e-4 | -0.107 | -0.107 |
| CLK min_pulse_width rise | corners | 1 | step_0p5ps_reltol_1e-5 | -0.379 | -0.386 |
| CLK min_pulse_width rise | corners | 0 | step_0p5ps_reltol_1e-5 | -0.137 | -0.138 |
| CLK min_pulse_width rise | residual | 1 | step_0p5ps_reltol_1e-5 | -0.073 | -0.074 |
| CLK min_pulse_width rise | residual | 0 | step_0p5ps_reltol_1e-5 | -0.077 | -0.073 |
| CLK min_pulse_width rise | flat | 1 | step_0p5ps_reltol_1e-5 | -0.117 | -0.115 |
| CLK min_pulse_width rise | flat | 0 | step_0p5ps_reltol_1e-5 | -0.080 | -0.081 |
| CLK min_pulse_width fall | corners | 1 | step_0p5ps_reltol_1e-5 | -0.137 | -0.138 |
| CLK min_pulse_width fall | corners | 0 | step_0p5ps_reltol_1e-5 | -0.207 | -0.207 |
| CLK min_pulse_width fall | residual | 1 | step_0p5ps_reltol_1e-5 | -3.608 | -3.902 |
| CLK min_pulse_width fall | residual | 0 | step_0p5ps_reltol_1e-5 | -9.679 | -10.916 |
| CLK min_pulse_width fall | flat | 1 | step_0p5ps_reltol_1e-5 | -0.702 | -0.721 |
| CLK min_pulse_width fall | flat | 0 | step_0p5ps_reltol_1e-5 | -2.788 | -2.866 |
| D setup_rising rise | corners |  | step_0p5ps_reltol_1e-5 | -0.089 | -0.089 |
| D setup_rising rise | residual |  | step_0p5ps_reltol_1e-5 | -0.042 | -0.043 |
| D setup_rising rise | flat |  | step_0p5ps_reltol_1e-5 | -0.054 | -0.054 |
| D setup_rising fall | corners |  | step_0p5ps_reltol_1e-5 | -0.155 | -0.155 |
| D setup_rising fall | residual |  | step_0p5ps_reltol_1e-5 | -0.080 | -0.080 |
| D setup_rising fall | flat |  | step_0p5ps_reltol_1e-5 | -0.104 | -0.105 |
| D hold_rising rise | corners |  | step_0p5ps_reltol_1e-5 | -0.044 | -0.044 |
| D hold_rising rise | residual |  | step_0p5ps_reltol_1e-5 | -0.013 | -0.013 |
| D hold_rising rise | flat |  | step_0p5ps_reltol_1e-5 | -0.017 | -0.017 |
| D hold_rising fall | corners |  | step_0p5ps_reltol_1e-5 | -0.102 | -0.102 |
| D hold_rising fall | residual |  | step_0p5ps_reltol_1e-5 | -0.014 | -0.014 |
| D hold_rising fall | flat |  | step_0p5ps_reltol_1e-5 | -0.023 | -0.023 |
| RESET_B recovery_rising rise | corners |  | step_0p5ps_reltol_1e-5 | -0.088 | -0.089 |
| RESET_B recovery_rising rise | residual |  | step_0p5ps_reltol_1e-5 | -0.049 | -0.049 |
| RESET_B recovery_rising rise | flat |  | step_0p5ps_reltol_1e-5 | -0.054 | -0.054 |
| RESET_B min_pulse_width fall | corners |  | step_0p5ps_reltol_1e-5 | -0.410 | -0.416 |
| RESET_B min_pulse_width fall | residual |  | step_0p5ps_reltol_1e-5 | -0.076 | -0.076 |
| RESET_B min_pulse_width fall | flat |  | step_0p5ps_reltol_1e-5 | -0.110 | -0.109 |

## 5 Settings chosen

Each kind of deck takes the cheapest setting that meets its target, judged on the value that the Liberty holds, the larger of the two criteria. Nominal decks must keep every value within 0.25 of its unseen-point bound (5 % or 2 ps, the larger) of the reference value, so that the written tables are small against that bound. Corner decks must keep every 9 nm shift at the corners' slew pair within 0.1 ps of the reference shift. Residual decks must do the same for setup and hold, the checks that the residual studies, at the corners' pair and the residual's second point. The worst figure is a share of the bound for nominal decks and a shift error in ps for the others.

| Deck kind | Setting | Worst figure |
|---|---|---|
| nominal | step_5ps | 0.17 |
| corners | step_2ps | 0.07 |
| residual | step_1ps_reltol_1e-4 | 0.01 |

## 6 Budget

The table below gives the CI steps that run these decks, with their transients from spec/method.toml [budget] or the plan, at the measured CPU-seconds of each kind's chosen setting on 2 cores. The present setting is shown for comparison.

| Step | Deck kind | Transients | Minutes at the present setting | Minutes at the chosen setting |
|---|---|---|---|---|
| sample of sg13g2_dfrbp_1 with its unseen points | nominal | 1315 | 5.7 | 9.7 |
| spot points of sg13g2_sdfbbp_1 and sg13g2_slgcp_1 | nominal | 404 | 1.7 | 3.0 |
| corners of sg13g2_dfrbp_1 at one arc and the slew pair | corners | 450 | 1.9 | 6.5 |
| Monte Carlo and sensitivity decks at the nominal vertex | residual | 400 | 1.7 | 11.9 |
| total | | | 11.1 | 31.1 |

## 7 Searches without a value

These searches gave no value and are not in the tables above.

| Family | Point | Setting | Netlist | Variant | Cause |
|---|---|---|---|---|---|
| CLK min_pulse_width fall | residual | step_2ps | nominal | 1 | CLK pulse: ngspice log holds 'Timestep too small' |
| CLK min_pulse_width fall | residual | step_2ps | nominal | 0 | CLK pulse: ngspice log holds 'Timestep too small' |
| D hold_rising rise | residual | step_2ps | nominal |  | D hold: ngspice log holds 'Timestep too small' |
| D hold_rising rise | flat | step_2ps | nominal |  | D hold: ngspice log holds 'Timestep too small' |
| D hold_rising fall | flat | step_2ps | nominal |  | D hold: ngspice log holds 'Timestep too small' |
| CLK min_pulse_width fall | residual | step_2ps | longer_9nm | 1 | CLK pulse: ngspice log holds 'Timestep too small' |
| CLK min_pulse_width fall | residual | step_2ps | longer_9nm | 0 | CLK pulse: ngspice log holds 'Timestep too small' |
| D hold_rising rise | residual | step_2ps | longer_9nm |  | D hold: ngspice log holds 'Timestep too small' |
| D hold_rising fall | residual | step_2ps | longer_9nm |  | D hold: ngspice log holds 'Timestep too small' |

## 8 Session engine and the quiet stretch

The entries above at the corners' slew pair, the residual's second point and the flat entry ran once with the batch engine and once with the session engine, side by side, in `python -m jigsaw cost sg13g2_dfrbp_1 --precision` (rows in `reports/cost.csv`). The session engine runs the stretch that every probe of a search shares once, up to the last time point before the search's last shared corner (a point that ngspice placed a rounding error short of the corner counts as the corner), holds the transient there and forks every probe from that state, so a probe keeps the time points and the solver's history of its own full run. A probe whose outputs must stay put ends once an output leaves its band, and a deck that the session stops on a time step too small runs once more as the batch engine runs it. Both engines round every probe's offset to one grid. The table below gives, for each kind of deck options, the searches, the CPU ratio of the two engines and the largest change of any value.

| Options | Searches | Ratio | Largest change (ps) | Without a value |
|---|---|---|---|---|
| nominal | 27 | 0.553 | 0.0000 | 0 |
| corners | 27 | 0.631 | 0.0000 | 4 |
| residual | 27 | 0.647 | 0.0000 | 0 |

A start from the stored node voltages through `.ic` was run once, outside the project's commands, on one D setup probe of sg13g2_dfrbp_1 at 158 ps slews before the session engine was built. It moved the clock-to-Q delay by 0.04 ps with the state stored at 2.5 ns and by 0.19 ps at 3.2 ns, because the restart sets its own time points, so it is not used.
