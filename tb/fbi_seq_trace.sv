// Output edges of the sequencer's deck build, for the column benches that play its schedule back
`timescale 1ns / 1ps

module fbi_seq_trace #(
    parameter int unsigned AZ_FIRST_CYCLES = 64,
    parameter int unsigned FILTER_CYCLES   = 8,
    parameter int unsigned LINES           = 12
);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic range_i = 1'b1;
  logic bgood = 1'b1;
  logic cref, az, rst, sel, trk, rng, valid, sync, filt;
  int unsigned holds = 0;

  fbi_seq #(.AZ_FIRST_CYCLES(AZ_FIRST_CYCLES), .FILTER_CYCLES(FILTER_CYCLES)) dut (
      .clk_i(clk), .rst_ni(rst_n), .range_i(range_i), .bgood_i(bgood), .cref_o(cref), .az_o(az), .rst_o(rst),
      .sel_o(sel), .trk_o(trk), .rng_o(rng), .valid_o(valid), .sync_o(sync), .filt_o(filt)
  );

  // The rig's clock rises at 125 ns and every 250 ns after, and its reset lifts at 202 ns. Bias-good is
  // high from the operating point on.
  initial begin
    #125;
    forever begin
      clk = 1'b1;
      #125;
      clk = 1'b0;
      #125;
    end
  end

  initial #202 rst_n = 1'b1;

  // every line latches the other range, so every latch shows as an edge of RNG
  always @(negedge trk) if (rst_n) begin
    range_i <= ~range_i;
    holds += 1;
    if (holds == LINES) begin
      #1000;
      $finish;
    end
  end

  initial $display("%0t cref %b az %b rst %b sel %b trk %b rng %b filt %b", $time, cref, az, rst, sel, trk, rng,
                   filt);
  always @(cref) $display("%0t cref %b", $time, cref);
  always @(az) $display("%0t az %b", $time, az);
  always @(rst) $display("%0t rst %b", $time, rst);
  always @(sel) $display("%0t sel %b", $time, sel);
  always @(trk) $display("%0t trk %b", $time, trk);
  always @(rng) $display("%0t rng %b", $time, rng);
  always @(filt) $display("%0t filt %b", $time, filt);

endmodule
