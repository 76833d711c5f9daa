Design review
=============

The plan was read against the specification before any circuit was drawn, and later read again. Each finding below was worked as a concrete case, and the plan carries its fix. The last column names the test or run that covers the finding, or says plainly that it is not built yet. Rows R13 to R16 come from the second reading.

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
     - Bench ``r1`` on transistors at every corner: with ``drv_en`` low, ck and ckb must keep toggling and the sampler inputs settle at the centre tap. At ss ckb rises only every second period, so row ``r1_ckb_edges`` is pending. The model assertion and the logic-bench case are not built yet.
   * - R2
     - The unmatched clock path drifts 0.17 UI at ss, and a 1.5 UI chain lands on the data crossing. The clock swing also moved with the mode.
     - serious
     - Whole clock path, sampler lag included, held to 0.5 UI at tt. The clock lane is terminated in both modes.
     - Bench ``clk_rx`` at every corner with the short and the long channel. The lane at ss and ff runs in CI. ``model_prbs_switch`` and the phase scan are not built yet.
   * - R3
     - All four 4:1 mux inputs changed inside one select window, costing a quarter of the bits 20 ps at ss.
     - serious
     - 8:4 cells on quadrature 2 GHz phases, and every ser_mux4 input retimed on a staggered 4 GHz phase.
     - Bench ``ser16`` (``window_margin_ui`` at every corner, row ``ser16_window_margin``) and the lane's eye width at ss.
   * - R4
     - The eye budget understated ISI and counted reflections twice. The corrected worst-case eye at ss is 113 to 153 mVppd against 120.
     - serious
     - ISI from the computed cursors. Up to 15 driver units take the inverted previous bit (post-cursor de-emphasis).
     - Row ``eye_height`` at ss on transistors. The model's worst-case eye and the datasheet's eyes are not built yet.
   * - R5
     - A truncating 6-bit search plus the inherited pull-up error misses 45 to 55 ohm on the pull-down.
     - serious
     - 7-bit codes (127 coded units) and a search that rounds to the nearest code.
     - ``sst_driver`` is built with 127 coded units a side. The calibration engine and rows ``driver_impedance_pu`` and ``driver_impedance_pd`` are not built yet.
   * - R6
     - With Rref open or shorted, or a sampler offset beyond the trim range, calibration ends at a code limit and still reports done.
     - serious
     - A calibration fails at a range end, outside a plausible window, or where the decision does not change next to the final code, and loads default codes.
     - Not built yet (logic bench cases).
   * - R7
     - Eight lanes calibrating against one shared Rref at once balance at an eighth of the conductance.
     - serious
     - One calibration engine for the bundle, broadcasting its codes.
     - Not built yet (logic bench case with two lanes).
   * - R8
     - Offset calibration raises ``term_en`` in short mode, which the model forbids.
     - moderate
     - The model allows it while offset calibration runs with the data driver off.
     - Not built yet (model assertion, logic-bench short-mode case).
   * - R9
     - A self-synchronising checker locks at every bit-slip value, so split words read as error-free.
     - moderate
     - A marker word whose 32 rotations differ, slipped until it arrives unrotated.
     - Not built yet (logic bench, one case for each divider start state).
   * - R10
     - The SR latch has no time left to capture within 60 ps.
     - moderate
     - sa_sampler's own target is a latched output within 50 ps for 20 mV at ss.
     - Bench ``sampler`` (``latch_ps`` beside ``resolve_ps``, every corner).
   * - R11
     - 300 simulated bits leave fewer than 254 compared bits after the pipeline latency.
     - moderate
     - 400 bits simulated.
     - Bench ``lane`` (``bits``, row ``prbs_bits``).
   * - R12
     - An unterminated clock lane costs 7.8 mW in short mode.
     - moderate
     - The clock lane stays terminated in both modes.
     - ``lane_rx`` has the clock termination always on. The short-mode energy row is not built yet.
   * - R13
     - De-emphasis units inside the binary code groups vanish at many codes (72 = 64 + 8 at tt, 96 = 64 + 32 at ss), and with unequal pull-up and pull-down codes the impedance moves with the data.
     - serious
     - 15 de-emphasis units (groups of 1, 2, 4 and 8) are always enabled, and ``deemph`` selects among them. The code sets only the 127 other units.
     - ``sst_driver`` and bench ``driver`` (``deemph_mv`` at every corner). The replica in the calibration engine is not built yet.
   * - R14
     - A self-synchronising PRBS checker reads a stuck-at-0 lane as error-free after a mode switch.
     - serious
     - While PRBS is checked, every all-zero 32-bit word counts as an error.
     - Not built yet (logic-bench stuck-at-0 case).
   * - R15
     - No launch edge was agreed for ``rxd``, so the logic's flops behind their clock tree can capture during the change.
     - serious
     - deser16 launches ``rxd`` on the falling edge of ``rclk_word``. The flow's I/O constraints take the simulated delays.
     - deser16 is built so. The flow constraints are not built yet.
   * - R16
     - Averaging two rounded codes doubles the quantisation error, so the pull-down can miss by 5.5 ohm.
     - serious
     - Search to half a unit, keep the pull-up's half-unit mean in the replica during the pull-down search, and round once.
     - Not built yet (calibration engine, rows ``driver_impedance_pu`` and ``driver_impedance_pd``).
