# Constraint searches of sg13g2_dfrbp_1 before and after the search change

The figures below come from two runs of `python -m jigsaw library sg13g2_dfrbp_1` on 8 cores. The earlier one used decks with a relaxed and a restoring cycle before the test edge and searched pass-fail before pushout. The later one, whose report is `reports/sg13g2_dfrbp_1.md`, measures the relaxed delay once per entry in its own deck and searches pushout first from the predicted boundary.

| Figure | Earlier build | Later build | Target |
|---|---|---|---|
| Wall time | 39.0 minutes | 21.4 minutes | 15 minutes |
| Transients | 17,827 | 14,399 | |
| Transients an entry, setup, hold and recovery | 15.8 to 17.0 | 12.5 to 14.4 | 11 |
| Transients an entry, removal (pass-fail only) | 10.5 | 10.1 | 11 |
| Tables left out after unseen points | none | none | none |

The earlier build's report gave counts per criterion (7.9 to 8.5 for the checks with both criteria), so they are doubled here; its relaxed cycles ran inside each probe and add no transient. The later build does not meet either cost target, and both stand on `signoff/pending` (`project:cost:entry_transients`, `project:cost:build_minutes`).

## 1 Changes above 0.5 ps

Section 2 of `reports/sg13g2_dfrbp_1.md` compares every constraint table with the earlier build at their common index points. The changes above 0.5 ps are explained below.

| Table | Largest change (ps) | Cause |
|---|---|---|
| RESET_B recovery_rising rise | 3.14 | The earlier deck released RESET_B after a capture cycle and a short reassertion, which needs a 4.4 ps earlier release than RESET_B held from the operating point (section 3 of the report). Recovery is now searched from the operating point, the later of the two. |
| RESET_B removal_rising rise | 5.98 | The same history moves removal by 4.2 ps the other way. Removal keeps a preceding capture cycle, now with RESET_B reasserted after the clock has settled instead of during its falling ramp. |
| RESET_B min_pulse_width fall | 7.42 | The earlier deck started the clear pulse 16.7 ps after the clock's falling edge crossed 50 %, so the two ramps overlapped. The pulse now starts 0.75 ns after the clock returns low, which needs a wider pulse. |
| CLK min_pulse_width fall | 0.68 | At 2.5 ns slew the earlier deck ran a wide pulse and a restoring cycle before the test pulse; the change is 0.1 % of the 664 ps width. |

Setup and hold moved by at most 0.36 ps, and a capture cycle before the start state moves them by less than 0.01 ps (section 3 of the report).
