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

Unless a row says otherwise, every figure below comes from one clean-clone run of `.ci/run` (which runs `signoff run signoff/lane.toml`) at commit 4317440, on 8 cores, which ended SIGNOFF OPEN. Figures marked "schematic" are transistor-level ngspice on the ASAP7 BSIM-CMG models with the wire-load estimates as drawn, or doubled where a column says so. Figures marked "model" come from the real-number SystemVerilog model running the real logic in Verilator. Nothing comes from an extracted layout, because nothing analog is drawn. `doc/bench_figures.md` holds every figure that each bench printed in that run.

The datasheet, [`doc/datasheet.md`](doc/datasheet.md), sets both modes side by side at the drawn and at doubled wire loads. Its tables come from the clean-clone CI run of 50ffe9a, from `make short-corners` at 58b0583 (the short-mode lane at ss and ff, as drawn and with doubled loads, `doc/wire_loads.md`) and from a `signoff sim` of bench deser16 on 8aeaecf, and each figure names its run.

### The lane on transistors

The lane bench first repeats the model run at its corner and takes the codes, trims and de-emphasis that the logic found there, with the two samplers built from the same seeded device offsets. It then runs the whole transistor lane (schematic) from its operating point for about 337 UI and compares the received bits with those sent. Long mode runs at every corner, short mode (`lane_short`) at tt, and long mode with every wire load doubled at ss (rows `wires2_prbs` and `wires2_bits`).

| figure | long tt | long ss | long ff | short tt | long ss, 2x wires | limit |
|---|---|---|---|---|---|---|
| PRBS7 errors | 0 | 0 | 0 | 0 | 0 | 0 |
| bits compared in one run | 256 | 256 | 256 | 256 | 272 | at least 254 |
| eye height at the sampler input (mVppd) | 202.9 | 174.1 | 216.3 | 847.2 | 95.0 | at least 120 at ss, long |
| eye width at the sampler input (UI) | 0.698 | 0.612 | 0.733 | 0.758 | 0.417 | at least 0.55 at ss, long |
| sampling margin to the 20 mV data window, worse sampler (ps) | 16.55 | 12.42 | 13.37 | 7.41 | 0.65 | at least 0 |
| energy, data lane plus 1/8 of the clock lane (pJ/bit) | 0.321 | 0.284 | 0.366 | 0.302 | 0.325 | at most 0.8 long, 0.4 short (stretch), at tt |
| receive pads, highest above vdd (mV) | -197.0 | -172.1 | -226.7 | 52.1 | -169.8 |  |
| receive pads, lowest against ground (mV) | 198.7 | 173.7 | 227.2 | -58.5 | 173.0 |  |
| model eye height on the same bits (mVppd) | 214.8 | 184.8 | 225.8 | 937.5 | 133.2 |  |
| model eye width on the same bits (UI) | 0.702 | 0.635 | 0.740 | 0.869 | 0.486 |  |
| height agreement (%) | 5.85 | 6.18 | 4.39 | 10.65 | 40.14 | at most 20, long |
| width agreement (%) | 0.57 | 3.68 | 0.95 | 14.74 | 16.55 | at most 20, long |
| pull-up / pull-down code found by the logic | 58 / 57 | 76 / 72 | 44 / 45 | 58 / 57 | 76 / 73 | |
| trims of samplers 0 / 1 found by the logic | 2 / 7 | 2 / 7 | 2 / 7 | 2 / 7 | 2 / 7 | |
| devices | 2789 | 2789 | 2789 | 2789 | 2789 |  |
| CPU seconds a bit | 2.63 | 2.48 | 2.65 | 2.34 | 1.99 | plan about 4.5 |

Each sampler's decision instant is its clock's rising edge plus its own lag, which the lane bench measures at its corner with bench clk_rx's lag decks. The margin row is the distance from that instant to the nearer edge of the sampler's data window, the span over which an ideal slicer sees every compared bit at least 20 mV beyond zero on its side (`doc/budget.md`, Clock path and sampling instant). With every wire load doubled the eye at the sampler input closes to 95 mVppd by 0.417 UI at ss, and the model sees only part of that (the agreement rows are judged as drawn, `doc/design_notes.md`, Model eye at doubled wire loads). The lane is still error-free there, and sampler 0 decides 0.65 ps inside the late edge of its window, because clk_rx's strong sampler-clock stages keep the clock path at 0.588 UI there against 0.456 UI at tt. `make wires2-lanes` at commit 92f2b6d, on the same circuits, gives 0 errors in 256 bits at tt and ff with doubled loads, with eyes of 186.8 mVppd by 0.657 UI and 205.1 mVppd by 0.717 UI and sampling margins of 16.5 and 14.4 ps (`doc/wire_loads.md`).

