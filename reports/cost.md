# Cost of a transient

Made by `python -m jigsaw cost sg13g2_dfrbp_1 --precision` with 8 workers in 11.8 minutes. Every figure below is recomputed from `reports/cost.csv`.

## 1 Engines

The batch engine starts `ngspice -b` once a deck and runs every deck to its stop time, as the builds before the session engine did. The session engine keeps one server of the shared library `libngspice.so` a worker, loads a circuit once, changes only the sources and loads that differ from the last deck with `alter`, and runs every deck in a child forked from the server. Every source of a constraint search gets a point of its own level at each time where a waveform of the search's offset range has a corner before the two ends of the range part, so every probe of the search steps alike up to the last such corner. The first probe runs whole and shows how many time points come before that corner; the server then runs its own transient for exactly that many points and holds it there, a point that ngspice placed a rounding error short of the corner counting as the corner, and every later probe resumes from it in a child of its own. A deck that the session stops on a time step too small runs once more as the batch engine runs it. Both ways round every probe's offset to the same 1 fs grid. A probe whose outputs must stay put ends once an output leaves its band, because its verdict is then decided. A delay deck ends once every output holds its final level after the last input edge, and an output already there when the stop arms makes the run go on to its stop time. A constraint probe whose outputs must change runs to its window's end, because near the boundary of a hold or a pulse width an output can reach its final level and leave it again, so no earlier point decides its verdict. Each entry ran both ways on the same worker, one after the other, the first way alternating from entry to entry.

## 2 Fixed list

The table below gives the mean CPU-seconds of ngspice and the mean transients of a constraint entry and of a delay point, at the nominal options.

| Item | Count | Batch CPU-s | Session CPU-s | Ratio | Batch transients | Session transients |
|---|---|---|---|---|---|---|
| constraint entry | 10 | 8.64 | 4.53 | 0.525 | 8.6 | 8.6 |
| delay point | 56 | 1.51 | 1.08 | 0.717 | 1.0 | 1.0 |

The largest change of any value between the two ways is 0.0000 ps. The entries are listed below.

| Kind | Cell | Entry | Slews ps | Batch CPU-s | Session CPU-s | Ratio | Transients | Change ps |
|---|---|---|---|---|---|---|---|---|
| flip-flop setup | sg13g2_dfrbp_1 | D setup_rising rise | 452.0 452.0 | 8.04 | 3.75 | 0.466 | 7 / 7 | 0.0000 |
| flip-flop hold | sg13g2_dfrbp_1 | D hold_rising rise | 598.8 598.8 | 11.55 | 7.92 | 0.686 | 7 / 7 | 0.0000 |
| clock to output | sg13g2_dfrbp_1 | CLK to outputs | 630.1 12.2 | 84.53 | 60.62 | 0.717 | 56 / 56 | 0.0000 |
| recovery | sg13g2_dfrbp_1 | RESET_B recovery_rising rise | 745.6 745.6 | 6.54 | 4.74 | 0.725 | 7 / 7 | 0.0000 |
| removal, preceding cycle | sg13g2_dfrbp_1 | RESET_B removal_rising rise | 745.6 745.6 | 6.51 | 5.16 | 0.793 | 4 / 4 | 0.0000 |
| asynchronous pulse | sg13g2_dfrbp_1 | RESET_B min_pulse_width fall | 305.2 | 17.43 | 6.08 | 0.349 | 7 / 7 | 0.0000 |
| clock pulse | sg13g2_dfrbp_1 | CLK min_pulse_width rise | 452.0 | 23.24 | 9.77 | 0.420 | 32 / 32 | 0.0000 |
| latch setup | sg13g2_dlhq_1 | D setup_falling rise | 745.6 745.6 | 3.82 | 3.08 | 0.806 | 7 / 7 | 0.0000 |
| latch hold | sg13g2_dlhq_1 | D hold_falling fall | 598.8 598.8 | 2.33 | 1.15 | 0.494 | 4 / 4 | 0.0000 |
| clock-gate enable | sg13g2_slgcp_1 | GATE setup_rising rise | 452.0 452.0 | 4.92 | 2.52 | 0.512 | 7 / 7 | 0.0000 |
| clock-gate disable | sg13g2_slgcp_1 | GATE setup_rising fall | 158.3 745.6 | 2.03 | 1.17 | 0.576 | 4 / 4 | 0.0000 |
| twice-capturing | sg13g2_dfrbp_1 | D setup_rising rise | 452.0 452.0 | 1.59 | 2.31 | 1.453 | 1 / 1 | 0.0000 |

## 3 Precision study entries

Every constraint entry of the precision study's points (the corners' slew pair, the residual's second point and the flat entry) ran both ways at each kind of deck options. The table below gives, for each kind, the searches, the CPU ratio and the largest change.

| Options | Searches | Batch CPU-s | Session CPU-s | Ratio | Largest change ps | Failed |
|---|---|---|---|---|---|---|
| nominal | 27 | 365.1 | 201.7 | 0.552 | 0.0000 | 0 |
| corners | 27 | 777.0 | 484.4 | 0.623 | 0.0000 | 2 |
| residual | 27 | 1597.2 | 1056.8 | 0.662 | 0.0000 | 0 |

## 4 Failed entries

The entries below failed in one way or both, so no change is known for them.

| Kind | Cell | Entry | Options | Error |
|---|---|---|---|---|
| precision residual | sg13g2_dfrbp_1 | CLK min_pulse_width fall | corners | session: CLK pulse: ngspice log holds 'Timestep too small'; batch: CLK pulse: ngspice log holds 'Timestep too small' |
| precision residual | sg13g2_dfrbp_1 | D hold_rising rise | corners | batch: D hold: ngspice log holds 'Timestep too small'; session: D hold: ngspice log holds 'Timestep too small' |
