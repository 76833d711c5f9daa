# 16 Gb/s die-to-die lane

This is one lane of a die-to-die link for a network switch, designed at transistor level on the ASAP7 predictive FinFET kit at 0.70 V +-5 % from 0 to 100 C. It carries 16 Gb/s from the switch core die across an organic package to an I/O chiplet, over a short trace (2 dB at 8 GHz, receiver unterminated) or a long one (7 dB, 100 ohm termination switched in). The driver is a segmented series-source-terminated (SST) stage whose calibrated 50 ohm output absorbs what an open or lightly terminated receiver reflects. An 8 GHz half-rate clock is forwarded on a copy of the data path, and two StrongARM samplers with trim DACs take the data on its two edges. The lane trains itself: its SystemVerilog logic calibrates the driver's impedance against a bundle reference, trims both samplers, finds the word boundary and checks PRBS. The design is pre-layout: resistors and capacitors are ideal elements with a 15 % spread, and every net carries an estimated wire load.

```
 switch core die                                 package                           I/O chiplet
 lane_ctrl --txd[15:0] 1 GHz--> ser16 --> sst_driver --> pad == channel (2 aggressor pairs) == pad --> rx_term --> sa_sampler x2 --> deser16 --rxd[15:0]--> lane_ctrl
 ck4g[3:0] 4 GHz --> div2 --> clk_word                                                                       ^ ck, ckb (ck_en)
 1010 --> ser_mux4 (replica) --> sst_driver (replica) --> pad == channel copy == pad --> rx_term (always on) --> clk_rx
 bundle: zcal_engine --> zcal_replica (quarter-width slices, zcal_comp) -- zcal_pad -- Rref 200 ohm
```

## Results

Unless a row says otherwise, every figure below comes from one clean-clone run of `.ci/run` (which runs `signoff run signoff/lane.toml`) at commit 7a0a772, on 8 cores, and the verdict of that run was SIGNOFF OPEN. Figures marked "schematic" are transistor-level ngspice on the ASAP7 BSIM-CMG models with the wire-load estimates as drawn; figures marked "model" come from the real-number SystemVerilog model running the real logic in Verilator. Nothing comes from an extracted layout, because nothing analog is drawn. Every figure that every bench printed, at every corner, is in `doc/bench_figures.md`, made from the same run by `benches/figure_table.py`.

### The lane, long mode, on transistors

The lane bench first repeats the model run at its corner and takes the codes, trims and de-emphasis that the logic found there, with the two samplers built from the same seeded device offsets. It then runs the whole transistor lane (schematic) for about 337 UI and compares the received bits with those sent.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| PRBS7 errors | 0 | 0 | 0 | 0 |
| bits compared in one run | 256 | 256 | 256 | at least 254 |
| eye height at the sampler input (mVppd) | 203.9 | 175.4 | 218.2 | at least 120 at ss |
| eye width at the sampler input (UI) | 0.700 | 0.613 | 0.734 | at least 0.55 at ss |
| energy, data lane plus 1/8 of the clock lane (pJ/bit) | 0.304 | 0.270 | 0.342 | at most 0.8 at tt |
| model eye height on the same bits (mVppd) | 214.8 | 184.3 | 225.8 | |
| model eye width on the same bits (UI) | 0.701 | 0.630 | 0.738 | |
| height agreement (%) | 5.30 | 5.06 | 3.45 | at most 20 |
| width agreement (%) | 0.13 | 2.85 | 0.54 | at most 20 |
| pull-up code found by the logic | 58 | 76 | 44 | |
| pull-down code found by the logic | 57 | 72 | 45 | |
| trim of sampler 0 found by the logic | 2 | 2 | 2 | |
| trim of sampler 1 found by the logic | 7 | 7 | 7 | |
| devices | 2696 | 2696 | 2696 | |
| started from the operating point | yes | yes | yes | |
| CPU seconds a bit | 5.22 | 4.60 | 5.41 | plan about 4.5 |

![eye at the sampler input, ss](plots/eye_ss.png)

### The model and the logic

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| reset to both calibrations done (us, model) | 4.43 | 4.43 | 4.43 | at most 20 |
| PRBS errors, long mode (model) | 0 | 0 | 0 | 0 |
| PRBS errors, short mode (model) | 0 | 0 | 0 | 0 |
| PRBS errors after long to short and back, no retraining (model) | 0 | 0 | 0 | 0 |
| fewest bits in one of those runs (model) | 100800 | 100800 | 100800 | at least 100,000 |
| driver impedance at the logic's codes, pull-up (ohm, schematic) | 49.39 | 49.61 | 50.11 | 45 to 55 |
| driver impedance at the logic's codes, pull-down (ohm, schematic) | 49.84 | 50.04 | 49.87 | 45 to 55 |
| BER 1e-12 timing margin (UI, model estimate, stretch) | 0.449 | 0.356 | 0.463 | at least 0.2 |

