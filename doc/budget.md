# Link budget

The link budget works from the same characterised pulse responses that the real-number model sums, so every line in it comes from an ngspice run of the transistor cells at the corner. `budget/link_budget.py` reads a `model.params` file as the model bench writes it, and optionally that run's `model_run.log` for the codes, trims and de-emphasis that the logic found. For each mode it prints the eye height at the sampler input line by line, the worst-case and PRBS7 eyes, and a statistical eye with its bathtub at the sampling instant that the model uses (the clock's pad crossing plus the clk_rx path, `clock_cross_MODE_ps + clk_delay_MODE_ps`).

```
python3 budget/link_budget.py build/signoff/lane.sim.model/spec/model/tt/model.params \
    --run-log build/signoff/lane.sim.model/spec/model/tt/model_run.log --plots plots
```

Without a run log the budget takes the characterisation codes, the de-emphasis that lane_ctrl loads at reset (4 in long mode, 0 in short mode) and, for each sampler, the trim with the smallest residual offset. `make budget` runs the model bench at tt first if its folder is missing and then redraws `plots/bathtub_short.png` and `plots/bathtub_long.png`.

Every figure in the eye height, offset and statistical eye tables below was computed by `budget/link_budget.py` on commit a5d3913 from the stored `model.params` and `model_run.log` of the model bench in the clean-clone CI run of commit 7a0a772, with the codes and trims that this run found (pull-up / pull-down 58 / 57 at tt, 76 / 72 at ss, 44 / 45 at ff, trims 2 and 7 at every corner, de-emphasis 4 in long mode).

## Eye height

The swing is the settled value of the step response that the data pulse builds, and the loss is the main cursor against it. The worst case adds every other cursor with the sign that closes the eye, shifts every transmit edge by its largest characterised amount in the closing direction, and adds both aggressors' crosstalk at its peak. It is the model bench's `eye_worst_mvppd`.

| long mode, mVppd | tt | ss | ff |
|---|---|---|---|
| DC swing | 648.4 | 673.5 | 601.4 |
| main cursor | 430.9 | 417.7 | 401.5 |
| loss at the main cursor (dB) | 3.5 | 4.2 | 3.5 |
| de-emphasis, 4 units on the previous bit | -25.2 | -21.5 | -27.8 |
| ISI, sum of the other cursors | -209.3 | -238.6 | -200.2 |
| transmit edge timing, largest shift on every edge | -10.5 | -27.3 | -12.3 |
| crosstalk, both aggressors at their peak | -15.0 | -23.9 | -15.2 |
| worst-case eye | 170.9 | 106.5 | 146.0 |
| worst-case eye without de-emphasis | 143.8 | 84.0 | 111.1 |
| residual sampler offset, twice the worse sampler | -0.9 | -1.3 | -0.3 |
| decision noise at BER 1e-12, both sides | -7.0 | -7.0 | -7.0 |
| worst-case eye after offset and noise | 163.0 | 98.1 | 138.6 |
| PRBS7 eye, without crosstalk | 229.0 | 176.7 | 209.4 |

In short mode the line is open at the far end, so the swing is close to twice the supply. The worst case is far too pessimistic there, because the reflections give the step response steep slopes many UI after each edge and the bound takes the largest edge shift on all of them at once. The PRBS7 eye, which shifts each edge by the amount that its own history gives, stays wide open.

| short mode, mVppd | tt | ss | ff |
|---|---|---|---|
| DC swing | 1325.6 | 1055.4 | 1430.0 |
| main cursor | 1161.8 | 879.5 | 1265.8 |
| ISI, sum of the other cursors | -200.3 | -212.2 | -219.8 |
| transmit edge timing, largest shift on every edge | -179.5 | -1240.3 | -62.5 |
| crosstalk, both aggressors at their peak | -56.5 | -53.1 | -58.2 |
| worst-case eye | 725.5 | -626.0 | 925.2 |
| PRBS7 eye, without crosstalk | 957.7 | 401.1 | 1046.2 |

## Offset

The samplers are those of mismatch seeds 1 and 2, as in the model and the lane bench.

| sampler offset, mV | tt | ss | ff |
|---|---|---|---|
| sampler 0 at code 0 | -3.12 | -4.62 | -3.42 |
| sampler 1 at code 0 | -12.47 | -14.51 | -12.71 |
| sampler 0 after trim 2 | 0.44 | -0.65 | 0.16 |
| sampler 1 after trim 7 | 0.01 | -0.61 | -0.17 |

## Statistical eye

