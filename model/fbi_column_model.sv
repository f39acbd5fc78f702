// Real-number model of the column readout. It follows the switch controls phase by phase: RST clears the
// integrator, the net current is integrated while TRK is closed and RST open, and TRK falling holds
//   V_held = A_sh (Q / C_int) / (1 + 1/L + t_pix / (2 R_bolo C_int A0)) + V_os,
//   L = g_m R_bolo C_int / (C_int + C_L),
// with Q the net charge, C_int = C_A or C_A + C_B, and A0 averaged over the ramp to the level reached.
`timescale 1ns / 1ps

module fbi_column_model #(
    // OTA
    parameter real GM      = 373e-6,
    parameter real A0_N750 = 2000.0,  // DC gain at OUT - VREF = -0.75 V
    parameter real A0_N375 = 4000.0,
    parameter real A0_0    = 5000.0,
    parameter real A0_P375 = 4000.0,
    parameter real A0_P750 = 2000.0,

    // capacitor bank and OUT load
    parameter real C_A = 4e-12,
    parameter real C_B = 8e-12,
    parameter real C_L = 1.5e-12,

    // sample-and-hold
    parameter real A_SH = 0.9,
    parameter real V_OS = 0.0,

    // bolometer and skim source
    parameter real R_BOLO = 100e3,
    parameter real I_SKIM = 10e-6
) (
    input  logic rst,
    input  logic sel,
    input  logic trk,
    input  logic rng,
    input  real  i_bolo,
    output real  v_held,
    output real  t_pix,
    output int   holds
);

  real     charge = 0.0;
  real     i_net = 0.0;
  realtime t_last = 0;
  realtime t_start = 0;
  logic    integrating = 1'b0;

  // DC gain over the swing, linear between the five levels
  function automatic real a0_at(input real v);
    real levels[5] = '{-0.75, -0.375, 0.0, 0.375, 0.75};
    real gains[5] = '{A0_N750, A0_N375, A0_0, A0_P375, A0_P750};
    if (v <= levels[0]) return gains[0];
    for (int k = 1; k < 5; k++)
      if (v <= levels[k]) return gains[k-1] + (gains[k] - gains[k-1]) * (v - levels[k-1]) / (levels[k] - levels[k-1]);
    return gains[4];
  endfunction

  // The finite-gain error is the mean COL error over a linear ramp, so A0 is the harmonic mean of the
  // small-signal gain from VREF to the level that the line reaches.
  function automatic real a0_ramp(input real v_end);
    localparam int STEPS = 64;
    real inverse_sum = 0.0;
    if (v_end == 0.0) return a0_at(0.0);
    for (int k = 0; k < STEPS; k++) inverse_sum += 1.0 / a0_at(v_end * (k + 0.5) / STEPS);
    return STEPS / inverse_sum;
  endfunction

  function automatic real held(input real q, input real t, input logic wide);
    real c_int, loop_gain, v_ideal, v_end, a0;
    c_int = wide ? C_A + C_B : C_A;
    loop_gain = GM * R_BOLO * c_int / (c_int + C_L);
    v_ideal = q / c_int;
    v_end = v_ideal;

    // A0 depends on the level reached, so the level is found in a few passes
    for (int pass = 0; pass < 4; pass++) begin
      a0 = a0_ramp(v_end);
      v_end = v_ideal / (1.0 + 1.0 / loop_gain + t / (2.0 * R_BOLO * c_int * a0));
    end
    return A_SH * v_end + V_OS;
  endfunction

  // net charge, integrated piecewise between input events
  task automatic accumulate();
    if (integrating) charge += i_net * ($realtime - t_last) * 1e-9;
    t_last = $realtime;
    i_net = i_bolo - (sel ? I_SKIM : 0.0);
  endtask

  initial begin
    v_held = 0.0;
    t_pix = 0.0;
    holds = 0;
  end

  always @(i_bolo or sel) accumulate();

  // reset
  always @(posedge rst) begin
    accumulate();
    integrating = 1'b0;
    charge = 0.0;
  end

  // integrate
  always @(negedge rst) begin
    accumulate();
    if (trk) begin
      integrating = 1'b1;
      charge = 0.0;
      t_start = $realtime;
    end
  end

  // hold
  always @(negedge trk) begin
    accumulate();
    if (integrating) begin
      t_pix = ($realtime - t_start) * 1e-9;
      v_held = held(charge, t_pix, rng);
      holds++;
    end
    integrating = 1'b0;
  end

endmodule