The model's BER figure is an estimate with the random and deterministic jitter that `doc/model.md` states. A transistor run of a few hundred bits proves no error rate. The logic bench (two lanes on one engine around the model, cases for R1, R6 to R9, R14 and R30) gives 0 failed checks, and the Icarus reset test 0 unknown outputs. The training trace of the model at tt is in `plots/model_training_tt.png`.

### Blocks (schematic)

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| sampler resolve time, 20 mV, code 0 (ps) | 27.75 | 39.84 | 19.95 | at most 60 | `sampler` |
| trim range, positive (mV) | 43.54 | 48.76 | 43.28 | at least 40 | `sampler` |
| trim range, negative (mV) | 43.54 | 48.70 | 43.47 | at least 40 | `sampler` |
| largest trim step (mV) | 2.66 | 2.75 | 2.77 | at most 3 | `sampler` |
| forwarded clock at the RX pads, shortest half-period (ps) | 62.37 | 62.35 | 62.43 | at least 59.5 | `fwd_clock` |
| forwarded clock at the RX pads, longest half-period (ps) | 62.60 | 62.58 | 62.58 | at most 65.5 | `fwd_clock` |
| driver impedance at the nominal codes, pull-up (ohm) | 50.08 | 49.98 | 50.19 | 45 to 55 | `driver` |
| termination (ohm) | 99.52 | 116.8 | 83.45 | 80 to 120 | `driver` |
| clock path, pads to sampling instant, long mode (UI) | 0.470 | 0.600 | 0.367 | 0.45 to 0.55 at tt | `clk_rx` |
| deserialiser errors | 0 | 0 | 0 | 0 | `deser16` |
| ser16 errors | 0 | 0 | 0 | 0 | `ser16` |
| impedance calibration on transistors: engine's fail bits, pull-up against Rref (%) | 0, +0.40 | | | 0, within 2.5 at tt | `zcal_loop` |

### Mismatch (schematic, 48 samplers with seeded device offsets)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| raw offset sigma (mV) | 12.41 | 12.81 | 12.51 | at least 11 |
| worst offset before trim (mV) | 33.35 | 36.22 | 33.86 | printed |
| worst offset after the logic's trim (mV) | 6.54 | 6.47 | 6.02 | at most 12 |

### Channels

| figure | short | long | limit | run |
|---|---|---|---|---|
| loss at 8 GHz, trace alone, Sdd21 | 2.18 dB | 7.28 dB | 2.0 to 2.3, 7.0 to 7.5 | `channel`, tt |
| pulse response against the inverse FFT of S21 | 0.095 % | 0.0995 % | at most 5 % | `channel`, tt |

![channel loss](plots/channel_loss.png)

### What is open

The lane is error-free at every corner with the codes and trims that its own logic found on the model, every lane run starts from the lane's true operating point, and both agreement rows between the model and the transistors are met. `signoff/pending` lists what is not met yet, each row with its best figure:

| item | state |
|---|---|
| `clk_rx_delay_drift` (own row) | the fixed clock path is 0.470, 0.600 and 0.367 UI at tt, ss and ff; the window of 0.45 to 0.67 UI fails at ff after three recorded sizing attempts |
| flow rows, `flow`, `fault_flow_die`, the I/O constraints of `lane_ctrl` | the logic's OpenROAD flow is not built yet |
| `budget`, `lane_short`, `datasheet` | not built yet |
| crossed corners | the sampler's trim misses its range or step at three crossings, the driver's nominal codes miss 45 to 55 ohm with passives against the devices, and lane_rx has no operating point at ff, 0.665 V and 0 C (`doc/crossed_corners.md`) |

The impedance calibration now runs in closed loop on transistors: bench `zcal_loop` runs `rtl/zcal_engine.sv` with every comparator decision taken from the transistor replica and zcal_comp. It found that the engine read the comparator's output with the wrong polarity and that unequal loads on the comparator's inputs gave a 6 mV offset. Both are fixed, and the loop ends without fail bits at 57/57 at tt (CI), 75/72 at ss and 45/45 at ff (`make zcal-loop`, outside CI, commit 870b27c), with the pull-up within 0.7 % of the reference.

