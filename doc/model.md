# Real-number model

The model stands in for the whole lane, so that the logic can be trained and run for long PRBS sequences at a corner in seconds instead of days. It works one word at a time. Every rising edge of `clk_word` captures `txd`, and the word before it is turned into sampler decisions by summing pulse responses at the sampling instant that the forwarded clock sets. Those pulse responses, the clock path, the driver's impedance against code and the samplers' trim curves all come from ngspice runs of the transistor cells at the same corner, made by the model bench just before the logic runs. The receive side divides the forwarded clock into `rclk_word` from a start state that the bench chooses, so the word boundary after reset is as arbitrary as on silicon and training has to find it.

The model is SystemVerilog with `real` arithmetic and delays, and runs in Verilator with `--timing`. 100,000 bits in each of the four PRBS windows, two calibrations from reset and the mode switch take about 35 us of simulated time and about 13 CPU seconds (the build leaves the C++ unoptimised, which costs less in total than compiling it).

## Block models

| block | what the model computes | parameters | source |
|---|---|---|---|
| ser16 | `txd` captured on the rising edge of `clk_word`, bit 0 sent first; `clk_word` is `ck4g` divided by four. Each data edge reaches the pads late or early by a shift that depends on the five bits before it | `edge_rise_ps`, `edge_fall_ps`, `edge_same2_ps` to `edge_same5_ps` | `edge_timing` deck |
| sst_driver (data) | Thevenin weights of the enabled units: with N units on (15 always-on units plus the 7-bit code) and m of them on the inverted previous bit, a bit adds (N - m)/N of the pulse and the previous bit takes off m/N. The amplitude scales with the impedance at the present codes against the characterised one | `drv_g0_*_ms`, `drv_gunit_*_ms`, `char_code_*` | `driver_codes` deck |
| channels, pads, rx_term, sampler load | superposition of the victim's pulse response and of each aggressor pair's crosstalk response, sampled at the sampling instant plus whole UIs, 4 pre-cursors and 48 post-cursors | `pulse_MODE_k`, `xtalk1_MODE_k`, `xtalk2_MODE_k`, `term_ohm` | `pulse_short`, `pulse_long` decks |
| aggressors | two PRBS31 streams of their own, sending only while the lane's data driver is on (the neighbouring lanes follow the same bring-up) | | |
| clock lane and clk_rx | sampling instant after a bit crosses the transmit pads, per mode: the clock's delay from its own transmit pads to its receive pads plus the path from there to the samplers' instant | `clock_cross_MODE_ps`, `clk_delay_MODE_ps`, `clock_swing_MODE_mv` | `clock_short`, `clock_long` decks |
| sa_sampler x2 | sign of the input plus the sampler's own offset, its trim voltage at the present code, the bench's added offset and Gaussian decision noise | `sampler0_added_mv_w`, `sampler1_added_mv_w` (w is the 6-bit trim word), `sampler_noise_mv` | `samplers` deck |
| deser16 | ck edge m samples bit 2(m - 24) on sampler 0 and the next bit on sampler 1. The divider counts ck edges from `rx_div_start` and `rxd` leaves on the falling edge of `rclk_word`, oldest bit in `rxd[0]`. While ck_en is low `rclk_word` is held high and `rxd` low, and the count starts again from `rx_div_start` | | |
| zcal replica, comparator, Rref | each bank's conductance is a line in its code plus the half unit, as measured on the transistor replica (zcal_replica). zcal_sel=0 compares the pull-up bank against Rref, zcal_sel=1 the pull-down bank against the pull-up bank. `zcal_out` is high when the replica node is above the reference in both swap states, and `zcal_swap` flips only the sign of the comparator's offset, as in zcal_comp | `rep_g0_*_ms`, `rep_gunit_*_ms`, `rep_half_*_ms`, `zcomp_offset_mv`, `zcomp_noise_mv` | `replica` deck |

The `samplers` deck closes a loop around each sampler: a behavioural integrator moves the differential input against every decision, in steps of 5, then 1.25, then 0.3 mV a clock period, and the mean over the last six periods is the threshold (the mean of the thresholds after a high and after a low decision). One sampler without mismatch gives the trim curve at codes 0, +-15 and +-31, and the model interpolates between them. Two more samplers carry the device offsets of seeds 1 and 2 (`measure.mismatch.instance_parameters`), the seeds with which the lane bench builds its samplers 0 and 1. Their offsets at code 0 shift the nominal curve, so the trims that the logic finds on the model are meant for those two transistor samplers (R31).

