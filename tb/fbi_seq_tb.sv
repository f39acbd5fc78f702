// Self-checking bench of the sequencer on its own: phase lengths, the edge rule and range latching.
`timescale 1ns / 1ps

module fbi_seq_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic range_in = 1'b0;
  logic cref, az, rst, sel, trk, rng, valid, sync;
  int unsigned failures = 0;

  fbi_seq dut (
      .clk_i(clk), .rst_ni(rst_n), .range_i(range_in), .cref_o(cref), .az_o(az), .rst_o(rst),
      .sel_o(sel), .trk_o(trk), .rng_o(rng), .valid_o(valid), .sync_o(sync)
  );

  always #125 clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endtask

  // edge rule: on one clock edge, switches only close or only open, and the range moves alone
  logic [4:0] closing_prev;
  logic rng_prev;
  always @(posedge clk) begin
    closing_prev <= {cref, az, rst, trk, sel};
    rng_prev <= rng;
  end
  always @(negedge clk) begin
    logic [4:0] now, rose, fell;
    now = {cref, az, rst, trk, sel};
    rose = now & ~closing_prev;
    fell = ~now & closing_prev;
    if (rst_n && |rose && |fell) fail($sformatf("switches close (%b) and open (%b) on one edge", rose, fell));
    if (rst_n && rng != rng_prev && (|rose || |fell)) fail("the range moves on an edge with other switches");
  end

  // phase lengths, counted in cycles at each falling edge
  int unsigned cycle = 0, az_start = 0, rst_start = 0, int_start = 0, trk_end = 0, line = 0;
  logic az_prev = 1'b0, rst_prev = 1'b0, trk_prev = 1'b0, sel_prev = 1'b0, cref_prev = 1'b0;
  logic range_latched;
  always @(negedge clk) begin
    cycle++;
    if (cref && !cref_prev) az_start = cycle;
    if (!cref && cref_prev) begin
      if (cycle - az_start != (line == 0 ? 64 : 16) && !(line == 0 && az_start == 0))
        fail($sformatf("auto-zero of line %0d lasted %0d cycles", line, cycle - az_start));
      if (line == 0 && az_start == 0 && cycle != 65) fail($sformatf("first auto-zero ended at cycle %0d", cycle));
    end
    if (rst && !rst_prev) begin
      rst_start = cycle;
      if (cref || az) fail("reset overlaps auto-zero");
      if (!sel || !trk) fail("reset starts without SEL and TRK");
    end
    if (!rst && rst_prev) begin
      int_start = cycle;
      if (cycle - rst_start != 8) fail($sformatf("reset lasted %0d cycles", cycle - rst_start));
    end
    if (!trk && trk_prev) begin
      trk_end = cycle;
      line++;
      if (cycle - int_start != 128) fail($sformatf("t_pix was %0d cycles", cycle - int_start));
      if (!sel) fail("SEL fell with TRK");
    end
    if (!sel && sel_prev && cycle - trk_end != 1 && trk_end != 0) fail("SEL did not fall one cycle after TRK");
    if (valid && (rst || trk || line == 0)) fail("VALID high without a held sample");
    if (!valid && line > 0 && !rst && !trk && !(cycle == trk_end)) fail("VALID low in hold");
    cref_prev = cref;
    rst_prev = rst;
    trk_prev = trk;
    sel_prev = sel;
    az_prev = az;
  end

  // the range follows its input only while auto-zero runs
  always @(negedge clk) begin
    if (rng != rng_prev && !az) fail("the range moved outside auto-zero");
    if (az && cref) range_latched = range_in;
  end

  initial begin
    #300 rst_n = 1'b1;
    // lines with range changes, including one while a line integrates
    repeat (300) @(posedge clk);
    #60 range_in = 1'b1;
    repeat (200) @(posedge clk);
    #60 range_in = 1'b0;
    repeat (400) @(negedge clk);
    if (line < 5) fail($sformatf("only %0d lines completed", line));
    if (rng !== range_in) fail("the range never followed its input");
    $display("lines = %0d", line);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
