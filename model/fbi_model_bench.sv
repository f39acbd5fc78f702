// Model bench top: the sequencer runs the real-number model through the lines listed in lines.txt, one
// "range net_current" pair a line, and each held value is printed as "held K = VOLTS".
`timescale 1ns / 1ps

module fbi_model_bench;
  localparam int MAX_LINES = 128;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic range_in = 1'b0;
  logic cref, az, rst, sel, trk, rng, valid, sync, filt;
  real i_bolo = 0.0;
  real v_held, t_pix;
  int holds;

  // bias-good is high from the start
  fbi_seq sequencer (
      .clk_i(clk), .rst_ni(rst_n), .range_i(range_in), .bgood_i(1'b1), .cref_o(cref), .az_o(az),
      .rst_o(rst), .sel_o(sel), .trk_o(trk), .rng_o(rng), .valid_o(valid), .sync_o(sync), .filt_o(filt)
  );

  // parameters come from the fit, by defparam in a file that model/bench.py writes
  fbi_column_model column (
      .rst(rst), .sel(sel), .trk(trk), .rng(rng), .i_bolo(i_bolo), .v_held(v_held), .t_pix(t_pix),
      .holds(holds)
  );

  always #125 clk = ~clk;

  int ranges[MAX_LINES];
  real currents[MAX_LINES];
  int count = 0;

  // schedule
  initial begin
    int file, range_index, fields;
    real current;
    file = $fopen("lines.txt", "r");
    if (file == 0) $fatal(1, "no lines.txt");
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %f\n", range_index, current);
      if (fields != 2 || range_index < 0 || range_index > 1 || count == MAX_LINES)
        $fatal(1, "lines.txt: line %0d is not a range and a current", count + 1);
      ranges[count] = range_index;
      currents[count] = current;
      count++;
    end
    $fclose(file);
    if (count == 0) $fatal(1, "lines.txt lists no line");
  end

  // The row driver's pulse spans SEL, and the range for the next line is set while this one integrates.
  initial begin
    #1;
    range_in = ranges[0][0];
    #299 rst_n = 1'b1;
    for (int k = 0; k < count; k++) begin
      @(posedge sel);
      i_bolo = column.I_SKIM + currents[k];
      if (k + 1 < count) range_in = ranges[k+1][0];
      @(negedge trk);
      #1;
      if (rng !== ranges[k][0]) $fatal(1, "line %0d ran in range %b, not %0d", k + 1, rng, ranges[k]);
      $display("held %0d = %.9e", k + 1, v_held);
      $display("t_pix %0d = %.9e", k + 1, t_pix);
      @(negedge sel);
      i_bolo = 0.0;
    end
    $finish;
  end
endmodule
