// Real-number model of the bundle's impedance replica, its comparator and Rref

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

  // bench knob: the reference resistor, 1e9 for open and 0 for shorted
  input  real        rref_ohm,

  output logic [31:0] assertion_failures
);

  real vdd, g0_pu, gunit_pu, half_pu, g0_pd, gunit_pd, half_pd, offset_mv, noise_mv;
  int failures = 0;
  int unsigned noise_state;

  assign assertion_failures = failures;

  initial begin
    model_params::load();
    vdd = model_params::get("vdd_v");
    g0_pu = model_params::get("rep_g0_pu_ms");
    gunit_pu = model_params::get("rep_gunit_pu_ms");
    half_pu = model_params::get("rep_half_pu_ms");
    g0_pd = model_params::get("rep_g0_pd_ms");
    gunit_pd = model_params::get("rep_gunit_pd_ms");
    half_pd = model_params::get("rep_half_pd_ms");
    offset_mv = model_params::get("zcomp_offset_mv");
    noise_mv = model_params::get("zcomp_noise_mv");
    noise_state = 32'h2545f491 ^ SEED;
    zcal_out = 0;
  end

  final if (failures != 0) $display("MODEL ASSERTION %m: %0d failures", failures);

  function automatic real gaussian();
    real sum = 0.0;
    for (int k = 0; k < 12; k++) begin
      noise_state = noise_state * 32'd1664525 + 32'd1013904223;
      sum += (real'(noise_state) + 0.5) / 4294967296.0;
    end
    return sum - 6.0;
  endfunction

  // replica banks: conductance in a line with the code, plus the half unit
  function automatic real bank_ohm(real g0, real gunit, real half, logic [6:0] code, logic half_on);
    real units;
    units = {25'b0, code};
    return 1.0e3 / (g0 + gunit * units + (half_on ? half : 0.0));
  endfunction

  always @(posedge zcal_clk) begin
    real r_pu, r_pd, node, difference;
    if ($isunknown({pu_code, pu_half, pd_code, pd_half, zcal_sel, zcal_swap})) begin
      failures++;
      $display("MODEL ASSERTION %m at %0t ps: replica code or select unknown", $time);
    end
    if (rref_ohm < 0.0) begin
      failures++;
      $display("MODEL ASSERTION %m at %0t ps: negative Rref", $time);
    end
    r_pu = bank_ohm(g0_pu, gunit_pu, half_pu, pu_code, pu_half);
    r_pd = bank_ohm(g0_pd, gunit_pd, half_pd, pd_code, pd_half);

    // zcal_out is high for a node above the reference in both swap states, as on transistors.
    // The swap reverses the comparator's inputs inside it, so only its offset changes sign.
    if (!zcal_sel) node = vdd * rref_ohm / (rref_ohm + r_pu);
    else           node = vdd * r_pd / (r_pu + r_pd);
    difference = 1.0e3 * (node - 0.5 * vdd);
    zcal_out <= difference + (zcal_swap ? -offset_mv : offset_mv) + noise_mv * gaussian() > 0.0;
  end

endmodule
