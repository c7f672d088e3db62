# Cost of a transient

Made by `python -m jigsaw cost sg13g2_dfrbp_1 --precision` with 6 workers in 16.5 minutes. Every figure below is recomputed from `reports/cost.csv`.

## 1 Engines

The batch engine starts `ngspice -b` once a deck and runs every deck to its stop time, as the committed builds did. The session engine keeps one `ngspice -p` process a worker, loads a circuit once and changes only the sources and loads that differ from the last deck with `alter`. Its constraint probes end early once their verdict is decided: a probe whose outputs must change stops once every output lies within the settle band of its final level after the last input ramp, and a probe whose outputs must stay put stops once an output leaves its band. An output already at its final level when the stop arms has not been seen to change, so such a probe resumes and runs to its stop time. Each entry ran both ways on the same worker, one after the other, the first way alternating from entry to entry.

## 2 Fixed list

The table below gives the mean CPU-seconds of ngspice and the mean transients of a constraint entry and of a delay point, at the nominal options.

| Item | Count | Batch CPU-s | Session CPU-s | Ratio | Batch transients | Session transients |
|---|---|---|---|---|---|---|
| constraint entry | 10 | 9.33 | 3.97 | 0.426 | 9.0 | 9.0 |
| delay point | 56 | 1.56 | 1.23 | 0.789 | 1.0 | 1.0 |

The largest change of any value between the two ways is 131.3281 ps. The entries are listed below.

| Kind | Cell | Entry | Slews ps | Batch CPU-s | Session CPU-s | Ratio | Transients | Change ps |
|---|---|---|---|---|---|---|---|---|
| flip-flop setup | sg13g2_dfrbp_1 | D setup_rising rise | 452.0 452.0 | 6.28 | 3.42 | 0.545 | 7 / 7 | 0.0000 |
| flip-flop hold | sg13g2_dfrbp_1 | D hold_rising rise | 598.8 598.8 | 8.63 | 5.70 | 0.660 | 8 / 8 | 0.0000 |
| clock to output | sg13g2_dfrbp_1 | CLK to outputs | 630.1 12.2 | 87.10 | 68.72 | 0.789 | 56 / 56 | 0.0000 |
| recovery | sg13g2_dfrbp_1 | RESET_B recovery_rising rise | 745.6 745.6 | 8.17 | 5.79 | 0.709 | 7 / 7 | 0.0000 |
| removal, preceding cycle | sg13g2_dfrbp_1 | RESET_B removal_rising rise | 745.6 745.6 | 4.96 | 2.06 | 0.415 | 4 / 4 | 0.0000 |
| asynchronous pulse | sg13g2_dfrbp_1 | RESET_B min_pulse_width fall | 305.2 | 21.86 | 4.60 | 0.210 | 7 / 7 | 0.0000 |
| clock pulse | sg13g2_dfrbp_1 | CLK min_pulse_width rise | 452.0 | 27.08 | 9.47 | 0.350 | 33 / 33 | 0.0000 |
| latch setup | sg13g2_dlhq_1 | D setup_falling rise | 745.6 745.6 | 5.81 | 2.91 | 0.501 | 8 / 8 | 0.0000 |
| latch hold | sg13g2_dlhq_1 | D hold_falling fall | 598.8 598.8 | 2.33 | 1.05 | 0.451 | 4 / 4 | 0.0000 |
| clock-gate enable | sg13g2_slgcp_1 | GATE setup_rising rise | 452.0 452.0 | 5.82 | 3.69 | 0.634 | 8 / 8 | 0.0000 |
| clock-gate disable | sg13g2_slgcp_1 | GATE setup_rising fall | 158.3 745.6 | 2.36 | 1.03 | 0.436 | 4 / 4 | 0.0000 |
| twice-capturing | sg13g2_dfrbp_1 | D setup_rising rise | 452.0 452.0 | 1.63 | 1.61 | 0.988 | 1 / 1 | 0.0000 |

## 3 Precision study entries

Every constraint entry of the precision study's points (the corners' slew pair, the residual's second point and the flat entry) ran both ways at each kind of deck options. The table below gives, for each kind, the searches, the CPU ratio and the largest change.

| Options | Searches | Batch CPU-s | Session CPU-s | Ratio | Largest change ps | Failed |
|---|---|---|---|---|---|---|
| nominal | 27 | 415.4 | 202.6 | 0.488 | 131.3281 | 0 |
| corners | 27 | 813.3 | 442.8 | 0.544 | 69.6079 | 4 |
| residual | 27 | 1862.1 | 1113.3 | 0.598 | 50.0000 | 0 |

## 4 Failed entries

The entries below failed in one way or both, so no change is known for them.

| Kind | Cell | Entry | Options | Error |
|---|---|---|---|---|
| precision residual | sg13g2_dfrbp_1 | CLK min_pulse_width fall | corners | batch: CLK pulse: ngspice log holds 'Timestep too small' |
| precision residual | sg13g2_dfrbp_1 | D hold_rising rise | corners | batch: D hold: ngspice log holds 'Timestep too small' |
| precision flat | sg13g2_dfrbp_1 | D hold_rising rise | corners | batch: D hold: ngspice log holds 'Timestep too small' |
| precision flat | sg13g2_dfrbp_1 | D hold_rising fall | corners | batch: D hold: ngspice log holds 'Timestep too small' |
