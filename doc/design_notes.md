# Design notes

Each design failure met on the way is kept here with its cause and its fix, together with the places where the design departs from the architecture. Figures name the bench and corner that made them.

## Departures from the architecture

- The driver holds 15 de-emphasis units (groups of 1, 2, 4 and 8) that are enabled whenever `en` is high, beside the 127 coded units, so de-emphasis never depends on the calibration code (R13). The totals of enabled units at 50 ohm are 72 at tt, 87 to 90 at ss and 59 to 60 at ff (bench `driver`), against the plan's 72, 95 and 50. The series resistor is about 70 % of a unit, so the spread over corners is smaller than the plan assumed.
- Internal nets of sst_slice carry `{0.15f*n*cscale*wire_scale}`, so the wiring load grows with the group size instead of staying at 0.15 fF.
- The package traces are 12 mm (short) and 40 mm (long). Their loss is lumped on every second segment to save CPU time, which moves the loss by 0.06 dB and keeps the pulse error at 0.1 % (bench `channel`, tt).
- rclk_word is the qb output of deser16's last div2, which also clocks the last demux stage, so rxd launches just after its falling edge (R15). ckd and ckdb come from one inverter in clk_rx and ck, ckb from two, so ckd leads ck by about one inverter delay.

## Open points

- rx_term spans 83.5 ohm (ff) to 116.8 ohm (ss) against the plan's 100 ohm +-15 % (bench `driver`). The ideal resistors' own 15 % spread uses the whole tolerance, and the switch moves the same way as the resistors. No locked row holds this figure.
- The clock path shifts by 3.2 ps at tt and 3.6 ps at ss between long and short mode (bench `clk_rx`), against the budget's 2.5 ps line. A larger input stage brought it only to about 2 ps.
- The clock path drifts by -0.11 UI at ff (bench `clk_rx`, development run), against the plan's -0.05 UI. At ss it drifts by +0.14 UI against +0.17.
- The data driver takes 3.95 mW at tt toggling 1010 into the termination (bench `driver`), against the plan's 2.45 mW line. About 2.47 mW is the DC current into the termination and 1.5 mW the switching of the enabled units.

## Failures and fixes

### Channels
- The generator's first output was a thousand times too small, because per-millimetre values were scaled by 1e-3 a second time. The factor was removed before the first simulation.
- With 1.6 ohm/mm at 8 GHz the traces lost 1.94 dB and 6.45 dB, below both rows. The conductor loss was raised to 1.84 ohm/mm, which gives 2.18 dB and 7.28 dB.
- The first ladder (40 one-millimetre segments, 3555 elements a long trace) took 252 s for two long channels over 25 ns. Thirty segments with the loss lumped on every second one (1481 elements) took 87 s with KLU.
- `pulse_response_from_s21` accepted a frequency grid with a missing bin. A test caught it, and consecutive bins are now required.

### Driver and termination
- With these OSDI models an operating point needs gmin stepping (about 1340 iterations), and `let` values are lost after each new `op`. The driver bench takes its static figures from one transient that steps through 600 ps settling windows instead.
- The centre tap settles with a time constant of about 40 ps after each data edge, because the switch's capacitance adds to the decoupling. 250 ps windows did not settle to 0.2 mV, so the windows are 600 ps.
- The first cut took 5.1 mW at tt, 1.48 mW of it switching inside disabled units. Per-unit enables on both select branches and a hold-low device on the internal data node brought it to 3.95 mW.
- The falling pad lagged the rising one by about 6 ps inside the driver, which put a 0.55 V common-mode spike on the pads. A one-fin NAND stack now slows the pull-up turn-on, leaving 2 ps of skew and a 0.48 V spike.

