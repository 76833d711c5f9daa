// Logic bench: two lanes and the bundle engine closed around the lane and replica models.
`timescale 1ps / 1fs

module tb_logic;

    localparam int LANES = 2;

    localparam logic [2:0] MODE     = 3'd0;
    localparam logic [2:0] CTRL     = 3'd1;
    localparam logic [2:0] STATUS   = 3'd2;
    localparam logic [2:0] ZCODE    = 3'd3;
    localparam logic [2:0] DEEMPH   = 3'd4;
    localparam logic [2:0] TRIM     = 3'd5;
    localparam logic [2:0] PRBS_ERR = 3'd6;

    localparam logic [31:0] PRBS7_ON  = 32'h2;
    localparam logic [31:0] PRBS31_ON = 32'h6;

    localparam real CAL_LIMIT_US = 20.0;
    localparam real TRIM_RESIDUAL_MV = 2.0;

    // clocks, reset and knobs
    logic ck4g = 1'b0;
    always #125 ck4g = ~ck4g;

    logic       rst_n = 1'b1;
    logic       channel_long [LANES];
    logic [2:0] rx_div_start [LANES];
    real        offset0_mv [LANES];
    real        offset1_mv [LANES];
    real        rref_ohm = 200.0;
    logic       stuck_zero [LANES];

    // engine and replica
    logic [6:0]  pu_code, pd_code, zcal_pu, zcal_pd;
    logic        pu_half, pd_half, zcal_sel, zcal_swap, zcal_clk, zcal_out;
    logic        zcal_done, zcal_fail_pu, zcal_fail_pd;
    logic [31:0] replica_failures;

    // lanes
    logic        clk_word [LANES];
    logic        tx_word_en [LANES];
    logic        rx_word_en [LANES];
    logic [2:0]  reg_addr [LANES];
    logic        reg_write [LANES];
    logic [31:0] reg_wdata [LANES];
    logic        reg_read [LANES];
    logic [31:0] reg_rdata [LANES];
    logic [31:0] rx_data [LANES];
    logic        rx_valid [LANES];
    logic        cal_done [LANES];
    logic        link_up [LANES];
    logic [15:0] txd [LANES];
    logic [6:0]  zpu_en [LANES];
    logic [6:0]  zpd_en [LANES];
    logic        dm_en [LANES];
    logic [6:0]  czpu_en [LANES];
    logic [6:0]  czpd_en [LANES];
    logic        cdm_en [LANES];
    logic [3:0]  deemph [LANES];
    logic        term_en [LANES];
    logic        ck_en [LANES];
    logic [5:0]  trim0 [LANES];
    logic [5:0]  trim1 [LANES];
    logic        rclk_word [LANES];
    logic [15:0] rxd_model [LANES];
    logic [15:0] rxd [LANES];
    logic [31:0] model_failures [LANES];

    zcal_engine engine (
        .clk(clk_word[0]), .rst_n(rst_n), .start(1'b0),
        .pu_code(pu_code), .pu_half(pu_half), .pd_code(pd_code), .pd_half(pd_half),
        .zcal_sel(zcal_sel), .zcal_swap(zcal_swap), .zcal_clk(zcal_clk), .zcal_out(zcal_out),
        .zpu_code(zcal_pu), .zpd_code(zcal_pd), .done(zcal_done),
        .fail_pu(zcal_fail_pu), .fail_pd(zcal_fail_pd));

    // the bundle's only replica on zcal_pad
    zcal_replica_model replica (
        .pu_code(pu_code), .pu_half(pu_half), .pd_code(pd_code), .pd_half(pd_half),
        .zcal_sel(zcal_sel), .zcal_swap(zcal_swap), .zcal_clk(zcal_clk), .zcal_out(zcal_out),
        .rref_ohm(rref_ohm), .assertion_failures(replica_failures));

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        lane_ctrl ctrl (
            .rst_n(rst_n), .clk_word(clk_word[lane]), .tx_word_en(tx_word_en[lane]),
            .reg_addr(reg_addr[lane]), .reg_write(reg_write[lane]), .reg_wdata(reg_wdata[lane]),
            .reg_read(reg_read[lane]), .reg_rdata(reg_rdata[lane]),
            .zcal_done(zcal_done), .zcal_fail_pu(zcal_fail_pu), .zcal_fail_pd(zcal_fail_pd),
            .zcal_pu(zcal_pu), .zcal_pd(zcal_pd),
            .tx_data(32'h0F0F_5A5A), .rx_word_en(rx_word_en[lane]), .rx_data(rx_data[lane]),
            .rx_valid(rx_valid[lane]), .cal_done(cal_done[lane]), .link_up(link_up[lane]),
            .txd(txd[lane]), .zpu_en(zpu_en[lane]), .zpd_en(zpd_en[lane]), .dm_en(dm_en[lane]),
            .czpu_en(czpu_en[lane]), .czpd_en(czpd_en[lane]), .cdm_en(cdm_en[lane]),
            .deemph(deemph[lane]), .term_en(term_en[lane]), .ck_en(ck_en[lane]),
            .trim0(trim0[lane]), .trim1(trim1[lane]), .rclk_word(rclk_word[lane]), .rxd(rxd[lane]));

        lane_model #(.SEED(lane + 1)) model (
            .ck4g(ck4g), .txd(txd[lane]), .clk_word(clk_word[lane]),
            .zpu_en(zpu_en[lane]), .zpd_en(zpd_en[lane]), .dm_en(dm_en[lane]),
            .czpu_en(czpu_en[lane]), .czpd_en(czpd_en[lane]), .cdm_en(cdm_en[lane]),
            .deemph(deemph[lane]), .term_en(term_en[lane]), .ck_en(ck_en[lane]),
            .trim0(trim0[lane]), .trim1(trim1[lane]),
            .rxd(rxd_model[lane]), .rclk_word(rclk_word[lane]),
            .channel_long(channel_long[lane]), .rx_div_start(rx_div_start[lane]),
            .offset0_mv(offset0_mv[lane]), .offset1_mv(offset1_mv[lane]),
            .assertion_failures(model_failures[lane]));

        assign rxd[lane] = stuck_zero[lane] ? 16'h0000 : rxd_model[lane];
    end

    // ------------------------------------------------------------------
    // checks

    string case_name = "long";
    bit    verbose = 1'b0;
    int    failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1.0e6, what);
        end
    endtask

    // R30: ck_en only with the clock driver enabled, and only after 16 TX cycles of it
    int      ck_en_violations [LANES];
    realtime clock_driver_since [LANES];
    int      rclk_edges [LANES];

    for (genvar lane = 0; lane < LANES; lane++) begin : monitors
        initial begin
            ck_en_violations[lane] = 0;
            rclk_edges[lane] = 0;
            clock_driver_since[lane] = 0;
        end

        always @(posedge cdm_en[lane]) clock_driver_since[lane] = $realtime;

        always @(posedge ck_en[lane])
            if ($realtime - clock_driver_since[lane] < 32000.0) ck_en_violations[lane]++;

        always @(posedge ck4g)
            if (ck_en[lane] && (czpu_en[lane] == 0 || czpd_en[lane] == 0 || !cdm_en[lane]))
                ck_en_violations[lane]++;

        always @(posedge rclk_word[lane]) rclk_edges[lane]++;

        always @(trim0[lane] or trim1[lane])
            if (verbose) $display("%0.3f us: lane %0d trims %02h %02h", $realtime / 1.0e6, lane, trim0[lane], trim1[lane]);
    end

    // ------------------------------------------------------------------
    // register bus, taken at the clk_word edges that end a tx_word_en cycle

    logic word_edge_next [LANES];

    for (genvar lane = 0; lane < LANES; lane++) begin : bus_timing
        always @(negedge clk_word[lane]) word_edge_next[lane] = tx_word_en[lane];
    end

    task automatic tx_edge(input int lane);
        do begin
            if (lane == 0) @(posedge clk_word[0]);
            else           @(posedge clk_word[1]);
        end while (!word_edge_next[lane]);
        #1;
    endtask

    task automatic bus_write(input int lane, input logic [2:0] addr, input logic [31:0] data);
        tx_edge(lane);
        reg_addr[lane]  = addr;
        reg_wdata[lane] = data;
        reg_write[lane] = 1'b1;
        tx_edge(lane);
        reg_write[lane] = 1'b0;
    endtask

    task automatic bus_read(input int lane, input logic [2:0] addr, output logic [31:0] data);
        tx_edge(lane);
        reg_addr[lane] = addr;
        reg_read[lane] = 1'b1;
        tx_edge(lane);
        reg_read[lane] = 1'b0;
        data = reg_rdata[lane];
    endtask

    task automatic wait_ns(input real ns);
        #(ns * 1000.0);
    endtask

    // ------------------------------------------------------------------
    // steps

    realtime reset_time;

    task automatic reset_all();
        for (int lane = 0; lane < LANES; lane++) begin
            reg_addr[lane]  = '0;
            reg_wdata[lane] = '0;
            reg_write[lane] = 1'b0;
            reg_read[lane]  = 1'b0;
        end
        rst_n = 1'b0;
        wait_ns(20);
        rst_n = 1'b1;
        reset_time = $realtime;
    endtask

    task automatic bring_up(input bit expect_link);
        bit all_done;
        bit all_linked;
        realtime done_at;
        all_done = 1'b0;
        while (!all_done && $realtime - reset_time < CAL_LIMIT_US * 1.0e6) begin
            wait_ns(10);
            all_done = 1'b1;
            for (int lane = 0; lane < LANES; lane++) all_done &= cal_done[lane];
        end
        done_at = $realtime;
        check(all_done, $sformatf("calibrations not done within %0.0f us of reset", CAL_LIMIT_US));
        $display("%s: calibrations done %0.2f us after reset", case_name, (done_at - reset_time) / 1.0e6);

        all_linked = 1'b0;
        while (!all_linked && $realtime - done_at < 10.0e6) begin
            wait_ns(10);
            all_linked = 1'b1;
            for (int lane = 0; lane < LANES; lane++) all_linked &= link_up[lane];
        end
        if (expect_link) check(all_linked, "link not up within 10 us of calibration");

        for (int lane = 0; lane < LANES; lane++) begin
            logic [31:0] value;
            bus_read(lane, STATUS, value);
            $display("%s: lane %0d STATUS %08h, codes %0d %0d, trims %02h %02h, slip %0d", case_name,
                     lane, value, zpu_en[lane], zpd_en[lane], trim0[lane], trim1[lane], value[20:16]);
            check(rclk_edges[lane] > 0, $sformatf("lane %0d: rclk_word never started", lane));
        end
    endtask

    task automatic expect_status(input int lane, input bit zcal_fail, input bit ocal_fail);
        logic [31:0] value;
        bus_read(lane, STATUS, value);
        check(value[0], $sformatf("lane %0d: zcal_done low", lane));
        check(value[1], $sformatf("lane %0d: ocal_done low", lane));
        check(value[2] == zcal_fail, $sformatf("lane %0d: zcal_fail is %0d", lane, value[2]));
        check(value[3] == ocal_fail, $sformatf("lane %0d: ocal_fail is %0d", lane, value[3]));
        check(value[6:4] == 3'd0, $sformatf("lane %0d: time-out in phase %0d", lane, value[6:4]));
    endtask

    // counts PRBS errors over a window, starting from a cleared count
    task automatic prbs_window(input real ns, output logic [31:0] errors [LANES]);
        logic [31:0] discard;
        for (int lane = 0; lane < LANES; lane++) bus_read(lane, PRBS_ERR, discard);
        wait_ns(ns);
        // let the last words cross before reading
        wait_ns(100);
        for (int lane = 0; lane < LANES; lane++) bus_read(lane, PRBS_ERR, errors[lane]);
    endtask

    task automatic prbs_clean(input logic [31:0] setting, input real ns, input string what);
        logic [31:0] errors [LANES];
        for (int lane = 0; lane < LANES; lane++) bus_write(lane, CTRL, setting);
        wait_ns(200);
        prbs_window(ns, errors);
        for (int lane = 0; lane < LANES; lane++) begin
            check(link_up[lane], $sformatf("lane %0d: link down during %s", lane, what));
            check(errors[lane] == 0, $sformatf("lane %0d: %0d PRBS errors %s", lane, errors[lane], what));
        end
    endtask

    // the chiplet changes with the mode: termination off before the short channel, on after the long one
    task automatic switch_mode(input bit long_mode);
        for (int lane = 0; lane < LANES; lane++) begin
            if (long_mode) begin
                channel_long[lane] = 1'b1;
                bus_write(lane, MODE, 32'd1);
            end else begin
                bus_write(lane, MODE, 32'd0);
                wait_ns(10);
                channel_long[lane] = 1'b0;
            end
        end
    endtask

    // ------------------------------------------------------------------
    // cases

    task automatic case_long();
        logic [6:0]  codes_pu [LANES];
        logic [6:0]  codes_pd [LANES];
        logic [5:0]  trims [LANES][2];
        logic [31:0] value;
        logic [31:0] errors [LANES];

        bring_up(1'b1);

        // R1, R30, R7
        for (int lane = 0; lane < LANES; lane++) begin
            expect_status(lane, 1'b0, 1'b0);
            check(zcal_done, "engine not done");
            check(zpu_en[lane] == zcal_pu && zpd_en[lane] == zcal_pd,
                  $sformatf("lane %0d: data driver codes %0d %0d, engine %0d %0d",
                            lane, zpu_en[lane], zpd_en[lane], zcal_pu, zcal_pd));
            check(czpu_en[lane] == zcal_pu && czpd_en[lane] == zcal_pd,
                  $sformatf("lane %0d: clock driver codes differ from the engine", lane));
            bus_read(lane, ZCODE, value);
            check(value[6:0] == zcal_pu && value[14:8] == zcal_pd,
                  $sformatf("lane %0d: ZCODE %08h against the engine's %0d %0d", lane, value, zcal_pu, zcal_pd));
            codes_pu[lane] = zpu_en[lane];
            codes_pd[lane] = zpd_en[lane];
            trims[lane][0] = trim0[lane];
            trims[lane][1] = trim1[lane];
        end
        $display("long: engine codes pu %0d pd %0d", zcal_pu, zcal_pd);

        // trims cancel the offsets on the model's own DAC curves
        for (int lane = 0; lane < LANES; lane++) begin
            real residual;
            residual = offset0_mv[lane] + model_params::get($sformatf("sampler0_added_mv_%0d", trim0[lane]));
            check(residual < TRIM_RESIDUAL_MV && residual > -TRIM_RESIDUAL_MV,
                  $sformatf("lane %0d: sampler 0 left at %0.2f mV", lane, residual));
            residual = offset1_mv[lane] + model_params::get($sformatf("sampler1_added_mv_%0d", trim1[lane]));
            check(residual < TRIM_RESIDUAL_MV && residual > -TRIM_RESIDUAL_MV,
                  $sformatf("lane %0d: sampler 1 left at %0.2f mV", lane, residual));
        end

        prbs_clean(PRBS7_ON, 2000, "with PRBS7 in long mode");
        prbs_clean(PRBS31_ON, 2000, "with PRBS31 in long mode");

        // mode switch long to short, codes kept
        bus_write(0, DEEMPH, 32'h40);
        bus_write(1, DEEMPH, 32'h40);
        for (int lane = 0; lane < LANES; lane++) bus_write(lane, CTRL, PRBS7_ON);
        wait_ns(200);
        for (int lane = 0; lane < LANES; lane++) bus_read(lane, PRBS_ERR, value);
        switch_mode(1'b0);
        wait_ns(2000);
        for (int lane = 0; lane < LANES; lane++) begin
            bus_read(lane, PRBS_ERR, value);
            check(value == 0, $sformatf("lane %0d: %0d PRBS errors across the switch to short mode", lane, value));
            check(!term_en[lane], $sformatf("lane %0d: termination on in short mode", lane));
            check(deemph[lane] == 4'd0, $sformatf("lane %0d: short-mode de-emphasis %0d", lane, deemph[lane]));
            check(zpu_en[lane] == codes_pu[lane] && zpd_en[lane] == codes_pd[lane],
                  $sformatf("lane %0d: codes changed with the mode", lane));
            check(trim0[lane] == trims[lane][0] && trim1[lane] == trims[lane][1],
                  $sformatf("lane %0d: trims changed with the mode", lane));
        end
        prbs_clean(PRBS7_ON, 1000, "in short mode after the switch");

        // R14: a dead receiver after the switch reads as errors, and the checker recovers
        stuck_zero[0] = 1'b1;
        prbs_window(1000, errors);
        check(errors[0] >= 400, $sformatf("lane 0: stuck at zero gives only %0d errors in 1 us", errors[0]));
        check(errors[1] == 0, $sformatf("lane 1: %0d errors while lane 0 was stuck", errors[1]));
        stuck_zero[0] = 1'b0;
        wait_ns(200);
        prbs_window(1000, errors);
        check(errors[0] == 0, $sformatf("lane 0: %0d errors after the stuck receiver was released", errors[0]));

        // mode switch short to long
        switch_mode(1'b1);
        wait_ns(2000);
        for (int lane = 0; lane < LANES; lane++) begin
            bus_read(lane, PRBS_ERR, value);
            check(value == 0, $sformatf("lane %0d: %0d PRBS errors across the switch to long mode", lane, value));
            check(term_en[lane], $sformatf("lane %0d: termination off in long mode", lane));
            check(deemph[lane] == 4'd4, $sformatf("lane %0d: long-mode de-emphasis %0d", lane, deemph[lane]));
            check(zpu_en[lane] == codes_pu[lane] && zpd_en[lane] == codes_pd[lane],
                  $sformatf("lane %0d: codes changed with the mode", lane));
        end

        // a restart resets the RX half through ck_en and trains again
        for (int lane = 0; lane < LANES; lane++) bus_write(lane, CTRL, 32'h1);
        wait_ns(20);
        for (int lane = 0; lane < LANES; lane++)
            check(!link_up[lane] && !ck_en[lane], $sformatf("lane %0d: link or ck_en kept over a restart", lane));
        reset_time = $realtime;
        bring_up(1'b1);
        for (int lane = 0; lane < LANES; lane++) expect_status(lane, 1'b0, 1'b0);
        prbs_clean(PRBS7_ON, 1000, "after a restart");
    endtask

    // R8: short mode from reset, so offset calibration raises term_en in short mode
    task automatic case_short();
        wait_ns(50);
        for (int lane = 0; lane < LANES; lane++) bus_write(lane, MODE, 32'd0);
        bring_up(1'b1);
        for (int lane = 0; lane < LANES; lane++) begin
            expect_status(lane, 1'b0, 1'b0);
            check(!term_en[lane], $sformatf("lane %0d: termination on in short mode after calibration", lane));
        end
        prbs_clean(PRBS7_ON, 2000, "with PRBS7 in short mode");
    endtask

    // R9: one start state of the receive dividers
    task automatic case_divider();
        bring_up(1'b1);
        for (int lane = 0; lane < LANES; lane++) expect_status(lane, 1'b0, 1'b0);
        prbs_clean(PRBS7_ON, 1000, $sformatf("with divider start state %0d", rx_div_start[0]));
    endtask

    // R6: the impedance calibration cannot succeed
    task automatic case_rref();
        bring_up(1'b1);
        for (int lane = 0; lane < LANES; lane++) begin
            expect_status(lane, 1'b1, 1'b0);
            check(zpu_en[lane] == 7'd57 && zpd_en[lane] == 7'd57,
                  $sformatf("lane %0d: codes %0d %0d, not the defaults", lane, zpu_en[lane], zpd_en[lane]));
        end
        check(zcal_fail_pu && zcal_fail_pd, "engine: fail bits not raised");
    endtask

    // R6: a sampler offset beyond the trim range
    task automatic case_offset();
        bring_up(1'b1);
        expect_status(0, 1'b0, 1'b1);
        expect_status(1, 1'b0, 1'b0);
        check(trim0[0] == 6'd0, $sformatf("lane 0: trim0 %02h, not the default", trim0[0]));
    endtask

    // ------------------------------------------------------------------

    initial begin
        int start_state;
        for (int lane = 0; lane < LANES; lane++) begin
            channel_long[lane] = 1'b1;
            rx_div_start[lane] = 3'(lane * 3);
            offset0_mv[lane] = 0.0;
            offset1_mv[lane] = 0.0;
            stuck_zero[lane] = 1'b0;
        end

        if (!$value$plusargs("case=%s", case_name)) case_name = "long";
        verbose = $test$plusargs("verbose");
        if ($value$plusargs("divider=%d", start_state))
            for (int lane = 0; lane < LANES; lane++) rx_div_start[lane] = 3'(start_state + lane);

        case (case_name)
            "short":      for (int lane = 0; lane < LANES; lane++) channel_long[lane] = 1'b0;
            "rref_open":  rref_ohm = 1.0e9;
            "rref_short": rref_ohm = 0.0;
            "offset":     offset0_mv[0] = 80.0;
            "long": begin
                offset0_mv[1] = 12.0;
                offset1_mv[1] = -20.0;
            end
            default: ;
        endcase

        reset_all();

        case (case_name)
            "long":       case_long();
            "short":      case_short();
            "divider":    case_divider();
            "rref_open":  case_rref();
            "rref_short": case_rref();
            "offset":     case_offset();
            default:      check(1'b0, "unknown case");
        endcase

        for (int lane = 0; lane < LANES; lane++) begin
            check(ck_en_violations[lane] == 0,
                  $sformatf("lane %0d: ck_en high %0d times without 16 cycles of the clock driver",
                            lane, ck_en_violations[lane]));
            check(model_failures[lane] == 0,
                  $sformatf("lane %0d: %0d model assertions", lane, model_failures[lane]));
        end
        check(replica_failures == 0, $sformatf("replica: %0d model assertions", replica_failures));

        $display("case %s: failures = %0d", case_name, failures);
        $finish;
    end

endmodule
