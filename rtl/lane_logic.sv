// One lane's controller with the bundle's impedance calibration engine, the top of the flow.
module lane_logic (
    input  logic        rst_n,
    input  logic        clk_word,
    output logic        tx_clk500,

    // register bus
    input  logic [2:0]  reg_addr,
    input  logic        reg_write,
    input  logic [31:0] reg_wdata,
    input  logic        reg_read,
    output logic [31:0] reg_rdata,

    // user data
    input  logic [31:0] tx_data,
    output logic        rx_clk500,
    output logic [31:0] rx_data,
    output logic        rx_valid,
    output logic        cal_done,
    output logic        link_up,

    // lane
    output logic [15:0] txd,
    output logic [6:0]  zpu_en,
    output logic [6:0]  zpd_en,
    output logic        dm_en,
    output logic [6:0]  czpu_en,
    output logic [6:0]  czpd_en,
    output logic        cdm_en,
    output logic [3:0]  deemph,
    output logic        term_en,
    output logic        ck_en,
    output logic [5:0]  trim0,
    output logic [5:0]  trim1,
    input  logic        rclk_word,
    input  logic [15:0] rxd,

    // replica and comparator of the engine
    input  logic        zcal_start,
    output logic [6:0]  pu_code,
    output logic        pu_half,
    output logic [6:0]  pd_code,
    output logic        pd_half,
    output logic        zcal_sel,
    output logic        zcal_swap,
    output logic        zcal_clk,
    input  logic        zcal_out
);

    logic [6:0] zcal_pu;
    logic [6:0] zcal_pd;
    logic       zcal_done;
    logic       zcal_fail_pu;
    logic       zcal_fail_pd;

    zcal_engine engine (
        .clk(tx_clk500), .rst_n(rst_n), .start(zcal_start),
        .pu_code(pu_code), .pu_half(pu_half), .pd_code(pd_code), .pd_half(pd_half),
        .zcal_sel(zcal_sel), .zcal_swap(zcal_swap), .zcal_clk(zcal_clk), .zcal_out(zcal_out),
        .zpu_code(zcal_pu), .zpd_code(zcal_pd), .done(zcal_done),
        .fail_pu(zcal_fail_pu), .fail_pd(zcal_fail_pd));

    lane_ctrl ctrl (
        .rst_n(rst_n), .clk_word(clk_word), .tx_clk500(tx_clk500),
        .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata),
        .reg_read(reg_read), .reg_rdata(reg_rdata),
        .zcal_done(zcal_done), .zcal_fail_pu(zcal_fail_pu), .zcal_fail_pd(zcal_fail_pd),
        .zcal_pu(zcal_pu), .zcal_pd(zcal_pd),
        .tx_data(tx_data), .rx_clk500(rx_clk500), .rx_data(rx_data),
        .rx_valid(rx_valid), .cal_done(cal_done), .link_up(link_up),
        .txd(txd), .zpu_en(zpu_en), .zpd_en(zpd_en), .dm_en(dm_en),
        .czpu_en(czpu_en), .czpd_en(czpd_en), .cdm_en(cdm_en),
        .deemph(deemph), .term_en(term_en), .ck_en(ck_en),
        .trim0(trim0), .trim1(trim1), .rclk_word(rclk_word), .rxd(rxd));

endmodule
