# Real-number model

The model stands in for the whole lane, so that the logic can be trained and run for long PRBS sequences at a corner in seconds instead of days. It works one word at a time. Every rising edge of `clk_word` captures `txd`, and the word before it is turned into sampler decisions by summing pulse responses at the sampling instant that the forwarded clock sets. Those pulse responses, the clock path, the driver's impedance against code and the samplers' trim curves all come from ngspice runs of the transistor cells at the same corner, made by the model bench just before the logic runs. The receive side divides the forwarded clock into `rclk_word` from a start state that the bench chooses, so the word boundary after reset is as arbitrary as on silicon and training has to find it.

The model is SystemVerilog with `real` arithmetic and delays, and runs in Verilator with `--timing`. 100,000 bits in each of the three PRBS runs, two calibrations from reset and the mode switch take about 35 us of simulated time and about 11 CPU seconds.

## Block models

| block | what the model computes | parameters | source |
|---|---|---|---|
| ser16 | `txd` captured on the rising edge of `clk_word`, bit 0 sent first; `clk_word` is `ck4g` divided by four | none | |
| sst_driver (data) | Thevenin weights of the enabled units: with N units on (15 always-on units plus the 7-bit code) and m of them on the inverted previous bit, a bit adds (N - m)/N of the pulse and the previous bit takes off m/N. The amplitude scales with the impedance at the present codes against the characterised one | `drv_g0_*_ms`, `drv_gunit_*_ms`, `char_code_*` | `driver_codes` deck |
| channels, pads, rx_term, sampler load | superposition of the victim's pulse response and of each aggressor pair's crosstalk response, sampled at the sampling instant plus whole UIs, 4 pre-cursors and 48 post-cursors | `pulse_MODE_k`, `xtalk1_MODE_k`, `xtalk2_MODE_k`, `term_ohm` | `pulse_short`, `pulse_long` decks |
| aggressors | two PRBS31 streams of their own, sending only while the lane's data driver is on (the neighbouring lanes follow the same bring-up) | | |
| clock lane and clk_rx | sampling instant after the launch of a bit, per mode: the clock's crossing at the receive pads plus the path from there to the samplers' instant | `clock_cross_MODE_ps`, `clk_delay_MODE_ps`, `clock_swing_MODE_mv` | `clock_short`, `clock_long` decks |
| sa_sampler x2 | sign of the input plus the sampler's own offset, its trim voltage at the present code, the bench's added offset and Gaussian decision noise | `sampler0_added_mv_w`, `sampler1_added_mv_w` (w is the 6-bit trim word), `sampler_noise_mv` | `samplers` deck |

The `samplers` deck closes a loop around each sampler: a behavioural integrator moves the differential input against every decision, in steps of 5, then 1.25, then 0.3 mV a clock period, and the mean over the last six periods is the threshold (the mean of the thresholds after a high and after a low decision). One sampler without mismatch gives the trim curve at codes 0, +-15 and +-31, and the model interpolates between them. Two more samplers carry the device offsets of seeds 1 and 2 (`measure.mismatch.instance_parameters`), the seeds with which the lane bench builds its samplers 0 and 1. Their offsets at code 0 shift the nominal curve, so the trims that the logic finds on the model are meant for those two transistor samplers (R31).
| deser16 | ck edge m samples bit 2(m - 24) on sampler 0 and the next bit on sampler 1. The divider counts ck edges from `rx_div_start` and `rxd` leaves on the falling edge of `rclk_word`, oldest bit in `rxd[0]` | | |
| zcal replica, comparator, Rref | the replica is the driver's fixed units plus the code (and a half unit) at four times the driver's impedance. zcal_sel=0 compares the pull-up replica against Rref, zcal_sel=1 the pull-down replica against the pull-up replica. `zcal_out` is high when the replica under search is too strong, inverted by `zcal_swap` apart from the comparator's offset | `replica_ratio`, `zcomp_offset_mv`, `zcomp_noise_mv` | `driver_codes` deck |

The pulse decks drive the channel from a Thevenin stand-in of the driver: a 0 to vdd pulse with 20 ps edges behind the impedance that the `driver_codes` deck measured at the code nearest 50 ohm, with the driver's measured output capacitance beside it. That keeps the deck linear apart from the receive cells, so both modes and both aggressor pairs cost about a minute. The transistor driver's own edge shape is not in the responses.

Values that no ngspice run gives are stated once in `benches/model_params.py`: decision noise of 0.5 mV rms in each sampler and 0.3 mV in the comparator (ngspice devices are silent in transient), a comparator offset of 0 (the bundle comparator is not built yet), 60 mV of clock swing below which clk_rx stops, a sampler common-mode range of 0.25 to 0.55 V, and a plausible code window of 8 to 127 for an enabled driver.

## Ports

`lane_model` (model/lane_model.sv):

