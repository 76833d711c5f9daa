// Impedance calibration engine, one for the bundle.
//
// After reset (or a start pulse) the pull-up replica is searched against Rref and then the
// pull-down replica against the calibrated pull-up. Each search is a successive approximation
// in half units on the majority of STROBES comparisons a step, run once with the comparator
// straight and once swapped. The two results are summed and rounded to a whole code only when
// the code is sent, and the pull-up replica keeps their half-unit mean during the pull-down
// search. A phase that fails loads its default code and raises its fail bit. The engine runs on
// the 1 GHz clk_word and steps at every second edge through an enable from its own divide-by-2,
// so its timing does not depend on any one lane.
module zcal_engine #(
    parameter int SETTLE     = 16,
    parameter int STROBE     = 2,
    parameter int STROBES    = 8,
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

    localparam int TIMER_BITS = $clog2(SETTLE + 2 * STROBE + 2);
    localparam int COUNT_BITS = $clog2(STROBES + 1);

    // steps 0 to 7 try one bit each; 8 and 9 measure one half unit below and two above the result
    localparam logic [3:0] BELOW = 4'd8;
    localparam logic [3:0] ABOVE = 4'd9;

    typedef enum logic [2:0] {SETTLING, STROBING, DECIDE, FINISH_RUN, FINISHED} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [COUNT_BITS-1:0] strobes;
    logic [COUNT_BITS-1:0] strong_count;
    logic [COUNT_BITS-1:0] strong_below;
    logic [3:0]            step;
    logic [7:0]            approx;
    logic [7:0]            trial;
    logic [8:0]            sum;
    logic [8:0]            pu_sum;
    logic                  run_fail;
    logic                  phase_fail;
    logic                  too_strong;

    always_comb begin
        case (step)
            BELOW:   trial = approx - 8'd1;
            ABOVE:   trial = approx + 8'd2;
            default: trial = approx | (8'd128 >> step);
        endcase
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

    // zcal_out is high for a replica node above the reference in both swap states. A high
    // node means a strong pull-up but a weak pull-down.
    assign too_strong = zcal_out ^ zcal_sel;

    logic [7:0]            last;
    logic [8:0]            total;
    logic                  failed;
    logic                  majority_strong;
    logic [COUNT_BITS-1:0] strong_next;

    always_comb begin
        majority_strong = {strong_count, 1'b0} > (COUNT_BITS+1)'(STROBES);
        last   = majority_strong ? approx : trial;
        failed = phase_fail | run_fail;
        strong_next = strong_count + COUNT_BITS'(too_strong);
    end

    // reset release and step enable

    logic engine_rst_n;
    logic phase;

    bit_sync engine_reset (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(engine_rst_n));

    always_ff @(posedge clk or negedge engine_rst_n) begin
        if (!engine_rst_n) phase <= 1'b0;
        else               phase <= ~phase;
    end

    wire enable = !phase;

    // Registered in the cycle between steps, when sum and approx already hold, so that the sum
    // and the rounding that follows it do not share one cycle.
    always_ff @(posedge clk or negedge engine_rst_n) begin
        if (!engine_rst_n) total <= '0;
        else               total <= sum + {1'b0, approx};
    end

    // replica drive
    always_comb begin
        if (!zcal_sel) begin
            {pu_code, pu_half} = trial;
            {pd_code, pd_half} = 8'd0;
        end else begin
            {pd_code, pd_half} = trial;
            {pu_code, pu_half} = 8'((pu_sum + 9'd1) >> 1);
        end
    end

    always_ff @(posedge clk or negedge engine_rst_n) begin
        if (!engine_rst_n) begin
            state        <= SETTLING;
            timer        <= '0;
            strobes      <= '0;
            strong_count <= '0;
            strong_below <= '0;
            step         <= '0;
            approx       <= '0;
            sum          <= '0;
            pu_sum       <= '0;
            run_fail     <= 1'b0;
            phase_fail   <= 1'b0;
            zcal_sel     <= 1'b0;
            zcal_swap    <= 1'b0;
            zcal_clk     <= 1'b0;
            zpu_code     <= 7'(DEFAULT_PU);
            zpd_code     <= 7'(DEFAULT_PD);
            done         <= 1'b0;
            fail_pu      <= 1'b0;
            fail_pd      <= 1'b0;
        end else if (enable && start) begin
            state        <= SETTLING;
            timer        <= '0;
            strobes      <= '0;
            strong_count <= '0;
            step         <= '0;
            approx       <= '0;
            sum          <= '0;
            run_fail     <= 1'b0;
            phase_fail   <= 1'b0;
            zcal_sel     <= 1'b0;
            zcal_swap    <= 1'b0;
            zcal_clk     <= 1'b0;
            done         <= 1'b0;
            fail_pu      <= 1'b0;
            fail_pd      <= 1'b0;
        end else if (enable) begin
            case (state)
                SETTLING: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(SETTLE - 1)) begin
                        timer        <= '0;
                        strobes      <= '0;
                        strong_count <= '0;
                        zcal_clk     <= 1'b1;
                        state        <= STROBING;
                    end
                end

                // zcal_clk is high for STROBE cycles and low for STROBE cycles; the output is
                // taken on the last high cycle
                STROBING: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(STROBE - 1)) begin
                        zcal_clk     <= 1'b0;
                        strong_count <= strong_next;
                    end
                    if (timer == TIMER_BITS'(2 * STROBE - 1)) begin
                        timer   <= '0;
                        strobes <= strobes + 1'b1;
                        if (strobes == COUNT_BITS'(STROBES - 1)) state <= DECIDE;
                        else                                     zcal_clk <= 1'b1;
                    end
                end

                DECIDE: begin
                    state <= SETTLING;
                    step  <= step + 1'b1;

                    case (step)
                        BELOW: strong_below <= strong_count;

                        // the decision must change by at least half of the strobes across the span
                        ABOVE: begin
                            if ({1'b0, strong_count} < {1'b0, strong_below} + (COUNT_BITS+1)'(STROBES / 2))
                                run_fail <= 1'b1;
                            state <= FINISH_RUN;
                        end

                        default: begin
                            if (!majority_strong) approx <= trial;
                            if (step == 4'd7 && (last < 8'd1 || last > 8'd253)) begin
                                run_fail <= 1'b1;
                                state    <= FINISH_RUN;
                            end
                        end
                    endcase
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
                                // a pull-down searched against an uncalibrated pull-up means nothing
                                fail_pu  <= 1'b1;
                                fail_pd  <= 1'b1;
                                zpu_code <= 7'(DEFAULT_PU);
                                zpd_code <= 7'(DEFAULT_PD);
                                zcal_sel <= 1'b0;
                                state    <= FINISHED;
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
