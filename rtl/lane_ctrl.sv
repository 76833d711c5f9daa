// Lane controller, one for each lane.
//
// The TX half takes the bundle engine's impedance codes, turns the clock driver on, raises
// ck_en and runs the sampler offset calibration on the RX half, then trains the word boundary
// with a marker and sends PRBS or user data. Each half runs on its own die's 1 GHz clock, and
// its 32-bit word logic updates at every second edge through an enable from its own divide-by-2.
// The RX half runs only while the forwarded clock does, so it is reset by ck_en and leaves reset
// through its own synchroniser. Everything between the halves crosses as a level or through a
// four-phase handshake.
module lane_ctrl #(
    parameter int          ZCAL_TIMEOUT  = 6144,
    parameter int          CLOCK_WAIT    = 16,
    parameter int          OCAL_TIMEOUT  = 1536,
    parameter int          TRAIN_TIMEOUT = 2048,
    parameter int          OCAL_SETTLE   = 12,
    parameter int          OCAL_LIMIT    = 28,
    parameter int          CHECK_SKIP    = 16,
    parameter logic [31:0] MARKER        = 32'hB4E1_2D3C,
    parameter logic [6:0]  DEFAULT_PU    = 7'd57,
    parameter logic [6:0]  DEFAULT_PD    = 7'd57
) (
    input  logic        rst_n,
    input  logic        clk_word,
    output logic        tx_word_en,

    // register bus, taken at the clk_word edges that end a tx_word_en cycle
    input  logic [2:0]  reg_addr,
    input  logic        reg_write,
    input  logic [31:0] reg_wdata,
    input  logic        reg_read,
    output logic [31:0] reg_rdata,

    // from the bundle's calibration engine
    input  logic        zcal_done,
    input  logic        zcal_fail_pu,
    input  logic        zcal_fail_pd,
    input  logic [6:0]  zcal_pu,
    input  logic [6:0]  zcal_pd,

    // user data
    input  logic [31:0] tx_data,
    output logic        rx_word_en,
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
    input  logic [15:0] rxd
);

    localparam logic [2:0] ADDR_MODE     = 3'd0;
    localparam logic [2:0] ADDR_CTRL     = 3'd1;
    localparam logic [2:0] ADDR_STATUS   = 3'd2;
    localparam logic [2:0] ADDR_ZCODE    = 3'd3;
    localparam logic [2:0] ADDR_DEEMPH   = 3'd4;
    localparam logic [2:0] ADDR_TRIM     = 3'd5;
    localparam logic [2:0] ADDR_PRBS_ERR = 3'd6;

    localparam logic [2:0] PHASE_NONE  = 3'd0;
    localparam logic [2:0] PHASE_ZCAL  = 3'd1;
    localparam logic [2:0] PHASE_OCAL  = 3'd3;
    localparam logic [2:0] PHASE_TRAIN = 3'd4;

    // PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1
    function automatic logic [31:0] prbs_next(input logic [31:0] history, input logic select31);
        logic [63:0] bits;
        bits = {32'b0, history};
        for (int i = 32; i < 64; i++)
            bits[i] = select31 ? (bits[i-31] ^ bits[i-28]) : (bits[i-7] ^ bits[i-6]);
        return bits[63:32];
    endfunction

    function automatic logic [31:0] prbs_expected(input logic [63:0] window, input logic select31);
        logic [31:0] expected;
        for (int i = 0; i < 32; i++)
            expected[i] = select31 ? (window[32+i-31] ^ window[32+i-28])
                                   : (window[32+i-7] ^ window[32+i-6]);
        return expected;
    endfunction

    function automatic logic [2:0] popcount4(input logic [3:0] bits);
        return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    endfunction

    // ------------------------------------------------------------------
    // TX reset and word enable: the word logic updates at the edges where tx_phase rises

    logic tx_rst_n;
    logic tx_phase;

    bit_sync tx_reset (.clk(clk_word), .rst_n(rst_n), .d(1'b1), .q(tx_rst_n));

    always_ff @(posedge clk_word or negedge tx_rst_n) begin
        if (!tx_rst_n) tx_phase <= 1'b0;
        else           tx_phase <= ~tx_phase;
    end

    assign tx_word_en = !tx_phase;

    // ------------------------------------------------------------------
    // crossings from the RX half and the engine

    logic        rx_ocal_done;
    logic        rx_ocal_fail;
    logic        rx_aligned;
    logic        rx_err_ack;
    logic [4:0]  rx_slip;
    logic [15:0] rx_err_snapshot;
    logic [5:0]  rx_trim0;
    logic [5:0]  rx_trim1;

    logic        ocal_done_sync;
    logic        ocal_fail_sync;
    logic        aligned_sync;
    logic        err_ack_sync;
    logic [4:0]  slip_sync;
    logic        zcal_done_sync;

    bit_sync #(.WIDTH(4)) from_rx (
        .clk(clk_word), .rst_n(tx_rst_n),
        .d({rx_ocal_done, rx_ocal_fail, rx_aligned, rx_err_ack}),
        .q({ocal_done_sync, ocal_fail_sync, aligned_sync, err_ack_sync}));

    // quasi-static: only read once training has finished
    bit_sync #(.WIDTH(5)) slip_status (
        .clk(clk_word), .rst_n(tx_rst_n), .d(rx_slip), .q(slip_sync));

    bit_sync from_engine (
        .clk(clk_word), .rst_n(tx_rst_n), .d(zcal_done), .q(zcal_done_sync));

    // ------------------------------------------------------------------
    // registers

    typedef enum logic [2:0] {IDLE, ZCAL, CLOCK, OCAL, TRAIN, LINK, HALT} state_t;

    state_t      state;
    logic [12:0] timer;
    logic        start_pending;

    logic        mode_long;
    logic        prbs_en;
    logic        prbs_sel;
    logic        cal_bypass;
    logic        slip_override;
    logic [4:0]  slip_value;
    logic [6:0]  zcode_pu;
    logic [6:0]  zcode_pd;
    logic [3:0]  deemph_short;
    logic [3:0]  deemph_long;
    logic [5:0]  trim0_reg;
    logic [5:0]  trim1_reg;
    logic        trim_from_rx;
    logic [31:0] prbs_errors;

    logic        zcal_finished;
    logic        ocal_finished;
    logic        zcal_failed;
    logic        ocal_failed;
    logic [2:0]  timeout_phase;

    logic        drv_en;
    logic        drv_en_clk;
    logic        ocal_req;
    logic        train_req;
    logic        check_req;
    logic        err_req;

    // Registered between word edges, when the timer already holds, so that its compares do not
    // share the sequencer's cycle.
    logic zcal_expired;
    logic ocal_expired;
    logic train_expired;
    logic clock_waited;

    always_ff @(posedge clk_word or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            zcal_expired  <= 1'b0;
            ocal_expired  <= 1'b0;
            train_expired <= 1'b0;
            clock_waited  <= 1'b0;
        end else begin
            zcal_expired  <= timer == 13'(ZCAL_TIMEOUT - 1);
            ocal_expired  <= timer == 13'(OCAL_TIMEOUT - 1);
            train_expired <= timer == 13'(TRAIN_TIMEOUT - 1);
            clock_waited  <= timer == 13'(CLOCK_WAIT - 1);
        end
    end

    wire write_ctrl  = reg_write && reg_addr == ADDR_CTRL;
    wire read_errors = reg_read && reg_addr == ADDR_PRBS_ERR;

    wire [31:0] status = {11'b0, slip_sync, 8'b0, link_up, timeout_phase,
                          ocal_failed, zcal_failed, ocal_finished, zcal_finished};

    // error count: each handshake moves the RX count into the saturating register
    logic [31:0] errors_added;
    logic        err_ack_seen;

    word_adder #(.WIDTH(32), .ADDEND(16)) error_adder (
        .clk(clk_word), .rst_n(tx_rst_n), .a(prbs_errors), .b(rx_err_snapshot), .sum(errors_added));

    // The adder takes the snapshot in the cycle before the word edge that uses its sum, so the
    // acknowledge is held one word longer to give the snapshot two cycles to settle.
    always_ff @(posedge clk_word or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            err_ack_seen <= 1'b0;
            err_req      <= 1'b0;
            prbs_errors  <= '0;
        end else if (tx_word_en) begin
            err_ack_seen <= err_ack_sync;
            if (!err_req && !err_ack_seen) begin
                err_req <= 1'b1;
                if (read_errors) prbs_errors <= '0;
            end else if (err_req && err_ack_seen) begin
                err_req     <= 1'b0;
                prbs_errors <= read_errors ? 32'(rx_err_snapshot) : errors_added;
            end else if (read_errors) begin
                prbs_errors <= '0;
            end
        end
    end

    always_ff @(posedge clk_word or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            reg_rdata <= '0;
        end else if (tx_word_en && reg_read) begin
            case (reg_addr)
                ADDR_MODE:     reg_rdata <= {31'b0, mode_long};
                ADDR_CTRL:     reg_rdata <= {19'b0, slip_value, 3'b0, slip_override, cal_bypass,
                                             prbs_sel, prbs_en, start_pending};
                ADDR_STATUS:   reg_rdata <= status;
                ADDR_ZCODE:    reg_rdata <= {17'b0, zcode_pd, 1'b0, zcode_pu};
                ADDR_DEEMPH:   reg_rdata <= {24'b0, deemph_long, deemph_short};
                ADDR_TRIM:     reg_rdata <= {18'b0, trim1_reg, 2'b0, trim0_reg};
                ADDR_PRBS_ERR: reg_rdata <= prbs_errors;
                default:       reg_rdata <= '0;
            endcase
        end
    end

    // ------------------------------------------------------------------
    // bring-up sequencer

    always_ff @(posedge clk_word or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            start_pending <= 1'b1;
            mode_long     <= 1'b1;
            prbs_en       <= 1'b0;
            prbs_sel      <= 1'b0;
            cal_bypass    <= 1'b0;
            slip_override <= 1'b0;
            slip_value    <= '0;
            zcode_pu      <= DEFAULT_PU;
            zcode_pd      <= DEFAULT_PD;
            deemph_short  <= 4'd0;
            deemph_long   <= 4'd4;
            trim0_reg     <= '0;
            trim1_reg     <= '0;
            trim_from_rx  <= 1'b0;
            zcal_finished <= 1'b0;
            ocal_finished <= 1'b0;
            zcal_failed   <= 1'b0;
            ocal_failed   <= 1'b0;
            timeout_phase <= PHASE_NONE;
            drv_en        <= 1'b0;
            drv_en_clk    <= 1'b0;
            ck_en         <= 1'b0;
            ocal_req      <= 1'b0;
            train_req     <= 1'b0;
            link_up       <= 1'b0;
        end else if (tx_word_en) begin
            timer <= timer + 1'b1;

            // register writes
            if (reg_write) begin
                case (reg_addr)
                    ADDR_MODE: mode_long <= reg_wdata[0];
                    ADDR_CTRL: begin
                        prbs_en       <= reg_wdata[1];
                        prbs_sel      <= reg_wdata[2];
                        cal_bypass    <= reg_wdata[3];
                        slip_override <= reg_wdata[4];
                        slip_value    <= reg_wdata[12:8];
                    end
                    ADDR_ZCODE: begin
                        zcode_pu <= reg_wdata[6:0];
                        zcode_pd <= reg_wdata[14:8];
                    end
                    ADDR_DEEMPH: begin
                        deemph_short <= reg_wdata[3:0];
                        deemph_long  <= reg_wdata[7:4];
                    end
                    ADDR_TRIM: begin
                        trim0_reg    <= reg_wdata[5:0];
                        trim1_reg    <= reg_wdata[13:8];
                        trim_from_rx <= 1'b0;
                    end
                    default: ;
                endcase
            end

            // A restart drops both drivers and ck_en in the same cycle, so ck_en is never
            // high without the clock driver, and the RX half is reset by ck_en going low.
            if (write_ctrl && reg_wdata[0]) begin
                start_pending <= 1'b1;
                state         <= IDLE;
                drv_en        <= 1'b0;
                drv_en_clk    <= 1'b0;
                ck_en         <= 1'b0;
                ocal_req      <= 1'b0;
                train_req     <= 1'b0;
                link_up       <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        timer <= '0;
                        if (start_pending) begin
                            start_pending <= 1'b0;
                            zcal_finished <= 1'b0;
                            ocal_finished <= 1'b0;
                            zcal_failed   <= 1'b0;
                            ocal_failed   <= 1'b0;
                            timeout_phase <= PHASE_NONE;
                            if (cal_bypass) state <= CLOCK;
                            else            state <= ZCAL;
                        end
                    end

                    ZCAL: begin
                        if (zcal_done_sync) begin
                            zcode_pu    <= zcal_pu;
                            zcode_pd    <= zcal_pd;
                            zcal_finished <= 1'b1;
                            zcal_failed <= zcal_fail_pu | zcal_fail_pd;
                            timer       <= '0;
                            state       <= CLOCK;
                        end else if (zcal_expired) begin
                            zcode_pu      <= DEFAULT_PU;
                            zcode_pd      <= DEFAULT_PD;
                            zcal_finished <= 1'b1;
                            zcal_failed   <= 1'b1;
                            timeout_phase <= PHASE_ZCAL;
                            timer         <= '0;
                            state         <= CLOCK;
                        end
                    end

                    CLOCK: begin
                        drv_en_clk <= 1'b1;
                        if (!cdm_en) timer <= '0;
                        if (cdm_en && clock_waited) begin
                            ck_en <= 1'b1;
                            timer <= '0;
                            if (cal_bypass) begin
                                state <= TRAIN;
                            end else begin
                                ocal_req     <= 1'b1;
                                trim_from_rx <= 1'b1;
                                state        <= OCAL;
                            end
                        end
                    end

                    OCAL: begin
                        if (ocal_done_sync) begin
                            trim0_reg    <= rx_trim0;
                            trim1_reg    <= rx_trim1;
                            trim_from_rx <= 1'b0;
                            ocal_finished <= 1'b1;
                            ocal_failed  <= ocal_fail_sync;
                            ocal_req     <= 1'b0;
                            timer        <= '0;
                            state        <= TRAIN;
                        end else if (ocal_expired) begin
                            trim0_reg     <= '0;
                            trim1_reg     <= '0;
                            trim_from_rx  <= 1'b0;
                            ocal_finished <= 1'b1;
                            ocal_failed   <= 1'b1;
                            timeout_phase <= PHASE_OCAL;
                            ocal_req      <= 1'b0;
                            timer         <= '0;
                            state         <= TRAIN;
                        end
                    end

                    TRAIN: begin
                        drv_en <= 1'b1;
                        if (slip_override) begin
                            state   <= LINK;
                            link_up <= 1'b1;
                        end else begin
                            train_req <= 1'b1;
                            if (aligned_sync && train_req) begin
                                train_req <= 1'b0;
                                link_up   <= 1'b1;
                                state     <= LINK;
                            end else if (train_expired) begin
                                train_req     <= 1'b0;
                                timeout_phase <= PHASE_TRAIN;
                                state         <= HALT;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    assign cal_done = zcal_finished && ocal_finished;

    // ------------------------------------------------------------------
    // TX word and the 32:16 stage

    logic [31:0] tx_word;
    logic [31:0] prbs_history;
    logic        prbs_running;
    logic        prbs_running_sel;
    logic [15:0] tx_upper;

    wire send_prbs = state == LINK && prbs_en;

    always_ff @(posedge clk_word or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            tx_word          <= '0;
            prbs_history     <= '1;
            prbs_running     <= 1'b0;
            prbs_running_sel <= 1'b0;
            check_req        <= 1'b0;
        end else if (tx_word_en) begin
            prbs_running     <= send_prbs;
            prbs_running_sel <= prbs_sel;
            check_req        <= send_prbs && prbs_running && prbs_running_sel == prbs_sel;

            if (send_prbs && prbs_running && prbs_running_sel == prbs_sel) begin
                tx_word      <= prbs_next(prbs_history, prbs_sel);
                prbs_history <= prbs_next(prbs_history, prbs_sel);
            end else begin
                prbs_history <= '1;
                if (state == TRAIN)     tx_word <= MARKER;
                else if (state == LINK) tx_word <= send_prbs ? 32'hFFFF_FFFF : tx_data;
                else                    tx_word <= '0;
            end
        end
    end

    // the low half leaves at the edge after tx_word changes, the high half at the word edge
    always_ff @(posedge clk_word or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            txd      <= '0;
            tx_upper <= '0;
        end else if (tx_phase) begin
            txd      <= tx_word[15:0];
            tx_upper <= tx_word[31:16];
        end else begin
            txd <= tx_upper;
        end
    end

    // ------------------------------------------------------------------
    // static outputs

    always_ff @(posedge clk_word or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            zpu_en  <= '0;
            zpd_en  <= '0;
            dm_en   <= 1'b0;
            czpu_en <= '0;
            czpd_en <= '0;
            cdm_en  <= 1'b0;
            deemph  <= '0;
            term_en <= 1'b0;
            trim0   <= '0;
            trim1   <= '0;
        end else if (tx_word_en) begin
            zpu_en  <= drv_en ? zcode_pu : 7'd0;
            zpd_en  <= drv_en ? zcode_pd : 7'd0;
            dm_en   <= drv_en;
            czpu_en <= drv_en_clk ? zcode_pu : 7'd0;
            czpd_en <= drv_en_clk ? zcode_pd : 7'd0;
            cdm_en  <= drv_en_clk;
            deemph  <= mode_long ? deemph_long : deemph_short;
            term_en <= mode_long || state == OCAL;
            trim0   <= trim_from_rx ? rx_trim0 : trim0_reg;
            trim1   <= trim_from_rx ? rx_trim1 : trim1_reg;
        end
    end

    // ------------------------------------------------------------------
    // RX reset and word enable: ck_en arrives as a level and is the RX half's only reset

    logic rx_rst_n;
    logic rx_phase;

    bit_sync rx_reset (.clk(rclk_word), .rst_n(ck_en), .d(1'b1), .q(rx_rst_n));

    always_ff @(posedge rclk_word or negedge rx_rst_n) begin
        if (!rx_rst_n) rx_phase <= 1'b0;
        else           rx_phase <= ~rx_phase;
    end

    assign rx_word_en = !rx_phase;

    // ------------------------------------------------------------------
    // 16:32 stage: rxd is launched on the falling edge of rclk_word and taken on the rising one.
    // Sampler 0 makes the even bits and sampler 1 the odd ones. Their counts of ones for the
    // offset search are taken with the word, each half counted in the cycle after it arrives.

    logic [15:0] rxd_q;
    logic [15:0] rxd_older;
    logic [31:0] rx_word;
    logic [3:0]  older_even_ones;
    logic [3:0]  older_odd_ones;
    logic [4:0]  even_ones;
    logic [4:0]  odd_ones;

    function automatic logic [3:0] sampler_ones(input logic [15:0] bits, input logic odd);
        logic [3:0] sum;
        sum = '0;
        for (int i = 0; i < 8; i++) sum = sum + 4'(bits[2*i + int'(odd)]);
        return sum;
    endfunction

    always_ff @(posedge rclk_word or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            rxd_q           <= '0;
            rxd_older       <= '0;
            rx_word         <= '0;
            older_even_ones <= '0;
            older_odd_ones  <= '0;
            even_ones       <= '0;
            odd_ones        <= '0;
        end else begin
            rxd_q           <= rxd;
            rxd_older       <= rxd_q;
            older_even_ones <= sampler_ones(rxd_q, 1'b0);
            older_odd_ones  <= sampler_ones(rxd_q, 1'b1);
            if (rx_phase) begin
                rx_word   <= {rxd_q, rxd_older};
                even_ones <= 5'(older_even_ones) + 5'(sampler_ones(rxd_q, 1'b0));
                odd_ones  <= 5'(older_odd_ones) + 5'(sampler_ones(rxd_q, 1'b1));
            end
        end
    end

    // ------------------------------------------------------------------
    // crossings from the TX half

    logic       ocal_req_rx;
    logic       train_req_rx;
    logic       check_req_rx;
    logic       check_sel_rx;
    logic       err_req_rx;
    logic       slip_override_rx;
    logic [4:0] slip_value_rx;

    bit_sync #(.WIDTH(11)) from_tx (
        .clk(rclk_word), .rst_n(rx_rst_n),
        .d({ocal_req, train_req, check_req, prbs_sel, err_req, slip_override, slip_value}),
        .q({ocal_req_rx, train_req_rx, check_req_rx, check_sel_rx, err_req_rx,
            slip_override_rx, slip_value_rx}));

    // ------------------------------------------------------------------
    // offset calibration

    logic ocal_req_seen;
    logic search0_done;
    logic search1_done;
    logic search0_fail;
    logic search1_fail;

    always_ff @(posedge rclk_word or negedge rx_rst_n) begin
        if (!rx_rst_n)       ocal_req_seen <= 1'b0;
        else if (rx_word_en) ocal_req_seen <= ocal_req_rx;
    end

    wire ocal_start = ocal_req_rx && !ocal_req_seen;

    ocal_search #(.WIDTH(16), .VOTES(64), .SETTLE(OCAL_SETTLE), .LIMIT(OCAL_LIMIT)) search0 (
        .clk(rclk_word), .rst_n(rx_rst_n), .enable(rx_word_en), .start(ocal_start),
        .decision_ones(even_ones), .decision_valid(1'b1),
        .trim(rx_trim0), .busy(), .done(search0_done), .fail(search0_fail));

    ocal_search #(.WIDTH(16), .VOTES(64), .SETTLE(OCAL_SETTLE), .LIMIT(OCAL_LIMIT)) search1 (
        .clk(rclk_word), .rst_n(rx_rst_n), .enable(rx_word_en), .start(ocal_start),
        .decision_ones(odd_ones), .decision_valid(1'b1),
        .trim(rx_trim1), .busy(), .done(search1_done), .fail(search1_fail));

    always_ff @(posedge rclk_word or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            rx_ocal_done <= 1'b0;
            rx_ocal_fail <= 1'b0;
        end else if (rx_word_en) begin
            rx_ocal_done <= ocal_req_rx && ocal_req_seen && search0_done && search1_done;
            rx_ocal_fail <= search0_fail || search1_fail;
        end
    end

    // ------------------------------------------------------------------
    // word alignment: slip until the marker arrives unrotated in several words running

    logic [31:0] rx_word_prev;
    logic [31:0] aligned;
    logic [31:0] aligned_prev;
    logic [4:0]  slip_search;
    logic [2:0]  slip_wait;
    logic [2:0]  marker_count;
    logic        train_req_seen;

    wire [63:0] rx_window = {rx_word, rx_word_prev};
    assign rx_slip = slip_override_rx ? slip_value_rx : slip_search;

    always_ff @(posedge rclk_word or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            rx_word_prev   <= '0;
            aligned        <= '0;
            aligned_prev   <= '0;
            slip_search    <= '0;
            slip_wait      <= '0;
            marker_count   <= '0;
            rx_aligned     <= 1'b0;
            train_req_seen <= 1'b0;
        end else if (rx_word_en) begin
            rx_word_prev   <= rx_word;
            aligned        <= 32'(rx_window >> rx_slip);
            aligned_prev   <= aligned;
            train_req_seen <= train_req_rx;

            if (train_req_rx && !train_req_seen) begin
                rx_aligned   <= 1'b0;
                marker_count <= '0;
                slip_wait    <= '0;
            end else if (train_req_rx && !rx_aligned) begin
                // the new slip reaches aligned two cycles later
                if (slip_wait != 3'd3) begin
                    slip_wait <= slip_wait + 1'b1;
                end else if (aligned == MARKER) begin
                    marker_count <= marker_count + 1'b1;
                    if (marker_count == 3'd3) rx_aligned <= 1'b1;
                end else begin
                    marker_count <= '0;
                    slip_wait    <= '0;
                    slip_search  <= slip_search + 1'b1;
                end
            end
        end
    end

    assign rx_data = aligned;

    always_ff @(posedge rclk_word or negedge rx_rst_n) begin
        if (!rx_rst_n)       rx_valid <= 1'b0;
        else if (rx_word_en) rx_valid <= rx_aligned || slip_override_rx;
    end

    // ------------------------------------------------------------------
    // self-synchronising checker
    //
    // The count runs two words behind the checked word. The bits that differ from their
    // prediction are counted four at a time in the cycle after a word edge, those counts are
    // summed at the next word edge, and word_adder adds the sum to the count by the word edge
    // after that.

    logic [4:0]  check_skip;
    logic [15:0] rx_err_count;
    logic [15:0] err_next;
    logic        check_sel_prev;
    logic [2:0]  nibble_errors [8];
    logic [7:0]  nibble_zero;
    logic [5:0]  errors_in_word;
    logic [5:0]  word_errors;

    // the polynomial of the word before, which the skip below covers when it changes
    wire [31:0] check_errors = aligned ^ prbs_expected({aligned, aligned_prev}, check_sel_prev);
    wire        checking     = check_req_rx && check_skip == 5'(CHECK_SKIP);

    always_ff @(posedge rclk_word or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            for (int i = 0; i < 8; i++) nibble_errors[i] <= '0;
            nibble_zero <= '0;
        end else begin
            for (int i = 0; i < 8; i++) begin
                nibble_errors[i] <= popcount4(check_errors[4*i +: 4]);
                nibble_zero[i]   <= aligned[4*i +: 4] == 4'd0;
            end
        end
    end

    // An all-zero word is never PRBS, so it counts as an error and a dead receiver shows up.
    always_comb begin
        errors_in_word = 6'(&nibble_zero);
        for (int i = 0; i < 8; i++) errors_in_word = errors_in_word + 6'(nibble_errors[i]);
    end

    word_adder #(.WIDTH(16), .ADDEND(6)) count_adder (
        .clk(rclk_word), .rst_n(rx_rst_n), .a(rx_err_count), .b(word_errors), .sum(err_next));

    always_ff @(posedge rclk_word or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            check_skip      <= '0;
            check_sel_prev  <= 1'b0;
            word_errors     <= '0;
            rx_err_count    <= '0;
            rx_err_snapshot <= '0;
            rx_err_ack      <= 1'b0;
        end else if (rx_word_en) begin
            check_sel_prev <= check_sel_rx;
            if (!check_req_rx || check_sel_rx != check_sel_prev)
                check_skip <= '0;
            else if (check_skip != 5'(CHECK_SKIP))
                check_skip <= check_skip + 1'b1;

            word_errors <= checking ? errors_in_word : 6'd0;

            if (err_req_rx && !rx_err_ack) begin
                rx_err_snapshot <= rx_err_count;
                rx_err_count    <= 16'(word_errors);
                rx_err_ack      <= 1'b1;
            end else begin
                rx_err_count <= err_next;
                if (!err_req_rx) rx_err_ack <= 1'b0;
            end
        end
    end

endmodule