The `replica` deck is the calibration bench's own deck (`benches/zcal.py`) with eight windows: the pull-up bank against Rref at codes 40, 80 and 60, and 60 with its half unit, then the pull-down bank at the same codes against the inner pull-up bank held at 60 and a half. A line through codes 40 and 80 gives each bank's conductance, and the half unit is the step that it adds at 60. The comparator itself is not characterised here: its offset is taken as zero in the model.

The data pulse comes from ser16's last stage and the transistor sst_driver at the characterisation codes (the codes nearest 50 ohm in the `driver_codes` deck, with de-emphasis off), with every load that the lane puts on that path. The deck reads them from the netlists: the ser_mux4 instance of ser16 that drives the nets lane_tx takes to the driver's d and db, and each capacitor that ser16 and lane_tx hang on the phases (120 um in all), on d and db (30 um), and on the pads (the pads and the 20 um driver-to-pad wires). A changed ser_mux4 or wire length therefore moves the pulse without an edit here, and an added stage between ser_mux4 and the driver stops the bench with an error. The lane bench's own phase sources clock the ser_mux4, and its four input streams come from sources. In long mode ser16 sends a run of 16 ones, and the one-bit pulse is recovered from the run's response, with the run's fall taken as the mirrored rise at its own pad crossing. Short mode follows the run with PRBS7 and solves the pulse from it (see Short mode below). A single one would carry the history of its two edges (at ss with doubled wire loads an isolated bit leaves the pads about 11 ps narrower than a run), which the `edge_timing` deck already gives the model. The phases stop once the run has left, so the ser_mux4 costs little in the rest of the deck.

The data pulse's time zero is its crossing at the transmit pads, and the clock path is counted from the forwarded clock's own crossing at its transmit pads, so both share one reference whatever drives them. The aggressors are sent as the lane bench sends its neighbouring lanes: one-UI pulses with 12 ps edges behind 50 ohm, with pads at both ends and, in long mode, the 100 ohm far-end termination with its 300 fF centre tap. At ss with doubled wire loads the two pulse decks cost 39 and 42 CPU s (long and short mode), 31 s more than with the driver bench's pre-driver, and the whole characterisation 190 CPU s.

