# Cost of a transient

Made by `python -m jigsaw cost sg13g2_dfrbp_1 --precision` with 6 workers in 16.8 minutes. Every figure below is recomputed from `reports/cost.csv`.

## 1 Engines

The batch engine starts `ngspice -b` once a deck and runs every deck to its stop time, as the committed builds did. The session engine keeps one `ngspice -p` process a worker, loads a circuit once and changes only the sources and loads that differ from the last deck with `alter`. Its constraint probes end early once their verdict is decided: a probe whose outputs must change stops once every output lies within the settle band of its final level after the last input ramp, and a probe whose outputs must stay put stops once an output leaves its band. An output already at its final level when the stop arms has not been seen to change, so such a probe resumes and runs to its stop time. Each entry ran both ways on the same worker, one after the other, the first way alternating from entry to entry.

## 2 Fixed list

The table below gives the mean CPU-seconds of ngspice and the mean transients of a constraint entry and of a delay point, at the nominal options.

| Item | Count | Batch CPU-s | Session CPU-s | Ratio | Batch transients | Session transients |
|---|---|---|---|---|---|---|
| constraint entry | 10 | 10.65 | 3.73 | 0.350 | 9.0 | 9.0 |
| delay point | 56 | 1.86 | 1.57 | 0.845 | 1.0 | 1.0 |

The largest change of any value between the two ways is 300.0000 ps. The entries are listed below.

| Kind | Cell | Entry | Slews ps | Batch CPU-s | Session CPU-s | Ratio | Transients | Change ps |
|---|---|---|---|---|---|---|---|---|
| flip-flop setup | sg13g2_dfrbp_1 | D setup_rising rise | 452.0 452.0 | 9.32 | 3.77 | 0.405 | 7 / 7 | 0.0000 |
| flip-flop hold | sg13g2_dfrbp_1 | D hold_rising rise | 598.8 598.8 | 13.52 | 5.42 | 0.401 | 8 / 8 | 0.0000 |
| clock to output | sg13g2_dfrbp_1 | CLK to outputs | 630.1 12.2 | 104.23 | 88.03 | 0.845 | 56 / 56 | 0.0000 |
| recovery | sg13g2_dfrbp_1 | RESET_B recovery_rising rise | 745.6 745.6 | 7.58 | 5.08 | 0.670 | 7 / 7 | 0.0000 |
| removal, preceding cycle | sg13g2_dfrbp_1 | RESET_B removal_rising rise | 745.6 745.6 | 6.15 | 3.65 | 0.593 | 4 / 4 | 0.0000 |
| asynchronous pulse | sg13g2_dfrbp_1 | RESET_B min_pulse_width fall | 305.2 | 21.58 | 4.93 | 0.228 | 7 / 7 | 0.0000 |
| clock pulse | sg13g2_dfrbp_1 | CLK min_pulse_width rise | 452.0 | 31.65 | 6.83 | 0.216 | 33 / 33 | 0.0000 |
| latch setup | sg13g2_dlhq_1 | D setup_falling rise | 745.6 745.6 | 4.75 | 2.48 | 0.522 | 8 / 8 | 0.0000 |
| latch hold | sg13g2_dlhq_1 | D hold_falling fall | 598.8 598.8 | 2.39 | 1.36 | 0.569 | 4 / 4 | 0.0000 |
| clock-gate enable | sg13g2_slgcp_1 | GATE setup_rising rise | 452.0 452.0 | 6.03 | 2.17 | 0.360 | 8 / 8 | 0.0000 |
| clock-gate disable | sg13g2_slgcp_1 | GATE setup_rising fall | 158.3 745.6 | 3.52 | 1.57 | 0.446 | 4 / 4 | 0.0000 |
| twice-capturing | sg13g2_dfrbp_1 | D setup_rising rise | 452.0 452.0 | 1.72 | 1.72 | 1.000 | 1 / 1 | 0.0000 |

## 3 Precision study entries

Every constraint entry of the precision study's points (the corners' slew pair, the residual's second point and the flat entry) ran both ways at each kind of deck options. The table below gives, for each kind, the searches, the CPU ratio and the largest change.

| Options | Searches | Batch CPU-s | Session CPU-s | Ratio | Largest change ps | Failed |
|---|---|---|---|---|---|---|
| nominal | 27 | 511.4 | 187.7 | 0.367 | 300.0000 | 0 |
| corners | 27 | 890.7 | 338.2 | 0.380 | 250.0000 | 4 |
| residual | 27 | 2088.8 | 916.7 | 0.439 | 250.0000 | 0 |

## 4 Failed entries

The entries below failed in one way or both, so no change is known for them.

| Kind | Cell | Entry | Options | Error |
|---|---|---|---|---|
| precision residual | sg13g2_dfrbp_1 | CLK min_pulse_width fall | corners | batch: CLK pulse: ngspice log holds 'Timestep too small' |
| precision residual | sg13g2_dfrbp_1 | D hold_rising rise | corners | batch: D hold: ngspice log holds 'Timestep too small' |
| precision flat | sg13g2_dfrbp_1 | D hold_rising rise | corners | batch: D hold: ngspice log holds 'Timestep too small' |
| precision flat | sg13g2_dfrbp_1 | D hold_rising fall | corners | batch: D hold: ngspice log holds 'Timestep too small' |
