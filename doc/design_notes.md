# Design notes

Each design failure met on the way is kept here with its cause and its fix, together with the places where the design departs from the architecture. Figures name the bench and corner that made them.

## Departures from the architecture

- The driver holds 15 de-emphasis units (groups of 1, 2, 4 and 8) that are enabled by `dm_en`, beside the 127 coded units, so de-emphasis never depends on the calibration code (R13). The totals of enabled units at 50 ohm are 72 at tt, 87 to 90 at ss and 59 to 60 at ff (bench `driver`), against the plan's 72, 95 and 50. The series resistor is about 70 % of a unit, so the spread over corners is smaller than the plan assumed.
- A de-emphasis group is two coded slices, one on the data column and one on the previous-bit column, and the group enables pick which of them is on. The plan had one slice with a select in front (about 19 elements). Two plain slices cost 22 devices a group, but every unit then makes its edges through the same NAND2 and NOR2, so the de-emphasis units break before they make exactly as the coded ones do.
- The calibration replica's quarter and half units (groups 0 and 1), its half-weight unit and the 0.75 unit left of the 3.75 always-on units cannot be quarter-width slices with whole fins. Each is a one-unit slice behind a series resistor of 3.6, 10.8 or 25.2 kohm (times `rscale`). The device part of the unit does not scale with the resistor, so these weights move by a few percent over the corners, which is a few hundredths of a driver unit.
- Internal nets of sst_slice carry `{0.15f*n*cscale*wire_scale}`, so the wiring load grows with the group size instead of staying at 0.15 fF.
- The package traces are 12 mm (short) and 40 mm (long). Their loss is lumped on every second segment to save CPU time, which moves the loss by 0.06 dB and keeps the pulse error at 0.1 % (bench `channel`, tt).
- rclk_word is the qb output of deser16's last div2, which also clocks the last demux stage, so rxd launches just after its falling edge (R15). ckd and ckdb come from one inverter in clk_rx and ck, ckb from two, so ckd leads ck by about one inverter delay.
- sa_sampler's trim moves the threshold by 2.2 to 2.5 mV at small codes and by about 1 mV near code 31, and its largest step is 2.76 mV at tt, 2.71 mV at ss and 2.72 mV at ff (bench `sampler`), against the plan's even 1.8 mV. The current legs compress the trim, and a 1.8 mV step would leave less than 40 mV of range at tt and ff. The range is 43.3 mV at tt and ff and 48.7 mV at ss.
- The mismatch model gives each device of sa_sampler a threshold offset of 30 mV divided by the square root of its fin count (`measure/mismatch.py`).

## Open points

- The crossed corners are summarised in `doc/crossed_corners.md`. With the passives against the devices the driver's nominal codes miss 45 to 55 ohm, and the closed calibration loop on transistors there ends at 51.1 / 51.0 ohm (ss, R and C at 0.85) and 49.2 / 49.6 ohm (ff, R and C at 1.15), so the calibrated driver meets the range. lane_rx's idle operating point converges from zero at every crossing with the receive reset (Receive reset). The sampler's trim still misses its range at ss and 0 C and its step at two crossings after three recorded leg sizings (Crossed corners), and stays pending.
- The clock path shifts by 6.50 ps at tt, 6.91 ps at ss and 5.95 ps at ff between long and short mode (bench `clk_rx`, `signoff sim`, commit 16ab759), against the budget's 2.5 ps line. It grew from 3.5, 3.8 and 2.9 ps with the larger input stage that the doubled wire loads asked for, and again with the wider cross-coupled pair that holds the sampling instant at doubled loads, because the short channel's larger swing overcomes the pair's hysteresis sooner (Sampling instant at doubled wire loads).
- The clock path is 0.464 UI at tt, 0.549 UI at ss and 0.398 UI at ff as drawn (bench `clk_rx`, `signoff sim`, commit 650ade3, with the wire estimates of Receive clock start), and was 0.588 UI at ss with doubled wire loads before them (commit 16ab759). The own row `clk_rx_delay_drift` (0.45 to 0.67 UI) allows the ss delay to be at most 1.49 times the ff delay. The path now gives 1.38, but with tt held near its 0.45 UI floor it sits 0.052 UI short at ff, so the row fails there after the three recorded attempts and the two resizes since (Receive clock path and deserialiser, Wire loads, Sampling instant at doubled wire loads). Raising the whole path by 0.06 UI would move the instant at ss with doubled loads 3.7 ps later, past the edge of its window. Nothing in the lane moves the sampling phase, and the per-bit deskew loop that would is later work.
- The data driver takes 3.94 mW at tt toggling 1010 into the termination, its column buffers included (bench `driver`, `signoff sim`), against the plan's 2.45 mW line. About 2.47 mW is the DC current into the termination and the rest the switching of the buffers and the enabled units. Random data toggles half as often.
- The lane and R1 benches start from a true operating point at tt, ss and ff, found from the state that a 1 ns settling run from zero leaves (Lane). The search and the settling run add 40 to 150 CPU s a corner, and the R1 window moved to 3 to 5 ns, so bench `r1` takes 388, 325 and 509 CPU s at tt, ss and ff (`signoff sim`, commit b155af8) against 263, 286 and 271 s before. The data centre tap in that window is 352, 404 and 367 mV.
- The lane costs 5.22, 4.60 and 5.41 CPU s a bit at tt, ss and ff in the CI run of 7a0a772, and 5.37, 5.02 and 5.49 in `signoff sim` runs on a loaded machine (2696 devices, about 14500 time points and 50000 to 56000 Newton iterations for 337 UI; bench `lane`, `signoff sim`, commit 5e876fc, loaded machine), against 4.5 aimed for. Starting from the operating point saved no time points, the time before the compared window is the stream's latency, and a 3 ps step limit cut the time points by a quarter but not the CPU time and moved the eye by 1.2 mV and 0.008 UI (Lane). The model run inside the lane bench now also characterises ser16's edge timing, about 230 CPU s more a corner, so the whole bench takes about 2650 CPU s a corner.
- ser16 moves each data edge with the bits before it, by 1.33 ps rms and 4.9 ps peak to peak on `d` at ss before the resize for doubled wire loads, mostly after bits n - 3 and n - 4, which points at charge left on the inner nodes of ser_mux4's windows. The model carries it (Model). ser_mux4's input and slave latches have since been resized (Wire loads, Serialiser), and the shift was not measured again outside the model bench's own `edge_timing` deck.
- The replica's comparator input carries 200 fF like the reference input (Impedance calibration), and it charges through the 2-fin `zcal_sel` gates with a time constant of about 1 ns. Bench `zcal` now holds each code for 300 ps, which moved `zcal_pu_match` to +0.50, -0.53 and -0.08 % at tt, ss and ff (Wire loads). The model's `replica` deck still steps its codes in 200 ps windows and reads the pull-up about 0.6 % high at tt, so the model's pull-up code at tt is 58 where the closed loop on transistors (bench `zcal_loop`) gives 57.
- The block benches (every bench but lane, model, mismatch and logic) took about 90 CPU minutes over the three corners in the CI run of 063da8d and about 81 in the CI run of 7a0a772, against 60 aimed for. In that run R1 took 454, 424 and 595 CPU s at tt, ss and ff (its operating-point search and the 3 to 5 ns window), the new bench zcal_loop 568 s at tt, deser16 474 s and clk_rx 246 s over the three corners, the sampler 485 s, zcal about 450 s, the driver 268 s and fwd_clock 140 s, and ser16 about 780 s (`signoff sim`, commit ad29073, because its log prints no CPU figure). Without R1's growth and zcal_loop the same benches would take about 61 minutes.
- In the CI run of 7da40ea, bench `rx_idle` found no operating point at tt, ss or ff, and bench `fwd_clock` stopped at ff in its transient. The first is mended by the receive reset and the second by the bench's step limit and loads (Receive reset, Forwarded clock at ff).
- With every wire load doubled, every block bench met its rows at tt, ss and ff after the fixes under Wire loads, except the forwarded clock's replica half-periods at tt (59.29 and 65.71 ps against 59.5 to 65.5, bench `fwd_clock`, `signoff sim --at wire_scale=2`, commit c04491d). With ser_mux4's wider windows they are 61.21 and 63.79 ps at tt and 61.09 and 63.91 ps at ff with doubled loads (commit 21faf8b, Transmit eye at doubled wire loads). These rows are judged in CI only as drawn.
- The resized clk_rx draws 227 uW more at tt than the first one (401.8 against 175 uW, bench `clk_rx`, commit 16ab759), and lane_rx's idle current with ck_en low rises from 180 to 613 uA at tt (bench `rx_idle`), because the larger self-biased stages and buffers sit at mid-supply while parked.
- clk_rx shares `vdd` with the receive data path inside `lane_rx`, so the lane's energy split cannot tell them apart, and `energy_pj` counts clk_rx at full weight while the rest of the clock lane counts at an eighth.
- The lane bench's two Newton entries in OP_METHODS start with `optran 0 0 0`, which skips Newton's method and goes straight to ngspice's transient fallback, which the bench then rejects. Short mode at tt therefore reaches its operating point only with the last of the four methods, after about 65 CPU s of failed attempts.
- The logic's flow routes lane_ctrl with the bundle's zcal_engine (wrapper `lane_logic`) on two cores in 638 s wall and 1113 CPU s, 477 s of it in routing (bench `flow`, `signoff sim` on 05eef38). Its slack is +80.9 and +52.9 ps (setup, hold) at the slow library corner and +335.1 and +18.5 ps at the fast one, with 5 % derates and 0 route violations. The one-clock logic costs 888 um2 of cells against about 630 for the logic with 500 MHz clocks, because every word register now has an enable mux and the long sums got a register between word edges.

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
- The first lane's drivers held 1122 devices each (22 slices of 51), half of the lane. The slice now holds a NAND2 on the pull-up, a NOR2 on the pull-down, the output pair and its resistor (10 devices and a resistor), and the logic sends static group enables (R19). sst_driver now holds 386 devices (30 slices, four column buffers and the group enable gates) and 30 resistors.
- With 2-fin NAND2 and NOR2 devices and 2-fin stacks, the pull-up turned on 3.1 ps before the pull-down turned off on a rising pad at ss (quick deck, code 72). The gate that turns its device off must travel 70 % of the swing and the other only 30 %, so equal drive is not enough. The data devices in the stacks are now one fin against 4 fins (NAND pmos) and 3 fins (NOR nmos) in parallel, which gives 5.3 ps on rising and 4.0 ps on falling pads at ss, 3.1 and 2.5 ps at tt and 2.2 and 1.7 ps at ff (bench `driver`, `signoff sim`, commit c4a92ed). R21 had 0.5 to 0.7 ps on falling pads at ss.
- The group enables of the de-emphasis select first came from 2-fin gates, which took about 400 ps at ss to drive 12 fF of wire and the slices' enable inputs, and the bench's settling check failed. 4-fin NAND2 gates and 6-fin inverters settle within the 600 ps windows.
- The driver bench's break-before-make check first cut its record at a data edge, so a turn-on at the start had its partner outside the record. Events within 20 ps of either end are now left out.
- A 20 ps step limit on the static run rang from step to step by 0.6 mV on the pads and by up to 18 uA in the forcing sources under trapezoidal integration, and the settling check stopped the bench. Gear at 20 ps ran, but the trapezoid sum of its currents is not the charge, and the off capacitance of the termination moved from 38.2 to 35.9 fF (ss). The step limit stays at 5 ps. Instead the seven windows that only move a forced level by a few tens of millivolts or start from the operating point are 300 ps long, since they settle within 90 ps at every corner. That is 2.1 ns less and 14 % fewer time points (2606 against 3026 at ss), and every figure stays within 0.01 % of its value before at tt, ss and ff (`signoff sim`, commit 28417a1). The bench took 97 CPU s at ss against 122 s for the bench as it was in a run beside it.

### Impedance calibration
- The first comparator sweep (242 clock periods at a 2 ps step) ran for 16 CPU minutes at tt and then stopped at a clock edge with "timestep too small". A coarse sweep of 4 mV steps, then a fine one of 0.25 mV around each threshold, is much cheaper.
- At ss one fine sweep flipped three times near its threshold, and the bench stopped. Near the threshold the input read at the pins moves with the kickback of earlier decisions by about a tenth of a millivolt. A sweep may now disagree with itself over at most four steps (1 mV), the threshold is the middle of that band, and the bench prints the widest band (0.25 mV at ss).
- At ff the comparator sweep stopped at clock edges with "timestep too small", first on the inner node of the clock stand-in and, with a plain source resistance in its place, on the clock node, with singular thermal nodes reported before it. A 1 pS shunt on every node (`rshunt=1e12`) moved the failure to a later edge, and 4 and 5 ps step limits, 40 ps clock edges and gear integration each failed somewhere. A 2 ps step limit with the shunt runs at every corner and costs about twice as much.
- With 2-fin swap gates, the swap-averaged offset reached 3.0 mV in one of three fixed-seed comparators (bench `zcal`, tt), because each swap state passes the inputs through its own pair of gates, whose mismatch does not chop out. The gates are now 8 fins.
- The bench cost 322, 350 and 339 CPU seconds at tt, ss and ff (`signoff sim`), about 170 of them in the fine sweep, which went 2.5 mV either side of each threshold in 0.25 mV steps, up and back down. The coarse sweep now goes up only, a medium one of 1 mV steps goes up only over 2.5 mV either side, and only the fine sweep (1.25 mV either side) comes back down for the hysteresis. That is 41 clock periods a comparator in place of 68, and the bench takes 232, 213 and 224 CPU seconds at tt, ss and ff (`signoff sim`, about 50 s of each in the replica and 90 s in the fine sweep) on a loaded machine, with both rows met at every corner.
- The coarse and medium comparator sweeps (19 clock periods) are now one bisection of eight decisions over 24 mV either side, in which the input moves against every decision on a bench integrator and ends within 0.1 mV of the threshold. It centres the fine sweep, which now covers 1 mV either side in 0.25 mV steps, up and back down (18 periods in place of 22). A comparator takes 26 clock periods in place of 41. The chopped offset moves from 0.350 to 0.344 mV at tt and from 0.389 to 0.307 mV at ss against the 3 mV limit, because the fine grid now sits on the bisection's result, and the hysteresis figures move by up to one fine step. The bench takes 174, 169 and 151 CPU s at tt, ss and ff (`signoff sim`, commit 28417a1) on the loaded machine, where the bench as it was took 222 s at ss in a run beside it. The replica run was tried with gear and a 10 ps step limit, which saved about 40 % of its time points at ss and ff but stopped at tt with "timestep too small" on a slice gate, so the replica run is unchanged.
- The first closed-loop step deck (bench `zcal_loop`: the replica with zcal_comp, strobed as the engine strobes it) stopped with "timestep too small" about 30 ps after the first clock edge for every step limit from 8 to 200 ps, and with a 10 ps limit it ran but cost 70 CPU s a step. The operating point leaves the comparator's output latch at its metastable point (q and qb both at 0.34 V at tt), and the transient fails as the latch leaves it. The deck now starts the latch from the previous decision with `.ic`, and the clock source carries extra points every 10 ps from 10 ps before each edge to 100 ps after it, so the step stays small while the comparator decides and grows to 200 ps in between. A step then costs 10 to 18 CPU s at tt (`make zcal-loop`, commit 7970473). At ff one step (pull-up code 47.5) still stalled, so a stalled step is now run again with points every 5 and then 2 ps. At 5 ps it ran and gave the same decisions as at 2 ps (commit ef97d9f).
- Run in closed loop on transistors, the engine fails at every corner and sends the default codes 57/57. The comparator's out is high when its inp (the replica node) is above inn (the reference) in both swap states, but the engine inverts zcal_out when zcal_swap is high, and it reads a high zcal_out as a replica that is too strong in the pull-down search too, where a node above the reference means a weak pull-down. The swapped pull-up run therefore climbs to code 127.5 and fails. The replica model has the engine's polarity, so the model bench cannot see this. With the polarity mapped in the loop's harness (out ^ zcal_sel ^ zcal_swap) both searches finish.
- With the polarity mapped, every search ends where the replica node sits about 6 mV above the reference (tt: 5.4 mV reads 0 eight times, 6.5 mV alternates, 7.7 mV reads 1), against the 0.01 mV that bench `zcal` measures for the same comparator. In the replica, cmp_in sits behind the 2-fin zcal_sel gates with 4 fF of wire, while zcal_ref has 200 fF at its pin. The StrongARM's kickback at the clock edge therefore pulls cmp_in about 9 mV further than zcal_ref in the 30 ps in which it decides (step deck, tt, pull-up code 58). The swap cannot chop this out because the unequal loads sit in front of the swap gates, and the pull-up lands three codes high (-3.7 % at tt, `make zcal-loop`, commit 7970473). A scratch copy of the replica with 200 fF on cmp_in in place of the wire load, run in the same loop with the polarity mapped at tt, ends at 57/57 with the pull-up 0.4 % above 200 ohm and the pull-down 0.4 % below it (614 CPU s).
- Both faults are fixed. The engine now takes zcal_out ^ zcal_sel as "too strong" (see "Logic"), and the replica model gives out high for a node above the reference in both swap states, with the sign of the comparator's offset reversed by the swap, so the model bench would have caught the polarity. In the replica, Ccmp puts 200 fF times cscale on cmp_in to match Cref on zcal_ref. Bench `zcal_loop` as built (no mapping) now finishes without fail bits at every corner: 57/57 with the pull-up +0.40 % against Rref as built at tt (`signoff sim`), 75/72 and -0.67 % at ss, 45/45 and -0.16 % at ff (`benches/zcal_loop.py`), all on commit 870b27c.
- With Ccmp in place, bench `zcal` reads the pull-up about 0.2 % high (201.22 against 200.80 ohm at code 57, tt, its replica deck run with and without Ccmp). Ccmp charges from zcal_pad through the 2-fin zcal_sel gates with a time constant of about 1 ns, longer than the bench's 200 ps code windows, so part of the pull-up's current goes into Ccmp and not into Rref. The operating point of bench `zcal_loop` at the same code gives 200.79 ohm. Both zcal rows are still met at every corner (`signoff sim`, commit 870b27c), so the bench's timing is not changed. The engine settles for 32 ns a step, about 20 of these time constants.
- The model's replica parameters come from the same 200 ps windows, and with Ccmp the model now sends 58/57 at tt in place of 57/57 (bench `model`, tt, `signoff sim`, commit e14144e, every model row met). Its pull-up at code 60 reads 193.84 ohm against 192.63 ohm before Ccmp. The time constant read from the replica deck is about 1 ns, so a window would need about 5 ns after a large code step to settle within 0.01 %. The transistor loop sends 57/57 at tt, so the model is one pull-up code off through its characterisation and not through the engine.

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
- The deser16 bench sweeps each sampler's launch from -70 to 125 ps after the rising edge of `ckd` in 5 ps steps. Each test bit follows a bit launched at 40 ps and carries the opposite value, so a late test bit and an early one that overwrites the bit before it both show as a wrong bit. The first stage takes every bit over the launch windows below (bench `deser16`, worse of the two streams). The setup side is thinnest at ff, 5 ps beyond the 60 ps in which a sampler must resolve, and the 44-device cell gave the same window there. A 4 ps step limit with gear integration stopped at ff with a time step too small on `ckd`, so the bench kept 2 ps until it moved to the trapezoidal rule (below).

