// Sampler offset search for one trim DAC.
//
// A start pulse runs a successive approximation over the signed trim range -31..+31, each
// step taking the majority of VOTES decisions at zero input. Six codes around the crossing it
// found are then measured again, nearest first, and the one whose count of ones is nearest to
// half of the votes is kept. The decision must rise by at least half of the votes from the
// lower three codes to the upper three; a result without that rise, at an end of the range or
// beyond LIMIT raises fail and leaves the trim at zero. The search advances only at clock edges
// that end an enable cycle, and enable must stay low for at least one cycle between them: the
// trial code and its distance from half of the votes are registered in that cycle.
module ocal_search #(
    parameter int WIDTH  = 1,
    parameter int VOTES  = 64,
    parameter int SETTLE = 0,
    parameter int LIMIT  = 28
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic                        enable,
    input  logic                        start,
    input  logic [$clog2(WIDTH+1)-1:0]  decision_ones,
    input  logic                        decision_valid,
    output logic [5:0]                  trim,
    output logic                        busy,
    output logic                        done,
    output logic                        fail
);

    localparam int COUNT_BITS  = $clog2(VOTES + WIDTH + 1);
    localparam int SETTLE_BITS = $clog2(SETTLE + 2);

    // steps 0 to 5 try one bit each, steps 6 to 11 the codes around the crossing
    localparam logic [3:0] FIRST_LOCAL = 4'd6;
    localparam logic [3:0] LAST_LOCAL  = 4'd11;

    typedef enum logic [2:0] {IDLE, APPLY, SETTLING, COUNTING, FINISHED} state_t;

    state_t                 state;
    logic [3:0]             step;
    logic [5:0]             approx;
    logic signed [6:0]      low_code;
    logic [COUNT_BITS-1:0]  total;
    logic [COUNT_BITS-1:0]  ones;
    logic signed [6:0]      best;
    logic [COUNT_BITS:0]    best_distance;
    logic [COUNT_BITS-1:0]  lower_min;
    logic [COUNT_BITS-1:0]  upper_max;
    logic [SETTLE_BITS-1:0] settle_count;

    function automatic logic [5:0] sign_magnitude(input logic signed [6:0] value);
        logic signed [6:0] magnitude;
        magnitude = value[6] ? -value : value;
        return {value[6], magnitude[4:0]};
    endfunction

    function automatic logic signed [6:0] clamp(input logic signed [6:0] value);
        if (value > 7'sd31)  return 7'sd31;
        if (value < -7'sd31) return -7'sd31;
        return value;
    endfunction

    function automatic logic [COUNT_BITS:0] distance_from_half(input logic [COUNT_BITS-1:0] count,
                                                              input logic [COUNT_BITS-1:0] all);
        logic signed [COUNT_BITS+1:0] twice;
        twice = $signed({1'b0, count, 1'b0}) - $signed({2'b0, all});
        return twice[COUNT_BITS+1] ? (COUNT_BITS+1)'(-twice) : (COUNT_BITS+1)'(twice);
    endfunction

    // Local codes go outward from the pair 0, +1, -1, +2, -2, +3 about the lower code, mirrored
    // for a negative pair. An earlier code wins a tie, so a unanimous pair keeps the code of
    // smaller magnitude, which has fewer trim legs on and drifts least with temperature.
    logic [2:0]        local_index;
    logic signed [6:0] outward;
    logic signed [6:0] next_trial;

    always_comb begin
        local_index = 3'(step - FIRST_LOCAL);
        outward     = local_index[0] ? 7'(local_index / 2 + 1) : -7'(local_index / 2);
        if (step >= FIRST_LOCAL)
            next_trial = clamp(low_code[6] ? low_code + 7'sd1 - outward : low_code + outward);
        else
            next_trial = $signed({1'b0, approx | (6'd32 >> step)}) - 7'sd32;
    end

    // Registered in the cycle between enabled edges, when step, approx, low_code, ones and total
    // already hold, so that the clamp and the distance need no cycle of their own.
    logic signed [6:0]   trial;
    logic [COUNT_BITS:0] distance;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial    <= '0;
            distance <= '0;
        end else begin
            trial    <= next_trial;
            distance <= distance_from_half(ones, total);
        end
    end

    wire majority_high = {ones, 1'b0} > {1'b0, total};

    logic [5:0] last;
    logic       rises;

    always_comb begin
        last  = majority_high ? approx : (approx | 6'd1);
        rises = {1'b0, upper_max} >= {1'b0, lower_min} + (COUNT_BITS+1)'(VOTES / 2);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            step          <= '0;
            approx        <= '0;
            low_code      <= '0;
            total         <= '0;
            ones          <= '0;
            best          <= '0;
            best_distance <= '1;
            lower_min     <= '1;
            upper_max     <= '0;
            settle_count  <= '0;
            trim          <= '0;
            busy          <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
        end else if (enable && start) begin
            state         <= APPLY;
            step          <= '0;
            approx        <= '0;
            settle_count  <= '0;
            total         <= '0;
            ones          <= '0;
            best_distance <= '1;
            lower_min     <= '1;
            upper_max     <= '0;
            trim          <= '0;
            busy          <= 1'b1;
            done          <= 1'b0;
            fail          <= 1'b0;
        end else if (enable) begin
            case (state)
                APPLY: begin
                    trim  <= sign_magnitude(trial);
                    state <= SETTLING;
                end

                SETTLING: begin
                    if (decision_valid) begin
                        if (settle_count >= SETTLE_BITS'(SETTLE)) begin
                            state <= COUNTING;
                            total <= COUNT_BITS'(WIDTH);
                            ones  <= COUNT_BITS'(decision_ones);
                        end else begin
                            settle_count <= settle_count + 1'b1;
                        end
                    end
                end

                COUNTING: begin
                    if (total >= COUNT_BITS'(VOTES)) begin
                        state        <= APPLY;
                        settle_count <= '0;
                        step         <= step + 1'b1;

                        if (step >= FIRST_LOCAL) begin
                            if (distance < best_distance) begin
                                best          <= trial;
                                best_distance <= distance;
                            end
                            if (trial <= low_code && ones < lower_min) lower_min <= ones;
                            if (trial > low_code && ones > upper_max)  upper_max <= ones;
                            if (step == LAST_LOCAL) state <= FINISHED;
                        end else begin
                            if (!majority_high) approx <= approx | (6'd32 >> step);

                            // 0 or 63 after the last bit: no crossing inside the range
                            if (step == 4'd5) begin
                                low_code <= $signed({1'b0, last}) - 7'sd32;
                                if (last == 6'd0 || last == 6'd63) begin
                                    state <= FINISHED;
                                    fail  <= 1'b1;
                                end
                            end
                        end
                    end else if (decision_valid) begin
                        total <= total + COUNT_BITS'(WIDTH);
                        ones  <= ones + COUNT_BITS'(decision_ones);
                    end
                end

                FINISHED: begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    if (!fail && rises && best <= 7'(LIMIT) && best >= -7'(LIMIT)) begin
                        trim <= sign_magnitude(best);
                    end else begin
                        fail <= 1'b1;
                        trim <= '0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