### Receive clock path and deserialiser
- The first clk_rx (a 4-fin input stage and one 4-fin buffer) took 30 ps from the pads to ck, 0.72 UI with the assumed 15 ps sampler lag, because of the ck wire and the sampler's clock load. The input stage went to 16 fins and the buffer to 12.
- The sampler's lag sweep first found no flip, because near the flip the sampler does not decide within the half period and its latch keeps the previous level. Each step is now tried after a cycle that leaves the latch low and after one that leaves it high, and the mean is taken.
- The real sampler lag is about 7 ps at tt, not the assumed 15 ps, which put the clock path at 0.40 UI. A two-inverter buffer (3 fins, then 10) and a 12-fin first stage bring it to 0.48 UI.
- At ff the operating point of clk_rx with the samplers and div2 on its outputs does not converge, because the outputs sit at mid-supply at DC. The benches start from initial conditions (`uic`) with a 2 ns settling time.
- ck_en now goes into the output stage. The sampler clocks come from NOR gates and the divider clocks from a NOR (`ckd`) and a NAND (`ckdb`), so ck_en low holds `ck`, `ckb` and `ckd` low and `ckdb` high with no stage added. With a 14-fin clock device in the series pull-up the path grew by 1.35 ps (23.19 to 24.54 ps from the pad crossing to `ck`, tt, long-mode delay deck alone). A 15-fin clock device under a 22-fin enable device and 4-fin buffers bring it to 23.24 ps.
- With ck_en low, lane_rx has an operating point at every corner (bench `rx_idle`), and every net of deser16, the sampler outputs and the receiver's outputs sit at a rail. With ck_en high the same deck still fails (tried at tt). The idle current from vdd is 180, 138 and 274 uA at tt, ss and ff, and at tt 171 uA of it flows in clk_rx's self-biased input stage and first buffer, which stay biased at mid-supply. We kept them biased so that the clock starts without a bias transient when ck_en rises.
- The clk_rx bench starts from that operating point. The clock legs sit at mid-supply until the clock starts, so the AC-coupled input starts at its own bias. Its bias still moves once the clock runs, which shows as 0.6 ps of skew after 1 ns and 0.2 ps after 1.5 ns, so the delay runs settle for 1.5 ns instead of 3 ns. A 1 ps step limit reads the delay 0.19 ps later than 0.5 ps does. The coarse lag sweep tries each step after a low latch only, because it only places the fine sweep. The bench now costs 150, 197 and 222 CPU seconds at tt, ss and ff (`signoff sim`, one corner each), 9.5 minutes over three corners against 24 in the first lane's CI.
- The path from the clock pads to `ck` shifts by -3.5 ps at tt between long and short mode (bench `clk_rx`), against the budget's 2.5 ps line. The shorter channel gives the receiver steeper edges and a larger swing (595 against 365 mVppd), and we left the input stage as it is.
- The clock-path delay at ff stays below the drift row's 0.45 UI. The row's window of 0.45 to 0.67 UI allows the delay at ss to be at most 1.49 times that at ff. FO4 alone moves by that ratio (9.1 and 6.1 ps), and the sampler's lag, which is part of the path, moves further (4.65 ps at ff, 8.77 ps at ss). The committed design gives 1.66. The table lists the three attempts, each run with the long-mode delay deck alone (1.5 ns settling) with the committed design's sampler lags added (6.83, 8.77 and 4.65 ps at tt, ss and ff, bench `clk_rx`). The committed row comes from bench `clk_rx` itself.

| attempt | tt | ss | ff |
|---|---|---|---|
| committed design | 0.484 UI | 0.623 UI | 0.375 UI |
| 8-fin input stage, 5-fin buffer | 0.524 UI | 0.665 UI | 0.413 UI |
| 3-fin buffer, tt moved up | 0.500 UI | 0.645 UI | 0.387 UI |
| 3-fin cross-coupled pair | 0.552 UI | 0.694 UI | 0.441 UI |

  A stronger cross-coupled pair drifts least, but at the delay that ff needs it breaks both tt and ss. The row stays pending with the committed design's figure.
