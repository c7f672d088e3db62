# Discovered arcs against the kit's

Made by `python -m jigsaw arcs sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_slgcp_1 --report reports/arcs_vs_kit.md` from the discovery records of `python -m jigsaw discover`, which ran 18 ngspice transients on the kit's plain netlists at slow_1p08V_125C. The kit's slow_1p08V_125C Liberty was read in place for its arcs alone.

## 1 Pin classes

Each input below took the first class whose experiment it fitted.

| Cell | Pin | Class | Group | Next state | Transients |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | edge clock, rising | ff | `D` | 3 |
| sg13g2_dfrbp_1 | D | data | ff | `D` | 3 |
| sg13g2_dfrbp_1 | RESET_B | asynchronous, active low, forces Q=0, Q_N=1 | ff | `D` | 3 |
| sg13g2_dfrbp_2 | CLK | edge clock, rising | ff | `D` | 3 |
| sg13g2_dfrbp_2 | D | data | ff | `D` | 3 |
| sg13g2_dfrbp_2 | RESET_B | asynchronous, active low, forces Q=0, Q_N=1 | ff | `D` | 3 |
| sg13g2_sdfbbp_1 | CLK | edge clock, rising | ff | `(SCD&SCE)\|(D&!SCE)` | 3 |
| sg13g2_sdfbbp_1 | D | data | ff | `(SCD&SCE)\|(D&!SCE)` | 3 |
| sg13g2_sdfbbp_1 | RESET_B | asynchronous, active low, forces Q=0, Q_N=1 | ff | `(SCD&SCE)\|(D&!SCE)` | 3 |
| sg13g2_sdfbbp_1 | SCD | data | ff | `(SCD&SCE)\|(D&!SCE)` | 3 |
| sg13g2_sdfbbp_1 | SCE | scan select | ff | `(SCD&SCE)\|(D&!SCE)` | 3 |
| sg13g2_sdfbbp_1 | SET_B | asynchronous, active low, forces Q=1, Q_N=0 | ff | `(SCD&SCE)\|(D&!SCE)` | 3 |
| sg13g2_dlhq_1 | D | data | latch | `D` | 3 |
| sg13g2_dlhq_1 | GATE | level enable, open high | latch | `D` | 3 |
| sg13g2_dllrq_1 | D | data | latch | `D` | 3 |
| sg13g2_dllrq_1 | GATE_N | level enable, open low | latch | `D` | 3 |
| sg13g2_dllrq_1 | RESET_B | asynchronous, active low, forces Q=0 | latch | `D` | 3 |
| sg13g2_slgcp_1 | CLK | gated clock, open high | statetable | `GATE\|SCE` | 3 |
| sg13g2_slgcp_1 | GATE | data | statetable | `GATE\|SCE` | 3 |
| sg13g2_slgcp_1 | SCE | data | statetable | `GATE\|SCE` | 3 |

Inputs that the function treats alike are told apart by name only:

- sg13g2_sdfbbp_1: D and SCD enter the next state alike through the multiplexer that SCE selects, and SCD is taken as the scan input by its name
- sg13g2_slgcp_1: GATE and SCE enter the latch alike, and SCE is taken as the test pin by its name

## 2 Arc counts

An arc is compared by pin, related pin, timing type, timing sense and when.

| Cell | Own arcs | Kit arcs | Equal |
|---|---|---|---|
| sg13g2_dfrbp_1 | 16 | 10 | 8 |
| sg13g2_dfrbp_2 | 16 | 10 | 8 |
| sg13g2_sdfbbp_1 | 81 | 23 | 13 |
| sg13g2_dlhq_1 | 5 | 5 | 5 |
| sg13g2_dllrq_1 | 12 | 10 | 9 |
| sg13g2_slgcp_1 | 6 | 6 | 6 |

## 3 Differences

Every difference is listed. An explained one carries the reason from `spec/kit_arc_differences.toml`.

