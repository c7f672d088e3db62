# Cost of a transient

Made by `python -m jigsaw cost sg13g2_dfrbp_1 --precision` with 8 workers in 11.2 minutes. Every figure below is recomputed from `reports/cost.csv`.

## 1 Engines

The batch engine starts `ngspice -b` once a deck and runs every deck to its stop time, as the builds before the session engine did. The session engine keeps one server of the shared library `libngspice.so` a worker, loads a circuit once, changes only the sources and loads that differ from the last deck with `alter`, and runs every deck in a child forked from the server. Every source of a constraint search gets a point of its own level at each time where a waveform of the search's offset range has a corner before the two ends of the range part, so every probe of the search steps alike up to the last such corner. The first probe runs whole and shows how many time points come before that corner; the server then runs its own transient for exactly that many points and holds it there, a point that ngspice placed a rounding error short of the corner counting as the corner, and every later probe resumes from it in a child of its own. A deck that the session stops on a time step too small runs once more as the batch engine runs it. Both ways round every probe's offset to the same 1 fs grid. A probe whose outputs must stay put ends once an output leaves its band, because its verdict is then decided. A delay deck ends once every output holds its final level after the last input edge, and an output already there when the stop arms makes the run go on to its stop time. A constraint probe whose outputs must change runs to its window's end, because near the boundary of a hold or a pulse width an output can reach its final level and leave it again, so no earlier point decides its verdict. Each entry ran both ways on the same worker, one after the other, the first way alternating from entry to entry.

## 2 Fixed list

The table below gives the mean CPU-seconds of ngspice and the mean transients of a constraint entry and of a delay point, at the nominal options.

| Item | Count | Batch CPU-s | Session CPU-s | Ratio | Batch transients | Session transients |
|---|---|---|---|---|---|---|
| constraint entry | 10 | 10.27 | 5.96 | 0.580 | 8.6 | 8.6 |
| delay point | 56 | 1.53 | 1.04 | 0.676 | 1.0 | 1.0 |

The largest change of any value between the two ways is 0.0000 ps. The entries are listed below.

| Kind | Cell | Entry | Slews ps | Batch CPU-s | Session CPU-s | Ratio | Transients | Change ps |
|---|---|---|---|---|---|---|---|---|
| flip-flop setup | sg13g2_dfrbp_1 | D setup_rising rise | 452.0 452.0 | 6.74 | 4.63 | 0.687 | 7 / 7 | 0.0000 |
| flip-flop hold | sg13g2_dfrbp_1 | D hold_rising rise | 598.8 598.8 | 10.58 | 7.16 | 0.677 | 7 / 7 | 0.0000 |
| clock to output | sg13g2_dfrbp_1 | CLK to outputs | 630.1 12.2 | 85.74 | 57.99 | 0.676 | 56 / 56 | 0.0000 |
| recovery | sg13g2_dfrbp_1 | RESET_B recovery_rising rise | 745.6 745.6 | 6.28 | 6.40 | 1.019 | 7 / 7 | 0.0000 |
| removal, preceding cycle | sg13g2_dfrbp_1 | RESET_B removal_rising rise | 745.6 745.6 | 4.76 | 3.78 | 0.794 | 4 / 4 | 0.0000 |
| asynchronous pulse | sg13g2_dfrbp_1 | RESET_B min_pulse_width fall | 305.2 | 22.61 | 6.89 | 0.305 | 7 / 7 | 0.0000 |
| clock pulse | sg13g2_dfrbp_1 | CLK min_pulse_width rise | 452.0 | 26.64 | 10.98 | 0.412 | 32 / 32 | 0.0000 |
| latch setup | sg13g2_dlhq_1 | D setup_falling rise | 745.6 745.6 | 11.80 | 12.52 | 1.061 | 7 / 7 | 0.0000 |
| latch hold | sg13g2_dlhq_1 | D hold_falling fall | 598.8 598.8 | 7.25 | 3.41 | 0.470 | 4 / 4 | 0.0000 |
| clock-gate enable | sg13g2_slgcp_1 | GATE setup_rising rise | 452.0 452.0 | 3.85 | 2.58 | 0.670 | 7 / 7 | 0.0000 |
| clock-gate disable | sg13g2_slgcp_1 | GATE setup_rising fall | 158.3 745.6 | 2.23 | 1.21 | 0.543 | 4 / 4 | 0.0000 |
| twice-capturing | sg13g2_dfrbp_1 | D setup_rising rise | 452.0 452.0 | 1.36 | 1.68 | 1.235 | 1 / 1 | 0.0000 |

## 3 Precision study entries

Every constraint entry of the precision study's points (the corners' slew pair, the residual's second point and the flat entry) ran both ways at each kind of deck options. The table below gives, for each kind, the searches, the CPU ratio and the largest change.

| Options | Searches | Batch CPU-s | Session CPU-s | Ratio | Largest change ps | Failed |
|---|---|---|---|---|---|---|
| nominal | 27 | 362.0 | 206.9 | 0.571 | 0.0000 | 0 |
| corners | 27 | 726.3 | 471.5 | 0.649 | 0.0000 | 2 |
| residual | 27 | 1457.7 | 937.7 | 0.643 | 0.0000 | 0 |

## 4 Failed entries

The entries below failed in one way or both, so no change is known for them.

| Kind | Cell | Entry | Options | Error |
|---|---|---|---|---|
| precision residual | sg13g2_dfrbp_1 | CLK min_pulse_width fall | corners | session: CLK pulse: ngspice log holds 'Timestep too small'; batch: CLK pulse: ngspice log holds 'Timestep too small' |
| precision residual | sg13g2_dfrbp_1 | D hold_rising rise | corners | batch: D hold: ngspice log holds 'Timestep too small'; session: D hold: ngspice log holds 'Timestep too small' |