- des_demux2 held each of its five latches with a clocked keeper (44 devices). The capture latches now hold with a one-fin keeper that the pass gate overdrives, and the two output latches keep their clocked keepers, which gives 38 devices (84 fewer in the lane). Keepers of that kind in all five latches (34 devices) moved the rxd launch from 50.5 to 81.5 ps and cut the word setup from 458 to 428 ps at tt. The fight at each write raises deser16's power from 156 to 176 uW at tt (bench `deser16`).
- The deser16 bench sweeps each sampler's launch from -70 to 125 ps after the rising edge of `ckd` in 5 ps steps. Each test bit follows a bit launched at 40 ps and carries the opposite value, so a late test bit and an early one that overwrites the bit before it both show as a wrong bit. The first stage takes every bit over the launch windows below (bench `deser16`, worse of the two streams). The setup side is thinnest at ff, 5 ps beyond the 60 ps in which a sampler must resolve, and the 44-device cell gave the same window there. A 4 ps step limit stopped at ff with a time step too small on `ckd`, so the bench keeps 2 ps.

| corner | earliest launch | latest launch |
|---|---|---|
| tt | -50 ps | 75 ps |
| ss | -35 ps | 75 ps |
| ff | -50 ps | 65 ps |

- `ckd` and `ck` do not rise together. `ckd` comes one stage after the input stage but drives the divider and 30 um of wire, so it rises 4.3 ps before `ck` at tt in one pair and 4.1 ps after it at ss (bench `clk_rx`, `ckd_lag_ps`, the smaller of the two pairs over both modes). The deser16 bench counts launches from `ckd`, so both first-stage rows keep 5 ps for this.
- At ff with the resistors at +15 % the operating point of lane_rx failed in gmin and source stepping and then ran for minutes in the transient operating point. A 1 Tohm shunt on every node (`rshunt`) lets it converge at every locked corner and at slow-cold (ss, 0.665 V, 0 C), fast-hot at low supply (ff, 0.665 V, 100 C), ss with the resistors and capacitors at 0.85 and ff with them at 1.15 (bench `rx_idle` in a throwaway configuration). The idle current there is 97, 236, 141 and 271 uA from vdd. It still does not converge at ff, 0.665 V and 0 C, which stays pending.
- The deser16 bench now costs 378, 381 and 484 CPU seconds at tt, ss and ff (`signoff sim`, one corner each), about 85 of them in the launch sweep. The word check needs 13 words for its 200 bits after 3 ns of pipeline fill, and the 38-device cells and the sweep's partial deck did not bring it near five minutes over three corners.

### Lane
- The first lane runs wired ser16's `ym`, `ymb` straight to the driver's `dm`, `dmb`. ser16 sends the previous bit true on `ym`, so the four de-emphasis units added to the post-cursor instead of cancelling it. lane_tx now crosses the pair, `ym` to `dmb` and `ymb` to `dm`.

### Serialiser
- 6 ns of ser16 took 6.5 minutes with a 1 ps step. A 2 ps step moved the output crossings of a div2 and ser_mux4 deck by 0.08 ps, so the bench runs at 2 ps and 8 words.
- The first run gave negative window margins. A 73 mV kickback from the window NAND3 gates landed on the slave latch node that fed the complement tree. An inverter for the complement now isolates it (5 to 6 mV left), and the margin counts only moves through half swing.
- div2's output buffers of 1 and 4 fins did not reach full swing at 10 GHz at ss into 10 fF. At 2 and 8 fins the divider toggles to 16 GHz at ss.
- The 4 Gb/s streams from a NAND-NAND ser_mux2 had 40 to 53 ps edges, which left 21 ps of setup slack into the retiming flip-flop at tt. An AOI22 output leaves one gate between the clock and the stream.
- The retiming flip-flop needed 35 ps of setup at ss with about 8 ps to spare. A 2-fin master latch (24 ps of setup) with the AOI22 gives 24.6 ps of margin.
- The pre-driver's 14 and 16-fin output stage gave 42 ps edges at ss. At 20 and 24 fins they are 27 ps.

