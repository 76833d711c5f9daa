// Bench stand-in for the impedance replica, its comparator and Rref.
`timescale 1ps / 1fs

module zcal_replica_model #(
  parameter int SEED = 1
) (
  input  logic [6:0] pu_code,
  input  logic       pu_half,
  input  logic [6:0] pd_code,
  input  logic       pd_half,
  input  logic       zcal_sel,
  input  logic       zcal_swap,
  input  logic       zcal_clk,
  output logic       zcal_out,
  input  real        rref_ohm,
  output logic [31:0] assertion_failures
);

  localparam real UNIT_PU_OHM = 3615.0;
  localparam real UNIT_PD_OHM = 3540.0;
  localparam real OFFSET_MV = 1.5;

  assign assertion_failures = 0;
  initial zcal_out = 0;

  function automatic real leg_ohm(real unit, logic [6:0] code, logic half);
    return 4.0 * unit / (15.0 + real'(code) + (half ? 0.5 : 0.0));
  endfunction

  always @(posedge zcal_clk) begin
    real r_pu, r_pd, difference;
    r_pu = leg_ohm(UNIT_PU_OHM, pu_code, pu_half);
    r_pd = leg_ohm(UNIT_PD_OHM, pd_code, pd_half);
    if (!zcal_sel) difference = 0.7 * (rref_ohm / (rref_ohm + r_pu) - 0.5);
    else           difference = 0.7 * (0.5 - r_pd / (r_pu + r_pd));
    if (zcal_swap) difference = -difference;
    zcal_out <= 1.0e3 * difference + OFFSET_MV > 0.0;
  end

endmodule
