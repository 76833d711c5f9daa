# Design notes

Each design failure met on the way is kept here with its cause and its fix, together with the places where the design departs from the architecture. Figures name the bench and corner that made them.

## Departures from the architecture

- The driver holds 15 de-emphasis units (groups of 1, 2, 4 and 8) that are enabled by `dm_en`, beside the 127 coded units, so de-emphasis never depends on the calibration code (R13). The totals of enabled units at 50 ohm are 72 at tt, 87 to 90 at ss and 59 to 60 at ff (bench `driver`), against the plan's 72, 95 and 50. The series resistor is about 70 % of a unit, so the spread over corners is smaller than the plan assumed.
- A de-emphasis group is two coded slices, one on the data column and one on the previous-bit column, and the group enables pick which of them is on. The plan had one slice with a select in front (about 19 elements). Two plain slices cost 22 devices a group, but every unit then makes its edges through the same NAND2 and NOR2, so the de-emphasis units break before they make exactly as the coded ones do.
- The calibration replica's quarter and half units (groups 0 and 1), its half-weight unit and the 0.75 unit left of the 3.75 always-on units cannot be quarter-width slices with whole fins. Each is a one-unit slice behind a series resistor of 3.6, 10.8 or 25.2 kohm (times `rscale`). The device part of the unit does not scale with the resistor, so these weights move by a few percent over the corners, which is a few hundredths of a driver unit.
- Internal nets of sst_slice carry `{0.15f*n*cscale*wire_scale}`, so the wiring load grows with the group size instead of staying at 0.15 fF.
- The package traces are 12 mm (short) and 40 mm (long). Their loss is lumped on every second segment to save CPU time, which moves the loss by 0.06 dB and keeps the pulse error at 0.1 % (bench `channel`, tt).
- rclk_word is the qb output of deser16's last div2, which also clocks the last demux stage, so rxd launches just after its falling edge (R15). ckd and ckdb come from one inverter in clk_rx and ck, ckb from two, so ckd leads ck by about one inverter delay.

## Open points

- The driver was run once at four crossed corners (bench `driver` at commit c4a92ed, `signoff sim --at`, outside CI). Break-before-make held everywhere: 3.9 and 3.4 ps (rise, fall) at ss, 0.665 V, 0 C, 3.4 and 2.4 ps at ff, 0.665 V, 100 C, 5.2 and 3.7 ps at ss with passives at 0.85 and 2.2 and 1.8 ps at ff with passives at 1.15. Termination stayed within 85 to 117 ohm. The nominal codes are chosen for the named corners, so with the passives at the opposite extreme the driver sits at 41.7 ohm (ss, pull-up) and 63.4 ohm (ff) until calibration runs. The code range covers both, with 50 ohm at codes 61 and 60. At the two temperature and supply crossings the nominal codes give 47.0 and 53.7 ohm.
- The clock path shifts by 3.2 ps at tt and 3.6 ps at ss between long and short mode (bench `clk_rx`), against the budget's 2.5 ps line. A larger input stage brought it only to about 2 ps.
- The clock path drifts by -0.11 UI at ff (bench `clk_rx`, development run), against the plan's -0.05 UI. At ss it drifts by +0.14 UI against +0.17.
- The data driver takes 3.94 mW at tt toggling 1010 into the termination, its column buffers included (bench `driver`, `signoff sim`), against the plan's 2.45 mW line. About 2.47 mW is the DC current into the termination and the rest the switching of the buffers and the enabled units. Random data toggles half as often.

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

### Impedance calibration
- The first comparator sweep (242 clock periods at a 2 ps step) ran for 16 CPU minutes at tt and then stopped at a clock edge with "timestep too small". A coarse sweep of 4 mV steps, then a fine one of 0.25 mV around each threshold, is much cheaper.
- At ss one fine sweep flipped three times near its threshold, and the bench stopped. Near the threshold the input read at the pins moves with the kickback of earlier decisions by about a tenth of a millivolt. A sweep may now disagree with itself over at most four steps (1 mV), the threshold is the middle of that band, and the bench prints the widest band (0.25 mV at ss).
- At ff the comparator sweep stopped at clock edges with "timestep too small", first on the inner node of the clock stand-in and, with a plain source resistance in its place, on the clock node, with singular thermal nodes reported before it. A 1 pS shunt on every node (`rshunt=1e12`) moved the failure to a later edge, and 4 and 5 ps step limits, 40 ps clock edges and gear integration each failed somewhere. A 2 ps step limit with the shunt runs at every corner and costs about twice as much.
- With 2-fin swap gates, the swap-averaged offset reached 3.0 mV in one of three fixed-seed comparators (bench `zcal`, tt), because each swap state passes the inputs through its own pair of gates, whose mismatch does not chop out. The gates are now 8 fins.

### Receive clock path and deserialiser
- The first clk_rx (a 4-fin input stage and one 4-fin buffer) took 30 ps from the pads to ck, 0.72 UI with the assumed 15 ps sampler lag, because of the ck wire and the sampler's clock load. The input stage went to 16 fins and the buffer to 12.
- The sampler's lag sweep first found no flip, because near the flip the sampler does not decide within the half period and its latch keeps the previous level. Each step is now tried after a cycle that leaves the latch low and after one that leaves it high, and the mean is taken.
- The real sampler lag is about 7 ps at tt, not the assumed 15 ps, which put the clock path at 0.40 UI. A two-inverter buffer (3 fins, then 10) and a 12-fin first stage bring it to 0.48 UI.
- At ff the operating point of clk_rx with the samplers and div2 on its outputs does not converge, because the outputs sit at mid-supply at DC. The benches start from initial conditions (`uic`) with a 2 ns settling time.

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