ser16 does not place its edges on an even grid. An edge that follows several equal bits leaves later than one that follows a single bit, by about 2 ps at ss. The `edge_timing` deck measures this on the transistors: ser16 starts from its set divider state as in its own bench, a first 0.8 ns run finds `clk_word`, and then four PRBS7 words go through ser16 and the sst_driver (at the characterisation codes, de-emphasis off, wired as in lane_tx and with its wire loads, the phases' 100 um included) into 50 ohm loads, so the pads carry no channel ISI. The shift of every pad crossing against the mean bit grid is fitted by least squares to six terms:

| parameter | the edge into bit n moves by it |
|---|---|
| `edge_rise_ps`, `edge_fall_ps` | always, on a rising or a falling edge |
| `edge_same2_ps` to `edge_same5_ps` | plus the value where bit n - j equals bit n - 1, minus it where it differs (j = 2 to 5) |

The crossings move by 0.97 ps rms at tt, 1.66 ps at ss and 0.69 ps at ff, and the fit leaves 0.10, 0.10 and 0.08 ps (bench `model`, `signoff sim` on commit b901ee1). The terms for bits n - 3 and n - 4 carry most of it (0.59 and 0.54 ps at tt, 0.97 and 0.90 ps at ss, 0.41 and 0.39 ps at ff), which points at charge that the inner nodes of each ser_mux4 window keep from the bit that the window sent four UI earlier. The model turns each shift into a change of the sampler input through the slope of the step response that the data pulse builds: an edge late by d takes d times the slope off the waveform from that edge on, and the de-emphasis edge one bit later takes the same shift with the opposite sign. The deck costs about 230 CPU s at every corner, and the whole bench now takes 691, 671 and 663 CPU s at tt, ss and ff against about 430 s without it.

Values that no ngspice run gives are stated once in `benches/model_params.py`: decision noise of 0.5 mV rms in each sampler and 0.3 mV in the comparator (ngspice devices are silent in transient), a comparator offset of 0 (the model bench does not characterise zcal_comp), 60 mV of clock swing below which clk_rx stops, a sampler common-mode range of 0.25 to 0.55 V, and a plausible code window of 8 to 127 for an enabled driver.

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
| rx_div_start[2:0] | in | logic | bench knob: state from which the receive divider counts after ck_en rises, standing for the word rotation against the transmitted words |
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

`benches/model.py` is the command bench `model`. At its corner it runs eight ngspice decks one after the other, writes `model.params`, builds `model/model_bench.sv` with the logic (`rtl/`) in Verilator, and runs it from reset:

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
| ber_margin_ui | timing margin of the link budget's statistical eye in long mode at BER 1e-12: the early plus the late side of the worse sampler's bathtub around the sampling instant, with the transmit edge timing as deterministic jitter, 0.5 ps rms of random jitter on the data and on the clock edge, each sampler's residual offset at the trim found and its decision noise |
| ber_margin_1e15_ui | the same at BER 1e-15 |
| model_assertions | assertion failures in the run |

The eyes take 4 pre-cursors and 40 post-cursors (2.5 ns), where the long channel's pulse has fallen to about 1 mV. The model itself sums 48 post-cursors.

Each run leaves `trace.txt` in its folder, the calibration steps from reset. `benches/model_trace.py TRACE PNG` plots it.

The lane bench repeats the model run for its own channel mode through `lane_inputs(folder, log, mode)` in `benches/model.py`. Only that mode's pulse and clock decks run, the other mode's values come from the model's typical set (`model/typical_params.svh`), and the model bench is started with `+only=long` or `+only=short`, so it trains that mode from reset and skips the mode switch and the other bring-up. This saves the two decks of the other mode (about 45 CPU s at tt) and most of the model run. It returns the mode, `pu_code`, `pd_code`, `trim0`, `trim1` (6-bit words), `seeds` (the samplers' mismatch seeds), `deemph`, `eye_height_mv` and `eye_width_ui` (the PRBS7 eye) and every figure under `figures`. At tt the short-mode run gives the same codes, trims and model eye as the whole model bench.

The command bench `model_trim` (`benches/model.py --trim-only`) runs only the `samplers` deck at its corner, takes every other value from the typical set and trains long mode. Its row `trim_calibration_time` holds the calibration to 20 us as `calibration_time` does. A trim DAC wired backwards fails it in under a minute a corner, where the whole model bench takes several, so the planted fault `trim_reversed` is aimed at it.

## Agreement with the transistor lane

The rows `model_height_agreement` and `model_width_agreement` compare two eyes of the same run. After the transistor lane has run, the lane bench rebuilds the sampler input from the model's characterised responses of that corner (`model.params` in the model folder of the lane run) and measures it with `measure/eye.py`, the code and window of the transistor eye. The rebuilt waveform carries exactly the bits of the run:

| stream | bits | first bit starts at |
|---|---|---|
| data | the bits that the run's transmit pads carry before the first sent word (ser16's start state and the first word again and again), read off the pads, then the PRBS7 words that the run sends on txd | the bit boundary at the transmit pads of the run, from the mean phase of the zero crossings of txp - txn after settling |
| aggressor a1 (xtalk1) | the run's own LFSR x^9 + x^5 + 1 | the aggressor source's first edge |
| aggressor a2 (xtalk2) | the run's own LFSR x^11 + x^9 + 1 | the aggressor source's first edge |

Every bit adds its level (plus or minus a half) times its response, the data pulse with de-emphasis and the impedance scaling of `effective_pulse`, and every data edge moves by its characterised shift. Both eyes take the best phase and latency that the measurement finds, so neither depends on the model's own sampling instant. We take the data's start from the pads because the model has no serialiser timing, and the data pulse starts at its own pad crossing, so the data and the aggressors line up as in the run.

The model bench's own PRBS7 eye (`eye_prbs7_mvppd`) is still computed at the fixed instant from the clock path, without crosstalk, and the lane bench prints it as `model_prbs7_eye_height_mv` and `model_prbs7_eye_width_ui` beside the compared eye (`model_eye_height_mv`, `model_eye_width_ui`).

