// Impedance calibration engine, one for the bundle.
//
// After reset (or a start pulse) the pull-up replica is searched against Rref and then the
// pull-down replica against the calibrated pull-up. Each search is a successive approximation
// in half units, run once with the comparator straight and once swapped, and checked at its
// result and the next half unit. The two results are summed and rounded to a whole code only
// when the code is sent, so the pull-up replica keeps its half-unit mean during the pull-down
// search. A phase that fails loads its default code and raises its fail bit.
module zcal_engine #(
    parameter int SETTLE     = 16,
    parameter int STROBE     = 4,
    parameter int CODE_MIN   = 24,
    parameter int CODE_MAX   = 120,
    parameter int DEFAULT_PU = 57,
    parameter int DEFAULT_PD = 57
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,

    // replica and comparator
    output logic [6:0] pu_code,
    output logic       pu_half,
    output logic [6:0] pd_code,
    output logic       pd_half,
    output logic       zcal_sel,
    output logic       zcal_swap,
    output logic       zcal_clk,
    input  logic       zcal_out,

    // broadcast to every lane
    output logic [6:0] zpu_code,
    output logic [6:0] zpd_code,
    output logic       done,
    output logic       fail_pu,
    output logic       fail_pd
);

    localparam int TIMER_BITS = $clog2(SETTLE + STROBE + 2);

    typedef enum logic [2:0] {IDLE, SETTLING, STROBING, DECIDE, FINISH_RUN, FINISHED} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [3:0]            step;
    logic [7:0]            approx;
    logic [7:0]            trial;
    logic [8:0]            sum;
    logic [8:0]            pu_sum;
    logic                  run_fail;
    logic                  phase_fail;
    logic                  too_strong;

    // steps 0 to 7 try one bit each, 8 and 9 measure the result and the next half unit
    always_comb begin
        if (step < 4'd8)
            trial = approx | (8'd128 >> step);
        else if (step == 4'd8)
            trial = approx;
        else
            trial = approx + 8'd1;
    end

    // rounded once: the mean of two half-unit results, plus half a step for the truncation
    function automatic logic [6:0] sent_code(input logic [8:0] total);
        logic [9:0] rounded;
        rounded = ({1'b0, total} + 10'd3) >> 2;
        return (rounded > 10'd127) ? 7'd127 : rounded[6:0];
    endfunction

    function automatic logic plausible(input logic [6:0] code);
        return code >= 7'(CODE_MIN) && code <= 7'(CODE_MAX);
    endfunction

    assign too_strong = zcal_out ^ zcal_swap;

    logic [7:0] last;
    logic [8:0] total;
    logic       failed;

    always_comb begin
        last   = too_strong ? approx : trial;
        total  = sum + {1'b0, approx};
        failed = phase_fail | run_fail;
    end

    // replica drive
    always_comb begin
        if (!zcal_sel) begin
            {pu_code, pu_half} = trial;
            {pd_code, pd_half} = 8'd0;
        end else begin
            {pd_code, pd_half} = trial;
            if (fail_pu)
                {pu_code, pu_half} = {7'(DEFAULT_PU), 1'b0};
            else
                {pu_code, pu_half} = 8'((pu_sum + 9'd1) >> 1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= SETTLING;
            timer      <= '0;
            step       <= '0;
            approx     <= '0;
            sum        <= '0;
            pu_sum     <= '0;
            run_fail   <= 1'b0;
            phase_fail <= 1'b0;
            zcal_sel   <= 1'b0;
            zcal_swap  <= 1'b0;
            zcal_clk   <= 1'b0;
            zpu_code   <= 7'(DEFAULT_PU);
            zpd_code   <= 7'(DEFAULT_PD);
            done       <= 1'b0;
            fail_pu    <= 1'b0;
            fail_pd    <= 1'b0;
        end else if (start) begin
            state      <= SETTLING;
            timer      <= '0;
            step       <= '0;
            approx     <= '0;
            sum        <= '0;
            run_fail   <= 1'b0;
            phase_fail <= 1'b0;
            zcal_sel   <= 1'b0;
            zcal_swap  <= 1'b0;
            zcal_clk   <= 1'b0;
            done       <= 1'b0;
            fail_pu    <= 1'b0;
            fail_pd    <= 1'b0;
        end else begin
            case (state)
                SETTLING: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(SETTLE - 1)) begin
                        timer    <= '0;
                        zcal_clk <= 1'b1;
                        state    <= STROBING;
                    end
                end

                STROBING: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(STROBE - 1)) begin
                        timer <= '0;
                        state <= DECIDE;
                    end
                end

                DECIDE: begin
                    zcal_clk <= 1'b0;
                    state    <= SETTLING;
                    step     <= step + 1'b1;

                    if (step < 4'd8) begin
                        if (!too_strong) approx <= trial;
                        if (step == 4'd7) begin
                            if (last == 8'd0 || last == 8'd255) begin
                                run_fail <= 1'b1;
                                state    <= FINISH_RUN;
                            end
                        end
                    end else if (step == 4'd8) begin
                        if (too_strong) run_fail <= 1'b1;
                    end else begin
                        if (!too_strong) run_fail <= 1'b1;
                        state <= FINISH_RUN;
                    end
                end

                FINISH_RUN: begin
                    step     <= '0;
                    approx   <= '0;
                    run_fail <= 1'b0;
                    state    <= SETTLING;

                    if (!zcal_swap) begin
                        sum        <= total;
                        phase_fail <= failed;
                        zcal_swap  <= 1'b1;
                    end else begin
                        sum        <= '0;
                        phase_fail <= 1'b0;
                        zcal_swap  <= 1'b0;
                        if (!zcal_sel) begin
                            pu_sum   <= total;
                            zcal_sel <= 1'b1;
                            if (failed || !plausible(sent_code(total))) begin
                                fail_pu  <= 1'b1;
                                zpu_code <= 7'(DEFAULT_PU);
                            end else begin
                                zpu_code <= sent_code(total);
                            end
                        end else begin
                            state    <= FINISHED;
                            zcal_sel <= 1'b0;
                            if (failed || !plausible(sent_code(total))) begin
                                fail_pd  <= 1'b1;
                                zpd_code <= 7'(DEFAULT_PD);
                            end else begin
                                zpd_code <= sent_code(total);
                            end
                        end
                    end
                end

                FINISHED: done <= 1'b1;

                default: state <= FINISHED;
            endcase
        end
    end

endmodule
