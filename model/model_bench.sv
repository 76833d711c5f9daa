// Model bench: the bundle engine and one lane controller from reset on the real-number model.
//
// The lane calibrates in long mode and runs PRBS7, switches to short mode and back without
// retraining, and is then reset and calibrated once more in short mode. With +only=long or
// +only=short it trains and checks that one mode from reset and nothing else. Figures are printed
// as MODEL_RESULT lines for benches/model.py, and a training trace can be written with +trace=FILE.

`timescale 1ps / 1fs

module model_bench;

  localparam logic [2:0] MODE = 3'd0;
  localparam logic [2:0] CTRL = 3'd1;
  localparam logic [2:0] STATUS = 3'd2;
  localparam logic [2:0] DEEMPH = 3'd4;
  localparam logic [2:0] PRBS_ERR = 3'd6;
  localparam logic [31:0] PRBS7_ON = 32'h2;
  localparam real CAL_WAIT_US = 60.0;
  localparam real LINK_WAIT_US = 20.0;

  // bench clock and knobs

  logic ck4g = 1'b0;
  always #125 ck4g = ~ck4g;

  logic rst_n = 1'b1;
  logic channel_long = 1'b1;
  logic [2:0] rx_div_start = 3'd5;
  real offset0_mv = 0.0;
  real offset1_mv = 0.0;
  real rref_ohm = 200.0;
  longint bits_wanted = 100000;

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

  // training trace

  int trace = 0;

  always @(posedge zcal_clk)
    if (trace != 0 && !zcal_done)
      $fdisplay(trace, "%0.4f zcal %0d %0d %0d %0d %0d %0d", $realtime / 1.0e6, zcal_sel, zcal_swap,
                pu_code, pd_code, {pu_half, pd_half}, zcal_out);

  always @(posedge rclk_word)
    if (trace != 0 && term_en && !dm_en && ck_en)
      $fdisplay(trace, "%0.4f ocal %0d %0d %0d %0d", $realtime / 1.0e6, trim0, trim1, rxd[0], rxd[1]);

  always @(posedge link_up)
    if (trace != 0) $fdisplay(trace, "%0.4f link", $realtime / 1.0e6);

  // words checked while the window is open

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

  // steps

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

  task automatic calibrate(input string name, output real done_us);
    logic [31:0] status;
    while (!cal_done && $realtime - reset_time < CAL_WAIT_US * 1.0e6) wait_ns(10);
    done_us = ($realtime - reset_time) / 1.0e6;
    while (!link_up && $realtime - reset_time < (CAL_WAIT_US + LINK_WAIT_US) * 1.0e6) wait_ns(10);
    bus_read(STATUS, status);
    $display("%s: calibration %s after %0.2f us, STATUS %08h, codes %0d %0d, trims %02h %02h, link %0d",
             name, cal_done ? "done" : "not done", done_us, status, zpu_en, zpd_en, trim0, trim1, link_up);
    $display("MODEL_RESULT zcal_fail_%s %0d", name, status[2]);
    $display("MODEL_RESULT ocal_fail_%s %0d", name, status[3]);
  endtask

  // clears the count, then counts until the words hold the bits wanted
  task automatic prbs_window(output longint errors, output longint bits);
    logic [31:0] value;
    longint target;
    bus_read(PRBS_ERR, value);
    words = 0;
    counting = 1'b1;
    target = (bits_wanted + 31) / 32;
    while (words < target) wait_ns(100);
    counting = 1'b0;
    bits = 32 * words;
    wait_ns(100);
    bus_read(PRBS_ERR, value);
    errors = value;
  endtask

  task automatic train_short();
    real done_short;
    longint errors, bits;
    channel_long = 1'b0;
    reset_lane(1'b0);
    calibrate("short", done_short);
    close_trace();
    bus_write(CTRL, PRBS7_ON);
    wait_ns(200);
    prbs_window(errors, bits);
    $display("MODEL_RESULT cal_done_short_us %0.4f", done_short);
    $display("MODEL_RESULT code_pu_short %0d", zpu_en);
    $display("MODEL_RESULT code_pd_short %0d", zpd_en);
    $display("MODEL_RESULT trim0_short %0d", trim0);
    $display("MODEL_RESULT trim1_short %0d", trim1);
    $display("MODEL_RESULT deemph_short %0d", deemph);
    $display("MODEL_RESULT errors_short %0d", errors);
    $display("MODEL_RESULT bits_short %0d", bits);
  endtask

  task automatic close_trace();
    if (trace != 0) begin
      $fclose(trace);
      trace = 0;
    end
  endtask

  initial begin
    string trace_path, only;
    int value;

    if ($value$plusargs("bits=%d", value)) bits_wanted = value;
    if ($value$plusargs("divider=%d", value)) rx_div_start = 3'(value);
    if ($value$plusargs("rref_ohm=%f", rref_ohm)) ;
    if ($value$plusargs("offset0_mv=%f", offset0_mv)) ;
    if ($value$plusargs("offset1_mv=%f", offset1_mv)) ;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "cannot write %s", trace_path);
    end
    only = "";
    if ($value$plusargs("only=%s", only) && only != "long" && only != "short")
      $fatal(1, "+only takes long or short, not %s", only);

    if (only == "short") train_short();
    else begin
      train_long();
      if (only != "long") begin
        switch_modes();
        train_short();
      end
    end
    $display("MODEL_RESULT assertions %0d", lane_failures + replica_failures);
    $display("MODEL_RUN_COMPLETE");
    $finish;
  end

  task automatic train_long();
    real done_long;
    longint errors, bits;
    reset_lane(1'b1);
    calibrate("long", done_long);
    close_trace();
    $display("MODEL_RESULT cal_done_us %0.4f", done_long);
    $display("MODEL_RESULT code_pu %0d", zpu_en);
    $display("MODEL_RESULT code_pd %0d", zpd_en);
    $display("MODEL_RESULT trim0 %0d", trim0);
    $display("MODEL_RESULT trim1 %0d", trim1);
    $display("MODEL_RESULT deemph_long %0d", deemph);

    bus_write(CTRL, PRBS7_ON);
    wait_ns(200);
    prbs_window(errors, bits);
    $display("MODEL_RESULT errors_long %0d", errors);
    $display("MODEL_RESULT bits_long %0d", bits);
  endtask

  // to short mode and back: the termination goes off before the short channel and on after the long one
  task automatic switch_modes();
    longint errors_a, bits_a, errors_b, bits_b;
    bus_write(MODE, 32'd0);
    wait_ns(10);
    channel_long = 1'b0;
    wait_ns(100);
    prbs_window(errors_a, bits_a);
    channel_long = 1'b1;
    bus_write(MODE, 32'd1);
    wait_ns(100);
    prbs_window(errors_b, bits_b);
    $display("MODEL_RESULT errors_switch %0d", errors_a + errors_b);
    $display("MODEL_RESULT bits_switch %0d", bits_a < bits_b ? bits_a : bits_b);
    $display("model: %0d errors in short mode after the switch, %0d back in long mode", errors_a, errors_b);
  endtask

  // a run that hangs ends here and lacks its end marker
  initial begin
    #(400.0 * 1.0e6);
    $display("model bench: time limit reached");
    $finish;
  end

endmodule