The table gives both rows for the stored waveforms of the clean-clone CI run of commit 063da8d, where the model's codes and trims were those that the present model finds too. The model's eye was recomputed by the lane bench itself (`benches/lane.py --reuse` on a copy of that run's folder), first with the run's own `model.params` (as in CI) and then with the `model.params` that the model bench wrote at the same corner on commit b901ee1 (`signoff sim`). Only the edge timing differs between the two parameter files.

| corner | transistor eye (mVppd, UI) | model eye as in CI | agreement as in CI | model eye with edge timing | agreement with edge timing |
|---|---|---|---|---|---|
| tt | 203.1, 0.700 | 233.1, 0.766 | 14.8 %, 9.4 % | 213.9, 0.701 | 5.3 %, 0.1 % |
| ss | 173.8, 0.598 | 213.3, 0.711 | 22.7 %, 18.8 % | 183.8, 0.609 | 5.7 %, 1.8 % |
| ff | 218.2, 0.734 | 239.7, 0.791 | 9.8 %, 7.7 % | 225.7, 0.738 | 3.4 %, 0.5 % |

The agreement figures are height first, then width, and the limit is 20 % on both. The model stays a little optimistic at every corner, by about 10 mV.

Whole lane runs on commit 95bf003 (`signoff sim`, one a corner) reproduced every line exactly: the same transistor eyes, model eyes of 213.9, 183.8 and 225.7 mVppd, and agreements of 5.33 % and 0.07 % at tt, 5.70 % and 1.80 % at ss and 3.42 % and 0.52 % at ff. Their model runs found the same codes and trims as before.

### Doubled wire loads

With every wire load doubled the transmit edges slow down and move more with their history, and the characterisation now carries the same loads on the transmit path as the lane (see the data pulse above). The table compares both eyes on the stored waveforms of the CI run of commit 9e947e3, recomputed by `benches/lane.py --reuse` on a copy of each run's folder, first with that run's own `model.params` and then with the `model.params` that the model bench wrote at the same corner with the present characterisation (`signoff sim` on commit 284ec69). Every model run found the codes and trims of the stored run.

| corner | transistor eye (mVppd, UI) | model eye, CI | agreement, CI | model eye, present | agreement, present |
|---|---|---|---|---|---|
| tt | 202.9, 0.698 | 214.8, 0.702 | 5.85 %, 0.57 % | 205.7, 0.683 | 1.38 %, 2.19 % |
| ss | 174.1, 0.612 | 184.8, 0.635 | 6.18 %, 3.68 % | 171.3, 0.615 | 1.58 %, 0.49 % |
| ff | 216.3, 0.733 | 225.8, 0.740 | 4.39 %, 0.95 % | 217.3, 0.722 | 0.44 %, 1.55 % |
| ss, wire_scale 2 | 95.0, 0.417 | 133.2, 0.486 | 40.1 %, 16.5 % | 115.7, 0.453 | 21.8 %, 8.7 % |

At ss with doubled wire loads the height still misses the 20 % limit. A least-squares fit of both sampler inputs against the data and aggressor bits, at the lane's eye centre, gives tap weights within 3 mV of each other, and crosstalk taps within about 1 mV, except the first post-cursor, which is 8.6 mV larger in the lane. That one comes from the de-emphasis units, which the lane drives through the de-emphasis ser_mux4 and their own column buffers: a pulse deck with that path and the group of 4 on gives 83.6 mV against the lane's 86.7 mV, but the same eye. The eye is set by isolated bits after long runs, which the lane closes by about 10 mV more than the model. At the transmit pads the fall after such a bit comes 1.7 to 2.1 ps earlier in the lane than in the model. The `edge_timing` deck shows the same early fall (7.1 ps against the 5.7 ps that its six-term fit gives), so the shortfall lies in the linear edge model, not in a missing load. The one-bit pulse taken from a step that outlasts the record, with no fall to mirror, gives the same 23 % and costs 10 CPU s more a deck.

### Decision instant

Both eyes are taken at their own best phase, so the agreement rows cannot see where the model decides. The lane bench therefore also sets the model's decision instant against each transistor sampler's, on the same run and from the same data window centre. The model decides a bit `clock_cross_MODE_ps + clk_delay_MODE_ps` after that bit starts at the transmit pads, and the bench takes that start from the run's pads exactly as it does for the rebuilt waveform. A transistor sampler decides at its clock's rising mid-supply crossing plus its lag from bench clk_rx's lag decks. Each sampler's 20 mV data window (the one that `sampling_margin` uses) gives the centre, and both instants are given from it:

| figure | meaning |
|---|---|
| sampler_from_centre0_ps, sampler_from_centre1_ps | transistor sampler's instant after its window centre |
| model_from_centre0_ps, model_from_centre1_ps | model's instant after the same centre, on the bits that sampler takes |
| instant_error0_ps, instant_error1_ps | model less sampler, positive where the model decides later |
| instant_error_ps | the larger magnitude of the two, against 5 ps (a twelfth of a UI) in the rows `model_instant`, `wires2_model_instant` and `model_instant_short` |

The centre cancels in the difference, but giving both instants from it shows where each sits in the eye. A sampler without a window at 20 mV gives no instant figures, so the rows fail on the missing figure. The table holds the figures of stored runs re-measured by `benches/lane.py --reuse` on commit 6fcd2ed: the long-mode runs and short mode at tt from the clean-clone CI run of f63230c, and short mode at ss, as drawn and with wire_scale 2, from `signoff sim` runs of bench lane_short on commit af30235.

| run | samplers from centre (ps) | model from centre (ps) | error (ps) |
|---|---|---|---|
| long, tt | -2.48, -3.19 | -1.49, -2.23 | +0.99, +0.96 |
| long, ss | 2.52, 2.14 | 3.47, 2.83 | +0.96, +0.69 |
| long, ff | -6.73, -6.87 | -7.66, -8.12 | -0.93, -1.25 |
| long, ss, wire_scale 2 | 6.54, 5.40 | 6.57, 5.91 | +0.04, +0.51 |
| short, tt | -16.35, -15.87 | -15.43, -14.94 | +0.92, +0.94 |
| short, ss | -11.79, -11.07 | -14.19, -13.57 | -2.40, -2.50 |
| short, ss, wire_scale 2 | -7.75, -7.97 | -18.97, -18.57 | -11.22, -10.60 |

In short mode at ss with doubled wire loads the model decides 11 ps early. Measured against the bench's phases, the forwarded clock's receive-pad crossing moves between the modes by the channels' flight time alone, while the data driver crosses its pads earlier into the open short line than into a terminated one. Its bit grid at the pads sits 4 ps earlier in short mode than in long mode at ss and 11 ps earlier with doubled wire loads (2 and 8 ps by the half-height crossings of each edge), and no earlier at tt. The model counts its clock path from the forwarded clock's own pad crossing into its terminated line and takes the data to cross with it, which holds in long mode only. The short-mode row is therefore at tt, and this is not mended.

### Short mode

In short mode the model's eye drifted from the transistors' as the corner slowed (height and width agreement of 7.2 and 10.3 % at tt, 16.8 and 23.7 % at ss and 32.9 and 38.2 % at ss with doubled wire loads, the model always wider and taller). A least-squares fit of the lane's sampler input against the sent bits gives the lane's own pulse on the model's grid, and at tt it matches the model's main cursor to within 20 mV. The second arrival differs. That is the wave reflected at the open receiver, reflected again at the driver after a round trip of 156 ps (2.5 UI), and it reaches the receiver as a dip of -12 mV at 281 ps and a peak of 162 mV at 344 ps on the lane, against -60 and 77 mV on the model. A run of ones meets the returning wave with the driver holding its level, while in PRBS traffic the wave's trailing edge reaches the driver close to the driver's own next edges, where its impedance moves. We take that as the cause because a pulse deck that sends PRBS7 through the same driver reproduces the lane (below). The same fit of the lane's own pulse into the model's rebuilt waveform gives 0.8 and 4.9 % at tt, so a linear pulse can carry the lane. Clocking the samplers in that deck (ideal clocks at the lane's phase) made the agreement at ss about one point worse, so kickback is not the cause.

The short-mode pulse deck now sends 381 bits of PRBS7 after its run of 16 ones, through the same ser16 stage, driver, loads, channel and parked samplers, and the pulse is solved from them by least squares (`pulse_from_stream` in `measure/model_char.py`). Two details matter:

- The time zero is the stream's bit grid at the transmit pads, from the mean phase of its zero crossings, as the lane bench finds the grid that it places the model's bits on. The run's own half-height crossing after a long run of zeros comes 5.3, 11.8 and 21.0 ps after that grid at tt, ss and ss with doubled wire loads, so an edge that leaves the rail of the open line is slow.
- The fit carries the model's edge-shift term (each edge's shift from the `edge_timing` deck times the slope of the step response) with the pulse's own slope. About half of that term is linear in the earlier bits, and a fit without it folded that share into the pulse, so the model counted it twice and its eye came out 10 % narrower at ss.

Long mode keeps its run of ones, because its termination absorbs the wave before it can return to the driver. The table compares both eyes on the stored waveforms named above, re-measured by `benches/lane.py --reuse` with the run's own `model.params` (as run) and with a copy whose short-mode pulses come from the present pulse deck at that corner (the pulse deck of commit 6be1a96 run on its own at each corner in a build folder, and its pulses written by that commit's code).

