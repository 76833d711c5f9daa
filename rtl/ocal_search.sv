// Sampler offset search for one trim DAC.
//
// A start pulse runs a successive approximation over the signed trim range -31..+31, each
// step taking the majority of VOTES decisions at zero input. The two codes around the crossing
// are then measured again and the one nearer to an even split is kept. The codes one further
// out on each side must show the decision changing, by at least half of the votes; a result
// without that change, at an end of the range or beyond LIMIT raises fail and leaves the trim
// at zero.
module ocal_search #(
    parameter int WIDTH  = 1,
    parameter int VOTES  = 64,
    parameter int SETTLE = 0,
    parameter int LIMIT  = 28
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] decision,
    input  logic             decision_valid,
    output logic [5:0]       trim,
    output logic             busy,
    output logic             done,
    output logic             fail
);

    localparam int COUNT_BITS  = $clog2(VOTES + WIDTH + 1);
    localparam int SETTLE_BITS = $clog2(SETTLE + 2);

    // steps 0 to 5 try one bit each, then the codes around the crossing are measured
    localparam logic [3:0] BELOW = 4'd6;
    localparam logic [3:0] LOW   = 4'd7;
    localparam logic [3:0] HIGH  = 4'd8;
    localparam logic [3:0] ABOVE = 4'd9;

    typedef enum logic [2:0] {IDLE, APPLY, SETTLING, COUNTING, FINISHED} state_t;

    state_t                 state;
    logic [3:0]             step;
    logic [5:0]             approx;
    logic signed [6:0]      trial;
    logic signed [6:0]      low_code;
    logic [COUNT_BITS-1:0]  total;
    logic [COUNT_BITS-1:0]  ones;
    logic [COUNT_BITS-1:0]  ones_below;
    logic [COUNT_BITS-1:0]  ones_low;
    logic [COUNT_BITS-1:0]  ones_high;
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

    function automatic logic [COUNT_BITS-1:0] popcount(input logic [WIDTH-1:0] bits);
        logic [COUNT_BITS-1:0] sum;
        sum = '0;
        for (int i = 0; i < WIDTH; i++) sum = sum + COUNT_BITS'(bits[i]);
        return sum;
    endfunction

    function automatic logic [COUNT_BITS:0] distance_from_half(input logic [COUNT_BITS-1:0] count,
                                                              input logic [COUNT_BITS-1:0] all);
        logic signed [COUNT_BITS+1:0] twice;
        twice = $signed({1'b0, count, 1'b0}) - $signed({2'b0, all});
        return twice[COUNT_BITS+1] ? (COUNT_BITS+1)'(-twice) : (COUNT_BITS+1)'(twice);
    endfunction

    always_comb begin
        case (step)
            BELOW:   trial = clamp(low_code - 7'sd1);
            LOW:     trial = low_code;
            HIGH:    trial = clamp(low_code + 7'sd1);
            ABOVE:   trial = clamp(low_code + 7'sd2);
            default: trial = $signed({1'b0, approx | (6'd32 >> step)}) - 7'sd32;
        endcase
    end

    wire majority_high = {ones, 1'b0} > {1'b0, total};

    logic [5:0]        last;
    logic signed [6:0] best;
    logic              changes;

    always_comb begin
        last = majority_high ? approx : (approx | 6'd1);
        if (distance_from_half(ones_high, total) < distance_from_half(ones_low, total))
            best = low_code + 7'sd1;
        else
            best = low_code;
        changes = {1'b0, ones} >= {1'b0, ones_below} + (COUNT_BITS+1)'(VOTES / 2);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            step         <= '0;
            approx       <= '0;
            low_code     <= '0;
            total        <= '0;
            ones         <= '0;
            ones_below   <= '0;
            ones_low     <= '0;
            ones_high    <= '0;
            settle_count <= '0;
            trim         <= '0;
            busy         <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else if (start) begin
            state        <= APPLY;
            step         <= '0;
            approx       <= '0;
            settle_count <= '0;
            total        <= '0;
            ones         <= '0;
            trim         <= '0;
            busy         <= 1'b1;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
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
                            ones  <= popcount(decision);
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

                        case (step)
                            BELOW: ones_below <= ones;
                            LOW:   ones_low   <= ones;
                            HIGH:  ones_high  <= ones;

                            ABOVE: begin
                                state <= FINISHED;
                                if (!changes || best > 7'(LIMIT) || best < -7'(LIMIT))
                                    fail <= 1'b1;
                                else
                                    trim <= sign_magnitude(best);
                            end

                            default: begin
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
                        endcase
                    end else if (decision_valid) begin
                        total <= total + COUNT_BITS'(WIDTH);
                        ones  <= ones + popcount(decision);
                    end
                end

                FINISHED: begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    if (fail) trim <= '0;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
