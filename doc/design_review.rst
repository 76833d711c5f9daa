Design review
=============

The plan was read against the specification before any circuit was drawn, and later read again. Each finding below was worked as a concrete case, and the plan carries its fix. The last column names the test or run that covers the finding, or says plainly that it is not built yet. Rows R13 to R16 come from the second reading, R17 to R27 from the review of the first lane on transistors R28 to R32 from the review of the revised plan, R33 to R38 from the review of the lane at doubled wire loads on transistors, R39 to R41 from the review of the plan revised for them, R42 to R48 from the review of the lane as resized for doubled wire loads and R49 to R53 from the review of the plan revised for R42 to R48.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One enable for both drivers: during offset calibration the clock pads settle at the centre tap, ck stops and the samplers make no decision, so the sequence hangs in both modes.
     - serious
     - Separate ``drv_en`` and ``drv_en_clk``. The clock driver stays on from the end of impedance calibration.
     - Bench ``r1`` on transistors at every corner: with ``drv_en`` low, ck and ckb must keep toggling and the sampler inputs settle at the centre tap. Row ``r1_ckb_edges`` is met at ss with the rebuilt ser_mux4. The model asserts that ck toggles whenever a decision is expected, and the logic bench's long case completes offset calibration with the clock lane running.
   * - R2
     - The unmatched clock path drifts 0.17 UI at ss, and a 1.5 UI chain lands on the data crossing. The clock swing also moved with the mode.
     - serious
     - Whole clock path, sampler lag included, held to 0.5 UI at tt. The clock lane is terminated in both modes.
     - Bench ``clk_rx`` at every corner with the short and the long channel. The lane at ss and ff runs in CI. Row ``model_prbs_switch`` (bench ``model``, every corner). The model's sampling-phase scan in both modes (``make margins``, ``doc/margins.md``, in the datasheet).
   * - R3
     - All four 4:1 mux inputs changed inside one select window, costing a quarter of the bits 20 ps at ss.
     - serious
     - 8:4 cells on quadrature 2 GHz phases, and every ser_mux4 input retimed on a staggered 4 GHz phase.
     - Bench ``ser16`` (``window_margin_ui`` at every corner, row ``ser16_window_margin``) and the lane's eye width at ss.
   * - R4
     - The eye budget understated ISI and counted reflections twice. The corrected worst-case eye at ss is 113 to 153 mVppd against 120.
     - serious
     - ISI from the computed cursors. Up to 15 driver units take the inverted previous bit (post-cursor de-emphasis).
     - Row ``eye_height`` at ss on transistors (174.2 mVppd, bench ``lane``, CI run of 7da40ea), and the model's worst-case eye printed beside its PRBS7 eye (bench ``model``). The budget gives the worst-case eye with and without de-emphasis at every corner (``doc/budget.md``), and the datasheet the eyes of both modes.
   * - R5
     - A truncating 6-bit search plus the inherited pull-up error misses 45 to 55 ohm on the pull-down.
     - serious
     - 7-bit codes (127 coded units) and a search that rounds to the nearest code.
     - Rows ``driver_impedance_pu`` and ``driver_impedance_pd`` at every corner (bench ``model``: the transistor driver at the codes the logic found).
   * - R6
     - With Rref open or shorted, or a sampler offset beyond the trim range, calibration ends at a code limit and still reports done.
     - serious
     - A calibration fails at a range end, outside a plausible window, or where the decision does not change next to the final code, and loads default codes.
     - Logic bench cases ``rref_open``, ``rref_short`` and ``offset``, each of which must set the fail bit and load the default codes.
   * - R7
     - Eight lanes calibrating against one shared Rref at once balance at an eighth of the conductance.
     - serious
     - One calibration engine for the bundle, broadcasting its codes.
     - The logic bench runs two lanes on one engine and one replica in every case.
   * - R8
     - Offset calibration raises ``term_en`` in short mode, which the model forbids.
     - moderate
     - The model allows it while offset calibration runs with the data driver off.
     - The model's termination assertion and the logic bench's ``short`` case.
   * - R9
     - A self-synchronising checker locks at every bit-slip value, so split words read as error-free.
     - moderate
     - A marker word whose 32 rotations differ, slipped until it arrives unrotated.
     - The logic bench's ``divider`` cases, one for each of the eight start states.
   * - R10
     - The SR latch has no time left to capture within 60 ps.
     - moderate
     - sa_sampler's own target is a latched output within 50 ps for 20 mV at ss.
     - Bench ``sampler`` (``latch_ps`` beside ``resolve_ps``, every corner).
   * - R11
     - 300 simulated bits leave fewer than 254 compared bits after the pipeline latency.
     - moderate
     - A longer run, later set at 337 UI a corner (R28).
     - Bench ``lane`` (``bits``, row ``prbs_bits``): 256 compared bits at ss.
   * - R12
     - An unterminated clock lane costs 7.8 mW in short mode.
     - moderate
     - The clock lane stays terminated in both modes.
     - ``lane_rx`` has the clock termination always on. Bench ``lane_short`` at tt in CI (row ``energy_short``, stretch).
   * - R13
     - De-emphasis units inside the binary code groups vanish at many codes (72 = 64 + 8 at tt, 96 = 64 + 32 at ss), and with unequal pull-up and pull-down codes the impedance moves with the data.
     - serious
     - 15 de-emphasis units (groups of 1, 2, 4 and 8) are always enabled, and ``deemph`` selects among them. The code sets only the 127 other units.
     - ``sst_driver`` and bench ``driver`` (``deemph_mv`` at every corner). The calibration replica is built of the same slices (bench ``zcal``).
   * - R14
     - A self-synchronising PRBS checker reads a stuck-at-0 lane as error-free after a mode switch.
     - serious
     - While PRBS is checked, every all-zero 32-bit word counts as an error.
     - The logic bench's long case holds the receiver at 0 after a mode switch and must count errors.
   * - R15
     - No launch edge was agreed for ``rxd``, so the logic's flops behind their clock tree can capture during the change.
     - serious
     - deser16 launches ``rxd`` on the falling edge of ``rclk_word``. The flow's I/O constraints take the simulated delays.
     - deser16 is built so, and lane_ctrl captures ``rxd`` on the rising edge. ``flow/constraint.sdc`` takes ``rxd``'s input delays from bench ``deser16`` (``launch_ps`` at ss and ff, CI run of 51fbb05) and ``txd``'s output delays from bench ``ser16_setup`` (setup at ss, hold at ff, ``signoff sim`` on f1246d3). Rows ``flow_setup_slow`` to ``flow_hold_fast`` are met with them (bench ``flow``, ``signoff sim`` on 05eef38).
   * - R16
     - Averaging two rounded codes doubles the quantisation error, so the pull-down can miss by 5.5 ohm.
     - serious
     - Search to half a unit, keep the pull-up's half-unit mean in the replica during the pull-down search, and round once.
     - ``rtl/zcal_engine.sv`` and rows ``driver_impedance_pu`` and ``driver_impedance_pd`` (bench ``model``). Bench ``zcal`` shows the transistor replica's rounding to the nearest code, and bench ``zcal_loop`` runs the engine against the transistor replica and zcal_comp at tt (rows ``zcal_loop_fail_bits`` and ``zcal_loop_pu_match``, +0.40 % in the CI run of 7a0a772).
   * - R17
     - ser_mux4 made its output edges four different ways (single-ended NAND3 and NAND4 trees), so a 1010 pattern at ss had half-periods of 53.5, 76.6, 39.9 and 80.0 ps, sampler 1 lost every second clock edge and the lane made 41 errors.
     - critical
     - Four identical clocked-inverter windows on one node per polarity, stacked ck(k+1), ck(k), data, with the true tree fed from the complement of the data, so every edge is made by the next window turning on.
     - Bench ``fwd_clock`` at every corner: the four half-periods at the RX pads and at each mux output within 59.5 to 65.5 ps (62.35 to 62.60 ps at the pads, CI run of 7a0a772). Row ``r1_ckb_edges`` (16 edges at ss, bench ``r1``), and ``prbs_corners`` (0 errors in 256 bits at ss, bench ``lane``; tt and ff in CI).
   * - R18
     - The trim varactors sat on the sampler's regenerating nodes, so at high codes the StrongARM was unresolved when the latch closed and the threshold after a high decision differed from that after a low one by 44 mV at ss.
     - critical
     - Trim by clocked current legs beside the input pair, off the regenerating nodes, with wider cross-coupled devices and precharge.
     - Bench ``sampler`` at every corner: rows ``sampler_resolve_p31``, ``sampler_resolve_m31``, ``sampler_latch`` (ss) and ``sampler_memory`` (0.39 mV at ss against one trim step). The timing figures are printed before the trim search.
   * - R19
     - 4514 devices in the lane, half of them in the drivers' static decode, gave 8.6 CPU s a bit and a 65 minute sign-off.
     - serious
     - The logic sends gated group enables, so a coded unit is a NAND2, a NOR2, the output pair and its resistor. Leaner 2:1 cells in ser16 and deser16.
     - Bench ``lane`` prints its device count and ``cpu_s_per_bit``: 2696 devices and 5.22, 4.60 and 5.41 CPU s a bit at tt, ss and ff against the aim of 4.5 (CI run of 7a0a772). README gives the measured CI time.
   * - R20
     - clk_rx's self-biased inverters sit at mid-supply at DC, so the receiver had no operating point and every bench started from uic.
     - serious
     - ``ck_en`` parks ck and ckb low and the deserialiser's clocks at a rail.
     - Bench ``rx_idle`` at every corner (rows ``rx_idle_converged`` and ``rx_idle_logic_levels``), the parked-level rows of bench ``clk_rx``, and the logic bench's case for each of the eight divider start states.
   * - R21
     - At ss the slice's pull-up turned off only 0.5 to 0.7 ps before the pull-down turned on for a falling pad, and the crowbar current bypassed the series resistor.
     - serious
     - NAND2 and NOR2 sized so that the output pair breaks before it makes on both edges at every corner.
     - Bench ``driver``: break-before-make of both edges as an own row at every corner (5.3 and 4.0 ps at ss).
   * - R22
     - rx_term spans 83.5 to 116.8 ohm over corners against a plan of 100 ohm +-15 %, because the ideal resistors already spread +-15 % and the switch moves the same way.
     - moderate
     - The target is 100 ohm +-20 %. The SST source absorbs the reflection.
     - Bench ``driver``: termination within 80 to 120 ohm at every corner (99.5, 116.8 and 83.5 ohm).
   * - R23
     - The energy figure integrated the bench sources' pin power, which the ideal sources take back, so the charge spent driving the IP's inputs was missing.
     - moderate
     - Count the supply voltage times the positive part of each input current.
     - Bench ``lane`` counts vdd times the positive part of every input current. ``tests/test_energy.py`` checks it against C V^2 f.
   * - R24
     - The bit slip was chosen on raw error counts, so a slip that compared fewer bits could win.
     - moderate
     - Choose on errors per compared bit.
     - Bench ``lane`` chooses the slip on errors per compared bit. ``tests/test_lane.py`` has a stuck lane, a swapped bit order and both orders of two unequal slips.
   * - R25
     - Nothing showed that the lane had settled after its uic start, and a centre tap was 23 mV off vdd/2 at ss after 5 ns.
     - moderate
     - The lane bench fails when two whole PRBS7 periods differ in supply energy by more than 2 % or a centre tap drifts by more than 1 mV (amended by R29).
     - Bench ``lane`` fails when two whole PRBS7 periods differ in supply energy by more than 2 % or a centre tap drifts by more than 1 mV (0.03 % and 0.035 mV at ss). Tests in ``tests/test_lane.py`` and ``tests/test_energy.py``.
   * - R26
     - The deserialiser's first stage was tried at two launch times only.
     - moderate
     - Sweep the sampler's launch time and print the first stage's margin at every corner.
     - Bench ``deser16`` sweeps the launch time from -70 to 125 ps in 5 ps steps at every corner, with rows on the first stage's setup margin (at least 5 ps) and hold margin (at least 10 ps, because ``ckd`` rises up to 7.3 ps after ``ck`` at ss).
   * - R27
     - The driver bench had no row, some README figures named no run, and the mux half-periods were read off waveforms.
     - moderate
     - Own rows on the driver bench, a bench that prints the half-periods, and the figure table made from the CI run.
     - Own rows on bench ``driver``, bench ``fwd_clock`` for the half-periods, and ``benches/figure_table.py``, which makes ``doc/bench_figures.md`` from a CI run's report.
   * - R28
     - Two short lane runs a corner cannot give the 254 compared bits that the locked row counts in one run.
     - critical
     - One run a corner of about 300 UI from the operating point, with leaner cells.
     - Bench ``lane``: one run a corner of 337 UI, 256 compared bits (row ``prbs_bits``), from the lane's true operating point at tt, ss and ff (``from_op = 1``), which is searched from the state that a 1 ns settling run leaves.
   * - R29
     - The settling checks of R25 failed settled lanes, because half-windows of PRBS7 carry unequal transition counts and a centre tap sits off vdd/2 when pull-up and pull-down differ.
     - serious
     - Split the energy window at whole PRBS7 periods, and judge the taps by their drift over the window.
     - As R25, with the energy window split at whole PRBS7 periods and the taps judged by their drift.
   * - R30
     - ``ck_en`` driven by the RX reset either deadlocks behind a parked clock or rises during impedance calibration with the clock driver off.
     - serious
     - The sequencer raises ``ck_en`` after ``drv_en_clk`` has been high for 16 TX cycles, it crosses as a level, and the RX flip-flops leave reset through a local two-flop synchroniser.
     - The logic bench's long case (``rclk_word`` starts and offset calibration finishes) and the model's assertion that ``ck_en`` is high only while the clock driver's enables are.
   * - R31
     - The model could not take its offsets from the mismatch run, which runs at tt only and shares no results.
     - moderate
     - The model bench characterises two samplers with fixed-seed device offsets at its corner, and the lane bench builds its samplers from the same seeds.
     - Bench ``model`` builds samplers of seeds 1 and 2 from ``measure/mismatch.py`` at its corner, and bench ``lane`` takes the same seeds and the trims that the logic found.
   * - R32
     - The clock-path drift at ff was budgeted at -0.05 UI while CI measured -0.11 UI, and ``ck_en`` would add a stage.
     - moderate
     - ``ck_en`` goes into clk_rx's existing output stage, and the timing budget takes the measured drift.
     - clk_rx's output stages are NOR gates and the path stays at 0.484 UI at tt (bench ``clk_rx``). The drift row ``clk_rx_delay_drift`` still fails at ff (0.375 UI) and is pending with three recorded attempts.
   * - R33
     - With ck_en low about 35 latches on the receive die (every div2 of deser16, the held des_demux2 latches, the sampler output latches) hold whatever state they start in, so the parked receive path has no operating point that ngspice finds, and rclk_word starts in any phase.
     - serious
     - ck_en low resets every one of them through one device on its storage node (pmos from ck_en, nmos from its complement ``rst``), so every divider parks with its clock low and rclk_word high.
     - Bench ``rx_idle`` from zero with no guess or nodeset at tt, ss and ff (rows ``rx_idle_converged``, ``rx_idle_logic_levels``) and at the crossings of ``doc/crossed_corners.md`` (``signoff sim --at``, outside CI). Benches ``r1`` and ``lane`` start from their operating points. The logic bench's divider cases run on the model, whose divider restarts while ck_en is low.
   * - R34
     - Bench ``fwd_clock`` stopped at ff in its transient (a 3 ps step across clk_rx's 3 to 5 ps output edges), not at its operating point, and left out the loads that lane_rx puts on clk_rx.
     - moderate
     - The bench takes clk_rx's loads from lane_rx and deser16 and limits the step to 2 ps, as the lane does.
     - The four ``fwd_clock`` rows at tt, ss and ff.
   * - R35
     - At ss with doubled wire loads ``ckd`` and ``ckdb`` swung only 0.06 to 0.55 V and overlapped, so the first div2 divided by three and rclk_word ran at 1.1 to 1.5 ns. The deser16 bench had a rail-to-rail source clock, and r1 only counted rclk_word edges.
     - serious
     - ``ckd`` and ``ckdb`` come from their own 6-fin inverters into a stronger NOR and NAND. deser16's bench is clocked by a copy of clk_rx's own ``ckd`` and ``ckdb`` at the corner.
     - Rows ``r1_word_period_min`` and ``r1_word_period_max`` (every period from 3 to 7 ns) at tt, ss and ff, the deser16 rows, and ``wires2_prbs`` and ``wires2_bits``.
   * - R36
     - Doubled wire loads halve the eye at ss, and the model sees only part of it (height agreement 40 %).
     - serious
     - Find which doubled load costs the eye and make the model's characterisation carry the same loads.
     - Rows ``wires2_eye_height``, ``wires2_eye_width``, ``wires2_height_agreement`` and ``wires2_width_agreement`` on the lane at ss with doubled loads: 166.3 mVppd, 0.588 UI, 0.20 % and 0.12 % in the CI run of 51fbb05. The group-by-group study on a deck of the transmit die put the loss in ser_mux4's output stage and windows, the pre-driver wires and sst_slice's stacks, which were resized, and the characterisation now drives the driver from ser16's last stage with lane_tx's loads (``doc/design_notes.md``, Transmit eye at doubled wire loads).
   * - R37
     - CI took 89 of its 120 minutes before the logic's flow was added.
     - serious
     - Characterise in the lane bench only what its own mode needs, aim each fault at the shortest bench that shows it, and cut the lane's CPU a bit.
     - The measured CI time in README: 1634 s for the clean-clone run of 51fbb05, with the lane bench characterising its own mode alone and the reversed trim caught by ``trim_calibration_time`` on bench ``model_trim``. The flow and its fault are now in CI, and README gives the measured time of the clean-clone run with them (Time and CPU).
   * - R38
     - Under mismatch the sampler trim steps up to 8 mV and backwards, and the crossed corners miss its range and step.
     - moderate
     - None yet. A trim whose legs do not follow the input is the next design step.
     - ``sampler_crossed_corners`` stays in ``signoff/pending``. Row ``offset_after_trim`` holds the offset after trim.
   * - R39
     - At ss with doubled loads sampler 1 decided wrongly near the late edge of the data window.
     - serious
     - Measure each sampler's decision against the data window and set the clock path so that it stays inside. On the lane's waveforms the cause turned out to be the sampler's output stage, whose 3-fin drivers could not flip deser16's first demux latch within the half period, so the drivers went to 7 and 5 fins.
     - Bench ``sampler`` now loads q with deser16's first demux and 10 um of wire, as lane_rx does (its resolve and latch rows). Rows ``wires2_prbs`` and ``wires2_bits``. Sampler 0 first decided 2.4 ps after the late edge of its 20 mV window at ss with doubled loads, so clk_rx's sampler-clock stages were made strong and its cross-coupled pair wider, which cut the clock path there from 0.641 to 0.588 UI with tt at 0.456 UI (bench ``clk_rx``). The lane bench measures both decision instants against their 20 mV windows on its own waveforms, with the lags of clk_rx's lag decks at its corner: rows ``sampling_margin`` (tt, ss, ff), ``sampling_margin_short`` (tt) and ``wires2_sampling_margin`` (ss with doubled loads). The lane at tt and ff with doubled loads is the make target ``wires2-lanes`` (``doc/wire_loads.md``).
   * - R40
     - The period row and the deser16 bench clocked by clk_rx would have passed as drawn.
     - moderate
     - Both also run with wire_scale 2 at tt, ss and ff.
     - Rows ``r1_word_period_min_wires2``, ``r1_word_period_max_wires2`` and the ``deser_*_wires2`` rows. The lane at tt and ff with doubled loads stays the make target ``wires2-lanes``.
   * - R41
     - The CPU budget did not add up, and the wall time is the slowest lane plus the longest fault.
     - serious
     - Budget the lanes at their measured rate, start them first, make each fault fail early and run the flow on one or two cores.
     - The lanes and r1 lead the configuration and start first, and the faults took 154 s in the CI run of 51fbb05 (README, Time and CPU). A stock ASAP7 flow run of the logic on two cores beside that run took 781 s to a routed block, so the flow bench and its fault are budgeted at two cores. Bench ``flow`` runs the flow with NUM_CORES = 2 in 638 s (1113 CPU s, ``signoff sim`` on 05eef38), and the layout fault stops in global placement in under a minute. README gives the measured CI time with both.
   * - R42
     - The lane's "CPU seconds a bit" is ngspice's analysis time, which is wall time.
     - moderate
     - CPU from the operating system's child-process times, wall time under its own name, time points and Newton iterations a UI.
     - Not built yet (``lane_cpu_figure`` in ``signoff/pending``).
   * - R43
     - The agreement rows take each eye at its own best phase and cannot see the model's sampling instant.
     - moderate
     - An own row on the model's decision instant against each transistor sampler's, within 5 ps.
     - Rows ``model_instant`` (bench ``lane`` at tt, ss and ff), ``wires2_model_instant`` (ss with doubled loads) and ``model_instant_short`` (short mode at tt). Re-measured on the stored lanes of the CI run of f63230c, the model decides +0.99, +0.96, -1.25 and +0.51 ps from the worse sampler at tt, ss, ff and ss with doubled loads. In short mode it is 2.5 ps early at ss and 11.2 ps early at ss with doubled loads (``signoff sim`` on 6be1a96), because the data driver crosses earlier into the open line than the model's clock timing assumes; that gap is ``short_instant_corners`` in ``signoff/pending``.
   * - R44
     - Raising ck_en while the forwarded clock runs gives runt pulses on ck and ckd, and one moved rclk_word by a ckd period.
     - moderate
     - A tapered enable driver, a wire estimate on the enable net and a release sweep with its rows.
     - The enable's driver is a three-stage taper (3, 12 and 48 fins), and enb switches in 15.0, 19.3 and 13.3 ps at tt, ss and ff. Rows ``release_word_period_min``, ``release_word_period_max``, ``release_phases`` and ``release_divider_runts`` of bench ``release_sweep`` at tt, ss and ff (R52).
   * - R45
     - The parked receive die draws 613 uA at tt.
     - moderate
     - The datasheet states the parked current from bench ``rx_idle``, and the self-biased stages are cut off while parked.
     - Bench ``rx_idle`` prints the parked current at every corner (622, 474 and 956 uA at tt, ss and ff, ``signoff sim`` on aca5125), and the datasheet gives it beside the budget. Cutting the self-biased stages off while parked is deferred by the plan and stays as ``parked_current`` in ``signoff/pending``.
   * - R46
     - Nets of clk_rx that reach 161 to 445 fins carry the local 0.15 fF.
     - low
     - A stated length estimate on every net whose gates span more than a few microns.
     - clk_rx's enb (15 um), cki and ckbi (5 um) and ckp and ckbp (6 um), sst_slice's group enables (0.21 um a unit) and ser_mux4's window nodes (5 um) and last-stage inputs (2 um) carry stated lengths. Covered by the block benches and the lane at doubled loads.
   * - R47
     - Break-before-make at doubled loads was last run before sst_slice's enables changed.
     - low
     - Bench ``driver`` at wire_scale 2 at every corner in CI with its bbm rows.
     - Rows ``driver_bbm_rise_wires2`` and ``driver_bbm_fall_wires2`` at tt, ss and ff. On the current slice doubled loads widen the margin (bbm_fall 1.16 ps at ff against 0.66 as drawn, ``signoff sim`` on ae0315b).
   * - R48
     - Documents and files out of step with the runs.
     - low
     - README and the datasheet from one finished run, the typical values regenerated, the stray file removed.
     - Not built yet (``release_documents`` and ``short_mode_corners`` in ``signoff/pending``).
   * - R49
     - The planned 500 MHz clocks are the divider registers' outputs behind an inverter that synthesis names, where clock-tree synthesis crashed.
     - serious
     - Each half of lane_ctrl runs on its 1 GHz clock and its word logic updates through an enable from its own divide-by-2. zcal_engine runs on clk_word with its own divide-by-2. Word-logic paths that did not fit one cycle got a register on the 1 GHz edge between word edges, so no multicycle is needed (``doc/logic.md``).
     - The logic bench and the reset test (0 failed checks, 0 unknown outputs), the model rows at every corner, and bench ``flow``: the sign-off timing finds a clock on every register, and rows ``flow_setup_slow`` to ``flow_route`` are met (``signoff sim`` on 05eef38, slow setup +80.9 ps).
   * - R50
     - A die too small to place makes the flow crash, and a crash is no catch.
     - serious
     - The layout fault is a fault entry with its own command: ``flow/run.sh`` to placement on a copy whose core is sized for 120 % utilisation, which must print ``ERROR GPL-0301``.
     - Fault ``flow_die`` (``tests/faults/flow_die.patch``). Run by hand on a clean clone it stopped with ``[ERROR GPL-0301] Utilization 141.865 % exceeds 100%.`` after 46 s, and the clean copy places in about 100 s.
   * - R51
     - The CI budget counted the slowest bench, not the bench-minutes.
     - serious
     - The flow's rows lead the locked file, so the flow starts with the lanes. The short-mode lanes at ss and ff and the doubled-load lanes at tt and ff stay make targets.
     - The measured CI time in README (Time and CPU).
   * - R52
     - No count of ckd edges can be fixed against an asynchronous ck_en.
     - serious
     - deser16's dividers held in reset by ck_en and released through a two-flop synchroniser on ckd, and the release sweep.
     - Bench ``release_sweep`` raises ck_en at 25 phases 5 ps apart over one period at tt, ss and ff. Every rclk_word period, the first included, lay between 999.70 and 1000.01 ps, no runt reached the dividers, and ck, ckb and ckd still showed 8 to 11 runts in 25 releases upstream of the synchroniser (``signoff sim`` on 9b11fb8).
   * - R53
     - The model drifts from the transistors in short mode as the corner slows.
     - moderate
     - Find the cause at the receive pads in short mode, mend the characterisation and add short-mode agreement rows.
     - The short-mode pulse is fitted by least squares from PRBS7 through the same driver and loads, because a pulse from a run of ones meets a driver that holds its level where real traffic meets its next edges (``doc/model.md``). Rows ``short_height_agreement`` and ``short_width_agreement`` at tt, and the recorded ``make short-corners`` at ss and ff as drawn and doubled. On the stored runs agreement went from 16.8 and 23.7 % to 0.8 and 2.1 % at ss, and from 32.9 and 38.2 % to 2.6 and 5.1 % at ss with doubled loads.