| run | transistor eye (mVppd, UI) | model eye, as run | agreement, as run | model eye, present | agreement, present |
|---|---|---|---|---|---|
| short, tt | 873.6, 0.802 | 936.5, 0.885 | 7.2 %, 10.3 % | 883.5, 0.806 | 1.1 %, 0.5 % |
| short, ss | 722.3, 0.698 | 843.7, 0.863 | 16.8 %, 23.7 % | 716.5, 0.712 | 0.8 %, 2.1 % |
| short, ss, wire_scale 2 | 582.5, 0.589 | 774.2, 0.814 | 32.9 %, 38.2 % | 567.3, 0.618 | 2.6 %, 5.1 % |

The long-mode pulse code is unchanged, so the long-mode rows keep the figures of their stored runs (1.18 and 1.95 % at tt, 0.05 and 0.63 % at ss, 0.67 and 0.91 % at ff and 0.20 and 0.12 % at ss with doubled wire loads, re-measured as above). The whole bench lane_short at tt (`signoff sim` on commit 6be1a96) then gave the transistor eye of the CI run again, a model eye of 883.5 mVppd by 0.806 UI (agreement 1.13 and 0.53 %), an instant error of 0.94 ps and the codes (58 / 57) and trims (2 / 7) of before. The model bench at tt (`signoff sim` on the same commit) met every model row with the same codes and trims in 537 CPU s. ff in short mode has not been checked, because no short-mode lane run at ff exists on these circuits. The short-mode pulse deck now costs 213 to 228 CPU s against about 60 s before, and the fit about 8 s.