![eye at the sampler input, long mode, ss](plots/eye_ss.png)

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
| BER 1e-12 timing margin, long mode (UI, model estimate, stretch) | 0.525 | 0.461 | 0.557 | at least 0.2 |
| BER 1e-15 timing margin, long mode (UI, model estimate) | 0.498 | 0.433 | 0.529 | |

The BER figures are the opening of the budget's statistical eye at the model's sampling instant, an estimate with 0.5 ps rms of random jitter on the data and on the clock edge and the data edge's characterised pattern-dependent timing (`doc/budget.md`). A transistor run of a few hundred bits proves no error rate. The logic bench (two lanes on one engine around the model, cases for R1, R6 to R9, R14 and R30) gives 0 failed checks, and the Icarus reset test 0 unknown outputs. The training trace of the model at tt is in `plots/model_training_tt.png`, the bathtubs in `plots/bathtub_long.png` and `plots/bathtub_short.png`, and the model's sampling-phase and offset scans in `doc/margins.md`.

### The logic's layout

The logic (lane_ctrl with the bundle's zcal_engine, wrapper `lane_logic`) goes through Yosys and the kit's stock ASAP7 OpenROAD flow by `flow/run.sh`, on two cores, with synthesis at the slow corner and repair at the slow and fast corners. Each half of lane_ctrl runs on its own 1 GHz clock (clk_word, rclk_word), and its 500 MHz word logic updates through an enable (`doc/logic.md`). Bench `flow` then times the routed design at each library corner with only that corner's Liberty loaded, the flow's SPEF, propagated clocks and a 5 % derate.

| figure | value | limit |
|---|---|---|
| worst setup slack, slow corner (ns) | 0.0809 | at least 0 |
| worst hold slack, slow corner (ns) | 0.0529 | at least 0 |
| worst setup slack, fast corner (ns) | 0.3351 | at least 0 |
| worst hold slack, fast corner (ns) | 0.0185 | at least 0 |
| detailed-route violations | 0 | 0 |
| cell area (um2) | 887.7 | |
| utilisation (%) | 33.9 | |
| flow wall time on two cores (s) | 638 | |

These figures come from `signoff sim signoff/lane.toml flow` on commit 05eef38 (1113 CPU s). The rxd and txd budgets in `flow/constraint.sdc` are the simulated launch of deser16 and the setup and hold of ser16's capture flops (R15). A planted layout slip, a core sized for 120 % utilisation, must stop the flow script in global placement with `ERROR GPL-0301` (fault `flow_die`).

![routed logic](plots/layout.png)

### Blocks (schematic)

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| sampler resolve time, 20 mV, code 0 (ps) | 29.46 | 41.99 | 21.42 | at most 60 | `sampler` |
| trim range, positive (mV) | 44.19 | 49.67 | 44.10 | at least 40 | `sampler` |
| trim range, negative (mV) | 44.27 | 49.74 | 43.98 | at least 40 | `sampler` |
| largest trim step (mV) | 2.61 | 2.74 | 2.68 | at most 3 | `sampler` |
| forwarded clock at the RX pads, shortest half-period (ps) | 62.34 | 62.42 | 62.14 | at least 59.5 | `fwd_clock` |
| forwarded clock at the RX pads, longest half-period (ps) | 62.70 | 62.53 | 62.79 | at most 65.5 | `fwd_clock` |
| driver impedance at the nominal codes, pull-up (ohm) | 50.08 | 49.98 | 50.19 | 45 to 55 | `driver` |
| termination (ohm) | 99.52 | 116.83 | 83.45 | 80 to 120 | `driver` |
| clock path, pads to sampling instant, long mode (UI) | 0.456 | 0.539 | 0.390 | 0.45 to 0.55 at tt | `clk_rx` |
| parked receive die finds its operating point from zero | yes | yes | yes | yes | `rx_idle` |
| rclk_word, shortest and longest period from 3 to 7 ns (ps) | 1000.0, 1000.3 | 999.6, 1000.7 | 1000.0, 1000.1 | 995 to 1005 | `r1` |
| the same with doubled wire loads (ps) | 999.9, 1000.4 | 999.9, 1001.8 | 1000.0, 1000.0 | 995 to 1005 | `r1` |
| deserialiser errors, as drawn and with doubled wire loads | 0, 0 | 0, 0 | 0, 0 | 0 | `deser16` |
| ser16 errors | 0 | 0 | 0 | 0 | `ser16` |
| impedance calibration on transistors: engine's fail bits, pull-up against Rref (%) | 0, 0.40 | | | 0, within 2.5 at tt | `zcal_loop` |

The sampler bench loads each output as lane_rx does (10 um of wire, and deser16's first demux on q), and its samplers drive the demux with 7-fin and 5-fin output devices. The deser16 bench is clocked by a copy of clk_rx's own `ckd` and `ckdb` at the corner.

### Mismatch (schematic, 48 samplers with seeded device offsets)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| raw offset sigma (mV) | 12.51 | 12.89 | 12.60 | at least 11 |
| worst offset before trim (mV) | 33.61 | 36.70 | 34.23 | printed |
| worst offset after the logic's trim (mV) | 3.72 | 6.24 | 5.82 | at most 12 |

### Channels

| figure | short | long | limit | run |
|---|---|---|---|---|
| loss at 8 GHz, trace alone, Sdd21 | 2.18 dB | 7.29 dB | 2.0 to 2.3, 7.0 to 7.5 | `channel`, tt |

![channel loss](plots/channel_loss.png)

### What is open

The lane is error-free in long mode at every corner, in short mode at tt and in long mode at ss with every wire load doubled, with the codes and trims that its own logic found on the model, and each sampler decides inside its 20 mV data window in every one of those runs. `signoff/pending` lists what is not met or not built, each row with its best figure:

| item | state |
|---|---|
| `clk_rx_delay_drift` (own row) | the fixed clock path is 0.456, 0.539 and 0.390 UI at tt, ss and ff, and the window of 0.45 to 0.67 UI fails at ff after three recorded sizing attempts and two resizes since. Raising the whole path by the 0.06 UI that ff lacks would move the instant at ss with doubled wire loads past its window. Nothing in the lane moves the sampling phase, and the per-bit deskew loop that would is later work |
| `sampler_crossed_corners` | the trim misses its range at ss and 0 C and its step at two crossings after three recorded leg sizings (`doc/crossed_corners.md`), measured before the output-stage resize |
| `short_mode_corners` | the short-mode lane is error-free at ss and ff as drawn and at ss with doubled loads (`make short-corners` at 58b0583), but at ff with doubled loads its bench stopped in the sampler-lag decks after the lane ran, so that run has no figures |
| `short_instant_corners` | the model's short-mode decision instant is 3.1 ps early at ss and 9.7 ps early at ss with doubled loads, against 5 ps, because its launch offset into the open line is not characterised |
| `parked_current` | the parked receive die draws 622, 474 and 956 uA at tt, ss and ff (bench `rx_idle`); the cut-off of its self-biased stages for the plan's 100 uA is deferred |
| `lane_cpu_figure`, `release_documents` | fixes from the design review (R42, R48) that are not built yet |

The driver at the crossed corners calibrates into 45 to 55 ohm (closed loop on transistors), and lane_rx's parked operating point converges from zero at every crossing. At ss with doubled wire loads the lane's eye is 155.7 mVppd by 0.564 UI, the model agrees within 4.7 % in height and 0.2 % in width and decides within 1.0 ps of the worse sampler, and sampler 0 decides 6.4 ps inside its window (CI run of 50ffe9a). Every rclk_word period after ck_en rises, the first included, is 999.70 to 1000.01 ps at tt, ss and ff, with no runt at the dividers (bench `release_sweep`). The tables above still come from the CI run of 4317440, before the resized transmit path; `doc/bench_figures.md` holds every figure of the CI run of f63230c.

### Time and CPU

The clean-clone `.ci/run` of db8c600, with an empty HOME, took 4734 s (79 minutes) on 8 cores, far over the 45-minute budget, and ended SIGNOFF OPEN with spec 105 of 106 items (the one miss is the pending `clk_rx_delay_drift`), the four faults caught (377 s) and 770 unit tests passed. Its circuits are those of 8aeaecf. Every long bench took about twice as long as in the run of f63230c: the flow 1580 s against 804 s, and the transistor lanes 2215 to 2370 s at tt, ss and ff, 2666 s in short mode and 2922 s at ss with doubled loads. ngspice's analysis time for the lane went from 2.0 to 2.7 s a bit in the run of 4317440 (the table above) to 4.2 to 5.0 s a bit, but that figure is wall time (R42), so the run gives no CPU seconds a bit. That is still pending as `lane_cpu_figure`.

The clean-clone `.ci/run` of 50ffe9a, with an empty HOME, took 2975 s (50 minutes) on 8 cores and ended SIGNOFF FAIL: bench deser16 stopped at ss and ff on its operating point and first time point, while every other row was met except the pending `clk_rx_delay_drift`, the four faults were caught (233 s) and 770 unit tests passed. Commit 8aeaecf retries such a deck with node shunts, and `signoff sim` of deser16 there meets its rows at tt, ss and ff, as drawn and doubled. That run is over the 45-minute budget, because the lane at ss with doubled loads starts only when the flow frees its slot, 15 minutes in, and takes 31 minutes against 22 in the run of f63230c, most of the difference in its operating-point search, which tried five methods. The figures below are from the earlier run of f63230c.

The clean-clone `.ci/run` of f63230c, with an empty HOME, took 40 minutes (2394 s) on 8 cores and ended SIGNOFF OPEN, with spec 94 of 95 items (the one miss is `clk_rx_delay_drift`, pending with its attempts), all four planted faults caught and 724 unit tests passed. The spec stage took 2152 s and the faults 224 s, the layout fault `flow_die` among them. The flow starts with the five transistor lanes, because its rows lead the locked limits, and took 804 s on two cores (1230 CPU s) beside them. signoff books one core a bench, so with the flow, the lanes, r1 and the model benches the 8 cores are full at the start and the short-mode lane starts 8 minutes late; the last bench to end is the lane at ss with doubled wire loads, about 36 minutes in. The lane's transient costs 2.9 to 3.0 s a bit at tt, ss and ff and in short mode by ngspice's analysis time, which is wall time on this build and moves with the load (R42), and a profile of the lane at tt shows 71 % of its time in the lane transient (about 43 time points a UI and 3.8 Newton iterations a point, set by the switching edges), 19 % in its model run and the rest in the clock-timing, settling and lag decks.

## Using it

| command | what it does |
|---|---|
| `make lane` | netlists the leaf cells and runs the lane at tt (the model run first, then the transistor lane), printing its figures; about 30 CPU minutes on one core (886 CPU s for the transistor lane in the run of 4317440) |
| `make test` | netlists the cells, runs the unit tests and the whole sign-off, `signoff run signoff/lane.toml`; 79 minutes (4734 s for all of `.ci/run`) on 8 cores for commit db8c600, 40 minutes (2394 s) for f63230c |

`.ci/run` installs the Debian and Python packages that these use (`requirements.txt`) and then calls `make test`. `make channels` regenerates the package traces from `channel/generate.py`.

The longer sweeps are make targets, and each records what it ran:

| command | what it does |
|---|---|
| `make wires2 JOBS=N` | every block bench, the model bench and both lanes at tt, ss and ff with every wire load doubled, and the short-mode lane at ss and ff as drawn and doubled (`make short-corners`); writes `doc/wire_loads.md` with the commit, command and exit status of each run, failures included. About 10 CPU hours (the run at d85cc57 on a loaded machine, its lanes about 8) |
| `make margins CORNER=C PARAMS=FILE` | the sampling-phase and offset scans on the model from a model bench's parameters, then `doc/margins.md` and the margin plots; about 7 CPU minutes a corner |
| `make budget` | the link budget and the bathtub plots from the model bench's tt run (`doc/budget.md`) |
| `make zcal-loop CORNER=C` | the impedance calibration in closed loop on transistors at one corner |
| `make flow` | the logic's flow into `build/flow` and its layout picture into `plots/layout.png`; about 11 minutes on two cores |

The machine must have ngspice, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD with the stock flow under `FLOW_HOME`, the klayout module in `PYTHON_EXE`, the ASAP7 kit under `PDK_ROOT` and `signoff`.

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`). It runs every bench at the tt, ss and ff corners of process, supply and temperature and holds each figure to the specification's limits, which the project keeps in `signoff/lane.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the project's one list of what is not met or not built yet, each row with its reason and best figure.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols, the ASAP7 device symbols and `netlist.sh` |
| `spice/` | hand-written parents: ser16, sst_driver, deser16, lane_tx, lane_rx, lane and the calibration replica. `spice/behavioural/` holds the stand-ins that brought the first lane bench up; the signed-off lane never uses them |
| `rtl/` | lane_ctrl, zcal_engine, the offset search, the word adder, the synchroniser and the flow's wrapper in SystemVerilog |
| `flow/` | the flow script, its configuration and constraints, the sign-off timing script and the layout picture's script |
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
