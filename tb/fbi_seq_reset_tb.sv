// Reset test of the sequencer: every output must be known while reset is held and after it is released.
`timescale 1ns / 1ps

module fbi_seq_reset_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic range_in = 1'b0;
  logic bgood = 1'b0;
  logic cref, az, rst, sel, trk, rng, valid, sync, filt;
  int unsigned unknown = 0;
  int unsigned checks = 0;

  fbi_seq dut (
      .clk_i(clk), .rst_ni(rst_n), .range_i(range_in), .bgood_i(bgood), .cref_o(cref), .az_o(az),
      .rst_o(rst), .sel_o(sel), .trk_o(trk), .rng_o(rng), .valid_o(valid), .sync_o(sync), .filt_o(filt)
  );

  always #125 clk = ~clk;

  task automatic check(input string when);
    logic [8:0] outputs;
    outputs = {cref, az, rst, sel, trk, rng, valid, sync, filt};
    checks++;
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown++;
        $display("unknown output bit %0d %s at %0t", bit_index, when, $time);
      end
    end
  endtask

  initial begin
    // reset asserted before the first clock edge, with no clock needed to clear the outputs
    #10 rst_n = 1'b0;
    #1 check("1 ns into reset, before any clock edge");
    repeat (4) @(negedge clk) check("in reset");
    // the expected reset state is auto-zero
    if (!(cref && az && !rst && !sel && !trk && !valid && !filt)) begin
      unknown++;
      $display("reset state is not auto-zero at %0t", $time);
    end
    @(negedge clk) rst_n = 1'b1;
    range_in = 1'b1;
    repeat (100) @(negedge clk) check("after release, flag low");

    // bias-good rises off the clock edge, falls for a while and comes back
    #30 bgood = 1'b1;
    repeat (300) @(negedge clk) check("after the flag's rise");
    #70 bgood = 1'b0;
    repeat (20) @(negedge clk) check("with the flag low again");
    #30 bgood = 1'b1;
    repeat (130) @(negedge clk) check("after the flag's return");
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
