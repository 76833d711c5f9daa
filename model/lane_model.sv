// Real-number model of one lane: ser16, drivers, channels, rx_term, clk_rx, samplers, deser16
//
// The model works per word. Each rising edge of clk_word captures txd and turns the word before it
// into sampler decisions, by summing the characterised pulse responses of the data channel and of
// both aggressor pairs at the sampling instant that the forwarded clock sets in the present mode.
// The receive side divides the forwarded clock into rclk_word and launches the decisions on rxd.
// ck_en low resets the dividers and the demux latches as on silicon, with rclk_word high and rxd
// low, and the count restarts from rx_div_start. The knob stands for the word rotation that the
// unsynchronised rise of ck_en gives against the transmitted words.

`timescale 1ps / 1fs

module lane_model #(
  parameter int SEED = 1
) (
  input  logic        ck4g,
  input  logic [15:0] txd,
  output logic        clk_word,

  input  logic [6:0]  zpu_en,
  input  logic [6:0]  zpd_en,
  input  logic        dm_en,
  input  logic [6:0]  czpu_en,
  input  logic [6:0]  czpd_en,
  input  logic        cdm_en,
  input  logic [3:0]  deemph,
  input  logic        term_en,
  input  logic        ck_en,
  input  logic [5:0]  trim0,
  input  logic [5:0]  trim1,

  output logic [15:0] rxd,
  output logic        rclk_word,

  // bench knobs
  input  logic        channel_long,
  input  logic [2:0]  rx_div_start,
  input  real         offset0_mv,
  input  real         offset1_mv,

  output logic [31:0] assertion_failures
);

  localparam real UI = 62.5;
  localparam int PRE = 4;
  localparam int POST = 48;
  localparam int TAPS = PRE + POST + 1;
  localparam int HISTORY = 4096;
  localparam int DEEMPH_UNITS = 15;

  // Bits leave the serialiser this many receive clock edges before the edge that samples them.
  // It covers ser16, both channels and clk_rx, and leaves the word model a word of slack.
  localparam int RX_LATENCY_EDGES = 24;

  // receive clock edges sit this far after a bench phase edge
  localparam real RX_PHASE = 41.0;

  // parameters
  real vdd, ck_period, step, count;
  real taps[2][3][TAPS];
  real slopes[2][TAPS];
  real edge_rise_ps, edge_fall_ps, edge_same_ps[2:5];
  real char_units_pu, char_units_pd, term_ohm, line_ohm;
  real g0_pu, gunit_pu, g0_pd, gunit_pd;
  real clock_swing_mv[2], ck_min_swing_mv;
  real cm_min, cm_max;
  real noise_mv;
  real added_mv[2][64];
  int code_min, code_max;

  // state
  bit sent[HISTORY];
  real jump_ps[HISTORY];
  bit aggressor[2][HISTORY];
  bit decided[HISTORY];
  longint decided_bit[HISTORY];
  longint words_sent;
  bit last_decision[2];
  int failures;
  int reports;
  int unsigned noise_state;
  int unsigned aggressor_state[2];

  assign assertion_failures = failures;

  // assertion reporting

  function automatic void fail(string what);
    failures++;
    if (reports < 20) $display("MODEL ASSERTION %m at %0t ps: %s", $time, what);
    else if (reports == 20) $display("MODEL ASSERTION %m: further failures are counted only");
    reports++;
  endfunction

  final if (failures != 0) $display("MODEL ASSERTION %m: %0d failures", failures);

  // parameter set-up

  function automatic real pulse(string name, real at_ps);
    real position;
    int index;
    position = at_ps / step;
    index = $rtoi(position);
    if (position < 0.0 || index + 1 >= $rtoi(count)) return 0.0;
    return (1.0 - (position - index)) * model_params::get($sformatf("%s_%0d", name, index))
           + (position - index) * model_params::get($sformatf("%s_%0d", name, index + 1));
  endfunction

  // step response that the pulse NAME builds, and its slope per ps by the central difference
  // that the model bench's eye code takes
  function automatic real step_value(string name, int index);
    real sum = 0.0;
    int per_ui = $rtoi(UI / step + 0.5);
    for (int k = index; k >= 0; k -= per_ui)
      if (k < $rtoi(count)) sum += model_params::get($sformatf("%s_%0d", name, k));
    return sum;
  endfunction

  function automatic real slope(string name, real at_ps);
    real position, low, high;
    int index, last;
    position = at_ps / step;
    index = $rtoi(position);
    last = $rtoi(count) - 1;
    if (position < 0.0 || index + 1 > last) return 0.0;
    low = (step_value(name, index + 1) - step_value(name, index > 0 ? index - 1 : 0)) / ((index > 0 ? 2.0 : 1.0) * step);
    high = (step_value(name, index + 1 < last ? index + 2 : last) - step_value(name, index)) / ((index + 1 < last ? 2.0 : 1.0) * step);
    return (1.0 - (position - index)) * low + (position - index) * high;
  endfunction

  // Taps and slopes at the sampling instant plus SHIFT_PS. The load takes no shift, and only a
  // margin scan calls this again, between words, to move both samplers' clock.
  function automatic void place_sampling_instant(real shift_ps);
    string modes[2] = '{"short", "long"};
    string kinds[3] = '{"pulse", "xtalk1", "xtalk2"};
    real instant;
    for (int mode = 0; mode < 2; mode++) begin
      instant = model_params::get({"clock_cross_", modes[mode], "_ps"})
                + model_params::get({"clk_delay_", modes[mode], "_ps"}) + shift_ps;
      for (int kind = 0; kind < 3; kind++)
        for (int k = -PRE; k <= POST; k++)
          taps[mode][kind][k + PRE] = pulse({kinds[kind], "_", modes[mode]}, instant + k * UI);
      for (int k = -PRE; k <= POST; k++)
        slopes[mode][k + PRE] = slope({"pulse_", modes[mode]}, instant + k * UI);
    end
  endfunction

  initial begin
    string modes[2] = '{"short", "long"};

    model_params::load();
    vdd = model_params::get("vdd_v");
    ck_period = model_params::get("ck4g_period_ps");
    step = model_params::get("pulse_step_ps");
    count = model_params::get("pulse_count");
    char_units_pu = DEEMPH_UNITS + model_params::get("char_code_pu");
    char_units_pd = DEEMPH_UNITS + model_params::get("char_code_pd");
    term_ohm = model_params::get("term_ohm");
    line_ohm = model_params::get("line_ohm");
    g0_pu = model_params::get("drv_g0_pu_ms");
    gunit_pu = model_params::get("drv_gunit_pu_ms");
    g0_pd = model_params::get("drv_g0_pd_ms");
    gunit_pd = model_params::get("drv_gunit_pd_ms");
    ck_min_swing_mv = model_params::get("ck_min_swing_mv");
    cm_min = model_params::get("cm_min_v");
    cm_max = model_params::get("cm_max_v");
    noise_mv = model_params::get("sampler_noise_mv");
    code_min = $rtoi(model_params::get("code_min"));
    code_max = $rtoi(model_params::get("code_max"));

    for (int mode = 0; mode < 2; mode++)
      clock_swing_mv[mode] = model_params::get({"clock_swing_", modes[mode], "_mv"});
    place_sampling_instant(0.0);
    edge_rise_ps = model_params::get("edge_rise_ps");
    edge_fall_ps = model_params::get("edge_fall_ps");
    for (int j = 2; j <= 5; j++) edge_same_ps[j] = model_params::get($sformatf("edge_same%0d_ps", j));

    for (int s = 0; s < 2; s++)
      for (int code = 0; code < 64; code++)
        added_mv[s][code] = model_params::get($sformatf("sampler%0d_added_mv_%0d", s, code));

    $display("lane_model %m: parameters from %s", model_params::source);
  end

  // driver strength

  function automatic int ones(logic [6:0] code);
    return int'(code[0]) + 2 * int'(code[1]) + 4 * int'(code[2]) + 8 * int'(code[3])
           + 16 * int'(code[4]) + 32 * int'(code[5]) + 64 * int'(code[6]);
  endfunction

  function automatic real resistance(real g0, real gunit, real units);
    if (units <= 0.0) return 1.0e12;
    return 1.0e3 / (g0 + gunit * units);
  endfunction

  // differential amplitude against the characterised driver, so the pulse responses can be scaled
  function automatic real drive_scale(int mode, real units_pu, real units_pd);
    real z, z_char, load;
    if (units_pu <= 0.0 || units_pd <= 0.0) return 0.0;
    z = 0.5 * (resistance(g0_pu, gunit_pu, units_pu) + resistance(g0_pd, gunit_pd, units_pd));
    z_char = 0.5 * (resistance(g0_pu, gunit_pu, char_units_pu) + resistance(g0_pd, gunit_pd, char_units_pd));
    load = mode ? 0.5 * term_ohm : line_ohm;
    return (load + z_char) / (load + z);
  endfunction

  // random sources

  function automatic real uniform(ref int unsigned state);
    state = state * 32'd1664525 + 32'd1013904223;
    return (real'(state) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    real sum = 0.0;
    for (int k = 0; k < 12; k++) sum += uniform(noise_state);
    return sum - 6.0;
  endfunction

  function automatic bit prbs_step(ref int unsigned state);
    bit feedback;
    feedback = state[30] ^ state[27];
    state = {state[30:0], feedback};
    return feedback;
  endfunction

  initial begin
    noise_state = 32'h9e3779b9 ^ SEED;
    aggressor_state[0] = 32'h1234567 + SEED;
    aggressor_state[1] = 32'h7654321 + 3 * SEED;
    words_sent = 0;
    failures = 0;
    reports = 0;
    last_decision = '{0, 0};
  end

  // transmit clock: ck4g divided by four

  int tx_phase = 0;
  realtime last_ck4g = -1.0;
  initial clk_word = 0;

  always @(posedge ck4g) begin
    if (last_ck4g >= 0.0 && ($realtime - last_ck4g > ck_period + 0.5 || $realtime - last_ck4g < ck_period - 0.5))
      fail($sformatf("ck4g period %.2f ps", $realtime - last_ck4g));
    last_ck4g = $realtime;
    tx_phase = (tx_phase + 1) % 4;
    if (tx_phase == 0) clk_word <= 1;
    if (tx_phase == 2) clk_word <= 0;
  end

  // static checks

  function automatic bit data_driver_on();
    return dm_en || zpu_en != 0 || zpd_en != 0;
  endfunction

  function automatic real clock_swing();
    real units_pu, units_pd;
    units_pu = ones(czpu_en) + (cdm_en ? DEEMPH_UNITS : 0);
    units_pd = ones(czpd_en) + (cdm_en ? DEEMPH_UNITS : 0);
    // the clock lane is terminated in both modes
    return clock_swing_mv[channel_long] * drive_scale(1, units_pu, units_pd);
  endfunction

  function automatic bit clock_running();
    return ck_en && clock_swing() >= ck_min_swing_mv;
  endfunction

  always @(posedge ck4g) begin
    if ($isunknown({zpu_en, zpd_en, dm_en, czpu_en, czpd_en, cdm_en, deemph, term_en, ck_en, trim0, trim1}))
      fail("a static input is unknown");
    if (dm_en && (ones(zpu_en) < code_min || ones(zpu_en) > code_max
                  || ones(zpd_en) < code_min || ones(zpd_en) > code_max))
      fail($sformatf("data driver codes %0d and %0d outside %0d to %0d",
                     ones(zpu_en), ones(zpd_en), code_min, code_max));
    if (cdm_en && (ones(czpu_en) < code_min || ones(czpu_en) > code_max
                   || ones(czpd_en) < code_min || ones(czpd_en) > code_max))
      fail($sformatf("clock driver codes %0d and %0d outside %0d to %0d",
                     ones(czpu_en), ones(czpd_en), code_min, code_max));
    if (term_en && !channel_long && data_driver_on())
      fail("data termination on in short mode with the data driver on");
    if (ck_en && (czpu_en == 0 || czpd_en == 0 || !cdm_en))
      fail("ck_en high while the clock driver is off");
    else if (ck_en && clock_swing() < ck_min_swing_mv)
      fail($sformatf("ck stopped while decisions are expected, clock swing %.1f mV", clock_swing()));
  end

  // sampler input for one bit

  // The aggressors are neighbouring lanes of the bundle. They go through the same bring-up, so
  // they send only while this lane's data driver is on.
  function automatic real sampler_input(longint n, int mode, real weight_main, real weight_post, real scale);
    real v = 0.0;
    real crosstalk = data_driver_on() ? 1.0 : 0.0;
    longint m;
    real w;
    for (int k = -PRE; k <= POST; k++) begin
      m = n - k;
      if (m < 0) continue;
      w = weight_main * sent[m % HISTORY];
      if (m >= 1) w += weight_post * (1 - sent[(m - 1) % HISTORY]);
      else w += weight_post;
      // a level of one half is the differential zero of a symmetric driver
      v += scale * (w - 0.5) * taps[mode][0][k + PRE];
      // Each data edge is late by its shift, so it takes the step's slope times the shift off.
      // The de-emphasis edge one bit later carries the same shift with the opposite sign.
      v -= scale * weight_main * jump_ps[m % HISTORY] * slopes[mode][k + PRE];
      if (m >= 1) v += scale * weight_post * jump_ps[(m - 1) % HISTORY] * slopes[mode][k + PRE];
      v += crosstalk * (aggressor[0][m % HISTORY] - 0.5) * taps[mode][1][k + PRE];
      v += crosstalk * (aggressor[1][m % HISTORY] - 0.5) * taps[mode][2][k + PRE];
    end
    return v;
  endfunction

  function automatic real common_mode(int mode);
    real z_pu, z_pd;
    if (!data_driver_on()) return term_en ? 0.5 * vdd : -1.0;
    z_pu = resistance(g0_pu, gunit_pu, ones(zpu_en) + (dm_en ? DEEMPH_UNITS : 0));
    z_pd = resistance(g0_pd, gunit_pd, ones(zpd_en) + (dm_en ? DEEMPH_UNITS : 0));
    if (!term_en) return 0.5 * vdd;
    return vdd * (z_pd + 0.5 * term_ohm) / (z_pu + z_pd + term_ohm);
  endfunction

  // one word of decisions

  task automatic decide_word(longint first);
    int mode, sampler;
    real units_pu, units_pd, units, moved, weight_main, weight_post, scale, v, cm;
    logic [5:0] trim;
    mode = channel_long;
    units_pu = ones(zpu_en) + (dm_en ? DEEMPH_UNITS : 0);
    units_pd = ones(zpd_en) + (dm_en ? DEEMPH_UNITS : 0);
    units = 0.5 * (units_pu + units_pd);
    moved = dm_en ? ones({3'b0, deemph}) : 0;
    weight_main = units > 0.0 ? (units - moved) / units : 0.0;
    weight_post = units > 0.0 ? moved / units : 0.0;
    scale = data_driver_on() ? drive_scale(mode, units_pu, units_pd) : 0.0;

    // With the data driver off the taps fall away and only the centre tap is left.
    cm = common_mode(mode);
    for (longint n = first; n < first + 16; n++) begin
      sampler = n % 2;
      if (!clock_running()) begin
        decided_bit[n % HISTORY] = n;
        decided[n % HISTORY] = last_decision[sampler];
        continue;
      end
      if (cm >= 0.0 && (cm < cm_min || cm > cm_max))
        fail($sformatf("sampler input common mode %.3f V", cm));
      trim = sampler ? trim1 : trim0;
      v = 1.0e3 * sampler_input(n, mode, weight_main, weight_post, scale);
      v += (sampler ? offset1_mv : offset0_mv) + added_mv[sampler][trim] + noise_mv * gaussian();
      // floating inputs in short mode with everything off: noise alone decides
      if (cm < 0.0) v = 50.0 * gaussian();
      last_decision[sampler] = v > 0.0;
      decided_bit[n % HISTORY] = n;
      decided[n % HISTORY] = v > 0.0;
    end
  endtask

  // Change of level times the shift of the edge into bit M, from the bits before it (ser16 and
  // the driver move an edge by a few ps with the data of the last five bits).
  function automatic real edge_jump(longint m);
    real shift;
    bit level, previous;
    if (m < 5) return 0.0;
    level = sent[m % HISTORY];
    previous = sent[(m - 1) % HISTORY];
    if (level == previous) return 0.0;
    shift = level ? edge_rise_ps : edge_fall_ps;
    for (int j = 2; j <= 5; j++)
      shift += (sent[(m - j) % HISTORY] == previous) ? edge_same_ps[j] : -edge_same_ps[j];
    return level ? shift : -shift;
  endfunction

  always @(posedge clk_word) begin
    longint base;
    base = words_sent * 16;
    for (int k = 0; k < 16; k++) begin
      sent[(base + k) % HISTORY] = txd[k];
      jump_ps[(base + k) % HISTORY] = edge_jump(base + k);
      aggressor[0][(base + k) % HISTORY] = prbs_step(aggressor_state[0]);
      aggressor[1][(base + k) % HISTORY] = prbs_step(aggressor_state[1]);
    end
    if (words_sent >= 1) decide_word(base - 16);
    words_sent++;
  end

  // receive side: ck edge m samples bit 2 (m - RX_LATENCY_EDGES) on sampler 0 and the next on sampler 1

  longint ck4g_edges = 0;
  int divider = -1;
  initial begin
    rclk_word = 1;
    rxd = 0;
  end

  task automatic rx_edge(longint m);
    longint first;
    if (!ck_en) begin
      divider = -1;
      rclk_word = 1;
      rxd = 0;
      return;
    end
    if (!clock_running()) return;
    if (divider < 0) divider = rx_div_start;
    divider = (divider + 1) % 8;
    if (divider == 0) rclk_word = 1;
    if (divider == 4) begin
      rclk_word = 0;
      // launch the eight sampler pairs before this word's rising edge
      first = 2 * (m - 4 - 8 - RX_LATENCY_EDGES);
      if (first >= 0) begin
        for (int k = 0; k < 16; k++) begin
          if (decided_bit[(first + k) % HISTORY] != first + k)
            $fatal(1, "lane_model %m: bit %0d launched before it was decided", first + k);
          rxd[k] = decided[(first + k) % HISTORY];
        end
      end
    end
  endtask

  always @(posedge ck4g) begin
    longint m;
    m = 2 * ck4g_edges;
    ck4g_edges++;
    fork
      begin
        #(RX_PHASE) rx_edge(m);
        #(ck_period / 2.0) rx_edge(m + 1);
      end
    join_none
  end

endmodule