We count the errors of a bit that differs from both of its neighbours (a 010 or 101 run), because it has an edge on each side. The neighbours' cursors are then fixed and taken off the main cursor. Every other cursor of the data pulse and every cursor of both aggressors adds plus or minus half of its value with equal probability, and the distributions of all of them are convolved on a grid of 4096 bins. The sampler adds its residual offset at the trim found and Gaussian decision noise of 0.5 mV rms. This is done on a grid of 1/1024 UI around the sampling instant. Because the counted bit always has its edges, the bathtub carries no transition-density factor. For a clean pulse with random jitter alone it is the familiar 1 UI minus 2 Q sigma, with Q = 7.03 at BER 1e-12 and 7.94 at 1e-15.

Jitter is then applied as a shift of the data against the sampling instant, by convolving the error curve with the jitter's distribution. The deterministic part is the transmit edge timing that the `edge_timing` deck characterises. Over the 32 five-bit histories that end in an edge, the edge into a bit moves by the fitted terms, each history equally likely. The budget also prints the dual-Dirac fit of that distribution blurred by the data edge's random jitter, with half of the edges on each Dirac and the fit taken on the Q scale between 1e-6 and 1e-12.

The random jitter is stated, because the transistor runs are noiseless. We take 0.5 ps rms on the data edge and 0.5 ps rms on the sampling clock edge, uncorrelated, so 0.71 ps together (`RJ_PS` in `benches/model.py`). The forwarded clock cancels the jitter that data and clock share, such as that of the 4 GHz source, so what is left is the uncorrelated part of the two paths. The value is the plan's estimate and has not been measured.

The timing margin is the distance from the sampling instant to the BER on the early side plus that on the late side, for the worse of the two samplers. The model bench prints the long-mode figures as `ber_margin_ui` (BER 1e-12) and `ber_margin_1e15_ui`.

| long mode, UI | tt | ss | ff |
|---|---|---|---|
| worst-case eye width at zero volts | 0.608 | 0.515 | 0.622 |
| PRBS7 eye width at zero volts, without crosstalk | 0.743 | 0.683 | 0.776 |
| data edge DJ, peak to peak | 0.041 | 0.077 | 0.030 |
| data edge DJ, dual-Dirac fit | 0.032 | 0.066 | 0.022 |
| RJ, 2 Q sigma at BER 1e-12 | 0.159 | 0.159 | 0.159 |
| statistical eye at 1e-12, without jitter | 0.646 | 0.621 | 0.661 |
| statistical eye at 1e-12, with DJ | 0.609 | 0.547 | 0.636 |
| timing margin at 1e-12, early + late | 0.525 (0.219 + 0.306) | 0.459 (0.335 + 0.124) | 0.557 (0.141 + 0.416) |
| timing margin at 1e-15, early + late | 0.498 (0.206 + 0.292) | 0.432 (0.321 + 0.111) | 0.529 (0.127 + 0.402) |

| short mode, UI | tt | ss | ff |
|---|---|---|---|
| PRBS7 eye width at zero volts, without crosstalk | 0.880 | 0.771 | 0.906 |
| statistical eye at 1e-12, without jitter | 0.864 | 0.844 | 0.881 |
| timing margin at 1e-12, early + late | 0.703 (0.359 + 0.344) | 0.650 (0.537 + 0.112) | 0.729 (0.298 + 0.431) |
| timing margin at 1e-15, early + late | 0.679 (0.347 + 0.332) | 0.626 (0.525 + 0.100) | 0.706 (0.286 + 0.419) |

The specification asks for at least 0.2 UI at 1e-12, and every corner and both modes clear it. Note that the sampling instant is not centred. At ss it sits late in the eye, and the late side keeps only about 0.12 UI in long mode and 0.11 UI in short mode, while at ff it sits early. This is the fixed clock delay of the forwarded clock path against the data path, which moves with the corner.

![bathtub, long mode, tt](../plots/bathtub_long.png)

The plots (`plots/bathtub_long.png`, `plots/bathtub_short.png`) show the worse sampler at tt. They were drawn by `make budget` from the model bench's tt run (`signoff sim` on commit a9cbdd7, with clk_rx's strong sampler-clock stages), so their sampling instant is that of the present clock path, while the tables above keep the run of 7a0a772. In short mode the instant sits near the early edge. The transistor lane at tt puts it 8.5 ps inside the early edge of its noiseless 20 mV window (row sampling_margin_short, 8.51 ps in the clean-clone CI run of f63230c), because the clock path is 6.5 ps shorter in short mode than in long mode, so the early side at 1e-12 is well under 0.1 UI. The model's short-mode bathtub leaves more than that on the early side, so budget added clock-path jitter in short mode against the transistor figure.

## Clock path and sampling instant

The data reaches the samplers through passive parts only, while the forwarded clock passes clk_rx, its buffer to each sampler and the sampler's own lag. That path is set to 0.5 UI at tt, so every delay it gains at a slow corner or under heavier wires moves the sampling instant later in the data eye. Bench clk_rx prints the path from the clock's pad crossing to each sampler's instant (`delay_ui`, long mode) and each sampler's lag from its clock's mid-supply crossing to the instant at which a data step flips its decision (`lag0_ps`, `lag1_ps`).