| corner | earliest launch | latest launch |
|---|---|---|
| tt | -50 ps | 75 ps |
| ss | -35 ps | 75 ps |
| ff | -50 ps | 65 ps |

- `ckd` and `ck` do not rise together. `ckd` comes one stage after the input stage but drives the divider and 30 um of wire, so it rises 4.3 ps before `ck` at tt in one pair and 4.1 ps after it at ss (bench `clk_rx`, `ckd_lag_ps`, the smaller of the two pairs over both modes). The deser16 bench counts launches from `ckd`, so both first-stage rows keep 5 ps for this.
- At ff with the resistors at +15 % the operating point of lane_rx failed in gmin and source stepping and then ran for minutes in the transient operating point. A 1 Tohm shunt on every node (`rshunt`) lets it converge at every locked corner and at slow-cold (ss, 0.665 V, 0 C), fast-hot at low supply (ff, 0.665 V, 100 C), ss with the resistors and capacitors at 0.85 and ff with them at 1.15 (bench `rx_idle` in a throwaway configuration). The idle current there is 97, 236, 141 and 271 uA from vdd. It still does not converge at ff, 0.665 V and 0 C, which stays pending.
- The deser16 bench now costs 378, 381 and 484 CPU seconds at tt, ss and ff (`signoff sim`, one corner each), about 85 of them in the launch sweep. The word check needs 13 words for its 200 bits after 3 ns of pipeline fill, and the 38-device cells and the sweep's partial deck did not bring it near five minutes over three corners.
- Two cuts were tried and dropped. A launch sweep of every fourth launch and both ends, followed by a second run of only the 5 ps points left open at either edge, gave an even-stream window of -50 to 70 ps at tt where the uniform sweep gives -50 to 75 ps, and its six-test odd stream gave late bits below the window and early ones above it. The first stage's decisions near an edge appear to depend on the launches around them, so the uniform sweep with its shuffled order stays. Ending the word check after exactly 13 words (16.05 ns in place of 18 ns) met every row at tt with 208 bits, but the run took 432 CPU seconds on a fully loaded machine against 378 before, so the saving could not be shown and the bench was left as it was.
- Most of the deser16 word check's time points sat just after breakpoints. Every corner of a PWL or pulse source is one, and the simulator restarts there at a tenth of its step. The check's clock and streams now come from B sources with tanh edges of the same 10-90 % time, and a 3 ns slice at tt took 761 time points in place of 1236 (trapezoidal rule, 4 ps limit). The launch sweep keeps its PWL sources, because its window edges move with small changes in the run.
- Gear integration with a 4 ps step limit stopped at ff with a time step too small on `ckd` in both deser16 decks, while the trapezoidal rule runs at every corner. Limits of 6 and 8 ps stopped on `ckd` with either rule, so the decks keep 4 ps. Gmin stepping never converged on the word check and took about 2600 iterations (22 CPU s at ff) before source stepping found the operating point. The check now goes straight to source stepping and reaches the same point, every node within 1 mV (ff). The sweep keeps gmin stepping, because it converges there at ss and ff, and source stepping started the sweep's dividers in the other state, which moved the ss hold edge from -35 to -40 ps.
- The word check compared words from 3 ns on. The first word that holds only sent bits is captured at 2.2 ns at tt and ss and at 2.8 ns at ff, where the dividers start in the other phase. The check now compares the 13 words after 2.25 ns (208 bits) and stops 13 ns later.
- With these three changes the bench takes 221, 181 and 211 CPU seconds at tt, ss and ff (`signoff sim`, commit 334abe7, figure `cpu_s`) against 378, 381 and 484 in the CI run of 063da8d. Run side by side at tt, the former bench took 428 s (outside signoff) and the word check with source stepping in both decks 189 s (`signoff sim`, commit 8408593). Every row keeps its verdict, and the first-stage windows are the same at every corner.

The figures before come from the CI run of 063da8d and those after from `signoff sim` at commit 334abe7.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| deser_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| deser_bits | 240 | 208 | 240 | 208 | 240 | 208 |
| setup_ps | 458.7 | 458.7 | 435.8 | 435.8 | 472.9 | 473.1 |
| launch_ps | 50.06 | 50.0 | 79.84 | 79.73 | 32.67 | 33.03 |
| power_uw | 175.5 | 173.5 | 170.0 | 167.3 | 185.5 | 183.5 |
| first_hold_ps | 50 | 50 | 35 | 35 | 50 | 50 |
| first_setup_ps | 15 | 15 | 15 | 15 | 5 | 5 |

- With the wires doubled (wire_scale 2) the new deser16 bench runs at ff and meets every row, with 0 errors, 452.2 ps of word setup and a first stage that keeps 5 ps of setup and 50 ps of hold (bench `deser16` run outside signoff with the ff header at wire_scale 2, commit 334abe7). The clk_rx bench runs there too, with a long-mode delay of 0.431 UI.
- The clk_rx bench integrated with gear at a 1 ps step limit. The trapezoidal rule at 2 ps takes about half the time points and reads the delay within 0.05 ps of it at tt and ss and within 0.12 ps at ff. The long-mode delay is 0.4704, 0.5999 and 0.3667 UI at tt, ss and ff against 0.4704, 0.6001 and 0.3648 in the CI run of 063da8d (`signoff sim`, commit 8408593). The bench takes 120, 100 and 107 CPU seconds at tt, ss and ff (`signoff sim`, figure `cpu_s`) against 150, 197 and 222, Run side by side at tt outside signoff, the former bench took 178 s and this one 112 s.
- `ckd` now rises after `ck` at every locked corner, by 3.5, 7.3 and 0.3 ps at tt, ss and ff (bench `clk_rx`, `ckd_lag_ps`, CI run of 063da8d), and 3.2 ps before it at ff with doubled wires. The first-stage hold row asks for 10 ps to cover the ss lag, and the setup row keeps 5 ps.

### Lane
- The bench's stand-in serialiser first took bits 14 and 15 from the next word, and its two hold stages shared charge. Each bit is now held just before its own window, with a buffer between the stages.
- The stand-in sampler shared charge between master and slave and decided one cycle late. A buffer between them fixed it.
- The word alignment first shifted the received stream the wrong way, and then counted words from before the first sent bit as 9 errors in a short run. It now drops words that arrive before the sent stream could reach the receiver.
- In the first lane the operating point of the whole lane did not converge once the receive blocks were transistors, while it converged with stand-ins for them. The cause was clk_rx's self-biased inverters at mid-supply with the samplers and dividers behind them (R20). With `ck_en` low lane_rx now converges (bench `rx_idle`), and the lane's own operating point is described below.
- The R1 check first measured from 2.5 ns, which still held the tail of the data driver turning off (4.2 mV differential at tt). It now measures from 3 ns to 5 ns.
- At ss the replica ser_mux4 in the clock lane is slew-limited (about 55 ps from 0.04 V to 0.62 V), and one half-period in four of the forwarded clock nearly vanishes at the receiver pads (+180, -220, +200 and -10 mV in turn), so sampler 1's clock rises only every second period (bench `r1`, ss). The data lane uses the same cell, so the lane at ss is affected too. The replica's output `cd` already shows the distortion at tt: its half-periods in the 1010 pattern are 56.5, 72.5, 48.5 and 73 ps at tt and 54, 77, 38 and 81 ps at ss, against 62.5 ps each (read from the R1 runs at 3.0 to 3.5 ns). The cause was the single-ended NAND trees of the first ser_mux4 (R17), which was rebuilt (see Serialiser).
- A lane run costs about 9 CPU seconds a bit against the plan's 1 (bench `lane`, tt, 4514 devices). A 1.5 ns slice of the R1 deck takes about 920 time points and 3270 Newton iterations at about 60 ms each, so the device evaluations dominate. Looser tolerances (reltol 3e-3, vntol 1e-5, trtol 10) saved only about 10 %, and a 10 ps step limit no time at all, because the step is set by the switching edges. The two SST drivers hold half of the devices (22 slices of 51 devices each), so the slice was made leaner (see Driver and termination).
- In the CI run the lane gives 0 errors in 336 bits at tt (216 mVppd, 0.69 UI) and at ff (214 mVppd, 0.75 UI), and 41 errors with a closed eye (-62.9 mVppd) at ss. With the rebuilt ser_mux4 the lane gives 0 errors at ss (below).
- The first lane runs wired ser16's `ym`, `ymb` straight to the driver's `dm`, `dmb`. ser16 sends the previous bit true on `ym`, so the four de-emphasis units added to the post-cursor instead of cancelling it. lane_tx now crosses the pair, `ym` to `dmb` and `ymb` to `dm`.
- Started from the operating point, ser16 had none while all four bench phases began low, because both latches of each divider were open at once. The phases now start in their periodic state, with ck1 and ck2 high.
- Gmin stepping spent 71 s and failed before source stepping found the lane's operating point at ss (short deck, before the sampler was rebuilt). Source stepping alone takes about 9 s. The two methods leave the transmit dividers in different states (clk_word first rose at 496 ps after gmin stepping and at 746 ps after source stepping, ser16 alone at tt), so the bench takes the clk_word timing from the first 1.3 ns of the lane deck itself rather than from ser16 alone.
- With the rebuilt sa_sampler the lane's operating point failed at ss by every method, with singular matrices reported in ser16, clk_rx and deser16 and then "timestep too small". The same deck converged with the previous sampler netlist in its place. Alone with its clock low, the new sampler's SR latch settled at its metastable point (q = qb = 0.326 V) under source stepping. Every node of the lane decks now has 1 Tohm to ground (`rshunt=1e12`), and source stepping converges in about 15 s at ss. After the next sampler update it failed again whenever both trims were zero (nominal codes, ss, short decks), and converged with the model's trims of +2 and +6. With its clock low and a zero trim, a sampler's tail and the series nodes of its trim legs sit between off devices. The decks now hold those nodes at 0.2 V for the operating point only (`.ic`), which converges in 18 s at ss with zero trims. At tt and ff the lane's operating point still fails, with the data driver on or off (short decks with nominal codes, source stepping and gmin stepping both tried at tt). The lane and R1 benches therefore try the operating point first and, where it fails, start from zero with the supplies on (`uic`), print `from_op = 0` and leave the settling to the 2 ns before the compared window and to the settling checks. Only the ss run so far started from the operating point.
- In bench `r1` at ss the clock lane starts from its static operating point, so clk_rx's coupling capacitors first hold the pads' static levels, and ck toggled only from 1.42 ns. The deserialiser's dividers then gave the first rising edge of rclk_word at 2.84 ns, so the window of 1.6 to 3.6 ns held one edge where the row needs two. The window is now 2 to 4 ns, which holds two rising edges whatever state the dividers were parked in, and the run at ss gives 16, 16 and 2 edges (bench `r1`, `signoff sim`, ss, 323 CPU s).
- With the data driver off, the data centre tap sits at 405 mV at ss (bench `r1`), 72 mV above vdd/2, while the samplers' inputs stay within 0.5 mV of it.
- The lane at ss with the rebuilt blocks, the model's codes (74 and 70), trims (+2 and +6), de-emphasis (the group of 4) and the samplers of seeds 1 and 2 gives 0 errors in 256 compared bits, a 171.5 mVppd by 0.598 UI eye at the sampler input and 0.266 pJ/bit (bench `lane`, `signoff sim`, ss, commit dbefbb9). The two PRBS7 periods differ by 0.03 % in supply energy and the centre taps drift by 0.035 and 0.006 mV. The 41 errors of the first lane at ss came with the duty-cycle distortion of the old ser_mux4, and the zero crossings of this run show no offset between the four mux windows (mean offsets of 0.8 to 2.2 ps, spread of about 22 ps over all crossings, read from the run's waveform).
- The same run misses both agreement rows: the model gives 215.5 mVppd and 0.768 UI against the transistors' 171.5 mVppd and 0.598 UI (25.6 % and 28.6 %). The model's PRBS7 eye leaves out crosstalk, while the transistor lane runs its four aggressors. With the worst-case spill of both aggressors at the sampling instant taken off the model's own pulse responses from that run, the model would read 192 mVppd and 0.706 UI, 12 % and 18 % from the transistors (computed by hand from the run's model.params, not a bench figure).

