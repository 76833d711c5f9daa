// Reset test: every output of lane_ctrl and zcal_engine must be known during and after reset.
`timescale 1ps / 1fs

module tb_reset;

    logic clk_word = 1'b0;
    logic rclk_word = 1'b0;
    logic rst_n = 1'b1;

    always #500 clk_word = ~clk_word;

    // the receive clock runs from the start to show that ck_en alone holds the RX half
    always #487 rclk_word = ~rclk_word;

    // engine
    logic [6:0] pu_code, pd_code, zcal_pu, zcal_pd;
    logic       pu_half, pd_half, zcal_sel, zcal_swap, zcal_clk;
    logic       zcal_done, zcal_fail_pu, zcal_fail_pd;

    zcal_engine engine (
        .clk(clk_word), .rst_n(rst_n), .start(1'b0),
        .pu_code(pu_code), .pu_half(pu_half), .pd_code(pd_code), .pd_half(pd_half),
        .zcal_sel(zcal_sel), .zcal_swap(zcal_swap), .zcal_clk(zcal_clk), .zcal_out(1'b0),
        .zpu_code(zcal_pu), .zpd_code(zcal_pd), .done(zcal_done),
        .fail_pu(zcal_fail_pu), .fail_pd(zcal_fail_pd));

    // lane
    logic [31:0] reg_rdata, rx_data;
    logic        tx_word_en, rx_word_en, rx_valid, cal_done, link_up;
    logic [15:0] txd;
    logic [6:0]  zpu_en, zpd_en, czpu_en, czpd_en;
    logic        dm_en, cdm_en, term_en, ck_en;
    logic [3:0]  deemph;
    logic [5:0]  trim0, trim1;

    lane_ctrl ctrl (
        .rst_n(rst_n), .clk_word(clk_word), .tx_word_en(tx_word_en),
        .reg_addr(3'd0), .reg_write(1'b0), .reg_wdata(32'd0), .reg_read(1'b0), .reg_rdata(reg_rdata),
        .zcal_done(zcal_done), .zcal_fail_pu(zcal_fail_pu), .zcal_fail_pd(zcal_fail_pd),
        .zcal_pu(zcal_pu), .zcal_pd(zcal_pd),
        .tx_data(32'h1234_5678), .rx_word_en(rx_word_en), .rx_data(rx_data), .rx_valid(rx_valid),
        .cal_done(cal_done), .link_up(link_up),
        .txd(txd), .zpu_en(zpu_en), .zpd_en(zpd_en), .dm_en(dm_en),
        .czpu_en(czpu_en), .czpd_en(czpd_en), .cdm_en(cdm_en), .deemph(deemph),
        .term_en(term_en), .ck_en(ck_en), .trim0(trim0), .trim1(trim1),
        .rclk_word(rclk_word), .rxd(16'h0000));

    // an output counts once, however often it is seen unknown
    localparam int OUTPUTS = 31;

    bit unknown [OUTPUTS];

    task automatic look(input int index, input string name, input logic any_bit_unknown);
        if (any_bit_unknown && !unknown[index]) begin
            unknown[index] = 1'b1;
            $display("unknown output %s at %0.1f ns", name, $realtime / 1000.0);
        end
    endtask

    task automatic look_all();
        look(0,  "tx_word_en", $isunknown(tx_word_en));
        look(1,  "reg_rdata", $isunknown(reg_rdata));
        look(2,  "rx_word_en", $isunknown(rx_word_en));
        look(3,  "rx_data", $isunknown(rx_data));
        look(4,  "rx_valid", $isunknown(rx_valid));
        look(5,  "cal_done", $isunknown(cal_done));
        look(6,  "link_up", $isunknown(link_up));
        look(7,  "txd", $isunknown(txd));
        look(8,  "zpu_en", $isunknown(zpu_en));
        look(9,  "zpd_en", $isunknown(zpd_en));
        look(10, "dm_en", $isunknown(dm_en));
        look(11, "czpu_en", $isunknown(czpu_en));
        look(12, "czpd_en", $isunknown(czpd_en));
        look(13, "cdm_en", $isunknown(cdm_en));
        look(14, "deemph", $isunknown(deemph));
        look(15, "term_en", $isunknown(term_en));
        look(16, "ck_en", $isunknown(ck_en));
        look(17, "trim0", $isunknown(trim0));
        look(18, "trim1", $isunknown(trim1));
        look(19, "engine pu_code", $isunknown(pu_code));
        look(20, "engine pu_half", $isunknown(pu_half));
        look(21, "engine pd_code", $isunknown(pd_code));
        look(22, "engine pd_half", $isunknown(pd_half));
        look(23, "engine zcal_sel", $isunknown(zcal_sel));
        look(24, "engine zcal_swap", $isunknown(zcal_swap));
        look(25, "engine zcal_clk", $isunknown(zcal_clk));
        look(26, "engine zpu_code", $isunknown(zcal_pu));
        look(27, "engine zpd_code", $isunknown(zcal_pd));
        look(28, "engine done", $isunknown(zcal_done));
        look(29, "engine fail_pu", $isunknown(zcal_fail_pu));
        look(30, "engine fail_pd", $isunknown(zcal_fail_pd));
    endtask

    initial begin
        int count;

        // reset held for several word clocks, outputs checked at every nanosecond from 40 ns
        #5000 rst_n = 1'b0;
        #35000;
        repeat (20) begin
            look_all();
            #1000;
        end

        // released: checked for 2 us, long enough for the engine's first steps
        rst_n = 1'b1;
        repeat (2000) begin
            look_all();
            #1000;
        end

        count = 0;
        for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
        $display("unknown_outputs = %0d", count);
        if (count != 0) $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