| port | dir | type | function |
|---|---|---|---|
| ck4g | in | logic | bench 4 GHz phase, 250 ps period |
| txd[15:0] | in | logic | word to send, captured on the rising edge of clk_word |
| clk_word | out | logic | 1 GHz TX word clock |
| zpu_en[6:0], zpd_en[6:0], dm_en | in | logic | data driver group enables |
| czpu_en[6:0], czpd_en[6:0], cdm_en | in | logic | clock driver group enables |
| deemph[3:0] | in | logic | de-emphasis groups on the inverted previous bit |
| term_en, ck_en | in | logic | data termination, receive clock path |
| trim0[5:0], trim1[5:0] | in | logic | sampler trims, sign in bit 5, a positive code adds a positive input voltage |
| rxd[15:0] | out | logic | received word, launched on the falling edge of rclk_word |
| rclk_word | out | logic | 1 GHz RX word clock, only while the forwarded clock runs and ck_en is high |
| channel_long | in | logic | bench knob: 1 for the long channel, 0 for the short one |
| rx_div_start[2:0] | in | logic | bench knob: start state of the receive divider |
| offset0_mv, offset1_mv | in | real | bench knob: offset added to each sampler, mV |
| assertion_failures[31:0] | out | logic | count of failed assertions |

`zcal_replica_model` (model/zcal_replica_model.sv) has `pu_code[6:0] pu_half pd_code[6:0] pd_half zcal_sel zcal_swap zcal_clk` in, `zcal_out` out (valid after the rising edge of `zcal_clk`), the bench knob `rref_ohm` (`real`, 1e9 for an open and 0 for a shorted reference) and `assertion_failures[31:0]`. Both take a `SEED` parameter for their noise.

## Parameters

Both models read `+model_params=PATH`, a text file of `name value` lines that the model bench writes into its run folder as `model.params`. The file must give every parameter exactly once. A missing file, a line that is not a name and a number, an unknown name or a missing name is a fatal error. Without the plusarg the models take the typical values in `model/typical_params.svh`, which `python3 benches/model.py --typical PARAMS` writes from a tt run.

## Assertions

Every failure is counted on `assertion_failures` and printed with the time, and the model bench fails when the count is not zero.

| assertion | checked |
|---|---|
| static inputs known (no X or Z) | every ck4g edge |
| an enabled driver's pull-up and pull-down codes within 8 to 127 | every ck4g edge |
| data termination only in long mode, or with the data driver off (offset calibration, R8) | every ck4g edge |
| ck_en only while the clock driver is enabled (R30) | every ck4g edge |
| ck toggling whenever decisions are expected: with ck_en high the clock swing at clk_rx must reach 60 mV (R1) | every ck4g edge |
| sampler input common mode within 0.25 to 0.55 V while the samplers decide | every bit |
| ck4g period 250 +-0.5 ps | every ck4g edge |
| replica codes known, Rref not negative | every zcal_clk edge |

With the data driver off and the termination off, the sampler inputs float. The model then lets noise decide and skips the common-mode check, because the logic may leave the lane in that state between reset and offset calibration in short mode.

## The model bench

`benches/model.py` is the command bench `model`. At its corner it runs seven ngspice decks one after the other, writes `model.params`, builds `model/model_bench.sv` with the logic (`rtl/`) in Verilator, and runs it from reset:

1. reset in long mode, wait for both calibrations and the link, PRBS7 for 100,000 bits (`errors_long`),
2. MODE to short, then the short channel, 100,000 bits, then the long channel and MODE to long, another 100,000 bits, with no retraining (`errors_switch`, both windows summed),
3. reset in short mode, calibration (offset calibration raises the termination in short mode with the data driver off, R8), 100,000 bits (`errors_short`).

It then measures the transistor driver's impedance at the codes that the logic found and computes the model's eye at the sampler input in long mode.

| figure | meaning |
|---|---|
| cal_done_us | reset to both calibrations done, the later of the long and short bring-ups; 60 when a calibration ended in its fail bit |
| errors_long, errors_short, errors_switch | PRBS_ERR over each window |
| bits | fewest bits checked in one window (rx_valid words times 32) |
| zdrv_pu_ohm, zdrv_pd_ohm | transistor driver impedance at the codes found, pull-up at 3/4 and pull-down at 1/4 of the supply |
| code_pu, code_pd, trim0, trim1 | codes and signed trims that the logic found |
| eye_prbs7_mvppd, eye_prbs7_ui | model eye at the sampler input, long mode, PRBS7 alone |
| eye_worst_mvppd, eye_worst_ui | worst case, every cursor and both aggressors' peak crosstalk against the main cursor |
| ber_margin_ui | both sides of the worst-case eye around the sampling instant, less 7.03 times the root sum of 0.5 ps rms on the data and on the clock edge on each side (BER 1e-12) |
| model_assertions | assertion failures in the run |

Each run leaves `trace.txt` in its folder, the calibration steps from reset. `benches/model_trace.py TRACE PNG` plots it.

The lane bench repeats the model run through `lane_inputs(folder)` in `benches/model.py`, which returns `pu_code`, `pd_code`, `trim0`, `trim1` (6-bit words), `seeds` (the samplers' mismatch seeds), `deemph`, `eye_height_mv` and `eye_width_ui` (the PRBS7 eye) and every figure under `figures`.
