// Bench stand-in for the lane model: ideal channel, fixed latency, offset-only samplers.
`timescale 1ps / 1fs

module lane_model #(
  parameter int SEED = 1
) (
  input  logic        ck4g,
  input  logic [15:0] txd,
  output logic        clk_word,

  input  logic [6:0]  zpu_en,
  input  logic [6:0]  zpd_en,
  input  logic        dm_en,
  input  logic [6:0]  czpu_en,
  input  logic [6:0]  czpd_en,
  input  logic        cdm_en,
  input  logic [3:0]  deemph,
  input  logic        term_en,
  input  logic        ck_en,
  input  logic [5:0]  trim0,
  input  logic [5:0]  trim1,

  output logic [15:0] rxd,
  output logic        rclk_word,

  input  logic        channel_long,
  input  logic [2:0]  rx_div_start,
  input  real         offset0_mv,
  input  real         offset1_mv,

  output logic [31:0] assertion_failures
);

  localparam int HISTORY = 1024;
  localparam int LATENCY_BITS = 70;
  localparam real TRIM_STEP_MV = 1.8;
  localparam real BUILT_IN_MV[2] = '{7.3, -11.6};

  bit sent[HISTORY];
  longint bits_sent = 0;
  longint next_bit = -1;
  int divider = -1;
  int tx_phase = 0;
  int failures = 0;
  int unsigned noise_state = 32'h1234_5678 ^ SEED;

  assign assertion_failures = failures;

  initial begin
    clk_word = 0;
    rclk_word = 0;
    rxd = 0;
  end

  function automatic real noise_mv();
    noise_state = noise_state * 32'd1664525 + 32'd1013904223;
    return ((real'(noise_state) / 4294967296.0) - 0.5) * 2.0;
  endfunction

  function automatic real trim_mv(logic [5:0] code);
    return (code[5] ? -1.0 : 1.0) * TRIM_STEP_MV * real'(code[4:0]);
  endfunction

  function automatic bit decide(longint n);
    int s;
    real v;
    s = int'(n % 2);
    v = (s ? offset1_mv : offset0_mv) + BUILT_IN_MV[s] + trim_mv(s ? trim1 : trim0) + noise_mv();
    if (dm_en && zpu_en != 0 && zpd_en != 0) v += sent[n % HISTORY] ? 150.0 : -150.0;
    return v > 0.0;
  endfunction

  always @(posedge ck4g) begin
    tx_phase = (tx_phase + 1) % 4;
    if (tx_phase == 0) begin
      clk_word <= 1;
      for (int k = 0; k < 16; k++) sent[(bits_sent + k) % HISTORY] = txd[k];
      bits_sent += 16;
    end
    if (tx_phase == 2) clk_word <= 0;

    if (ck_en && (czpu_en == 0 || czpd_en == 0 || !cdm_en)) begin
      failures++;
      $display("STAND-IN ASSERTION %m at %0t ps: ck_en high while the clock driver is off", $time);
    end
    if (term_en && !channel_long && (dm_en || zpu_en != 0 || zpd_en != 0)) begin
      failures++;
      $display("STAND-IN ASSERTION %m at %0t ps: termination on in short mode with the data driver on", $time);
    end
  end

  // receive word clock: ck4g divided by four, from the divider's start state, only while the clock runs
  always @(posedge ck4g or negedge ck4g) begin
    if (ck_en && czpu_en != 0 && czpd_en != 0 && cdm_en) begin
      if (divider < 0) begin
        divider = rx_div_start;
        next_bit = bits_sent - LATENCY_BITS + 2 * rx_div_start;
        if (next_bit < 0) next_bit = 0;
      end
      divider = (divider + 1) % 8;
      if (divider == 0) rclk_word <= 1;
      if (divider == 4) begin
        rclk_word <= 0;
        for (int k = 0; k < 16; k++) rxd[k] <= decide(next_bit + k);
        next_bit += 16;
      end
    end else begin
      divider = -1;
      rclk_word <= 0;
    end
  end

endmodule