### Sampler
- A NAND SR latch was too slow (over 50 ps at tt) because qb moved only after q. A set/clear latch now moves both outputs together.
- An ideal-capacitor trim on the lower internal nodes gave about 140 mV per fF, which would need a 0.013 fF LSB, far below the 0.15 fF that every net carries. The trim is now a bank of NMOS varactors on the upper internal nodes.
- NAND control of the varactors held the off control net with one or two PMOS devices depending on the sign bit. That gave a 2.5 mV jump between -0 and +0, a non-monotonic DAC and a weak MSB. A NOR with a sized inverter driver fixed it.
- Capacitive trim compresses at high codes. Smaller cross-coupled pairs gave the range back, and a 16-fin tail with 3-fin latch drivers restored the speed.
- At ss the threshold depends on the previous decision: it moves by 43.7 mV between "after high" and "after low" at trim code 31 and by about 4.5 mV at code 0 (bench `sampler`, hysteresis run by hand on the committed netlist). A 4-fin reset on the upper nodes, an equaliser between them and buffering the SR latch did not remove it. It stays open and must be fixed before the mismatch run and the offset calibration rely on the trim.
- The margins are thin: trim range 40.55 mV at ss against 40, trim step 2.93 mV at ff against 3, and the latched time 49.9 ps at ss against the own target of 50 ps (bench `sampler`).
- The bench's stand-in serialiser first took bits 14 and 15 from the next word, and its two hold stages shared charge. Each bit is now held just before its own window, with a buffer between the stages.
- The stand-in sampler shared charge between master and slave and decided one cycle late. A buffer between them fixed it.
- The word alignment first shifted the received stream the wrong way, and then counted words from before the first sent bit as 9 errors in a short run. It now drops words that arrive before the sent stream could reach the receiver.
- The operating point of the whole lane does not converge once the receive blocks are transistors (gmin stepping, source stepping and the transient operating point all fail), while it converges with stand-ins for them. The cause in rx_term, clk_rx or deser16 is not isolated yet. The lane and R1 benches start from zero with the supplies on (`uic`) and set the dividers' start states with `.ic`.
- The R1 check first measured from 2.5 ns, which still held the tail of the data driver turning off (4.2 mV differential at tt). It now measures from 3 ns to 5 ns.
- At ss the replica ser_mux4 in the clock lane is slew-limited (about 55 ps from 0.04 V to 0.62 V), and one half-period in four of the forwarded clock nearly vanishes at the receiver pads (+180, -220, +200 and -10 mV in turn), so sampler 1's clock rises only every second period (bench `r1`, ss). The data lane uses the same cell, so the lane at ss is affected too. The replica's output `cd` already shows the distortion at tt: its half-periods in the 1010 pattern are 56.5, 72.5, 48.5 and 73 ps at tt and 54, 77, 38 and 81 ps at ss, against 62.5 ps each (read from the R1 runs at 3.0 to 3.5 ns). The cause inside ser_mux4 is not located yet, and the row `r1_ckb_edges` is pending.
- A lane run costs about 9 CPU seconds a bit against the plan's 1 (bench `lane`, tt, 4514 devices). A 1.5 ns slice of the R1 deck takes about 920 time points and 3270 Newton iterations at about 60 ms each, so the device evaluations dominate. Looser tolerances (reltol 3e-3, vntol 1e-5, trtol 10) saved only about 10 %, and a 10 ps step limit no time at all, because the step is set by the switching edges. The two SST drivers hold half of the devices (22 slices of 51 devices each), so a leaner slice is the next step.
- In the CI run the lane gives 0 errors in 336 bits at tt (216 mVppd, 0.69 UI) and at ff (214 mVppd, 0.75 UI), and 41 errors with a closed eye (-62.9 mVppd) at ss. The duty-cycle distortion of ser_mux4 above is the likely cause at ss, but the data path's waveforms at ss have not been examined yet.
- The planned fault of a shrunk sampler tail was tried on a copy with the tail at 3 fins: the sampler bench stopped in its trim search at ss (a threshold at the edge of its bracket) before it printed `resolve_ps`. A crash is no catch, so the fault stays listed until the bench prints its timing figures ahead of the trim search.
