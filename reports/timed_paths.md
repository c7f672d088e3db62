# Timed paths against ngspice, from `python -m jigsaw paths`

Each design in `designs/` is timed by OpenSTA on the written Liberty in `liberty/slow_1p08V_125C/` and run in ngspice on the kit's transistor netlist with the `mos_ss` models at 1.08 V and 125 C. Both sides take the clock period (4 ns), input slews (clk 0.05 ns, d 0.1 ns) and loads (q 0.01 pF) from `sta/timed_paths.sdc`, and the wires are ideal. An arrival is taken from the 50 % crossing of the launching clock edge to the 50 % crossing at the endpoint, and the error is (STA - ngspice) / ngspice.

## 1 Arrivals

The table lists every endpoint and edge that switches.

| Path | Endpoint | Edge | STA (ps) | ngspice (ps) | Error (%) |
|---|---|---|---|---|---|
| shift | second/D | rise | 293.3 | 296.3 | -1.00 |
| shift | second/D | fall | 266.0 | 267.8 | -0.66 |
| shift | q | rise | 327.2 | 339.7 | -3.67 |
| shift | q | fall | 299.2 | 307.0 | -2.53 |
| clock_gate | second/D | rise | 459.0 | 461.5 | -0.54 |
| clock_gate | second/D | fall | 431.8 | 432.8 | -0.23 |
| clock_gate | q | rise | 537.4 | 551.2 | -2.49 |
| clock_gate | q | fall | 491.4 | 501.3 | -1.97 |
| latch_flop | capture/D | rise | 241.7 | 240.7 | +0.41 |
| latch_flop | capture/D | fall | 251.0 | 250.6 | +0.15 |
| latch_flop | q | rise | 327.2 | 339.6 | -3.66 |
| latch_flop | q | fall | 299.2 | 307.0 | -2.53 |
| scan_latch | capture/D | rise | 460.9 | 463.5 | -0.57 |
| scan_latch | capture/D | fall | 389.7 | 389.8 | -0.02 |
| scan_latch | q | rise | 371.5 | 372.5 | -0.26 |
| scan_latch | q | fall | 292.9 | 293.9 | -0.34 |

The worst error is -3.67 % at shift q rise, against a bound of 10 % (`spec/accuracy.toml` [paths]), so the check passes.
