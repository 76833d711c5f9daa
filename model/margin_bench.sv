// Margin scans on the real-number model: sampling phase, sampler trim and added offset after training.
//
// One run trains the lane in one mode from reset and then runs one scan on PRBS7, counting the
// checker's errors over a fixed number of bits at every step. Steps are printed as MARGIN_STEP
// lines for benches/margins.py.

`timescale 1ps / 1fs

module margin_bench;

  localparam logic [2:0] MODE = 3'd0;
  localparam logic [2:0] CTRL = 3'd1;
  localparam logic [2:0] STATUS = 3'd2;
  localparam logic [2:0] DEEMPH = 3'd4;
  localparam logic [2:0] TRIM = 3'd5;
  localparam logic [2:0] PRBS_ERR = 3'd6;
  localparam logic [31:0] PRBS7_ON = 32'h2;
  localparam real UI = 62.5;
  localparam real CAL_WAIT_US = 60.0;
  localparam real LINK_WAIT_US = 20.0;

  // Decisions already in flight when a step changes were made at the old setting. They leave
  // the receive pipeline within about 40 ns, so every step waits this long before counting.
  localparam real SETTLE_NS = 200.0;

  // bench clock and knobs

  logic ck4g = 1'b0;
  always #125 ck4g = ~ck4g;

  logic rst_n = 1'b1;
  logic channel_long = 1'b1;
  logic [2:0] rx_div_start = 3'd5;
  real offset0_mv = 0.0;
  real offset1_mv = 0.0;
  real rref_ohm = 200.0;
  longint bits_per_step = 20000;
  int phase_steps = 32;
  real added_step_mv = 5.0;
  int added_limit = 80;

  // engine and replica

  logic [6:0] pu_code, pd_code, zcal_pu, zcal_pd;
  logic pu_half, pd_half, zcal_sel, zcal_swap, zcal_clk, zcal_out;
  logic zcal_done, zcal_fail_pu, zcal_fail_pd;
  logic [31:0] replica_failures, lane_failures;

  // lane

  logic clk_word, tx_word_en, rx_word_en, rclk_word;
  logic [2:0] reg_addr = '0;
  logic reg_write = 1'b0, reg_read = 1'b0;
  logic [31:0] reg_wdata = '0, reg_rdata, rx_data;
  logic rx_valid, cal_done, link_up;
  logic [15:0] txd, rxd;
  logic [6:0] zpu_en, zpd_en, czpu_en, czpd_en;
  logic dm_en, cdm_en, term_en, ck_en;
  logic [3:0] deemph;
  logic [5:0] trim0, trim1;

  zcal_engine engine (
    .clk(clk_word), .rst_n(rst_n), .start(1'b0),
    .pu_code(pu_code), .pu_half(pu_half), .pd_code(pd_code), .pd_half(pd_half),
    .zcal_sel(zcal_sel), .zcal_swap(zcal_swap), .zcal_clk(zcal_clk), .zcal_out(zcal_out),
    .zpu_code(zcal_pu), .zpd_code(zcal_pd), .done(zcal_done),
    .fail_pu(zcal_fail_pu), .fail_pd(zcal_fail_pd));

  zcal_replica_model replica (
    .pu_code(pu_code), .pu_half(pu_half), .pd_code(pd_code), .pd_half(pd_half),
    .zcal_sel(zcal_sel), .zcal_swap(zcal_swap), .zcal_clk(zcal_clk), .zcal_out(zcal_out),
    .rref_ohm(rref_ohm), .assertion_failures(replica_failures));

  lane_ctrl ctrl (
    .rst_n(rst_n), .clk_word(clk_word), .tx_word_en(tx_word_en),
    .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata),
    .reg_read(reg_read), .reg_rdata(reg_rdata),
    .zcal_done(zcal_done), .zcal_fail_pu(zcal_fail_pu), .zcal_fail_pd(zcal_fail_pd),
    .zcal_pu(zcal_pu), .zcal_pd(zcal_pd),
    .tx_data(32'h0F0F_5A5A), .rx_word_en(rx_word_en), .rx_data(rx_data),
    .rx_valid(rx_valid), .cal_done(cal_done), .link_up(link_up),
    .txd(txd), .zpu_en(zpu_en), .zpd_en(zpd_en), .dm_en(dm_en),
    .czpu_en(czpu_en), .czpd_en(czpd_en), .cdm_en(cdm_en),
    .deemph(deemph), .term_en(term_en), .ck_en(ck_en),
    .trim0(trim0), .trim1(trim1), .rclk_word(rclk_word), .rxd(rxd));

  lane_model model (
    .ck4g(ck4g), .txd(txd), .clk_word(clk_word),
    .zpu_en(zpu_en), .zpd_en(zpd_en), .dm_en(dm_en),
    .czpu_en(czpu_en), .czpd_en(czpd_en), .cdm_en(cdm_en),
    .deemph(deemph), .term_en(term_en), .ck_en(ck_en),
    .trim0(trim0), .trim1(trim1), .rxd(rxd), .rclk_word(rclk_word),
    .channel_long(channel_long), .rx_div_start(rx_div_start),
    .offset0_mv(offset0_mv), .offset1_mv(offset1_mv),
    .assertion_failures(lane_failures));

  // words checked while a step counts

  bit counting = 1'b0;
  longint words = 0;
  // rx_data and rx_valid move at the rclk_word edges that end an rx_word_en cycle, and the
  // register bus is taken at the clk_word edges that end a tx_word_en cycle

  logic rx_word_edge_next = 1'b0;
  logic tx_word_edge_next = 1'b0;
  always @(negedge rclk_word) rx_word_edge_next = rx_word_en;
  always @(negedge clk_word) tx_word_edge_next = tx_word_en;

  always @(posedge rclk_word) if (rx_word_edge_next && counting && rx_valid) words++;

  task automatic tx_edge();
    do @(posedge clk_word); while (!tx_word_edge_next);
    #1;
  endtask

  task automatic bus_write(input logic [2:0] addr, input logic [31:0] data);
    tx_edge();
    reg_addr = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    tx_edge();
    reg_write = 1'b0;
  endtask

  task automatic bus_read(input logic [2:0] addr, output logic [31:0] data);
    tx_edge();
    reg_addr = addr;
    reg_read = 1'b1;
    tx_edge();
    reg_read = 1'b0;
    data = reg_rdata;
  endtask

  task automatic wait_ns(input real ns);
    #(ns * 1000.0);
  endtask

  // bring-up

  realtime reset_time;

  task automatic reset_lane(input bit long_mode);
    rst_n = 1'b0;
    wait_ns(20);
    rst_n = 1'b1;
    reset_time = $realtime;
    // Writes are lost until the controller's own reset synchronisers have let go.
    wait_ns(50);
    if (!long_mode) bus_write(MODE, 32'd0);
    bus_write(DEEMPH, 32'h40);
  endtask

  task automatic train(input string mode_name);
    logic [31:0] status;
    while (!cal_done && $realtime - reset_time < CAL_WAIT_US * 1.0e6) wait_ns(10);
    while (!link_up && $realtime - reset_time < (CAL_WAIT_US + LINK_WAIT_US) * 1.0e6) wait_ns(10);
    bus_read(STATUS, status);
    $display("%s: STATUS %08h, codes %0d %0d, trims %02h %02h, link %0d",
             mode_name, status, zpu_en, zpd_en, trim0, trim1, link_up);
    if (!link_up || status[2] || status[3])
      $fatal(1, "margin bench: the lane did not train in %s mode", mode_name);
    $display("MARGIN_TRAINED %s %0d %0d %0d %0d", mode_name, zpu_en, zpd_en, trim0, trim1);
  endtask

  // error count over the bits of one step, from a cleared checker
  task automatic count_step(output longint errors, output longint bits);
    logic [31:0] value;
    wait_ns(SETTLE_NS);
    bus_read(PRBS_ERR, value);
    words = 0;
    counting = 1'b1;
    while (words < (bits_per_step + 31) / 32) wait_ns(100);
    counting = 1'b0;
    bits = 32 * words;
    wait_ns(100);
    bus_read(PRBS_ERR, value);
    errors = value;
  endtask

  // scans

  // The phase steps cover exactly one UI, from half a UI early to one step short of half a UI
  // late. A whole UI only slips every bit by one, which the self-synchronising checker does not
  // see, so the scan closes on itself.
  task automatic phase_scan(input string mode_name);
    longint errors, bits;
    real shift_ps;
    $display("MARGIN_SCAN phase_%s %0d %0d", mode_name, phase_steps, bits_per_step);
    for (int step = 0; step < phase_steps; step++) begin
      shift_ps = UI * (real'(step) / phase_steps - 0.5);
      model.place_sampling_instant(shift_ps);
      count_step(errors, bits);
      $display("MARGIN_STEP phase_%s %0d %0.4f %0d %0d", mode_name, step, shift_ps, errors, bits);
    end
    model.place_sampling_instant(0.0);
  endtask

  function automatic logic [5:0] trim_word(int code);
    return code < 0 ? {1'b1, 5'(-code)} : {1'b0, 5'(code)};
  endfunction

  // Every signed trim code of one sampler while the other keeps its calibrated word. The TRIM
  // register takes both samplers at once.
  task automatic offset_scan(input string mode_name, input int sampler);
    longint errors, bits;
    logic [5:0] trained0, trained1, word0, word1;
    trained0 = trim0;
    trained1 = trim1;
    $display("MARGIN_SCAN offset%0d_%s %0d %0d", sampler, mode_name, 63, bits_per_step);
    for (int code = -31; code <= 31; code++) begin
      word0 = sampler == 0 ? trim_word(code) : trained0;
      word1 = sampler == 1 ? trim_word(code) : trained1;
      bus_write(TRIM, {18'b0, word1, 2'b0, word0});
      count_step(errors, bits);
      $display("MARGIN_STEP offset%0d_%s %0d %0d %0d %0d", sampler, mode_name, code + 31, code, errors, bits);
    end
    bus_write(TRIM, {18'b0, trained1, 2'b0, trained0});
  endtask

  // Offset added at one sampler input at its calibrated trim, stepped out from zero on each side
  // until a step fails or the side's step limit is reached. The trim range alone does not close
  // the eye, so this scan finds the edges that the offset scan cannot.
  task automatic added_scan(input string mode_name, input int sampler);
    longint errors, bits;
    longint found_errors[int], found_bits[int];
    int first = 0, last = 0;
    for (int side = -1; side <= 1; side += 2)
      for (int k = side < 0 ? 1 : 0; k <= added_limit; k++) begin
        if (sampler == 0) offset0_mv = side * k * added_step_mv;
        else offset1_mv = side * k * added_step_mv;
        count_step(errors, bits);
        found_errors[side * k] = errors;
        found_bits[side * k] = bits;
        if (side * k < first) first = side * k;
        if (side * k > last) last = side * k;
        if (errors > 0) break;
      end
    offset0_mv = 0.0;
    offset1_mv = 0.0;
    $display("MARGIN_SCAN added%0d_%s %0d %0d", sampler, mode_name, last - first + 1, bits_per_step);
    for (int k = first; k <= last; k++)
      $display("MARGIN_STEP added%0d_%s %0d %0.4f %0d %0d", sampler, mode_name, k - first, k * added_step_mv,
               found_errors[k], found_bits[k]);
  endtask

  initial begin
    string mode_name, scan_name;
    int value;
    bit long_mode;

    if ($value$plusargs("bits_per_step=%d", value)) bits_per_step = value;
    if ($value$plusargs("phase_steps=%d", value)) phase_steps = value;
    if ($value$plusargs("added_limit=%d", value)) added_limit = value;
    if ($value$plusargs("added_step_mv=%f", added_step_mv)) ;
    if ($value$plusargs("divider=%d", value)) rx_div_start = 3'(value);
    if (!$value$plusargs("mode=%s", mode_name)) mode_name = "long";
    if (!$value$plusargs("scan=%s", scan_name)) scan_name = "phase";
    if (mode_name != "long" && mode_name != "short") $fatal(1, "margin bench: unknown mode %s", mode_name);
    if (scan_name != "phase" && scan_name != "offset" && scan_name != "added") $fatal(1, "margin bench: unknown scan %s", scan_name);
    if (bits_per_step < 32 || phase_steps < 4 || added_limit < 1 || added_step_mv <= 0.0) $fatal(1, "margin bench: too few bits or steps");
    long_mode = mode_name == "long";

    channel_long = long_mode;
    reset_lane(long_mode);
    train(mode_name);
    bus_write(CTRL, PRBS7_ON);
    wait_ns(200);

    if (scan_name == "phase") begin
      phase_scan(mode_name);
    end else if (scan_name == "offset") begin
      offset_scan(mode_name, 0);
      offset_scan(mode_name, 1);
    end else begin
      added_scan(mode_name, 0);
      added_scan(mode_name, 1);
    end

    $display("MARGIN_ASSERTIONS %0d", lane_failures + replica_failures);
    $display("MARGIN_RUN_COMPLETE");
    $finish;
  end

  // a run that hangs ends here and lacks its end marker
  initial begin
    #(2000.0 * 1.0e6);
    $display("margin bench: time limit reached");
    $finish;
  end

endmodule