## Results

Every figure below is from the model bench, `signoff sim signoff/lane.toml model --corner C` on commit 5171ab5, with the cells of branches samp, drv and rxclk merged. The codes, trims, PRBS counts and eyes are model figures. The impedances, offsets, trim ranges and clock paths come from the transistor cells in ngspice within the same run.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| cal_done_us | 4.357 | 4.357 | 4.357 | at most 20 |
| errors_long, errors_short, errors_switch | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 |
| bits (each window) | 100800 | 100800 | 100800 | at least 100000 |
| codes found, pull-up / pull-down | 57 / 57 | 76 / 72 | 44 / 45 | |
| zdrv_pu_ohm / zdrv_pd_ohm (transistors) | 50.08 / 49.84 | 49.61 / 50.04 | 50.11 / 49.87 | 45 to 55 |
| replica banks at code 60, pull-up / pull-down (ohm) | 192.6 / 191.8 | 242.5 / 233.6 | 157.7 / 159.6 | |
| sampler offsets, seeds 1 / 2 (mV added) | -3.3 / -12.9 | -4.9 / -15.2 | -3.4 / -13.0 | |
| trims found, sampler 0 / 1 | 2 / 7 | 3 / 8 | 2 / 7 | |
| trim range at +31 / -31 (mV) | 42.9 / -42.8 | 47.3 / -47.4 | 42.6 / -42.5 | |
| termination (ohm) | 99.5 | 116.8 | 83.5 | |
| clock path, pad crossing to sampling instant, long / short (ps) | 29.6 / 25.2 | 37.0 / 32.8 | 23.5 / 20.1 | |
| model eye, PRBS7, long mode (mVppd, UI) | 241, 0.786 | 224, 0.767 | 217, 0.804 | |
| model eye, worst case, long mode (mVppd, UI) | 178, 0.637 | 158, 0.622 | 150, 0.649 | |
| ber_margin_ui | 0.478 | 0.463 | 0.490 | stretch: at least 0.2 |
| model_assertions | 0 | 0 | 0 | 0 |
| CPU, whole bench (s) | 297 | 305 | 332 | |