On a lane run we place each sampler's decision instant at its clock's rising edge (ck for sampler 0, ckb for sampler 1, both at mid-supply) plus its lag, and compare it with the data window around the same edges. The window is the span of offsets from the clock edge over which an ideal slicer of rxp - rxn takes every compared bit exactly as the sampler should, with at least 20 mV beyond zero on the bit's side, which is the sampler's own target input (20 mV latched within 50 ps at ss). Each edge takes the sent bit whose eye centre is nearest, from the alignment of the lane's eye measurement, and the offset is swept in 0.25 ps steps over one UI either side. The same script also gives each sampler's output resolve time, from the clock edge to s0 or s1 crossing mid-supply toward a new value, and checks that every output is in the outer quarter of the supply on its new side by the next edge of its clock.

The lane bench does this on its own waveforms after its run, with lags from bench clk_rx's two lag decks run at its corner in its `lag/` folder, and writes each sampler's figures to `lane_bench.log`. On a stored run the same measurement is

```
python3 benches/decision_window.py RUN_FOLDER --lags-ps 7.516 7.170
```

Here RUN_FOLDER is the lane bench's run folder, which holds `lane.dat` and `header.spice`, and the lags are those of bench clk_rx at the same corner. The script prints the figures of each sampler (`s0_...`, `s1_...`) and the worst of both (`margin_ps`, `resolve_ps`, `errors`).

| clock path and sampling instant | tt | ss | ff | ss, wire_scale 2 |
|---|---|---|---|---|
| clock path in long mode, sampler lag included (ps) | 28.51 | 33.71 | 24.40 | 36.76 |
| clock path in long mode (UI) | 0.456 | 0.539 | 0.390 | 0.588 |
| sampler lag, samplers 0 and 1 (ps) | 4.65, 4.72 | 5.80, 6.18 | 3.51, 3.84 | 7.52, 7.17 |
| data window at 20 mV from the clock edge, sampler 0 (ps) | -11.9 to +25.9 | -12.2 to +18.2 | -9.9 to +30.6 | -9.4 to +8.2 |
| data window at 20 mV from the clock edge, sampler 1 (ps) | -12.1 to +27.8 | -13.5 to +20.5 | -10.4 to +31.7 | -11.6 to +10.5 |
| margin to the early edge at 20 mV, samplers 0 and 1 (ps) | 16.6, 16.9 | 18.0, 19.7 | 13.4, 14.2 | 17.0, 18.8 |
| margin to the late edge at 20 mV, samplers 0 and 1 (ps) | 21.3, 23.0 | 12.4, 14.3 | 27.1, 27.8 | 0.65, 3.37 |
| smallest input at the decision instant, samplers 0 and 1 (mV) | 96.9, 106.8 | 74.1, 86.8 | 98.4, 106.9 | 22.3, 34.2 |
| output resolve, worst change, samplers 0 and 1 (ps) | 23.4, 24.0 | 33.3, 34.2 | 17.6, 18.2 | 48.3, 49.9 |

The clock path and lags come from `signoff sim signoff/lane.toml clk_rx` at each corner on commit 16ab759, with `--at wire_scale=2` for the last column. The window, the margins and the resolve times come from the lane bench itself in the clean-clone CI run of commit 4317440, which compared 256 bits at tt, ss and ff and 272 bits at ss with wire_scale 2 without an error, on about 143 clock edges of each sampler from 3 ns on. In short mode at tt the same run gives 7.4 and 7.6 ps to the early edge, because the clock path is 6.5 ps shorter there. The lane bench prints the worst margin as `sampling_margin_ps` at every corner, and rows `sampling_margin`, `sampling_margin_short` and `wires2_sampling_margin` hold it at zero or more.

Before the sampler-clock stages of clk_rx were made strong, the path was 0.641 UI at ss with doubled loads, and sampler 0 decided 2.4 ps after the late edge of its 20 mV window there (lane at ss with wire_scale 2, commit df92cbc). The instant now comes 3.3 ps earlier against the pad crossing and sits 0.65 ps inside that edge, so the margin at ss with doubled loads stays thin. Every output still reaches its new level before the next clock edge, with the slowest change at 49.9 ps.

## What the budget leaves out

The figures are model estimates with the jitter and noise stated above. The sampler's aperture and setup, a duty-cycle error of the forwarded clock, crosstalk onto the clock lane, supply noise and the 2.5 ps between the two samplers' instants in short mode (the model uses one instant for both) are not in it. The edge timing enters the statistical eye only as a shift of the whole data waveform, so the shifts of earlier edges that reach the sampler through reflections, which the model adds through the slope of the step response, are left out. Each bit's errors are summed over independent cursors, although the aggressors are PRBS31 streams and the data in the model bench is PRBS7.