- In the first whole sign-off run with the rebuilt blocks the lane gives 0 errors in 256 compared bits at tt, ss and ff. The eye at the sampler input is 203.1 mVppd and 0.700 UI at tt, 173.8 mVppd and 0.598 UI at ss and 218.2 mVppd and 0.734 UI at ff, and the energy is 0.303 pJ/bit at tt. The lane holds 2696 devices and costs 5.09, 4.92 and 5.21 CPU s a bit (bench `lane`, CI run of aa680c7).
- In the same run bench `fwd_clock` stopped at ff with "timestep too small" at the initial point on `ck0`. Its deck takes the phase sources from the lane bench, whose phases now start in their periodic state, and the lane decks' node shunts were not in it. With `rshunt=1e12` it converges, and the half-periods at the pads are 62.46 to 62.53 ps at every corner (`signoff sim` at tt, ss and ff after the fix).
- At tt and ff the lane's operating point failed by every method that ngspice tries itself (decks of 20 ps after the operating point, source stepping and then its own transient, about 35 CPU s each). From zero, every latch and divider starts at its metastable point, and the nodes between off devices give Newton's method next to no conductance. The decks now start the search from a settling run of the same deck: 1 ns from zero with every source held at its level at t = 0 (about 50 CPU s), after which every latch and divider sits in a definite state. The operating point is then searched alone (`op`) by gmin stepping down from 10 nS in four decades, and where that fails by Newton's method, then by both again with 10 Gohm node shunts. The run then repeats the search that succeeded, from the same guess and with the same shunts, and so starts from the same point. Started from the printed solution instead, both methods failed on the R1 deck at ss. The 0.2 V `.ic` on the samplers' tails and trim legs is gone, because it held those nodes with a source through the whole operating point. At tt with zero trims the tails settle at 0.36 V, and with trims of 2 and 7 at 0.49 V.
- Newton's method from the settled guess was erratic. At ff the lane deck converged with 1 Tohm node shunts and failed with 10 Gohm, and the R1 deck at tt converged with 10 Gohm and failed with 1 Tohm and 100 Gohm. Searched alone, it failed for the lane decks at tt, ss and ff, while gmin stepping converged in 4 to 7 CPU s (short decks, `op` after the settling run). Source stepping from zero converged once (R1 deck, tt, 10 Gohm) but left the receive dividers' latches at mid-supply, so it is not used.
- Newton's method can also converge on a point that no circuit can hold. On the R1 deck at ff, started from the end of ngspice's own 2 ns transient, it found a point that draws 16 A from vdd with every node within the rails. A solution must now keep every node within 0.1 V of the rails and each supply under 0.1 A, or the next method is tried.
- With the data driver off (bench `r1`) at ff the short decks found no operating point. Gmin stepping and Newton's method failed with 1 Tohm shunts, Newton's method with 10 and 100 Gohm, and dynamic gmin stepping and source stepping with 1 Tohm. A guess settled with the driver on and a start from the converged point with the driver on failed too. Trims of 2 and 7 instead of zero did not help, while the same deck with the data driver on converged by gmin stepping in 31 CPU s. Every slice of the driver then has its `nand_s` or `nor_s` node between two off devices, and at 0 C their leakage is of the order of the 1 pA that the node shunt carries. At 10 Gohm, gmin stepping from the plainly settled guess then converged at ff in the whole bench (80 CPU s, `signoff sim`, ff, commit 5e876fc), after it had failed from a guess settled with the driver on. At ss with the data driver off, gmin stepping with 1 Tohm shunts failed after 632 CPU s and Newton's method failed too, while gmin stepping with 10 Gohm shunts converged in 3.7 CPU s (short deck). The search therefore goes on to 10 Gohm shunts, and each search is held to 100 iterations a gmin step and 1000 in all.
- From the operating point the lane at tt is settled from the first nanosecond. The data centre tap averages 351 mV over the first nanosecond against 351 to 356 mV later, and vdd takes 3.6 pJ in that nanosecond against 5.1 pJ from zero. The receive clock's first periods after `ck_en` rises at 1 ns are 116 and 119 ps and settle near 125 ps within 0.8 ns. The compared window cannot open earlier, because the first word that holds only sent bits reaches `rxd` at 5.36 ns (sent bits 10 to 25). The three words before it hold bits from before the stream, which the alignment drops. The two PRBS7 periods differ by 0.028 % in supply energy and the taps drift by 0.044 and -0.009 mV (bench `lane` on the working tree at tt with the model run of the CI run of 063da8d, 10 Gohm shunts).
- A step limit of 3 ps instead of 2 ps cut the lane run at tt from 14528 to 10851 time points, but it took 2155 CPU s against 1929 s with 2 ps, because each point needed more Newton iterations, and it moved the eye by +1.2 mV and -0.0084 UI (204.3 mVppd and 0.692 UI against 203.1 mVppd and 0.700 UI). That is more than the 1 mV and 0.005 UI allowed for a trade of fidelity, so the limit stays at 2 ps. Starting from the operating point left the run at 14528 time points against 14544 from zero. The time before the compared window is the latency of the stream, so it cannot be cut, and the run ends up to 1 ns after the last compared word, because the phase of the receive word clock is not known before the run (both runs bench `lane` on the working tree at tt, with the model run of the CI run of 063da8d and 10 Gohm shunts, side by side on the loaded machine).
- From the true operating point the transmit dividers start at ss in the same state as at tt and ff: clk_word first rises at 530.7 ps, against 780.9 ps after source stepping in the CI run of 063da8d (497.7 ps at tt, 478.6 ps at ff). The words are launched 250 ps earlier, so the data bits meet other bits of the aggressors' streams. The eye at ss reads 175.4 mVppd and 0.613 UI and the model's eye on the same bits 216.6 mVppd and 0.736 UI, which moves the width agreement from 18.8 % to 20.2 % and the height agreement from 22.7 % to 23.5 % (bench `lane`, `signoff sim`, ss, commit 5e876fc).
- In bench `r1` at tt the data centre tap now sits at 351.9 mV in the window of 2 to 4 ns, against 41 mV from zero, and the samplers' inputs stay within 0.54 mV of it (`signoff sim`, tt, commit 5e876fc).
- From the true operating point bench `r1` at ss missed two rows in its window of 2 to 4 ns: ckb rose 15 times, because its period was still 126 ps at 2 ns (ck toggles from 1.46 ns), and rclk_word rose once, first at 3.45 ns (`signoff sim`, ss, commit 5e876fc). The window is now 3 to 5 ns.

