# 16 Gb/s die-to-die lane

This is one lane of a die-to-die link for a network switch, designed at transistor level on the ASAP7 predictive FinFET kit at 0.70 V +-5 % from 0 to 100 C. It carries 16 Gb/s from the switch core die across an organic package to an I/O chiplet, over a short trace (2 dB at 8 GHz, receiver unterminated) or a long one (7 dB, 100 ohm termination switched in). The driver is a segmented series-source-terminated (SST) stage whose calibrated 50 ohm output absorbs what an open or lightly terminated receiver reflects. An 8 GHz half-rate clock is forwarded on a copy of the data path, and two StrongARM samplers with trim DACs take the data on its two edges. The design is pre-layout: resistors and capacitors are ideal elements with a 15 % spread, and every net carries an estimated wire load.

```
 switch core die                                 package                           I/O chiplet
 txd[15:0] 1 GHz --> ser16 --> sst_driver --> pad == channel (2 aggressor pairs) == pad --> rx_term --> sa_sampler x2 --> deser16 --> rxd[15:0]
 ck4g[3:0] 4 GHz --> div2 --> clk_word                                                                  ^ ck, ckb          rclk_word
 1010 --> ser_mux4 (replica) --> sst_driver (replica) --> pad == channel copy == pad --> rx_term (always on) --> clk_rx
```

## Results

Every figure below comes from the schematic (transistor-level ngspice on the ASAP7 BSIM-CMG models, with the wire-load estimates as drawn). None comes from a model or from an extracted layout, because neither exists yet. The bench named in each row made the figure, through `signoff sim signoff/lane.toml BENCH --corner CORNER` or the CI run of `signoff run`.

### The lane at tt, long mode

| figure | value | limit | run |
|---|---|---|---|
| PRBS7 errors | 0 | 0 | `lane`, tt, CI |
| bits compared (of 400 simulated) | 336 | at least 254 | `lane`, tt, CI |
| eye height at the sampler input | 216 mVppd | at least 120 at ss | `lane`, tt, CI |
| eye width at the sampler input | 0.69 UI | at least 0.55 at ss | `lane`, tt, CI |
| energy, data lane plus 1/8 of the clock lane | 0.30 pJ/bit | at most 0.8 | `lane`, tt, CI |
| CPU time | 8.6 s/bit | plan: about 1 | `lane`, tt, CI |

The lane runs with the design's nominal driver codes and zero sampler trims, because the calibration logic is not built yet. The nominal codes (pull-up, pull-down) are (57, 57) at tt, (75, 72) at ss and (44, 45) at ff, from bench `driver`. De-emphasis puts the group of 4 units on the inverted previous bit. At ff the same run gives 0 errors in 336 bits, a 214 mVppd by 0.75 UI eye and 0.33 pJ/bit. At ss it gives 41 errors and a closed eye (-62.9 mVppd), so the rows `prbs_corners`, `eye_height` and `eye_width` stay in signoff/pending. The serialiser's 4:1 mux distorts the duty cycle of a 1010 pattern (half-periods of 56.5, 72.5, 48.5 and 73 ps at tt, 54, 77, 38 and 81 ps at ss), and makes sampler 1's clock miss every second edge in bench `r1` at ss. It is the likely cause of the closed eye at ss as well, but the data path's own waveforms at ss have not been examined yet. It is the first thing to fix.

The transistor lane costs about 8.6 CPU seconds a bit (4514 devices) against the plan's budget of about 1, so a 416-UI run takes about an hour, and the CI run, which simulates the lane at all three corners side by side, takes about 65 minutes on 8 cores instead of the 30 that we aim at.

![eye at the sampler input, tt](plots/eye_tt.png) ![eye at the sampler input, ss](plots/eye_ss.png)

### Channels

| figure | short | long | limit | run |
|---|---|---|---|---|
| loss at 8 GHz, trace alone, Sdd21 | 2.18 dB | 7.28 dB | 2.0 to 2.3, 7.0 to 7.5 | `channel`, tt |
| pulse response against the inverse FFT of S21 | 0.095 % | 0.0995 % | at most 5 % | `channel`, tt |
| far-end crosstalk, both aggressor pairs | 1.66 % | 2.07 % | | `channel`, tt |