Two targets of the plan have no row and are missed. The lane costs 5.22, 4.60 and 5.41 CPU s a bit at tt, ss and ff against 4.5, and the block benches (every bench but lane, model, mismatch and logic) take about 81 CPU minutes over the three corners against 60, of which R1 with its operating-point search takes 25 and the new closed-loop calibration 9. `doc/design_notes.md` lists the attempts.

### Time and CPU

The whole `.ci/run` on a clean clone with an empty HOME took 62 minutes on 8 cores (44 minutes for the benches and 18 for the three planted faults). That is longer than the 30 minutes we aim at. The lane bench sets it: at each corner it repeats the model run (about 620 CPU s, of which 230 s characterise ser16's edge timing) and then simulates 337 UI of the 2696-device transistor lane from its operating point, 1758, 1549 and 1822 CPU s at tt, ss and ff for the lane alone, and the three corners run side by side. The faults then run one after another, and the reversed-trim fault repeats the model bench at every corner. In the same run the block benches took about 81 CPU minutes over the three corners against the plan's 60: R1 454, 424 and 595 s (the operating-point search and the 3 to 5 ns window), sampler 164, 166 and 156 s, deser16 162, 143 and 168 s, clk_rx 88, 86 and 72 s, zcal about 150 s a corner, driver 97, 92 and 79 s, fwd_clock 55, 49 and 36 s, zcal_loop 568 s at tt, and ser16 about 260 s a corner (ser16 from `signoff sim` at commit ad29073, because its log prints no CPU figure). The mismatch run took 532, 521 and 527 s.

## Using it

| command | what it does |
|---|---|
| `make lane` | netlists the leaf cells and runs the lane at tt (the model run first, then the transistor lane), printing its figures; about 45 CPU minutes on one core |
| `make test` | netlists the cells, runs the unit tests and the whole sign-off, `signoff run signoff/lane.toml`; about 62 minutes on 8 cores |

`.ci/run` installs the Debian and Python packages that these use (`requirements.txt`) and then calls `make test`. `make channels` regenerates the package traces from `channel/generate.py`.

The longer sweeps are make targets, and each records what it ran:

| command | what it does |
|---|---|
| `make wires2 JOBS=N` | every block bench, the model bench and both lanes at tt, ss and ff with every wire load doubled, and the short-mode lane at ss and ff as drawn; writes `doc/wire_loads.md` with the commit, command and exit status of each run, failures included. About 10 CPU hours (the run at d85cc57 on a loaded machine, its lanes about 8) |
| `make margins CORNER=C PARAMS=FILE` | the sampling-phase and offset scans on the model from a model bench's parameters, then `doc/margins.md` and the margin plots; about 7 CPU minutes a corner |
| `make budget` | the link budget and the bathtub plots from the model bench's tt run (`doc/budget.md`) |
| `make zcal-loop CORNER=C` | the impedance calibration in closed loop on transistors at one corner | The machine must have ngspice, xschem, Verilator, Icarus Verilog, the ASAP7 kit under `PDK_ROOT` and `signoff`.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs every bench at the tt, ss and ff corners of process, supply and temperature and holds each figure to the specification's limits, which the project keeps in `signoff/lane.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the project's one list of what is not met or not built yet, each row with its reason and best figure.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols, the ASAP7 device symbols and `netlist.sh` |
| `spice/` | hand-written parents: ser16, sst_driver, deser16, lane_tx, lane_rx, lane and the calibration replica. `spice/behavioural/` holds the stand-ins that brought the first lane bench up; the signed-off lane never uses them |
| `rtl/` | lane_ctrl, zcal_engine, the offset search and the synchroniser in SystemVerilog |
| `model/` | real-number SystemVerilog models of every block and both channels, and the model bench's top |
| `tb/` | the logic bench around the model and the Icarus reset test |
| `channel/` | the channel generator and the two generated package traces |
| `benches/` | ngspice decks and command benches |
| `budget/` | the link budget and its statistical eye, in numpy and scipy |
| `measure/` | measurements (PRBS compare, eye, energy, loss, pulse response, timing, mismatch) and the ngspice runner |
| `tests/` | unit tests of every measurement; `tests/faults/` holds the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, ports, logic, model, link budget, margin scans, wire loads, design review table, design notes, crossed corners and the bench figures |
| `plots/` | channel loss, the eyes of both modes, bathtubs, margin scans and the model's training trace |

Cell ports are in `doc/ports.md`, the logic's registers in `doc/logic.md` and the model in `doc/model.md`. The findings of the design review and the test or run that covers each are in `doc/design_review.rst`, the failures met on the way in `doc/design_notes.md`, and the crossed corners in `doc/crossed_corners.md`.

Python packages come from PyPI: numpy, scipy, matplotlib and pytest.