### Serialiser
- 6 ns of ser16 took 6.5 minutes with a 1 ps step. A 2 ps step moved the output crossings of a div2 and ser_mux4 deck by 0.08 ps, so the bench runs at 2 ps and 8 words.
- The first run gave negative window margins. A 73 mV kickback from the window NAND3 gates landed on the slave latch node that fed the complement tree. An inverter for the complement now isolates it (5 to 6 mV left), and the margin counts only moves through half swing.
- div2's output buffers of 1 and 4 fins did not reach full swing at 10 GHz at ss into 10 fF. At 2 and 8 fins the divider toggles to 16 GHz at ss.
- The 4 Gb/s streams from a NAND-NAND ser_mux2 had 40 to 53 ps edges, which left 21 ps of setup slack into the retiming flip-flop at tt. An AOI22 output leaves one gate between the clock and the stream.
- The retiming flip-flop needed 35 ps of setup at ss with about 8 ps to spare. A 2-fin master latch (24 ps of setup) with the AOI22 gives 24.6 ps of margin.
- The pre-driver's 14 and 16-fin output stage gave 42 ps edges at ss. At 20 and 24 fins they are 27 ps.
- The first ser_mux4 made each output edge in its own way (R17). Each output was a single-ended NAND3-NAND4 tree, so a rise came through a NAND3 NMOS stack and a fall through a 1-fin NAND3 PMOS and the NAND4 4-stack, and the window's place in that stack added up to 8.5 ps. A 1010 pattern had half-periods of 54, 77, 38 and 81 ps at ss (bench `r1`). The cell now drives two nodes, `t` and `c`, each from four identical clocked-inverter windows stacked ck(k+1) at the node, ck(k), then the data at the rail. The device that ends window k and the one that starts window k+1 share one gate signal, so every edge is made the same way by the next window turning on. The replica's differential output now splits the 250 ps period into four half-periods of 62.50 ps, and the RX pads show 62.43 to 62.55 ps at tt, ss and ff (bench `fwd_clock`, `signoff sim`, commit c1ebabd).
- With 4 and 5-fin windows the node `t` took 31 ps (20 to 80 %) to rise at ss, so the output crossings after a single bit came earlier than after a long run. In a PRBS7 deck of ser_mux4 alone at ss (kept outside the repository) the crossings spread by 20 ps into 30 fF and by 7.6 ps into the driver's column buffer. Windows of 8 (NMOS) and 10 (PMOS) fins, a 4-fin first inverter and a 12 and 14-fin last stage cut the spread into the column buffer to 4.6 ps. A cross-coupled pair between `t` and `c` made it worse (8.8 against 7.6 ps) and was dropped.
- The wide windows put 18 fins on each retimed bit, and the 2-fin latch output then moved too slowly. The window margin fell to 1.03 UI at ss and the kickback on `r` and `rb` rose to 25 mV (bench `ser16`, `signoff sim` on a working copy). Both inverters went to 4 fins, which gives 1.17 UI and 18 mV at ss (bench `ser16`, `signoff sim`, commit d12763b).
- The forwarded-clock bench starts from the operating point, and the baseline wander of that start on the long channel moved the pad crossings by up to 0.2 ps until about 1.65 ns at tt. The bench measures from 1.7 to 2.7 ns and fails when the two halves of that window differ by more than 0.5 ps.
- Each output stays slightly asymmetric on its own (the pre-driver's rise and fall delays differ slightly), so `y` alone has half-periods of 61.4 and 63.6 ps at tt, 62.45 and 62.55 ps at ss and 61.1 and 63.9 ps at ff (bench `fwd_clock`, `signoff sim`, commit c1ebabd). The difference `y - yb` cancels it.
- With the driver's column buffers as the load, the de-emphasis outputs see a seventh of the main outputs' gate load, and `ym` led `y` by 1.9 ps at ss (`dm_delay_ui` 0.970, bench `ser16`, `signoff sim` on a working copy). ser16 now puts dummy gates of 24 and 21 fins on `ym` and `ymb`, which gives 1.0014 UI at ss (commit d12763b).
- ser_mux2 had 62 devices in five static latches, two inverters and an AOI22. A version with clocked-inverter latches and no keepers (34 devices) left its held nodes floating while the clock is parked, and the operating point of ser16 failed after gmin and source stepping. The cell now uses five static transmission-gate latches of 8 devices each, and the AOI22 reads the latches' restored nodes directly, which gives 48 devices. The twelve cells in the lane drop from 744 to 576 devices.
- The ser16 bench cost 449 CPU s at tt. Most of the first pass went into an operating point that needed source stepping, and it simulated 1.6 ns to find one clk_word edge. Both passes now start from zero with the dividers set (`uic`), the first pass stops at 0.8 ns, the main run uses KLU, and the divider scan starts at 16 GHz. A 4 ps step limit passed at ss but stopped the tt run at 3.27 ns (time step too small after a singular matrix at a retimed node of the de-emphasis mux). Gear integration and a shunt conductance on every node did not help, so the step limit stays at 2 ps. ser16_setup took 171 CPU s at ss, and starting from zero with a 2 ps step limit and a 7-step search over -80 to 40 ps brings it to 54 s. The retiming setup time moved from 21.9 to 23.8 ps with the coarser step, which is two steps of the search. With commit d12763b (`signoff sim`) ser16 takes 276, 267 and 237 CPU s at tt, ss and ff and ser16_setup 50, 54 and 52 s, 15.6 CPU minutes in all against about 10 aimed for. The main run (10.8 ns of 940 devices at a 2 ps step limit) is most of it, and it cannot be shorter while 120 bits of both streams are compared. fwd_clock takes 78, 76 and 64 CPU s.
- The crossed corners were run once each on fwd_clock with `signoff sim --at` (commit d12763b): ss at 0 C, ff at 100 C and 0.665 V, ss with rscale and cscale at 0.85, and ff with both at 1.15. The pads gave 62.47 to 62.51 ps and the mux outputs 61.04 to 63.96 ps, so every case meets the half-period rows and none needed a fix or its own row.
- The ser16 main run now ends 6 UI earlier, which still compares 123 bits of the main stream and 122 of the de-emphasis stream at tt and ss and 122 and 121 at ff, and the first pass stops at 0.65 ns, since clk_word first rises between 0.48 and 0.53 ns. `dm_delay_ui` moves from 1.0014 to 1.0017 at ss, because the median of the clock-to-output delay takes fewer crossings, and the other rows keep their figures (`signoff sim` at tt, ss and ff with the 2 ps step, commit 28417a1). A 3 ps step limit passed at tt and ss but stopped the ff run at 1.57 ns with "timestep too small" on ck0, and with 1 Tohm node shunts it stopped in the first pass at 0.58 ns. A 2.5 ps limit runs at every corner with 16 % fewer time points (5248 against 6251 at ss), and the window margin moves by at most 0.0024 UI (1.2109 to 1.2085 UI at ff) and `dm_delay_ui` by at most 0.00002 UI (`signoff sim` at tt, ss and ff). The bench now takes 268, 253 and 258 CPU s at tt, ss and ff on a machine loaded to about 7.5 of 8 cores, where the bench as it was took 294 s at ss.
- fwd_clock now measures from 1.25 to 2.25 ns with a 3 ps step limit, in place of 1.7 to 2.7 ns at 2 ps. From 1.25 ns the baseline wander moves the pad half-periods by at most 0.12 ps, and the half-periods are 62.35 to 62.60 ps at the pads and 61.19 to 63.81 ps at each mux output at tt, ss and ff (`signoff sim`, commit 6119e61), against 62.46 to 62.53 and 61.11 to 63.89 ps before. The drift between the two windows stays below 0.07 ps. The bench takes 60, 58 and 53 CPU s at tt, ss and ff on the loaded machine, where the bench as it was took 73 s at ss in a run beside it.

### Sampler
- A NAND SR latch was too slow (over 50 ps at tt) because qb moved only after q. A set/clear latch now moves both outputs together.
- An ideal-capacitor trim on the lower internal nodes gave about 140 mV per fF, which would need a 0.013 fF LSB, far below the 0.15 fF that every net carries. The trim is now a bank of NMOS varactors on the upper internal nodes.
- NAND control of the varactors held the off control net with one or two PMOS devices depending on the sign bit. That gave a 2.5 mV jump between -0 and +0, a non-monotonic DAC and a weak MSB. A NOR with a sized inverter driver fixed it.
- Capacitive trim compresses at high codes. Smaller cross-coupled pairs gave the range back, and a 16-fin tail with 3-fin latch drivers restored the speed.
- At ss the threshold depended on the previous decision by 43.7 mV at trim code 31 and about 4.5 mV at code 0, because the varactors sat on the regenerating nodes (R18). The trim is now a pair of clocked current legs for each bit beside the input pair, an input-gated device over a switch to the tail, and the regenerating nodes carry the same load at every code. With the varactors gone the core was rebuilt around an 18-fin pair, a 24-fin tail and 4-fin cross-coupled devices and precharge. The memory is now 0.39 mV at ss and 0.25 mV at tt, and a 20 mV decision resolves in 39.8 ps at ss (bench `sampler`, `signoff sim` on the working tree).
- The first legs had a bit switch and a sign switch in series. Whichever switch was off left a node hanging on dn or dp that depended on the code, and the steps were uneven. Each leg now has one switch, driven by a transmission gate that passes its bit only while the sign selects that side.
- A 1-fin leg moved the threshold less per fin than the larger ones (code 7 gave 2.3 mV a fin and code 8 2.2 at tt, but the 1-fin leg alone about 10 % less, and at ss the carry 7 to 8 stepped 3.5 mV). The fixed 0.15 fF on each leg's source node is the larger share for a small leg. The switches are now a few fins wider than their legs (5, 4, 7, 11 and 19 fins for legs of 1, 2, 4, 8 and 16), which evened the carries out at ss.
- Legs of two input devices in series were far weaker at small codes (code 1 moved 0.9 mV and code 4 7 mV at tt), so they were dropped.
- Legs gated by their own side's input add transconductance on that side, so the trim compresses: code 16 gives about 64 % of code 31. Legs gated by the opposite input expand instead (code 31 at about 200 mV at ss), and a quarter of each leg on the opposite input upset the carry from 15 to 16 (3.1 mV at tt). To keep 40 mV of range at tt and ff the largest step is about 2.7 mV rather than the planned 1.8 mV.
- Many samplers side by side have no operating point that ngspice finds (gmin and source stepping fail), while one alone has. The sampler and mismatch benches start every run from zero with the supplies on (`uic`).
- The memory run first stepped its input by 100 mV just before the searched edge. The step itself kicked dn and dp during precharge and read as 1.5 mV of memory at tt. The set level is now taken off 45 ps after its own edge. Widening the dn and dp precharge from 2 to 4 fins then halved the memory at code 0 (0.47 to 0.23 mV at tt, by hand on the cell).
- A threshold found by bisection in one transient depends by about 0.3 mV on the order of the decisions and on the time step, which is the size of the memory. The codes -0 and +0, which are the same circuit apart from the sign decode, read 0.3 to 0.6 mV apart, and that is the one reversal the trim sweep reports.
- The sampler bench took 47 CPU minutes over three corners in the first CI run, mostly in twelve bisection runs of 64 samplers that each started from an operating point. Each threshold is now found in one transient, the input moving against every decision on a bench integrator, and the 64 codes are searched around the curve through codes +31 and -31. The bench takes 230 CPU s at tt, 224 at ss and 245 at ff (`signoff sim`, `cpu_s`), of which the trim run is about 150 s.
- The mismatch run measures 48 samplers at tt, each device with its own threshold offset. A device offset of 27 mV for one fin gave a raw sigma of 11.14 mV, too close to the 11 mV floor, so the model uses 30 mV, which gives 12.41 mV and 33.35 mV at worst (bench `mismatch`, tt, 505 CPU s).
- Under mismatch the trim is far from even. The 1-fin and 2-fin legs run near threshold, so their device offsets change their current several times over, and single steps reach 8 mV (seed 137, trims 0 and -1). Seeds 102 and 145 step backwards near their crossing (-0.24 mV at trim -4 and +0.63 mV at -3, and -0.96 mV at -8 and +2.0 mV at -7), so the logic's first offset search failed on them and left their trims at 0. The worst offset after trim was then 15.37 mV against 12, and 6.4 mV over the other 46 samplers (bench `mismatch`, tt). The search now also counts the decisions at six codes around its result and keeps the one nearest an even split (Logic), which gives 6.54 mV at worst with no failed search (bench `mismatch`, `signoff sim`, tt, commit 4895701). The uneven trim itself stays, because legs of more fins in series were weak at small codes in the earlier trial.
- The sampler bench was run once at four crossed corners outside CI (`signoff sim --at`). At ss and 0 C the trim range falls to 37.0 mV, and at ff with 0.665 V and 100 C the largest step rises to 3.38 mV. ss with R and C at 0.85 gives a step of 3.16 mV, of which about 0.35 mV is the disagreement between -0 and +0 from the memory. ff with R and C at 1.15 meets every row, and the decision times stay below 40 ps everywhere. The legs and the pair both run near threshold, so the trim's strength moves by about 30 % between ss at 0 C and ss at 100 C, and with the compression above no single scale of the legs meets 40 mV and 3 mV at once. A more linear trim is needed, and the case is listed as pending.
- The planned fault of a shrunk sampler tail was first tried with the tail at 3 fins, and the bench stopped in its trim search at ss before it printed `resolve_ps`. The bench now prints its timing first, and a sampler that cannot be trimmed leaves only the trim and memory figures out. With the tail at 2 fins the sampler misses 25 of its decisions at ss and `resolve_ps` reads 125 ps, the whole period, while at tt it still resolves in 56.2 ps and the bench runs to its end (bench `sampler` on a patched copy, ss and tt).
- The trim run took 186 of the bench's 280 CPU s at ss (`signoff sim`, commit 9ba8707). The curve through codes +31 and -31 lies within 0.44 mV of every code's threshold at tt, ss and ff, so each code is now searched over 2 mV in five steps in place of 12 mV in eight, and a code found at the window's edge is searched once more over 16 mV. The memory run searches 2 mV in five steps. Codes +31 and -31 are searched in their own run at the trim run's 2 ps step, and the timing run at 0.5 ps drives all three codes around their thresholds for seven clock edges in place of seventeen. The resolve and latch times move by at most 0.02 ps. Single thresholds move by up to 0.13 mV (0.06 mV rms at ss), which is the decision-order effect above, so the largest trim step reads 2.656 mV in place of 2.761 at tt, 2.753 in place of 2.709 at ss and 2.769 in place of 2.717 at ff. The fault `sampler_tail` still fails `sampler_resolve` at ss (125 ps, 18 missed decisions, `signoff sim` on a patched copy). The bench takes 161, 171 and 172 CPU s at tt, ss and ff (`signoff sim`, commit 6119e61) on a machine loaded to about 7.5 of 8 cores, where the bench as it was took 266 s at ss in a run beside it.

### Logic
- The first Verilator run sent codes of 0 and raised ck_en with the clock driver off. The bench's reset started low, so no falling edge ever reached the asynchronous resets and the engine sat in an unused state that reports done. The bench now takes reset from high to low, and the engine has no state outside its sequence.
- The offset search doubled its count of ones in a 7-bit register, so 64 ones read as 0 and every search ran to an end of the range. The comparison is now one bit wider.
- The first rule for a failed offset search compared the final code with its neighbour, and the stand-in sampler at 7.3 mV with a 1.8 mV step sat 0.1 mV from code -4, so that code read high in little more than half of its decisions and lane 0's sampler 0 failed in every case. The search now asks for the count of ones to rise by half of the votes between the code below the final pair and the code above it. The engine takes the majority of 8 strobes a step and applies the same rule, one half unit below and two above its result.
- With Rref open the pull-down search still ran against the pull-up's default code and returned a plausible code, so the lanes got 57 and 56 instead of the defaults. A failed pull-up now fails the pull-down too.
- A MODE write right after reset was lost, because the TX reset synchronisers hold the registers for about 10 ns after `rst_n` rises. The short-mode case now writes 50 ns after reset.
- Under mismatch the offset search failed on seeds 102 and 145 and left their trims at 0, so the worst offset after trim was 15.37 mV against 12 (bench `mismatch`, tt). Their thresholds step backwards near the crossing, so the code above the final pair did not read 32 more ones than the code below it and the rise rule failed them. The search now counts six codes around the pair, keeps the one nearest an even split, and asks for the rise between the lowest count of the three lower codes and the highest of the three upper ones. Seeds 102 and 145 now end at -0.24 and +0.29 mV, and the worst offset after trim is 6.54 mV with no failed search (bench `mismatch`, tt, `signoff sim`, commit 4895701, 552 CPU s). The two worst samplers (seeds 140 and 119, -6.5 and -6.0 mV) sit on unanimous pairs across steps of about 8 and 7 mV, where no count can tell which code is nearer, and the tie now goes to the code of smaller magnitude. Keeping the lower code instead would give them 1.5 and 1.2 mV but leave seed 137 at 6.4 mV (trims -1 and 0 across an 8 mV step), so the worst would hardly change.
- The impedance engine inverted zcal_out when zcal_swap was high and read a high zcal_out as "too strong" in the pull-down search too. zcal_comp's out is high for a replica node above the reference in both swap states, and in the pull-down search that node is high for a weak pull-down. On transistors the swapped pull-up run climbed to the top code and failed, so both codes fell back to 57 at every corner (bench `zcal_loop`). The engine now uses too_strong = zcal_out ^ zcal_sel.

### Logic flow

- The word logic ran on the divide-by-2 outputs `tx_clk500` and `rx_clk500`, and the kit's only flop with asynchronous reset has just a QN output, so synthesis put an inverter behind each divider and clock-tree synthesis crashed there (R49). A first sign-off timing of the routed logic with only clk_word and rclk_word defined found 667 of 769 register clock pins without a clock. Each half now runs on its 1 GHz clock and the word logic updates through an enable from its own divide-by-2 (`doc/logic.md`).
- On one ideal 1 GHz clock the word logic's worst path was 1.91 ns at the slow corner (pre-layout synthesis with the SS libraries), because the flow's adder extraction makes every `+` a ripple chain (a 32-bit count of ones about 0.93 ns). The error sums now use `word_adder`, the checker counts errors a nibble at a time, and each sampler's count of ones is built from two 8-bit halves, with a register on the 1 GHz edge between word edges. The worst path is then 0.75 ns, with no latency added at the word rate.
- An adder that sampled the receive error snapshot in the cycle before the word edge could catch it a cycle after it changed. The TX half now reads the acknowledge one word later (`err_ack_seen`), so the snapshot holds still for two cycles first.
- With clk_word running during reset, a raw asynchronous release of zcal_engine risked a recovery violation. The engine has its own reset synchroniser.
- Icarus rejected `always_ff` and `assign` driving elements of one unpacked array. The split sums use a signal per chunk in generate blocks.
- The user-side port budgets first counted from the ideal port edge, so after clock-tree synthesis about 100 ps of our own tree left 240 hold endpoints failing (worst -92.9 ps, tx_data into the word registers) and repair added 404 buffers. The budgets now count from the mean clock arrival at our registers (`at_mean_arrival` of signoff's SDC helper), and the flow reads the SDC again after the tree before it repairs timing, which leaves 95 hold buffers.
- The path from the checker's nibble flags to `word_errors` missed setup by 72 ps at the slow corner, and repair could not mend it, because the stock adder map built it from FAx1 and HAxp5 cells in a ripple. With `ADDER_MAP_FILE` empty ABC maps the adders, and that path has +151 ps with derates at an equal area.
- Detailed routing at the stock placement density took 645 s and left +28.6 ps of slow setup slack. At a density of 0.40 it takes 477 s and the slack is +80.9 ps.
- The stock runs recorded that timing-driven placement and hold repair aborted on XOR2, XNOR2 and HAxp5, whose slow and fast arcs differ. On this OpenROAD they give only STA-1111 warnings, so the flow keeps timing-driven placement.
- A die of half the side stops global placement with `[ERROR GPL-0301] Utilization 141.865 % exceeds 100%.`, so a fault on the flow's rows would crash the flow bench and count as no catch (R50). The layout fault `flow_die` therefore runs the flow script to placement as its own command and expects that message. A die of half the area places at 70 % utilisation.

### Model
- The first build of the model bench took 213 CPU s in Verilator, most of it compiling about 4800 single assignments of the built-in typical values. The pulse responses and trim curves now sit in constant arrays that one loop copies, and the build with `-O1` and C++ at `-O0` takes about 45 CPU s (bench `model`, tt).
- The bench wrote MODE right after releasing reset, while the controller's reset synchronisers still held its registers, so the write was lost and the lane calibrated in long mode on the short channel. The model's R8 assertion caught it (27072 failures). The bench now waits 50 ns after reset before it writes.
- With the aggressors running all the time, offset calibration in short mode failed at tt: with the data driver off the crosstalk of the open-ended short channel (peaks of 12 and -19 mV a pulse) reached the samplers and the majority votes did not settle. The neighbouring lanes go through the same bring-up, so the model now lets its aggressors send only while the lane's own data driver is on.
- The parameter reader first asked `$sscanf` for a third field to reject trailing text, and Verilator returned -1 for every good line. Fields are now counted separately.
- With the rebuilt sa_sampler, the operating point of the short-mode pulse deck (open channel end, samplers parked) did not converge at ff ("timestep too small" at the initial point on `txp`), while tt and ss ran. The pulse decks now start from zero (`uic`) and launch the first pulse after 1.5 ns, once the lines have settled.
- The reversed trim DAC (tests/faults/trim_reversed.patch) was first written against the varactor trim. Applied to a copy and run as `signoff sim` at tt, it reversed the measured trim curve (+31 added -46.3 mV), both offset calibrations ended in their fail bits and cal_done_us read 60, while the PRBS rows still passed because those samplers had no device offsets. The patch was then rewritten for the current-leg trim, where it swaps the enables of the two sides' legs. On a copy at tt it gave a trim curve of -42.8 mV at +31, both offset calibrations failed and cal_done_us read 60 (commit 1091f42 patched, `signoff sim`).
- The lane's agreement rows compared the transistor eye with the model's PRBS7 eye, which is taken at the model's fixed sampling instant and carries no crosstalk, and read 25.6 % and 28.6 % at ss (bench lane, signoff sim, lane branch). The lane bench now rebuilds the model's sampler input from the run's own data bits and aggressor streams, starts the data on the bit boundaries seen at the run's transmit pads and measures it with the transistor eye's code and window. On that ss run's stored waveforms this gives 223.9 mVppd and 0.713 UI (30.5 % and 19.3 %). The crosstalk of the same streams accounts for 6.8 mV and 0.03 UI of it.
- The remaining height gap was chased in four steps, each on the stored ss lane run. Moving the data 5 ps later against the aggressors (the Thevenin source sits ahead of its pad crossing) changed the height by 4 mV. The four serialiser phases leave the pads within 0.4 ps of each other, so duty-cycle error is not the cause. The data pulse from the transistor sst_driver behind the bench pre-driver, in place of the Thevenin stand-in, gives 211.4 mVppd and 0.711 UI (23.3 % and 19.0 %) and is now how the pulse is characterised (model bench at ss, every model row met, 460 CPU s against 300). A pulse response fitted by least squares to the run's pads holds 15 to 35 mV more 1.5 to 4 UI after the cursor than the characterised driver's pads and closes the model's eye to 191 mVppd by itself. The source of that tail in the lane (serialiser output into d, wiring, supply or the clocked receive cells) is not isolated yet.
- The height gap at ss was taken apart on short decks at ss with the stored lane run's own bits, codes 76 / 72 and de-emphasis 4, the long channel and a parked receive end, with the aggressors quiet (run outside CI). Over the same 57 compared bits the model gave 236.9 mVppd, the driver behind the bench pre-driver 229.1 mVppd, lane_tx with ser16 into the driver 207.8 mVppd and the lane itself 204.4 mVppd (211.1 with the model's crosstalk taken off). The active receiver and the aggressors are therefore not the cause, and most of the gap lies between the bench pre-driver and ser16.
- ser16's edges move with the bits before them. Over the ss lane run an edge on d that follows four or more equal bits comes about 2.3 ps later than one that follows a single bit (1.33 ps rms, 4.9 ps peak to peak), and the transmit pad crossings move by about 2 ps rms against 0.67 ps with the bench pre-driver on the same bits. The shift follows bits n - 3 and n - 4 most (about 1 ps each), which points at charge left on the inner nodes of ser_mux4's windows from four UI earlier. d itself reaches the rail within each bit except after a single bit (0.647 V at mid-bit), and its 20 to 80 % edges take 16 to 18 ps. A shift like this is not linear in the bits. A least-squares pulse fitted to one half of the lane's sampler input leaves 8.6 mV rms on the other half. The same fit to the bench pre-driver's deck follows the characterised pulse within 2.5 mV from 1.5 to 4 UI after the cursor, where the fit to the lane lay 5 to 15 mV above it, so that tail came with ser16's moving edges.
- Three changes were tried on the stored ss run. Reading the bits that the pads carried before the first sent word (ser16's start state and the first word repeated) into the rebuilt waveform moved the model from 213.3 to 210.6 mVppd (21.2 % and 17.8 %). A correction pulse of 13 cursors fitted to the lane_tx deck's sampler input on top of the characterised one gave 182 or 199 mVppd depending on how many cursors it had, with 7.8 mV rms left, so it was not kept. The edge shifts, characterised in the model bench's new `edge_timing` deck and applied through the slope of the step response, give 183.8 mVppd and 0.609 UI against the transistors' 173.8 mVppd and 0.598 UI (5.7 % and 1.8 %), and this is the model now. On the stored tt and ff runs it gives 5.3 % and 0.1 % and 3.4 % and 0.5 % (`benches/lane.py --reuse` on copies of the CI run folders of 063da8d with the model parameters of `signoff sim` on commit b901ee1). The new deck costs about 230 CPU s at each corner, so the model bench takes 691, 671 and 663 CPU s at tt, ss and ff against about 430 s before, and the lane bench's own model run grows by the same amount. Whole lane runs on commit 95bf003 (`signoff sim`) gave 5.33 % and 0.07 % at tt, 5.70 % and 1.80 % at ss and 3.42 % and 0.52 % at ff and met every lane row, in 2520, 2542 and 2635 CPU s with 1782, 1786 and 1859 s of it in the lane deck (two runs at a time).

### Margin scans
- The phase scans on the model show the trained sampling instant moving late against the eye from ff to ss. The eye centre lies 9.8 ps (long) and 4.9 ps (short) after the instant at ff, but 6.8 ps and 11.7 ps before it at ss, which leaves 0.125 UI to the late edge in short mode at ss. At ss with doubled wire loads the instant lies outside the eye in both modes (eye centres 17.6 ps and 13.7 ps before it, 0.469 UI and 0.219 UI wide), as the model bench there also found. The shift follows the clock path from the pad crossing to the sampling instant, which grows from 29.6 ps (tt) to 38.2 ps (ss) and 47.7 ps (ss, doubled loads) in long mode, while nothing in the lane moves the sampling phase. No fix is made in the scans (`make margins` on commits b356b9b to f5674c0, parameters of the CI run of 7a0a772 and of the wires runs at wire_scale 2, doc/margins.md).
- The first scan at tt stopped in the window extraction, because the bench prints phase steps to 0.1 fs and the grid check allowed only 1e-6 of a step. It now allows 1e-3 of a step.

### Crossed corners
- With the passives against the devices the driver misses 45 to 55 ohm at its nominal codes (41.7 ohm at ss with R and C at 0.85, 63.4 ohm at ff with 1.15, bench `driver`). The closed calibration loop on transistors ends there at codes 59 and 56 and at 61 and 61 with no fail bit (bench `zcal_loop`, `signoff sim --at`, commit 6351ff4), and the driver bench's decks at those codes give 51.1 and 51.0 ohm and 49.2 and 49.6 ohm. The calibrated driver meets the range, so nothing was changed.
- lane_rx's operating point with ck_en low did not converge at ff, 0.665 V and 0 C. We first started gmin stepping from the state that a 1 ns run from zero leaves, as the lane bench does. It converged there in under a second after an 11 to 14 CPU s settling run, but it diverged at ss with 0 C (221 CPU s for the bench) and at ss with R and C at 0.85. Gmin stepping with clk_rx's nodes left out of the guess and Newton's method alone from the same state also failed at ss with 0 C, while Newton's method from the state after 3 ns converged there in 3 CPU s, to the point that the bench now finds. Leakage-held nodes of clk_rx still move between 1 and 3 ns (`xrx.xclk.ckbi` went from 0 to 0.665 V), and a 3 ns settling run costs about 29 CPU s at ss and 0 C.
- Gmin and source stepping from zero with 1000 iterations for the operating point, 200 for each step and KLU then converged at ff, 0.665 V and 0 C with either rscale (48 CPU s), at tt, ss and ff and at three of the four crossings, but ran past the bench's 5 minutes at ff, 0.665 V and 100 C, where the default limits converge in 8 CPU s. The bench now tries the default limits first and the longer ones second, each with ngspice's transient fallback cut to 1 ps and rejected, and converges in every main and crossed case (bench `rx_idle`, `signoff sim`, commit 236a3fa). At ff it now reads 273.8 and 10.83 uA where CI read 270.5 and 5.68 uA from the transient fallback.
- The sampler's trim misses at three crossings (37.0 mV of range at ss and 0 C, steps of 3.38 mV at ff, 0.665 V and 100 C and 3.16 mV at ss with R and C at 0.85). The legs follow the input like the pair device beside them, so in weak inversion the trim is close to nUt ln(1 + c x) and its range-to-step ratio falls as the legs grow. The range at ss and 0 C is 0.73 to 0.75 of that at ff, 0.665 V and 100 C in every sizing run, so both rows need a ratio of about 18 there, which such a trim only reaches at too little range. Three sizings of the legs were run on copies (bench `sampler`, `signoff sim --at`, outside the repository): equal leg and switch fins, legs of twice the fins over binary switches, and the latter with lighter switches in bits 2 to 4. Each missed at two or more crossings (figures in Crossed corners, under Sampler trim), so the trim stays as it is and the case stays pending. A trim whose legs do not follow the input would need a change of topology.

### Lane in short mode
- Short mode runs the lane deck over `channel_short` on both lanes with `term_en` low and the aggressors' far ends left open, as the model bench characterises short mode. After its reset and calibration in short mode the logic on the model keeps the long-mode codes (58 and 57) and trims (2 and 7) at tt and sets no de-emphasis (the model run inside bench `lane_short`, tt).
- At tt the operating point of the short-mode deck failed by gmin stepping and by Newton's method with 1 Tohm shunts (64 and 4.7 CPU s) and by Newton's method with 10 Gohm shunts. Gmin stepping with 10 Gohm shunts converged in 3.4 CPU s, so the bench's own sequence of methods reaches it.
- The first whole run met every row but failed the bench's settling check, because the data centre tap drifted by 1.13 mV between the two PRBS7 periods against 1 mV allowed (bench `lane_short`, `signoff sim`, tt, commit 07e0c5b). With `term_en` low the tap is cut off from the pads and held only by its 20 kohm divider and 300 fF (6 ns), and the leakage of the off legs pulls it from 343 mV at the operating point to 346.3 mV at 20 ns as the pads move from the first word's levels to the PRBS average. The samplers see the pads' own common mode, which moved by 0.20 mV. The check now judges the pads' common mode in both modes and the data centre tap in long mode only (0.044 mV for the pads on the stored CI run of 7a0a772 at tt in long mode, `benches/lane.py --reuse`).
- With the check changed the short-mode lane at tt gives 0 errors in 256 compared bits, an 848.4 mVppd by 0.760 UI eye at the sampler input and 0.288 pJ/bit against the 0.4 stretch, of which the serialiser and driver take 0.213, the receive data path 0.025, an eighth of the clock lane 0.032 and the bench inputs 0.018 pJ/bit. The open receiver doubles the incident wave, and the receive pads reach 53 mV above vdd and 57 mV below ground. The model on the same bits gives 942.1 mVppd and 0.866 UI (11.0 % and 14.0 % from the transistors). The run takes 1665 CPU s in the lane deck (4.94 s a bit) and 2274 s in all with the model run (bench `lane_short`, `signoff sim`, tt, commit dc02248).
- The lane's supply ports were split by die (`vdd_tx`, `vddc_tx`, `vdd_rx`, `vddc_rx`) for the energy split. The long-mode deck of the first 1.3 ns (the clk_word timing run at tt) gives the same 859 time points as the CI run of 7a0a772, its waveforms agree within 3 uV and its mean supply currents within 0.001 %. Its Newton iterations fell from 3573 to 3037 and its CPU time from 102 to 92 s (both decks run on this machine beside one other run), because the search for the operating point took a shorter path (3.8 against 21 CPU s).
- clk_rx sits on the receive die's `vdd` with the samplers and deser16, so the energy split counts it in the receive data path. A block split between the two needs a supply port of its own on lane_rx.
- At ff as drawn the short-mode lane found no operating point (`make short-corners`, commit d85cc57): gmin stepping with 1 Tohm shunts ran 868 CPU s and failed, Newton's method with either shunt failed at once, and gmin stepping with 10 Gohm shunts failed after 124 CPU s with a singular matrix at an internal node of deser16's divider. The bench then started from zero, and its clk_word run stopped with "timestep too small" at 1.08 ns on the driver's internal data node `xlane.xtx.xdrv.d_i`. The run gave no figure. The long-mode lane at ff and R1 at ff (bench `r1`, `signoff sim`, commit d85cc57) find their operating points, so the open receiver's floating pads are the likely difference. It was not fixed. At ss the first method alone took about 15 minutes.

### Wire loads
- With every wire load doubled (wire_scale 2) the model bench and the lane bench stopped at ss in the short-mode pulse deck, because the driver's pads never crossed zero after the launch (`signoff sim --at wire_scale=2`, commit 64261e6). With the far end of the short channel open, a one-UI pulse at the pads only reaches about zero for the first round trip. It cleared zero by 4.4 mV at ss in the CI run of 7a0a772 and stayed 26 mV below it with doubled loads. The zero crossing also marked the top of the pulse, not its edge, so the short-mode data pulse sat 10.3, 12.0 and 11.6 ps late at tt, ss and ff (stored pulse decks of that CI run). Short mode now takes both pad crossings at half the pulse's own height, which puts its launch within 2.5 to 5 ps of the long-mode one. Long mode keeps the zero crossing, so its figures do not move.
- Next the long-mode clock-path sweep at ss did not bracket the sampling instant. It placed data steps 15 to 67.5 ps after the flight time, and the instant lies 61 ps into it at ss as drawn and 71 ps with doubled loads. The sweep now has 28 steps and ends at 82.5 ps. At tt as drawn the model bench gives the same row figures as the CI run of 7a0a772, and its long-mode clock delay moves from 29.616 to 29.621 ps because the pad crossing is averaged over more edges (`signoff sim`, commit d636b93).
- With both fixes the characterisation finishes at ss with doubled loads, but the model's PRBS run gives 4414 errors in 100800 bits in long mode and 26059 in short mode, and the bench stops in its timing-margin figure because the eye is closed at the sampling instant. The model's worst-case eye there is open only from 21.5 to 10.5 ps before the instant, against 22.5 ps before to 9.5 ps after it as drawn (model parameters of the lane bench at ss, commit facb8d0). The instant comes late because the receive clock path slows. The clk_rx bench gives 0.760 UI at ss with doubled loads against 0.600 UI as drawn (47.47 against 37.49 ps). On its delay deck alone, with only the 20 um wires on `ck` and `ckb` put back to their drawn load, the pad-to-`ck` delay drops from 40.6 to 33.4 ps, so 7 of the 9 ps come from the 4.6 fF that the doubling adds to each sampler clock.
- Two stronger output stages for clk_rx were tried on that delay deck (tt and ff as drawn, ss with doubled loads, the bench's sampler lags of 5.07, 7.17 and 3.30 ps added). Neither is committed. A stronger stage takes most of the wire's share off ss, but it pulls tt onto the 0.45 UI limit of `clk_rx_delay` and ff further below the 0.45 UI of the drift row. Holding ss with doubled loads near its drawn 0.600 UI while tt stays near half a UI asks for a path whose delay moves less over the corners than a gate delay does, so sizing alone does not bring it back.

| clk_rx | tt | ss, doubled loads | ff |
|---|---|---|---|
| committed (output 15 and 10 fins, 4-fin drivers) | 0.470 UI | 0.760 UI | 0.367 UI |
| output 22 and 15 fins, enable 33, 6-fin drivers | 0.450 UI | 0.680 UI | 0.355 UI |
| output 30 and 20 fins, enable 44, 8-fin drivers | 0.445 UI | 0.643 UI | 0.355 UI |

- The other misses with doubled loads are all at ss and are not fixed yet (`signoff sim --at wire_scale=2`, commit 64261e6). ser16 puts 29 of 124 bits in the wrong place, while the smallest differential of its output at mid-bit is still 547 mV (633 mV as drawn). The least distance of a retimed ser_mux4 input from its window falls from 1.17 to 0.88 UI and the stream setup slack from 47.4 to 6.9 ps, so the errors come from a retimed input taken in the wrong window, not from the output edges (28 ps from 20 to 80 %, 17 ps as drawn).
- deser16 gives 5 wrong bits of 208 and 383.3 ps of word setup against 400, with rxd launched 143.9 ps after its clock edge (79.8 ps as drawn). The forwarded clock's single-ended half-periods at the replica ser_mux4 outputs spread to 59.46 and 65.54 ps against 59.5 to 65.5, while the differential ones stay within 0.002 ps of 62.5. The driver and zcal benches stop because a static level has not settled in its window (the driver's moves 1.63 mV in the last fifth of a window that ends at 4.5 ns, zcal's 0.54 mV in one that ends at 0.6 ns), which was not looked into.
- R1 counts no edge of rclk_word at ss with doubled loads, and the lane run at ss (outside signoff, with the codes of its own model run put in by hand) stopped for the same reason. On the clk_rx delay deck at ss with doubled loads, `ckd` swings only from 0.07 to 0.35 V and `ckdb` from 0.12 to 0.43 V, so the div2 behind them never toggles. As drawn at ss they swing from 0.02 to 0.52 V and 0.04 to 0.56 V, which already leaves little margin. The `ckd` and `ckdb` stages (5 and 4 fins with a 10-fin enable device) drive the divider and 30 um of wire. Doubling them (10 and 8 fins, 20-fin enable) restores the swing of the drawn load (0.03 to 0.51 V) and the divider toggles again, but the larger gate load on `ya` and `yb` moves the sampler clock path to 0.502 UI at tt, 0.395 UI at ff and 0.788 UI at ss with doubled loads (delay deck with the bench's sampler lags, not committed). `ckd` then rises 3 ps before `ck` at tt, which the deser16 windows would have to be checked for.
- Both changes together (the 30 and 20-fin output stage with a 44-fin enable and 8-fin drivers, and the doubled `ckd` and `ckdb` stages) were run through bench clk_rx in a scratch copy of commit 67d1956 (`signoff sim --at wire_scale=1,2`). The delay is 0.471 UI at tt as drawn and 0.528 UI doubled, and 0.579 and 0.675 UI at ss. At ff the lag deck found no operating point as drawn or doubled (gmin stepping, source stepping and the transient operating point all failed), so the sizing is not committed. With it, R1 at ss with doubled loads counts 2 edges of rclk_word again and meets every one of its rows (340 CPU s, same scratch copy).

- The lane at ss with doubled wire loads was run three times. At commit 64261e6 its model run stopped in the short-mode pad crossing, at facb8d0 the model put the sampling instant outside the eye (4414 errors in 100800 bits) and a transistor run with those codes found no rising edge of rclk_word, because ckd swung only 0.07 to 0.35 V. After the clk_rx, ser16 and deser16 resizes and the driver and zcal bench windows below, every block bench meets its rows at ss with doubled loads and the model gives 0 errors there with a BER 1e-12 margin of 0.341 UI, but the transistor lane gives 40 errors in 96 compared bits (the aligned stream drops out after six words), an eye of 95.0 mVppd by 0.416 UI against the model's 133.2 mVppd by 0.486 UI on the same bits, with the transistors' eye centre at 0.359 UI against the model's 0.484 UI (`make wires2-lanes`, commit d85cc57). At tt and ff with doubled loads the lane meets every row. The gap between the model and the transistors at ss with doubled loads was not taken apart, so rows wires2_prbs and wires2_bits stay pending. Short mode at ss with doubled loads also fails, with 99 errors in 240 compared bits and a 268.0 mVppd by 0.360 UI eye against the model's 727.2 mVppd by 0.205 UI on the same bits (`make wires2-lanes`, commit d85cc57). It has no row in CI.

#### Deserialiser
- With every wire load doubled, deser16 gave 5 wrong bits of 208 at ss, all on `rxd5` and `rxd13` (`signoff sim --at wire_scale=2`, commit 64261e6). We reran that word-check deck with the nets of every stage written out (104 CPU s) and checked each cell against its own input. Only Xo20 took wrong bits, on its `q1` output, which captures `o0` as `c2q` rises. The odd first stage is clocked by `c4ib`, half a `ckd` period after the even one, so `o0` changes about 60 ps before `c2q` rises where `e0` has about 120 ps. Xo1's 3-fin output inverter drives the doubled 10 um wire and the inputs of Xo20 and Xo21, whose pass gates must overdrive the capture keepers, and `o0` stalled between 0.53 and 0.60 V for about 75 ps. It sat at 0.58 V when `c2q` crossed mid-supply.
- The word setup was lost in the same inverter at the last stage. It drives the 50 um word bus, 23 fF at ss with doubled loads, and `rxd` moved 126 to 184 ps after `c1q` rose, up to 143.9 ps after the fall of `rclk_word`.
- The output inverters of des_demux2 now have 6 fins in place of 3, and no device was added. On the same probe deck `o0` reaches the rail about 30 ps before `c2q` rises, and `rxd` moves 43 to 89 ps after the fall of `rclk_word`. deser16's power stays within 1 uW of the CI run of 7a0a772 at every corner as drawn. At ss the first stage's launch window widened to -45 to 75 ps on the even stream and -40 to 85 ps on the odd one. The rows after the change are below (bench `deser16`, `signoff sim`, commit 998a19c).

| run | wrong bits | word setup | first setup | first hold | rxd launch | power |
|---|---|---|---|---|---|---|
| tt | 0 of 208 | 473.1 ps | 15 ps | 50 ps | 35.5 ps | 173.4 uW |
| ss | 0 of 208 | 462.4 ps | 15 ps | 40 ps | 53.0 ps | 166.6 uW |
| ff | 0 of 208 | 481.5 ps | 5 ps | 50 ps | 24.7 ps | 184.5 uW |
| tt, doubled loads | 0 of 208 | 457.1 ps | 15 ps | 50 ps | 56.6 ps | 275.6 uW |
| ss, doubled loads | 0 of 208 | 438.1 ps | 15 ps | 40 ps | 89.1 ps | 272.2 uW |
| ff, doubled loads | 0 of 208 | 470.7 ps | 5 ps | 50 ps | 37.4 ps | 279.3 uW |

#### Receive clock path
- With every wire load doubled the clock path grew from 0.600 to 0.760 UI at ss, and most of that came from the sampler clock wires on the weak output stage (bench `clk_rx`, `signoff sim --at wire_scale=2`). Stronger output stages alone pulled tt onto the 0.45 UI floor of `clk_rx_delay` before ss came down (two attempts in the wire-load study, 0.445 UI at tt and 0.643 UI at ss doubled at best).
- We now split the delay into a part that follows the wire load and one that does not. The output stages went to 40 and 27 fins under a 60-fin enable, with 7-fin buffers, so the wire share is small. The input stage went to 20 fins, and the cross-coupled pair to 3 fins. The pair's hysteresis is overcome by the input swing, which does not change with the corner, so its delay is nearly the same everywhere. On the long-mode delay deck a 2-fin pair in place of a 1-fin one added 0.023, 0.024 and 0.021 UI at tt, ss with doubled loads and ff.
- `ckd` and `ckdb` come from ya and yb in one stage and drive 30 um, so with the faster `ck` they fell behind it by 11.5 ps at ss as drawn (delay deck). The NOR and NAND behind them went to 20-fin enables, 10-fin clock devices and 6-fin opposite devices, which brings the lag back to 2.1 ps at ss.
- The bench's `ckd_lag_ps` paired a sampler edge after the last divider edge with the divider edge a period before, which read about 9 ps early whenever the run ended between the two. Such edges are now dropped.
- The bench's operating point with the larger stages failed from zero in one or another deck at tt (the lag deck of the final sizing, the delay deck of a 18-fin input stage), after gmin and source stepping. A `.nodeset` at mid-supply on the self-biased nodes (ga, gb, ya, yb, cki, ckbi) lets every deck converge at tt, ss and ff. Other benches with clk_rx in them were not changed. Bench `rx_idle` still converges at tt, ss and ff, and `fwd_clock` meets its rows at tt (`signoff sim`, one corner each).
- The cost is power and the mode shift. The receiver takes 250 against 175 uW at tt, and lane_rx idles at 310 against 180 uA from vdd at tt (bench `rx_idle`), because the larger self-biased stages sit at mid-supply. The path moves by 4.4 ps between long and short mode at tt against 3.5 ps before, because the larger short-mode swing overcomes the pair's hysteresis sooner.

| clk_rx, long-mode delay deck | tt | ss | ss, doubled loads | ff |
|---|---|---|---|---|
| committed before | 0.470 UI | 0.600 UI | 0.760 UI | 0.367 UI |
| output 40 and 27 fins, 6-fin buffers | 0.464 UI | | 0.656 UI | 0.373 UI |
| as above, 16-fin input stage, 7-fin buffers | 0.427 UI | | 0.607 UI | 0.341 UI |
| as above, 2-fin pair | 0.450 UI | | 0.631 UI | 0.362 UI |
| as above, 3-fin pair, 18-fin input stage | 0.459 UI | 0.557 UI | 0.639 UI | 0.372 UI |
| as above, 20-fin input stage, stronger ckd and ckdb | 0.461 UI | 0.561 UI | 0.639 UI | 0.374 UI |

  The deck rows add the sampler lags of the committed design, so they differ slightly from the bench, whose figures for the final sizing are given below.

The bench figures of the final sizing come from `signoff sim`, one corner a run, on the commit that brought it in.

| figure | tt | ss | ff | tt, doubled | ss, doubled | ff, doubled |
|---|---|---|---|---|---|---|
| delay_ui | 0.4585 | 0.5602 | 0.3749 | 0.5098 | 0.6428 | 0.4101 |
| delay_short_ui | 0.3874 | 0.4834 | 0.3124 | 0.4380 | 0.5642 | 0.3465 |
| mode_shift_ps | -4.45 | -4.80 | -3.91 | -4.48 | -4.91 | -3.98 |
| skew_long_ps | -0.50 | -0.46 | 0.34 | -0.21 | -0.25 | -0.17 |
| duty_pct | 50.29 | 51.11 | 50.21 | 50.20 | 50.86 | 50.18 |
| ckd_lag_ps | -0.90 | 2.11 | -2.74 | 4.94 | 7.65 | 1.28 |
| power_uw | 250.1 | 215.5 | 328.6 | 324.5 | 269.6 | 404.5 |
| park_ck_mv | 0.0031 | 0.077 | 0.0007 | 0.0031 | 0.077 | 0.0007 |

  The drift row still fails at ff (0.375 UI against 0.45) and stays pending.

#### Driver and calibration benches
- With every wire load doubled, benches `driver` and `zcal` stopped at ss in their settling checks. In both the circuit is slower but correct, and the bench's window was too short for it. The driver's static run changed the data and the de-emphasis select in one 600 ps window (`de_all_hi`), and the pads still drifted by 1.63 mV in its last 120 ps. The select's group enables drive 60 um of wire, and the slowest of them (the dm side of group 3) is still 4 mV from its rail 600 ps after the change with doubled loads, against 0.2 mV as drawn (short deck of the static run at ss). lane_ctrl changes `deemph` only with the mode or the DEEMPH register, and the lane bench holds it from its operating point, so the lane needs no settling of the select within a bit or a word. Each select change now has a 300 ps window of its own ahead of the data edge, which leaves 900 ps before the levels are read, and the pads then move by at most 0.004 mV in the last fifth of the window (ss, doubled loads).
- The power run then stopped in the break-before-make check of the dm-side slices, which it read from 250 ps after its own select change. They are now read from 750 ps on (12 bits), which makes the run 0.5 ns longer.
- The replica sweep of bench `zcal` held each code for 200 ps. At ss the pad settles with a time constant of about 33 ps as drawn and 35 to 40 ps with doubled loads, and a pull-down step that turns group 6 on (code 60 to 64) first lifts zcal_mid by more than 100 mV for about 100 ps, because group 6's enable comes through a 1-fin inverter. With doubled loads the last 40 ps of a window then moved by up to 1.6 mV (zcal_mid at code 64) and 0.54 mV on the pad at code 8, where the bench stopped. The engine waits 32 ns after each code step, so the product settles with a wide margin, and the bench's sweep now holds each code for 300 ps. The worst window then moves by 0.16 mV on the pad (ss, doubled loads). The longer windows also take part of the Ccmp bias out of the pull-up reading, so `zcal_pu_match` moves from 0.608 to 0.502 % at tt, from -0.378 to -0.529 % at ss and from -0.007 to -0.076 % at ff (`signoff sim`, against the CI run of 7a0a772). The model's characterisation keeps its own 200 ps replica windows, so the model's parameters do not move.
- With both benches changed, every driver and zcal row is met at tt, ss and ff as drawn and with doubled loads (`signoff sim`, commit deff99d). The static run is 1.5 ns longer (13.8 ns), the power run 0.5 ns longer (2.35 ns) and the replica sweep 50 % longer. With a load average of 6 to 7.5 on the 8 cores, bench `driver` took 111, 128 and 116 CPU s at tt, ss and ff and bench `zcal` 166, 158 and 169 CPU s, of which the replica deck took 63, 59 and 60 s.

#### Serialiser
- With every wire load doubled, ser16 put 29 of 124 bits in the wrong place at ss. On a 3 ns slice of the ss bench deck, s0 changed 67 to 78 ps after the rise of ck1 as drawn and 118 ps after it with doubled loads, and xmain captures it at the rise of ck3, 125 ps after ck1. Most of the 40 ps came from two weak drivers. div2's 8-fin outputs drive 20 um and both 8:4 cells, and `c2i` rose in 46 ps from 10 to 90 % (27 ps as drawn). The AOI22 of each 8:4 cell drove the 15 um run to both ser_mux4 itself, and `s0` fell in 97 ps (56 ps). ser_mux4's 1-fin slave latches slowed as well, so ck3 to `r0` took 47 ps against 36 ps and the window margin fell to 0.88 UI.
- Each stream now leaves its 8:4 cell through an inverter of 16 and 14 fins placed beside it, and both ser_mux4 swap their outputs to undo the inversion (8 devices more in ser16 and in the lane). div2's output stage went from 2 and 8 fins to 4 and 16. div2 also clocks deser16, whose bench has not been run with the new outputs. In ser_mux4 the input latches went from 2 to 4 fins, which cut the retiming setup from 34.1 to 22.8 ps at ss with doubled loads (bench `ser16_setup` run outside signoff), and the slave latches from 1 to 2 fins. The ser16 bench now reads the retimed bit from `rb`, because the streams arrive inverted.
- With these changes ser16 meets every row at tt, ss and ff as drawn and at ss with doubled loads (`signoff sim` on a working copy with the netlists and ser16 bench of commit c04491d). At ss with doubled loads the stream setup slack is 28.9 ps against 6.9 ps before and the window margin 1.226 UI. As drawn the window margin is 1.166, 1.205 and 1.140 UI at tt, ss and ff, and the stream hold slack at ff is 30.8 ps. The supply power rises from 304, 282 and 356 uW to 324, 298 and 381 uW at tt, ss and ff.
- The stream buffers alone gave at most 18.7 ps of stream setup slack on the slice (6, 10, 16 and 24 fins gave 12.1, 18.0, 18.7 and 17.5 ps), and the bench, with the 2-fin slave latches as well, still found 14 wrong bits at ss with doubled loads. Buffers behind div2 on the 2 GHz pairs and a helper inverter from `c2ib` to `c2i` were tried on the slice and not kept. Each sped up one phase of a pair and delayed the other, and the AOI22 waits for the later one, so the slack fell to 14.1 and 16.3 ps.
- With the wires as drawn, the fwd_clock replica's single-ended half-periods leaned the other way at tt and ff (61.4 and 63.6 ps at tt) and nearly balanced at ss. With doubled loads `cd` no longer reached the rails at ss (0.036 to 0.593 V), and its low level sat closer to its rail than its high level, so its half-periods spread to 59.46 and 65.54 ps. The output PMOS of ser_mux4 went from 14 to 16 fins, which gives 60.44 and 64.56 ps there. As drawn the same output gives 60.17 and 64.83 ps at tt, 60.44 and 64.56 ps at ss and 60.30 and 64.70 ps at ff (bench `fwd_clock`, `signoff sim`, commit c04491d with the shunt below). With the 2-fin slave latches the fwd_clock operating point stopped at ff on `ck0` after gmin and source stepping, and with 100 Gohm node shunts in place of 1 Tohm it converges.
- With doubled loads at tt and ff the wider PMOS overshoots. The replica's single-ended half-periods are 59.29 and 65.71 ps at tt, which misses 59.5 to 65.5, and 59.51 and 65.49 ps at ff (bench `fwd_clock`, `signoff sim --at wire_scale=2`, commit c04491d). With 14 fins they were 61.46 and 63.54 ps at tt and 60.85 and 64.15 ps at ff (stored runs of the wire-load study, commit 64261e6). The differential half-periods stay within 0.01 ps of 62.5. A PMOS of 15 fins lies between the two results but has not been run.

### Receive reset

- With ck_en low, `ckd` sits at 0 and `ckdb` at vdd. The slave of each of deser16's three dividers, the held latches of the 14 des_demux2 cells and both sampler output latches were then cut off from every input, so lane_rx had a DC solution for every combination of their states. After div2's output stage grew from 2/8 to 4/16 fins, bench `rx_idle` found none of them from zero at tt, ss or ff. With 10 Gohm node shunts the old design did converge, but on a metastable point with 29 logic nets between the rails and 679 uA from vdd at tt.
- ck_en low now resets every one of those latches through one device on its storage node. Each div2 has a 1-fin pmos from ck_en on its slave node `sx`. Every des_demux2 latch has one device, an nmos from `rst` on x1, x3 and x4 (2, 1 and 2 fins) and a pmos from ck_en on x2 and x5 (2 and 1 fins). Each sampler has a 2-fin nmos from `rst` on `q`, with an off dummy on `qb`. `rst` is ck_en inverted once in lane_rx (4 fins). The pmos devices take ck_en itself, so the dividers release first. Every divider parks with its clock low and `rclk_word` high, so the count starts at the first rising edge of `ckd` on every start, and every rxd bit parks low.
- Xe1 parks with its clock low and Xo1 with its clock high, so one des_demux2 must cover both, which takes a device on each of its five latches. The chosen states agree through every open pass gate, so no reset device fights a driven node.
- A 1-fin pmos against a 1-fin nmos keeper stays below the storage inverter's trip point, and a 1-fin nmos against a 1-fin pmos keeper wins by only 56 to 80 mV, which mismatch could eat, so the devices against always-on keepers have 2 fins.
- Without the dummy on `qb` the sampler's offset at code 0 moved by -0.095 mV and its largest trim step from 2.656 to 2.466 mV. With it both return to their old values (bench `sampler`, tt).
- We first fed the keepers' own sources from the reset lines, which adds no devices. The search from zero then failed even on one div2 or two demux cells, and with 100 Gohm shunts one stack node (kn5 in Xo1) still sat between the rails at ss.
- With a single state the search from zero still failed with 1 Tohm node shunts. It converges by source stepping with 100 Gohm (7 pA a node at the supply), while 10 Gohm left stack nodes between the rails at ff. Bench `rx_idle` now converges from zero with no guess and no nodeset at tt, ss and ff and at the five crossings of `doc/crossed_corners.md`, with no logic net between 20 and 80 % of the supply. At ss and 0 C only the second method (longer limits, KLU) converges.
- The reset costs 79 devices on the receive die (3 in the dividers, 70 in the demux tree, 4 in the samplers and 2 in the inverter) and 2 on the transmit die, where ser16 ties `rst_n` high. The lane grows from 2704 to 2785 devices, about 3 % more CPU a bit. The first-stage setup of deser16 at tt fell from 15 to 10 ps (row at least 5), because of the 2-fin reset drains on x1 and x4. Bench `r1`, `sampler`, `ser16` and `clk_rx` figures moved by at most 0.2 ps (`signoff sim`, tt, against the same benches on commit 931a03a).

### Forwarded clock at ff

- Bench `fwd_clock` stopped at ff on "timestep too small" at 1.0035 ns on `rckp`, after source stepping had found the operating point, so the pending reason that spoke of no operating point was wrong. The singular-matrix warning at `ga` during source stepping appears at tt and ss as well, where the bench passes, and is harmless. The stop followed a 3 ps trapezoidal step across an output edge of clk_rx, which switches in 3 to 5 ps at ff, and every shorter step failed after it. Where the run stopped moved with a few fF on `ckd` and `ckdb`, and tighter truncation control (trtol 1) or gear integration did not cure it.
- Those edges are ordinary CMOS edges at ff (FO4 is 6.1 ps), so the circuit was left alone. The bench now limits the step to 2 ps, as the lane deck does, which keeps at least two steps on each edge. A limit only around the edges would cover most of the run, because clk_rx and the samplers make several fast edges every 62.5 ps.
- The bench also loaded clk_rx with hand-made stand-ins that had fallen behind the cells (a 16-fin sampler tail where the cell now has 24). It now takes clk_rx, its termination and pads, the reset inverter, both samplers, the first two dividers and the first demultiplexers from `spice/lane_rx.sp` and `spice/deser16.sp`, with every wire on their nets, and fails if one is missing. With those loads source stepping alone finds the operating point, with 1 Gohm node shunts at tt and ff and 10 Gohm at ss, so the bench tries both in turn before gmin stepping.

### Receive divider at doubled wire loads

- At ss with doubled wire loads the receive divider counted wrong. In bench `r1` (`signoff sim --at wire_scale=2`, commit 931a03a) `ckd` swung only 0.061 to 0.553 V and `ckdb` 0.028 to 0.539 V, the first div2 of deser16 divided by three from about 4 ns, and `rclk_word` ran at 1.1 to 1.5 ns. The NOR and NAND that made `ckd` and `ckdb` (10 and 6 fins under a 20-fin enable) were driven from `ya` and `yb` and drove the divider's clock gates and 30 um of wire, 14 fF at that corner. `ckdb` rose late through its 6-fin pull-up, so the two clocks overlapped and master and slave were transparent together.
- `ckd` and `ckdb` now come from their own 6-fin inverters off `yb` and `ya`, into a NOR and NAND of 40-fin enables, 20-fin clock devices and 12-fin opposite devices. That adds 4 devices and leaves `ya` and `yb` loaded as before, so `ck` keeps its delay. 4-fin buffers would have cut 0.9 ps from the path at tt, which the 0.45 UI floor of `clk_rx_delay` cannot spare, and 8-fin ones added 0.7 ps at ss with doubled loads (scratch deck of clk_rx behind the long channel driving deser16). clk_rx draws 270.7 against 250.1 uW at tt, and the parked receive die 370 against 310 uA from vdd (bench `rx_idle`), because the new inverters sit at mid-supply while parked.
- The deser16 bench used a rail-to-rail tanh clock with 12 ps edges, so it passed where the lane failed. It now runs clk_rx behind the long channel first, with the divider and 30 um of wire on its outputs, and clocks deser16 with a copy of that `ckd` and `ckdb` (levels, 10 to 90 % edges and edge phases). Levels read from the waveform's extremes held `ckd` 28 mV above vdd at ff and gave 7 to 8 false wrong bits at tt doubled, ff and ff doubled, so they now come from the plateaus. A 20 ohm source, and then a 4 ps step limit, stopped the sweep at ff on a too-small time step at a `ckd` edge, so the source is 100 ohm and the step limit 2 ps. The bench runs with doubled loads too (rows `deser_*_wires2`).
- Bench `r1` judged only the count of `rclk_word` edges, which a 1.5 ns period also meets. It now judges every period from 3 to 7 ns (rows `r1_word_period_min` and `r1_word_period_max`, 995 to 1005 ps, as drawn and with doubled loads), which makes its run 2 ns longer, about 70 to 110 CPU s a corner. After the mend `rclk_word` runs at 999.9 to 1000.1 ps at ss with doubled loads (`signoff sim`, commit 8713922).

### Sampler output at doubled wire loads

- With the divider mended, the lane at ss with doubled wire loads still gave 53 errors in 256 bits (`signoff sim`, a merge of the reset and divider work before the sampler resize). On its waveforms the differential input stayed at least 36 mV from zero from 8 ps before to 4 ps after every clock edge of either sampler, so no decision was close and the sampling instant was not at fault. `s0` and `s1` rose only to about 0.4 V within the half period and then stayed between the rails until the next edge.
- The cause is the sampler's output stage against deser16's first demux. One of the demux's two input latches is always open to the sampler, and its always-on 1-fin keeper holds the old bit behind a 2-fin transmission gate. The 3-fin drivers of q and qb conduct only while the StrongARM holds its decision, and at ss with doubled wires they could not flip that latch within it. After the clock falls only the sampler's own 1-fin keeper is left against the demux keeper, and q sits near 0.4 V. A scratch deck of one sampler driving the first demux through 10 um of wire (ss, doubled loads, +-50 mV) showed q at 0.31 V 62 ps after the edge. Keepers of 2 or 3 fins in place of the 1-fin ones did not help, and removing the demux keeper only brought q to 0.36 V, so the drivers themselves were too weak.
- The drivers went to 7-fin pmos and 5-fin nmos. In the same deck q then crosses mid-supply about 43 ps after the edge when rising and 52 ps when falling. 8 and 6 fins gained only 2 ps more. The lane at ss with doubled wire loads is then error-free over 256 compared bits, with `rclk_word` at its 1 ns period (`signoff sim`, commit df92cbc, 2.83 CPU s a bit on a lightly loaded machine). No device was added.
- The sampler bench loaded q and qb with 1 fF and 1 um of wire, so it could not show this. It now loads each output with 10 um of wire and q with deser16's first demux, its clock parked so that the input latch is open, as lane_rx does. With the resized drivers the sampler resolves in 29.5, 42.0 and 58.5 ps and latches in 28.2, 39.7 and 54.2 ps at tt, ss and ss with doubled loads (`signoff sim`, commit df92cbc), so the latch row (at most 50 ps, judged as drawn) would miss at ss with doubled loads. The trim and memory figures moved by less than 0.1 mV and 0.1 trim steps at tt and ss, and the mismatch run at tt gives 12.48 mV of raw sigma and 6.54 mV after trim.

- The mismatch bench builds its 48 samplers with the sampler bench's own `sampler()` lines, so it took the demux load as well, but its cell list had no des_demux2, and every run stopped on an unknown subcircuit (clean-clone `.ci/run` of commit 443282c). Its cell list now holds des_demux2. The run at tt then gives 12.51 mV of raw sigma, 33.61 mV before trim and 3.72 mV after the logic's trim, in 502 CPU s against 279 s before (`signoff sim`, commit 3c7e537, loaded machine).

### Lane operating point after the reset

- With the reset devices and clk_rx's divider buffers, bench `r1` at ss as drawn found no operating point by any of the lane's four methods, and started from zero with the data centre tap at 38 mV (`signoff sim`, commit df92cbc). Gmin stepping with 100 Gohm node shunts, as bench `rx_idle` needs, converges there in 2.4 CPU s, where 1 Tohm failed after 166 s, so it is now the lane's first method. At ss with doubled loads the same method failed after 129 s and gmin stepping with 10 Gohm converged, so the other methods stay behind it.

### Sampling instant at doubled wire loads

- At ss with doubled wire loads sampler 0 decided 2.4 ps after the late edge of its 20 mV data window (`benches/decision_window.py` on the lane run at ss with wire_scale 2, commit df92cbc), although that run had no error. The clock path was 0.641 UI there against 0.455 UI at tt and 0.561 UI at ss as drawn, so the corner and the wire load together moved the instant by 11.7 ps, while the data path, which is passive, hardly moves. At tt, ss and ff as drawn the same measurement on the stored lanes of the CI run of 3c7e537 gives 16.8, 10.7 and 12.8 ps of margin at 20 mV, and 9.6 ps in short mode at tt.
- On clk_rx's long-mode delay deck at ss (pad crossing to `ck`, no sampler lag) doubling every wire added 4.05 ps. Doubling only the 20 um wires on `ck` and `ckb` added 2.9 ps and doubling only clk_rx's own 0.15 fF nets 1.1 ps, while the sampler's own nets did not move `ck` (they add about 0.9 ps to its lag). `ck` rose through a 40-fin pmos under a 60-fin enable, and its gate was pulled down by a 7-fin buffer into 67 fins.
- The stages that make the rising edge of `ck` are now strong, so the wire share is small, and the cross-coupled pair gives back the delay at tt. The pair's delay comes from its hysteresis against the input swing, and one more fin adds about 1.3 ps at tt, ss, ss with doubled loads and ff alike. The pull-ups of `ck` and `ckb` went to 134 fins under 200-fin enables, the buffers before them to 24-fin nmos and 16-fin pmos, the input stage to 28 fins and the pair to 9-fin nmos and 7-fin pmos. No device was added, so the lane's device count is unchanged.
- The sizings tried on the delay deck are below, with the committed design first (pad to `ck` and `ckb`, mean, in ps). The first strong-buffer sizing (output 134 and 200 fins, 24-fin buffer nmos with the 7-fin pmos, 6 and 5-fin pair) held `ck` high for 65 % of the period at tt and 73 % at ss with doubled loads. In short mode at ss with doubled loads that reached 79 %, and the model's clock deck in the lane bench stopped with "the decisions fit no single boundary", because the sampler no longer recovered between edges (lane at ss with wire_scale 2 on that sizing, stopped in its model run). A cross-coupled pmos pair on the buffer outputs fought the fast edge and cost more delay than it saved. A 16-fin buffer pmos keeps the duty cycle at 55 to 59 %, and a stronger input stage takes back the delay that its gate load adds.

| clk_rx, long-mode delay deck | tt | ss, doubled loads | ff | duty at tt and ss doubled |
|---|---|---|---|---|
| committed before (output 40 and 60 fins, 7-fin buffer, 20-fin input stage, 3-fin pair) | 23.41 | 32.67 | 19.68 | 50 %, 51 % |
| output 60 and 90 fins, 10-fin buffer nmos | 21.86 | 29.36 | 18.40 | |
| output 107 and 160 fins, 19-fin buffer nmos, 5-fin pair | 23.27 | 28.90 | 20.10 | |
| output 134 and 200 fins, 24-fin buffer nmos, 6 and 5-fin pair | 23.98 | 28.86 | 20.85 | 65 %, 73 % |
| as above, 16-fin buffer pmos | 25.25 | 31.31 | | 56 %, 58 % |
| as above with the 7-fin buffer pmos, 10-fin cross-coupled pmos on the buffer outputs | 25.85 | 32.12 | 22.49 | 59 %, 63 % |
| 16-fin buffer pmos, 28-fin input stage, 7 and 6-fin pair | 22.37 | 27.76 | 19.31 | 56 %, 59 % |
| as above, 9 and 7-fin pair (committed) | 23.83 | 29.41 | 20.73 | 55 %, 58 % |
| output 174 and 260 fins, 32 and 20-fin buffer, 36-fin input stage, 13 and 10-fin pair | 24.05 | 29.11 | 21.14 | 56 %, 59 % |

  The largest sizing gains only 0.5 ps more at ss with doubled loads for the same tt, with a larger self-biased input stage, so it was not taken.
- Bench `clk_rx` on the committed sizing gives a clock path of 0.456, 0.539 and 0.390 UI at tt, ss and ff, and 0.588 UI at ss with doubled loads against 0.641 UI before (`signoff sim`, commit 16ab759), so the instant there comes 3.3 ps earlier. The lags are 4.65 and 4.72 ps at tt and 7.52 and 7.17 ps at ss with doubled loads. `ck`'s duty cycle is 55.4 % at tt and 58.3 % at ss with doubled loads.
- The cost is power, the mode shift and `ckd`'s lag. clk_rx takes 401.8 uW at tt against 270.7 uW, and the parked receive die 613 against 370 uA from vdd at tt (bench `rx_idle`, `signoff sim`, commit 16ab759), because the larger self-biased stages and buffers sit at mid-supply while parked. The path is 6.5 ps shorter in short mode at tt, against 4.45 ps before, because the wider pair's hysteresis gives way sooner to the short channel's larger swing. `ckd` keeps its own buffers, so it now rises 13.9 ps after `ck` at ss with doubled loads (7.4 ps at ss as drawn) against 7.7 ps before. deser16's first stage still takes every bit from 30 ps before `ckd` there (bench `deser16`, `signoff sim --at wire_scale=2`, the 8-fin pair), and the row with doubled loads now asks for 15 ps.
- The lane bench now runs clk_rx's two lag decks at its corner and measures both decision instants against their 20 mV windows on its own waveforms (`measure/decision.py`). Rows `sampling_margin` (tt, ss and ff), `sampling_margin_short` (tt) and `wires2_sampling_margin` (ss with doubled loads) ask for the instant to be inside the window.
- The lane at ss with doubled loads on the committed sizing is error-free over 272 compared bits. Sampler 0 now decides 0.65 ps before the late edge of its 20 mV window (-9.43 to +8.17 ps from its clock edge, lag 7.52 ps) and sampler 1 3.37 ps before it, and the least input at an instant is 22.3 mV against 9.6 mV before (`signoff sim --at wire_scale=2`, ss, commit 6aa77f2, 2.14 CPU s a bit). The eye there is unchanged at 95.0 mVppd by 0.417 UI, because the data path has no part of clk_rx. The sizing with the 8-fin pair nmos gave 1.95 ps on the same bench, but it put the clock path at tt 0.001 UI above the 0.45 UI floor of `clk_rx_delay`, so the margin at ss with doubled loads is thin either way. A larger step needs the sampler's own lag to drift less (4.7 ps at tt, 7.5 ps at ss with doubled loads) or a trained sampling phase.
- With the strong stages the lane's and R1's operating-point search failed by every method at tt, ss and ff as drawn and at tt and ff with doubled loads, and the runs started from zero (bench `r1`, `signoff sim`, commit a9cbdd7, where the data centre tap then sat near 40 mV in R1's window). The deck converged at once with the former clk_rx and the same guess, and with any three of the four resizes, but not with all four. The 1 ns settling run that gives the guess leaves clk_rx's cross-coupled pair latched (`ya` at 6 mV, `yb` at 0.49 V at tt), because its self-bias settles through 40 kohm and 50 fF, while at DC both sit near mid-supply. ngspice's own gmin and source stepping seemed to converge from that guess, but only through its transient fallback, which the bench rejects. clk_rx's inner nodes in the guess now come from a small deck of clk_rx alone at its operating point with ck_en low, and R1 then converges by the first method at tt and ss (`signoff sim`, working tree of commit 073ef0b). At ff every method of the list still failed with that guess, on singular nodes of the transmit die and the clock channel, while gmin stepping with 1 Gohm node shunts converges in 1.7 s at ff as drawn and with doubled loads. It is now the last method, and R1 at ff starts from its operating point again with the data centre tap at 365 mV and every row met (`signoff sim`, working tree of commit efdb677). The lanes at tt, ss and ff converge by the first method in the CI run of 4a4b832.
- In the first clean-clone `.ci/run` with the strong stages (commit 4a4b832) bench `fwd_clock` stopped at ff on "timestep too small" at 0.909 ns on a node of the clock channel, as it did before it had a 2 ps step limit, because the stronger stages make clk_rx's edges faster there. With a 1.5 ps limit the same deck runs through, and the bench meets its rows at tt, ss and ff (`signoff sim` on the working tree of that commit). Every other row of that run that was met before was met again, and the new sampling-margin rows were met.
- Bench `deser16` failed twice with doubled wire loads on the new clk_rx (the sweep at ff in `signoff sim --at wire_scale=2` on commit 454ac81, and the word check at tt in `make wires2-blocks` at commit 6579d6c). At ff the sweep's reading stopped on "time must increase", because two time points a fraction of a femtosecond apart at a breakpoint printed equal at 7 digits, so both decks now print 12. At tt the word check stopped at its initial time point on `ckd`, because source stepping behind 1 Tohm node shunts found no operating point with clk_rx's new `ckd` edges, and 100 Gohm shunts converge. The bench then meets every row at tt, ss and ff, as drawn and with doubled loads (`signoff sim` on the working tree that became commit f9a035b).

### Model eye at doubled wire loads

- With every wire load doubled the transistor lane's eye at ss is 95.0 mVppd by 0.417 UI, while the model gives 133.2 mVppd by 0.486 UI on the same bits (height agreement 40 %, lane at ss with wire_scale 2, commit 6aa77f2). Driving the receive end alone (channel, pads, rx_term, the 40 um wires and both samplers) with that run's own recorded transmit pad voltages gives 93.3 mVppd with the samplers parked and 93.0 mVppd with them clocked, so the receive side of the characterisation matches the lane and the whole gap lies in the transmit waveform.
- On a copy of the characterisation's long-mode pulse deck at ss, with wire_scale split by group and one group doubled at a time, the sst_slice internal nets cost the most, 16.8 mV on the lane's bits and 21.5 mV on the model's PRBS7 eye. The driver's own wires cost 1.6 mV, the 40 um receive wires 1.5 mV, the 20 um driver-to-pad wire, which the deck left out, 0.8 mV, and rx_term and the sampler's internal nets nothing measurable.
- The characterisation fed the driver from the driver bench's two-inverter pre-driver, whose edges on `d` take 24 to 25 ps from 20 to 80 %, while ser16 drives `d` in the lane with 27.7 ps edges at ss with doubled loads. A characterisation that takes the data pulse from ser16 and the driver with lane_tx's wires (a run of 16 ones after a word of zeros, the one-bit pulse recovered from the run's response, the crosstalk pulses in a deck of their own) brings the model to 115.9 mVppd on the stored run, a height agreement of 22.0 % and a width agreement of 10.5 %. It costs about 170 CPU s more in every model run, and so in every lane bench. It still misses the 20 % and has not been run through the lanes at the other corners, so it is not in the design yet. The rest of the gap is about 19 mV more summed intersymbol interference and 22 mV more crosstalk in the lane than in the model (least-squares fit of both receive waveforms against the data and aggressor bits).

- The model's characterisation now drives sst_driver from ser16's own last stage, the ser_mux4 that lane_tx connects to `d` and `db`, clocked by the lane bench's phase sources. It carries every load that ser16 and lane_tx put on the phases (120 um), on `d` and `db` (30 um) and on the pads (the pads and 20 um of wire), all read from the netlists, so a resized transmit path needs no edit there. The data pulse is recovered from a run of 16 ones, with the fall placed at its own pad crossing. An isolated one would carry its two edges' history, which the edge-timing deck already gives, and took the model's eye at ss with doubled loads to 157 mVppd. The aggressors are sent as the lane bench sends its neighbouring lanes (50 ohm, 12 ps edges, pads at both ends, the far-end centre tap in long mode), and the data pulse and the forwarded clock both count their time from their transmit pads. It costs about 29 CPU s more a model run at ss with doubled loads.
- On the stored waveforms of the CI run of 9e947e3 (`benches/lane.py --reuse` with model runs of the new characterisation at each corner, `signoff sim`, commit 284ec69), the height agreement at ss with doubled loads went from 40.1 to 21.8 % and the width agreement from 16.5 to 8.7 %. As drawn the height agreement fell to 1.4, 1.6 and 0.4 % at tt, ss and ff, and the width agreement moved to 2.2, 0.5 and 1.5 % (0.6, 3.7 and 1.0 % before). The rest of the gap at ss with doubled loads came from isolated bits after long runs, whose fall came 1.4 to 2 ps earlier on the transistors than the six-term linear edge fit gave. A run of 8 ones in place of 16 seemed to help only through echoes of about 2 mV that the recursion leaves at each multiple of the run length, so the run length was not tuned to the stored run.

### Transmit eye at doubled wire loads

- The transmit waveform lost most of the eye at ss with doubled wire loads. We took it apart on a deck of the transmit die alone: lane_tx without the clock lane's driver, the long data channel with its two aggressors, and at the far end rx_term, the pads, the 40 um wires and the gate load of both samplers' input devices. It takes the stored lane's txd words, phases and codes, starts from the stored run's node voltages and runs 10 ns, and the eye from 3 ns is measured with `measure/eye.py` against the sent bits. Over the same window the deck gives 96.5 mVppd by 0.418 UI at ss with doubled loads, 174.2 by 0.612 at ss, 204.4 by 0.697 at tt and 220.1 by 0.733 at ff. The stored lanes of the CI run of 9e947e3 give 96.5 by 0.417, 174.1 by 0.612, 202.9 by 0.698 and 218.8 by 0.733 over that window. A run takes 130 to 140 CPU s.
- With wire_scale split by group, the deck at ss doubled one group at a time (eye at ss as drawn 174.2 mVppd by 0.612 UI):

| doubled group | eye | change |
|---|---|---|
| sst_slice internal nets | 153.9 mVppd, 0.582 UI | -20.3 mV, -0.030 UI |
| ser_mux4 internal nets | 158.9 mVppd, 0.557 UI | -15.3 mV, -0.055 UI |
| of these, the 32 inner nodes of the window stacks | 159.5 mVppd, 0.561 UI | -14.7 mV, -0.051 UI |
| of these, the latches | 174.3 mVppd, 0.613 UI | 0 |
| 30 um pre-driver wires (`Cw_d`, `Cw_db`, `Cw_dm`, `Cw_dmb`) | 163.1 mVppd, 0.571 UI | -11.1 mV, -0.041 UI |
| sst_driver's own wires | 172.5 mVppd, 0.608 UI | -1.7 mV, -0.004 UI |
| 40 um receive wires, rx_term and the samplers | 172.8 mVppd, 0.611 UI | -1.4 mV, -0.001 UI |
| 20 um driver-to-pad wires | 173.4 mVppd, 0.611 UI | -0.8 mV, -0.001 UI |
| 100 um phase wires | 174.5 mVppd, 0.610 UI | +0.3 mV, -0.002 UI |
| ser_mux2, div2 and ser16's own wires | 174.3 mVppd, 0.612 UI | +0.1 mV, 0 |
| codes, enables and word bus | 174.2 mVppd, 0.612 UI | 0 |
| ser_mux4 nets and the pre-driver wires together | 139.1 mVppd, 0.501 UI | -35.1 mV, -0.111 UI |
| every group | 96.5 mVppd, 0.418 UI | -77.7 mV, -0.194 UI |

  The groups do not add. With every other group doubled, putting back one group gives 27.4 mV and 0.050 UI for the slice nets, 30.0 mV and 0.095 UI for ser_mux4's nets, 31.8 mV and 0.094 UI for the pre-driver wires, 52.3 mV and 0.156 UI for ser_mux4's nets and the pre-driver wires together, and 74.4 mV and 0.186 UI for these and the slice nets.
- Two things in ser_mux4 cause it. Its output stage (a 4-fin inverter into 12 and 16 fins) drives 30 um of wire and the column buffer, so with doubled loads `d` took 27.8 ps from 20 to 80 % against 16.5 ps as drawn at ss and did not reach the rails within a bit (the lowest high level 613 mV, the highest low level 56 mV at 665 mV). And the inner nodes of the window stacks keep charge from earlier bits, so the crossings of `d` spread with the history by 2.84 ps rms at ss with doubled loads against 1.60 ps as drawn (2.14 ps with only those nodes doubled). The 1-fin NAND2 and NOR2 stacks of sst_slice then turn its output pair on later with the doubled internal nets.
- We resized without adding devices. ser_mux4's output stage went to an 8-fin inverter and a 24 and 32-fin last stage, its windows from 8 and 10 fins to 12 and 14, and the enable devices of sst_slice's NAND2 and NOR2 stacks from 1 to 2 fins per unit. The data devices of the stacks stay at 1 fin, so `d` sees no more load and the output pair still breaks before it makes. At ss with doubled loads `d` now takes 15.0 ps from 20 to 80 %, reaches the rails, and its crossings spread by 1.55 ps rms. The sizings tried on the deck at ss with doubled loads were:

| sizing | eye at ss, doubled loads |
|---|---|
| committed before | 96.5 mVppd, 0.418 UI |
| output stage 6 and 18/24 fins | 126.6 mVppd, 0.508 UI |
| output stage 8 and 24/32 fins | 131.1 mVppd, 0.516 UI |
| as above, 12 and 14-fin windows | 145.9 mVppd, 0.559 UI |
| as above with 8 and 10-fin windows, slice enables at 2 fins | 153.4 mVppd, 0.549 UI |
| as above, every stack device of the slice at 2 fins | 171.9 mVppd, 0.569 UI |
| output stage 8 and 24/32, 12 and 14-fin windows, slice enables at 2 fins (committed) | 166.4 mVppd, 0.589 UI |

  With every stack device at 2 fins the output pair made before it broke at ff (`driver_bbm_rise` -0.59 ps and `driver_bbm_fall` -0.97 ps, bench `driver`, `signoff sim`), so the data devices stay at 1 fin.
- On the deck the eye is now 214.3 mVppd by 0.706 UI at tt, 188.0 by 0.654 at ss, 224.6 by 0.742 at ff and 166.4 by 0.589 at ss with doubled loads. The forwarded clock comes through the same ser_mux4 and slices, so it moves with the data. On the deck with the clock lane and its channel added, the clock crossing at the receive pads comes 14.4 ps earlier at ss with doubled loads and the late edge of the 20 mV data window 7.6 ps earlier, so the sampling instant moves about 6.8 ps away from the late edge, where the lane had 0.65 ps. As drawn at ss the clock comes 9.5 ps and the late edge 8.3 ps earlier.
- The cost is power. vdd_tx on the deck rises from 3.731 to 3.832 mW at tt (0.006 pJ a bit more), 3.281 to 3.396 mW at ss and 4.231 to 4.334 mW at ff. Bench `driver` gives 4.053 against 3.939 mW at tt and bench `ser16` 352.0 against 323.6 uW. The break-before-make margins fall from 3.13 and 2.49 ps to 1.99 and 1.26 ps at tt, from 5.30 and 3.99 to 3.60 and 2.31 ps at ss and from 2.23 and 1.66 to 1.31 and 0.66 ps at ff (rise and fall, bench `driver`). ser16's window margin at ss with doubled loads falls from 1.226 to 1.142 UI, because the 4-fin latch outputs now drive 26 fins of window devices.
- With the wider windows, bench `ser16` stopped at ff in its first pass on `ck0` (time step too small at 0.51 ns) with its 2.5 ps step limit. 2 ps runs at every corner.
- With the resized transmit path and the characterisation that carries lane_tx's loads, the lane at ss with doubled loads is error-free over 256 compared bits with an eye of 166.3 mVppd by 0.588 UI at the sampler input, against 95.0 mVppd by 0.417 UI before. The model gives 166.0 mVppd by 0.589 UI on the same bits (height agreement 0.20 %, width 0.12 %), sampler 0 decides 8.17 ps inside the late edge of its 20 mV window (0.65 ps before), and the transmit edges move with their history by 1.97 ps rms against 3.55 ps. The lane took 1.74 CPU s a bit and its model run characterised long mode alone (lane at ss with `--at wire_scale=2`, `signoff sim`, commit 87dff34). The rows `wires2_eye_height`, `wires2_eye_width`, `wires2_height_agreement` and `wires2_width_agreement` now hold the eye and the agreement there.
- An edge-timing model with three more terms (a one-bit run after at least 2, 4 and 6 equal bits, fitted on a richer `edge_timing` pattern) was built on a branch and brought the stored run of 9e947e3 at ss with doubled loads from 21.8 to 18.3 % in height. With the resized transmit path the lane agrees within 0.20 % there without it, so it is not merged.

### Receive clock start

- Raising ck_en on a running forwarded clock gave runts of up to 592 mV on ckd, and one was counted by the first div2 and moved rclk_word by a ckd period. The 2-fin ck_en inverter drove 445 fins of enable gates and took 216 to 300 ps to switch. The enable driver is now a taper of 3, 12 and 48 fins, and enb switches in 15.0, 19.3 and 13.3 ps at tt, ss and ff (bench `release_sweep`, `signoff sim` on 9b11fb8).
- A fast enable still truncates the first pulse, because ck, ckb and ckd are gated by ck_en asynchronously (8 to 11 runts on each of them in 25 releases). deser16's dividers are now cleared by ck_en low at once and leave reset through two falling-edge flip-flops on ckd. The first stage releases the dividers, and the second opens a NAND/NOR gate in front of the first divider while ckd is low, so the dividers see only whole pulses. Every rclk_word period after release, the first included, lies between 999.70 and 1000.01 ps at tt, ss and ff, and no runt reaches a divider. It costs 64 devices in the lane (2853 against 2789), about 2.3 % of its CPU.
- At ss the second flip-flop first opened the gate 9 ps after ckd rose and cut the first pulse to 54 ps, because its 1-fin latch also drove the divider resets and 15 um of wire. The resets now come from the first stage a period earlier, and the second stage has a 4-fin slave that drives only the gate.
- With ck_en low for only 205 ps, 3 of 25 releases at tt found rclk_word still low, because the reset ripples through the three dividers. ck_en must stay low for at least 0.4 ns (`doc/ports.md`).
- The 3-fin gate cut deser16's first-stage hold at ss with doubled loads from 30 to 15 ps, right at its limit. The gate's devices on the falling-ckd edge went to 6 fins, and the hold is 25 ps.
- Bench `deser16` then found no operating point at ss with doubled loads. Its first-stage sweep now starts from a nodeset of the gate outputs, and its word check starts in reset behind 1 Gohm node shunts.
- The wire estimates on clk_rx's input nets (cki and ckbi 5 um, ckp and ckbp 6 um) and on enb (15 um) make the clock path 1.4 ps slower at ss with doubled loads (36.76 to 38.14 ps, bench `clk_rx`). The path is now 0.464, 0.549 and 0.398 UI at tt, ss and ff (`signoff sim` on 650ade3).

- In the clean-clone CI run of 50ffe9a bench deser16 stopped at ss (the word check's first time point, "trouble with node ckd") and at ff, as drawn and doubled (the first-stage sweep's operating point, gmin and source stepping both failed), although the same options had converged at tt, at tt and ss with doubled loads. Standalone operating points showed that 10 Gohm node shunts converge where the deck's own options fail, and the reverse at other corners. A deck that fails now runs again with 10 Gohm and then 1 Gohm shunts, and the log names the options that ran. On 8aeaecf the sweep needed 10 Gohm at ff, as drawn and doubled, and the check at ss, and every deser16 row is met at tt, ss and ff, as drawn and doubled.

### Short mode at ff

- The short-mode lane at ff stopped with "timestep too small" at 1.127 ns in its clk_word deck, on a node that was quiet at the time. The open receiver holds one sampler input near the supply, which lifts the sampler's tail to about 0.68 V in reset, and at ff each 3 ps edge of ck or ckb pulls it down at 0.2 V/ps. A 0.92 ps step across the first ckb edge left a point from which every shorter step failed. The operating point had converged and the circuit is sound. A 1.5 ps limit failed at the next sampler edge, and gear integration got past both but stopped at 2.069 ns in the lane run. The short-mode lane now steps at most 1 ps at ff and 2 ps elsewhere, since the limit doubles its time points (1557 CPU s for the lane deck at ff, 24,912 time points).
- In `make short-corners` on 58b0583 the short-mode lane at ff with doubled loads ran to its end but stopped in bench clk_rx's sampler-lag decks ("the decision changes 0 times over the sweep"), so it gave no figures. The coarse sweep, which presets the latch low only, put sampler 1's flip 18 ps after the source edge (caught at 16 ps, missed at 20 ps), while the fine sweep 2.5 ps either side of it, with both presets, caught every step. The two decks disagree by more than the fine span there. Not mended yet (`short_mode_corners` in `signoff/pending`).
- At ff in short mode the operating-point search spends about 200 CPU s in failed methods before gmin stepping with 10 Gohm shunts converges in 3 s.

### Short-mode model

- The model's short-mode eye was optimistic, by 33 % in height at ss with doubled loads. The short pulse came from a run of ones, so the wave reflected at the open receiver met a driver that held its level, while in PRBS traffic it meets the driver's next edges. At tt the lane's second arrival was -12 and +162 mV against the model's -60 and +77 mV. Clocking the samplers in the deck made the agreement about a point worse, so the kickback is not the cause. The pulse is now fitted by least squares from PRBS7 through the same driver and loads, on the stream's own bit grid, and it costs about 2.5 CPU minutes more in each short-mode characterisation.
- The first fit placed the pulse 5, 12 and 21 ps late at tt, ss and ss with doubled loads, because the crossing after a long run of zeros comes late. Its time zero is now the stream's own crossing grid.
- About half of the edge-shift term is linear in earlier bits, so a plain fit took it up and the model added it again, and the eye came out about 10 % narrow at ss. Subtracting the term over repeated passes diverged. One joint fit with the term in it gives 0.8 and 2.1 % at ss and 2.6 and 5.1 % at ss with doubled loads (height and width, re-measured on stored runs).
- In short mode the model decides 2.5 ps early at ss and 11.2 ps early at ss with doubled loads, because into the open line the data driver crosses its pads 4 and 11 ps earlier against the phases than into a terminated line, and the model times its clock from the terminated clock lane. The launch offset in short mode is not characterised yet (`short_instant_corners` in `signoff/pending`).

### Driver and receive die at doubled loads

- The break-before-make figures at doubled loads predated sst_slice's 2-fin enables. On the current slice doubled loads widen the margin at every corner (bbm_fall 1.16 ps at ff against 0.66 ps as drawn, bench `driver`, `signoff sim` on 5fa55e8), and CI now runs those rows.
- The stated lengths on ser_mux4's window nodes (5 um) and last-stage inputs (2 um) slow its clock-to-output by 4.6 ps at ss and 8.9 ps at ss with doubled loads, because the stacked windows drive those nodes weakly. The forwarded clock passes the same cell.
- With the enables' wire load, the model's characterisation misread the driver at ss with doubled loads. Its output capacitance came out 3918 fF, because the ramps that measure it followed a code change while the enables still settled, and the clock path's source then barely swung, so the sampler sweep fitted no single boundary. The ramps now follow a window that holds their codes. The replica's middle node also settles for about 200 ps after a pull-down code step, longer than the 200 ps windows of the replica deck, so the pull-down's half unit read -0.18 mS and the model calibrated pd to code 57 where the driver needs about 72. The transistor lane was still error-free with that code, at 145.8 mVppd by 0.564 UI (lane at ss with doubled loads, `signoff sim` on the tree of 77fb7a3). The model's replica windows are now 600 ps, and the same lane calibrates pd to 72 and gives 155.7 mVppd by 0.564 UI, with the model within 4.7 and 0.2 % and deciding 1.0 ps from sampler 1 (`signoff sim` on the tree of edb2b07). Against the CI run of f63230c (166.3 mVppd by 0.588 UI) the eye lost 10.6 mV and 0.024 UI to the stated lengths on ser_mux4 and clk_rx, and the width stands 0.014 UI above its 0.55 UI limit.
- The parked receive die draws 622, 474 and 956 uA at tt, ss and ff (bench `rx_idle`, `signoff sim` on aca5125), mostly on vdd. Cutting the self-biased stages off while parked is left for later, as the plan says.
