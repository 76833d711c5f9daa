// Saturating sum a + b for the enabled word logic, spread over the two clock cycles of a word.
//
// The operands change only at enabled edges, so the chunk sums are registered on the clock edge
// between them, and the carry is selected through the chunks in the cycle that ends at the next
// enabled edge. Each path then fits one clock cycle, with no multicycle constraint. sum is valid
// only in a cycle that follows a cycle in which a and b already held their present values.
module word_adder #(
    parameter int WIDTH  = 32,
    parameter int ADDEND = 16,
    parameter int CHUNK  = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [WIDTH-1:0]  a,
    input  logic [ADDEND-1:0] b,
    output logic [WIDTH-1:0]  sum
);

    localparam int CHUNKS = WIDTH / CHUNK;

    wire [WIDTH-1:0] addend = WIDTH'(b);
    wire [WIDTH-1:0] partial;
    wire [CHUNKS:0]  carry;

    assign carry[0] = 1'b0;

    // Each chunk keeps its sum with a carry in of 0 and of 1. The lowest chunk never takes a
    // carry, and a chunk above the addend needs only the second sum.
    for (genvar i = 0; i < CHUNKS; i++) begin : chunks
        wire [CHUNK-1:0] a_part = a[i*CHUNK +: CHUNK];
        wire [CHUNK-1:0] b_part = addend[i*CHUNK +: CHUNK];
        logic [CHUNK:0]  plain;
        logic [CHUNK:0]  plus_one;

        if (i * CHUNK < ADDEND) begin : plain_sum
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) plain <= '0;
                else        plain <= {1'b0, a_part} + {1'b0, b_part};
            end
        end else begin : no_addend
            assign plain = {1'b0, a_part};
        end

        if (i > 0) begin : carry_sum
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) plus_one <= '0;
                else        plus_one <= {1'b0, a_part} + {1'b0, b_part} + 1'b1;
            end
        end else begin : no_carry
            assign plus_one = '0;
        end

        assign partial[i*CHUNK +: CHUNK] = carry[i] ? plus_one[CHUNK-1:0] : plain[CHUNK-1:0];
        assign carry[i+1]                = carry[i] ? plus_one[CHUNK] : plain[CHUNK];
    end

    assign sum = carry[CHUNKS] ? '1 : partial;

endmodule