| Cell | Difference | Pin | Related pin | Timing type | Kit | Own | Reason |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | split arc | Q | RESET_B | clear | positive_unate | positive_unate, when !CLK&!D|!CLK&D|CLK&!D|CLK&D | A clear or preset is written as one arc for each side state that discovery finds, with the state's levels as its when, where the kit writes one arc with no when. The clock and data levels decide which latches the pin must force and over which path the force reaches the output, and the slowest state changes along the table, which a single table cannot follow. |
| sg13g2_dfrbp_1 | split arc | Q_N | RESET_B | preset | negative_unate | negative_unate, when !CLK&!D|!CLK&D|CLK&!D|CLK&D | A clear or preset is written as one arc for each side state that discovery finds, with the state's levels as its when, where the kit writes one arc with no when. The clock and data levels decide which latches the pin must force and over which path the force reaches the output, and the slowest state changes along the table, which a single table cannot follow. |
| sg13g2_dfrbp_2 | split arc | Q | RESET_B | clear | positive_unate | positive_unate, when !CLK&!D|!CLK&D|CLK&!D|CLK&D | A clear or preset is written as one arc for each side state that discovery finds, with the state's levels as its when, where the kit writes one arc with no when. The clock and data levels decide which latches the pin must force and over which path the force reaches the output, and the slowest state changes along the table, which a single table cannot follow. |
| sg13g2_dfrbp_2 | split arc | Q_N | RESET_B | preset | negative_unate | negative_unate, when !CLK&!D|!CLK&D|CLK&!D|CLK&D | A clear or preset is written as one arc for each side state that discovery finds, with the state's levels as its when, where the kit writes one arc with no when. The clock and data levels decide which latches the pin must force and over which path the force reaches the output, and the slowest state changes along the table, which a single table cannot follow. |
| sg13g2_sdfbbp_1 | wrong when | D | CLK | hold_rising | no sense | no sense, when !SCE | D decides the captured value only while SCE is low, as the discovery transients show, so its check carries when !SCE. The kit writes the check with no when. |
| sg13g2_sdfbbp_1 | wrong when | D | CLK | setup_rising | no sense | no sense, when !SCE | D decides the captured value only while SCE is low, as the discovery transients show, so its check carries when !SCE. The kit writes the check with no when. |
| sg13g2_sdfbbp_1 | missing arc | Q | CLK | rising_edge | non_unate, when SCE | absent | The kit repeats CLK to Q for SCE high. Discovery sees CLK move Q at both levels of SCE, so one arc with no when is written, at its slowest side state. |
| sg13g2_sdfbbp_1 | split arc | Q | RESET_B | clear | positive_unate | positive_unate, when !CLK&!D&!SCD&!SCE&SET_B|!CLK&!D&!SCD&SCE&SET_B|!CLK&!D&SCD&!SCE&SET_B|!CLK&!D&SCD&SCE&SET_B|!CLK&D&!SCD&!SCE&SET_B|!CLK&D&!SCD&SCE&SET_B|!CLK&D&SCD&!SCE&SET_B|!CLK&D&SCD&SCE&SET_B|CLK&!D&!SCD&!SCE&SET_B|CLK&!D&!SCD&SCE&SET_B|CLK&!D&SCD&!SCE&SET_B|CLK&!D&SCD&SCE&SET_B|CLK&D&!SCD&!SCE&SET_B|CLK&D&!SCD&SCE&SET_B|CLK&D&SCD&!SCE&SET_B|CLK&D&SCD&SCE&SET_B | A clear or preset is written as one arc for each side state that discovery finds, with the state's levels as its when, where the kit writes one arc with no when. The clock and data levels decide which latches the pin must force and over which path the force reaches the output, and the slowest state changes along the table, which a single table cannot follow. |
| sg13g2_sdfbbp_1 | split arc | Q | SET_B | preset | negative_unate | negative_unate, when !CLK&!D&RESET_B&!SCD&!SCE|!CLK&!D&RESET_B&!SCD&SCE|!CLK&!D&RESET_B&SCD&!SCE|!CLK&!D&RESET_B&SCD&SCE|!CLK&D&RESET_B&!SCD&!SCE|!CLK&D&RESET_B&!SCD&SCE|!CLK&D&RESET_B&SCD&!SCE|!CLK&D&RESET_B&SCD&SCE|CLK&!D&RESET_B&!SCD&!SCE|CLK&!D&RESET_B&!SCD&SCE|CLK&!D&RESET_B&SCD&!SCE|CLK&!D&RESET_B&SCD&SCE|CLK&D&RESET_B&!SCD&!SCE|CLK&D&RESET_B&!SCD&SCE|CLK&D&RESET_B&SCD&!SCE|CLK&D&RESET_B&SCD&SCE | A clear or preset is written as one arc for each side state that discovery finds, with the state's levels as its when, where the kit writes one arc with no when. The clock and data levels decide which latches the pin must force and over which path the force reaches the output, and the slowest state changes along the table, which a single table cannot follow. |
| sg13g2_sdfbbp_1 | missing arc | Q_N | CLK | rising_edge | non_unate, when SCE | absent | The kit repeats CLK to Q_N for SCE high. Discovery sees CLK move Q_N at both levels of SCE, so one arc with no when is written, at its slowest side state. |
| sg13g2_sdfbbp_1 | split arc | Q_N | RESET_B | preset | negative_unate | negative_unate, when !CLK&!D&!SCD&!SCE&SET_B|!CLK&!D&!SCD&SCE&SET_B|!CLK&!D&SCD&!SCE&SET_B|!CLK&!D&SCD&SCE&SET_B|!CLK&D&!SCD&!SCE&SET_B|!CLK&D&!SCD&SCE&SET_B|!CLK&D&SCD&!SCE&SET_B|!CLK&D&SCD&SCE&SET_B|CLK&!D&!SCD&!SCE&SET_B|CLK&!D&!SCD&SCE&SET_B|CLK&!D&SCD&!SCE&SET_B|CLK&!D&SCD&SCE&SET_B|CLK&D&!SCD&!SCE&SET_B|CLK&D&!SCD&SCE&SET_B|CLK&D&SCD&!SCE&SET_B|CLK&D&SCD&SCE&SET_B | A clear or preset is written as one arc for each side state that discovery finds, with the state's levels as its when, where the kit writes one arc with no when. The clock and data levels decide which latches the pin must force and over which path the force reaches the output, and the slowest state changes along the table, which a single table cannot follow. |
| sg13g2_sdfbbp_1 | split arc | Q_N | SET_B | clear | positive_unate | positive_unate, when !CLK&!D&RESET_B&!SCD&!SCE|!CLK&!D&RESET_B&!SCD&SCE|!CLK&!D&RESET_B&SCD&!SCE|!CLK&!D&RESET_B&SCD&SCE|!CLK&D&RESET_B&!SCD&!SCE|!CLK&D&RESET_B&!SCD&SCE|!CLK&D&RESET_B&SCD&!SCE|!CLK&D&RESET_B&SCD&SCE|CLK&!D&RESET_B&!SCD&!SCE|CLK&!D&RESET_B&!SCD&SCE|CLK&!D&RESET_B&SCD&!SCE|CLK&!D&RESET_B&SCD&SCE|CLK&D&RESET_B&!SCD&!SCE|CLK&D&RESET_B&!SCD&SCE|CLK&D&RESET_B&SCD&!SCE|CLK&D&RESET_B&SCD&SCE | A clear or preset is written as one arc for each side state that discovery finds, with the state's levels as its when, where the kit writes one arc with no when. The clock and data levels decide which latches the pin must force and over which path the force reaches the output, and the slowest state changes along the table, which a single table cannot follow. |
| sg13g2_sdfbbp_1 | wrong when | SCD | CLK | hold_rising | no sense | no sense, when SCE | SCD decides the captured value only while SCE is high, as the discovery transients show, so its check carries when SCE. The kit writes the check with no when. |
| sg13g2_sdfbbp_1 | wrong when | SCD | CLK | setup_rising | no sense | no sense, when SCE | SCD decides the captured value only while SCE is high, as the discovery transients show, so its check carries when SCE. The kit writes the check with no when. |
| sg13g2_dllrq_1 | split arc | Q | RESET_B | clear | positive_unate | positive_unate, when !D&GATE_N|D&!GATE_N|D&GATE_N | A clear or preset is written as one arc for each side state that discovery finds, with the state's levels as its when, where the kit writes one arc with no when. The clock and data levels decide which latches the pin must force and over which path the force reaches the output, and the slowest state changes along the table, which a single table cannot follow. |