The table predates the transistor driver in the pulse deck. With it, the model bench at ss (`signoff sim`, the commit that added it) found codes 76 / 72 and trims 2 / 7 and gave a PRBS7 eye of 204 mVppd and 0.769 UI, a worst-case eye of 138 mVppd and 0.618 UI and a ber_margin_ui of 0.459, with every model row met, in 460 CPU s. tt and ff have not been run with it.

With the edge timing the model bench was run again at all three corners (`signoff sim` on commit b901ee1). It found the same codes and trims as before at every corner and met every model row:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| cal_done_us | 4.433 | 4.433 | 4.433 | at most 20 |
| errors_long, errors_short, errors_switch | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 |
| bits (each window) | 100800 | 100800 | 100800 | at least 100000 |
| codes found, pull-up / pull-down | 57 / 57 | 76 / 72 | 44 / 45 | |
| trims found, sampler 0 / 1 | 2 / 7 | 2 / 7 | 2 / 7 | |
| zdrv_pu_ohm / zdrv_pd_ohm (transistors) | 50.08 / 49.84 | 49.61 / 50.04 | 50.11 / 49.87 | 45 to 55 |
| transmit edge shift, rms (ps) | 0.97 | 1.66 | 0.69 | |
| model eye, PRBS7, long mode (mVppd, UI) | 228.1, 0.743 | 176.8, 0.683 | 209.3, 0.775 | |
| model eye, worst case, long mode (mVppd, UI) | 169.1, 0.608 | 111.3, 0.515 | 140.9, 0.622 | |
| ber_margin_ui | 0.449 | 0.356 | 0.463 | stretch: at least 0.2 |
| model_assertions | 0 | 0 | 0 | 0 |
| CPU, whole bench (s) | 691 | 671 | 663 | |

About 570 to 600 s of each of these runs is ngspice (220 to 250 s before the edge timing deck), about 55 s the Verilator build and about 15 s the model run. The calibration time does not move between corners because both searches run a fixed number of steps. The trims cancel the seeded offsets to within a step (a trim of 7 adds about 12.3 mV against -12.9 mV at tt).

The BER margins now come from the statistical eye of the link budget (see the link budget document) in place of the worst-case eye less a fixed jitter allowance. The model bench at tt (`signoff sim` on commit 7f1874a) wrote a `model.params` equal to that of the CI run of commit 7a0a772, found the same codes (58 / 57) and trims (2 / 7), met every model row and printed a `ber_margin_ui` of 0.525 and a `ber_margin_1e15_ui` of 0.498 in 557 CPU s. The same code on the stored parameters, codes and trims of that CI run gives 0.459 and 0.432 at ss and 0.557 and 0.529 at ff. ss and ff have not been run as benches with it.

![model training trace at tt](../plots/model_training_tt.png)

The trace (`plots/model_training_tt.png`, from the tt run above by `benches/model_trace.py`) shows the pull-up search against Rref, the pull-down search against the calibrated pull-up, each run straight and swapped, and then the two trim searches with the decisions that drive them.

## What the model leaves out

The serialiser's edges move only with the five bits before them, as fitted in the `edge_timing` deck, and the forwarded clock has no duty-cycle error. In the ss lane run the four serialiser phases leave the pads within 0.4 ps of each other, so this costs little. The model decides every bit at one fixed instant, with no random jitter, and the supply is ideal. The data pulse is characterised at one code and scaled for the others, so a calibration error shows up as a change of swing but not as a change of the reflections. The edge shifts are characterised with de-emphasis off, and the de-emphasis edges are given the shift of the data edge one bit earlier. The short-mode eye takes the shifts that the `edge_timing` deck measures into 50 ohm loads, although edges after a long run leave the open line's pads later than that. Sampler kickback and supply noise are not modelled. The model bench does not characterise zcal_comp, so the comparator's offset is taken as zero, and the search's chopping is exercised only by the comparator noise.

## Fault

`tests/faults/trim_reversed.patch` swaps the enables of the two sides' trim legs in sa_sampler, so every trim code adds the opposite voltage. Applied to a copy of commit 1091f42 and run as `signoff sim` at tt, the bench measured a reversed trim curve (+31 added -42.8 mV), both offset searches ended in their fail bits and `cal_done_us` read 60, which fails the row `calibration_time`. The PRBS rows still passed, because the default trims of zero leave offsets of 3.3 and 12.9 mV against a 240 mVppd eye. The same fault at ss and ff has not been run outside sign-off.