![channel loss](plots/channel_loss.png)

### Blocks

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| sampler resolve time, 20 mV | 38.3 ps | 54.1 ps | 27.6 ps | at most 60 | `sampler` |
| sampler latched time, 20 mV (R10) | 35.7 ps | 49.9 ps | 25.9 ps | own target 50 at ss | `sampler` |
| trim range, positive / negative | 46.9 mV | 40.5 mV | 64.3 mV | at least 40 | `sampler` |
| largest trim step | 2.00 mV | 1.66 mV | 2.93 mV | at most 3 | `sampler` |
| sampling instant after the clock edge | 6.8 ps | 8.7 ps | 4.7 ps | | `sampler` |
| clock path, pads to sampling instant, long mode | 30.1 ps (0.482 UI) | 38.8 ps (0.621 UI) | 23.5 ps (0.376 UI) | 0.45 to 0.55 UI at tt | `clk_rx` |
| clock path, short mode | 26.9 ps | 35.2 ps | 20.8 ps | | `clk_rx` |
| ser_mux4 inputs' least distance from their window (R3) | 1.198 UI | 1.251 UI | 1.158 UI | own target 1.0 | `ser16` |
| ser16 errors, main and de-emphasis streams | 0 of 128 | 0 of 128 | 0 of 128 | 0 | `ser16` |
| deser16 errors | 0 of 240 | 0 of 240 | 0 of 240 | 0 | `deser16` |
| driver impedance at the nominal codes, pull-up / pull-down | 50.1 / 49.8 ohm | 50.0 / 49.9 ohm | 50.2 / 50.0 ohm | 45 to 55 after calibration | `driver` |
| termination, differential | 99.5 ohm | 116.8 ohm | 83.5 ohm | plan: 100 +-15 % | `driver` |
| de-emphasis per unit | 19.3 mVppd | 16.0 mVppd | 22.5 mVppd | | `driver` |

Every figure in this table comes from `signoff sim` or from the CI run of `signoff run` on the committed netlists. Every figure that the benches print, at every corner they ran, is in `doc/bench_figures.md`.

## Using it

Two commands do the whole set-up on a fresh machine of this kind (Debian with the ASAP7 kit under `PDK_ROOT`, ngspice 45, xschem and `signoff` on PATH):

| command | what it does |
|---|---|
| `make lane` | netlists the leaf cells and runs the lane at tt, printing its figures (about an hour of CPU) |
| `make test` | netlists the cells, runs the unit tests and the whole sign-off, `signoff run signoff/lane.toml` |

`.ci/run` installs the Debian and Python packages that these use (`requirements.txt`) and then calls `make test`. `make channels` regenerates the package traces from `channel/generate.py`.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs every bench at the tt, ss and ff corners of process, supply and temperature and holds each figure to the specification's limits, which the project keeps in `signoff/lane.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the project's one list of what is not met or not built yet, each row with its reason and best figure.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols, the ASAP7 device symbols and `netlist.sh` |
| `spice/` | hand-written parents: ser16, sst_driver, deser16, lane_tx, lane_rx, lane. `spice/behavioural/` holds the stand-ins that brought the lane bench up before the cells existed; the signed-off lane never uses them |
| `channel/` | the channel generator and the two generated package traces |
| `benches/` | ngspice decks and command benches |
| `measure/` | measurements (PRBS compare, eye, energy, loss, pulse response, timing) and the ngspice runner |
| `tests/` | unit tests of every measurement |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | cell ports, the design review table and the design notes |
| `plots/` | channel loss and the eye at tt |

Cell ports are in `doc/ports.md`. The findings of the plan's review and the test or run that covers each are in `doc/design_review.rst`, and the failures met on the way in `doc/design_notes.md`.

Python packages come from PyPI: numpy, scipy, matplotlib and pytest.
