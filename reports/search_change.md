# Constraint searches of sg13g2_dfrbp_1 before and after the search changes

The figures below come from runs of `python -m jigsaw library sg13g2_dfrbp_1` on 8 cores. The 39.0-minute build used decks with a relaxed and a restoring cycle before the test edge and searched pass-fail before pushout; its criteria are kept in `reports/baseline/sg13g2_dfrbp_1_constraints.csv`. The 21.4-minute build measured the relaxed delay once per entry in its own deck and searched pushout first from the predicted boundary. The builds after it add a Newton first step from the nearest entry's slope, secant probes aimed just past their estimate, a pass-fail step of 0.2 ps doubling, the logarithmic law of the delay next to the pass-fail boundary with the table's median time constant, the unseen points of each family run as soon as it is refined, and each stored value of a clock pulse width searched from its own neighbours. The final build adds guards that the latch tables needed: a secant or logarithmic law from delays still within the solver's noise of the relaxed one is not used, an offset tighter than the deck holds is a failing probe, and a pass-fail law that puts the boundary against the failing end of a wide bracket gives way to halving. The committed library, criteria file and `reports/sg13g2_dfrbp_1.md` come from the final build.

| Figure | 39.0-minute build | 21.4-minute build | 15.2-minute build | 17.1-minute build | Final build | Target |
|---|---|---|---|---|---|---|
| Wall time | 39.0 minutes | 21.4 minutes | 15.2 minutes | 17.1 minutes | 16.2 minutes | 15 minutes |
| Transients | 17,827 | 14,399 | 12,305 | 12,016 | 12,241 | |
| Transients an entry, all constraint tables | | | 11.25 | 10.98 | 11.23 | 11 |
| Transients an entry, setup, hold and recovery | 15.8 to 17.0 | 12.5 to 14.4 | 10.2 to 11.9 | 10.1 to 11.7 | 10.5 to 12.3 | |
| Transients an entry, removal (pass-fail only) | 10.5 | 10.1 | 9.9 | 9.9 | 9.9 | |
| Transients an entry, clock pulse widths (two searches) | | 33.6 to 35.5 | 25.6 to 29.6 | 24.5 to 28.5 | 24.1 to 27.3 | |
| Tables left out after unseen points | none | none | none | none | none | none |

The 39.0-minute build's report gave counts per criterion (7.9 to 8.5 for the checks with both criteria), so they are doubled here; its relaxed cycles ran inside each probe and add no transient. The figure over all constraint tables, transients over distinct points, was first reported by the build after the 21.4-minute one. The 17.1-minute build met the transient target and the final build, whose guards cost probes, misses it by 0.23; neither meets the wall-time one. With fewer transients the 17.1-minute build took 1.9 minutes longer than the build before it, 130.7 CPU-minutes against 114.5, so the time a transient takes varies by about 15 % from run to run on this machine. Each ngspice run spends about 0.28 s reading the model library and setting up the circuit before its transient of about 0.3 s, which the wall time carries for every probe. These builds ran with the batch engine. The build of `python -m jigsaw library sg13g2_dfrbp_1` with the session engine on 8 cores, whose report is `reports/sg13g2_dfrbp_1.md`, ran 10.82 transients an entry and meets the transient target; it took 20.3 minutes, so the wall-time target stays on `signoff/pending` (`project:cost:build_minutes`).

## 1 Changes above 0.5 ps

Section 2 of `reports/sg13g2_dfrbp_1.md` compares every constraint table with the 39.0-minute build at their common index points. The changes above 0.5 ps are explained below.

| Table | Largest change (ps) | Cause |
|---|---|---|
| RESET_B recovery_rising rise | 3.15 | The earlier deck released RESET_B after a capture cycle and a short reassertion, which needs a 4.4 ps earlier release than RESET_B held from the operating point (section 3 of the report). Recovery is now searched from the operating point, the later of the two. |
| RESET_B removal_rising rise | 6.02 | The same history moves removal by 4.2 ps the other way. Removal keeps a preceding capture cycle, now with RESET_B reasserted after the clock has settled instead of during its falling ramp. |
| RESET_B min_pulse_width fall | 7.42 | The earlier deck started the clear pulse 16.7 ps after the clock's falling edge crossed 50 %, so the two ramps overlapped. The pulse now starts 0.75 ns after the clock returns low, which needs a wider pulse. |
| D hold_rising rise | 1.09 | At 745.6 ps of D slew and 10 ps of clock slew the pushout criterion governs 134 ps above the pass-fail one, where the delay is flat. Probes of the bench's hold deck 1 ps below, at and 1 ps above the written -233.42 ps gave delay ratios of 1.10081, 1.09994 and 1.10099 against the 1.1 target: the delay moves by about 0.1 % from probe to probe, as much as a 1 ps step moves it, so the crossing can lie anywhere in about 2 ps and each build finds one of them. |
| CLK min_pulse_width fall | 0.68 | At 2.5 ns slew the earlier deck ran a wide pulse and a restoring cycle before the test pulse; the change is 0.1 % of the 664 ps width. |

Setup moved by at most 0.36 ps, and a capture cycle before the start state moves setup and hold by less than 0.01 ps (section 3 of the report).
