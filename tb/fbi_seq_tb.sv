// Self-checking bench of the sequencer driving the real-number column model
`timescale 1ns / 1ps

module fbi_seq_tb;
  localparam realtime PERIOD = 250.0;
  localparam int AZ_FIRST_CYCLES = 1024;
  localparam int AZ_CYCLES = 136;
  localparam int RESET_CYCLES = 8;
  localparam int INT_CYCLES = 128;
  localparam int SETTLE_LINES = 1;
  localparam int FILTER_CYCLES = 256;
  localparam real TOLERANCE = 1e-6;
  localparam real FLOOR = 1e-9;  // V, for the pulse at zero net current
  localparam int PULSES = 12;
  localparam int LINE_STARTS = 22;
  localparam int COMPLETE_LINES = 17;
  localparam int CUT_LINES = 2;
  localparam int FLAG_CUT_LINES = 2;
  localparam string FLAG_FALLS = "integrate, auto-zero with VALID, reset, gap with VALID";
  localparam int FLAG_WAIT = 300;

  // switch vector {CREF, AZ, RST, TRK, SEL}
  localparam logic [4:0] OPEN = 5'b00000;
  localparam logic [4:0] CREF = 5'b10000;
  localparam logic [4:0] AZ = 5'b01000;
  localparam logic [4:0] RST = 5'b00100;
  localparam logic [4:0] TRK = 5'b00010;
  localparam logic [4:0] SEL = 5'b00001;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic range_in = 1'b0;
  logic bgood = 1'b0;
  logic cref, az, rst, sel, trk, rng, valid, sync, filt;
  real i_bolo, v_held, t_pix;
  int holds;
  int unsigned failures = 0, lines = 0, cut_lines = 0, flag_cut_lines = 0;

  fbi_seq dut (
      .clk_i(clk), .rst_ni(rst_n), .range_i(range_in), .bgood_i(bgood), .cref_o(cref), .az_o(az),
      .rst_o(rst), .sel_o(sel), .trk_o(trk), .rng_o(rng), .valid_o(valid), .sync_o(sync), .filt_o(filt)
  );

  fbi_column_model model (
      .rst(rst), .sel(sel), .trk(trk), .rng(rng), .i_bolo(i_bolo), .v_held(v_held), .t_pix(t_pix),
      .holds(holds)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %t: %s", $realtime, what);
  endtask

  // row driver
  // Net currents stay inside the 4 pF full scale (+-93.75 nA), so every pulse is valid in either range.
  real net_current[PULSES] = '{60e-9, -85e-9, 35e-9, 90e-9, -70e-9, 45e-9, 80e-9, -55e-9, 0.0, 20e-9, -90e-9,
                               65e-9};
  int pulses = 0, pulse = 0;
  always @(posedge sel) begin
    pulse = pulses;
    pulses++;
  end
  always @(sel or pulse) i_bolo = sel ? model.I_SKIM + net_current[pulse % PULSES] : 0.0;

  // reference held value
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real gain_at(input real level);
    real low, high, gain_low, gain_high;
    if (level <= -0.75) return model.A0_N750;
    if (level >= 0.75) return model.A0_P750;
    if (level <= -0.375) begin
      low = -0.75; high = -0.375; gain_low = model.A0_N750; gain_high = model.A0_N375;
    end else if (level <= 0.0) begin
      low = -0.375; high = 0.0; gain_low = model.A0_N375; gain_high = model.A0_0;
    end else if (level <= 0.375) begin
      low = 0.0; high = 0.375; gain_low = model.A0_0; gain_high = model.A0_P375;
    end else begin
      low = 0.375; high = 0.75; gain_low = model.A0_P375; gain_high = model.A0_P750;
    end
    return gain_low + (gain_high - gain_low) * (level - low) / (high - low);
  endfunction

  function automatic real inverse_gain_integral(input real from, input real to);
    real gain_from, gain_to;
    gain_from = gain_at(from);
    gain_to = gain_at(to);
    if (gain_to == gain_from) return (to - from) / gain_from;
    return (to - from) * $ln(gain_to / gain_from) / (gain_to - gain_from);
  endfunction

  // We take the exact harmonic mean of the gain over the ramp, so the model's 64-step sum is held to its
  // quadrature error too, about 2e-7 of the held value inside full scale.
  function automatic real ramp_gain(input real level);
    real breaks[5] = '{-0.75, -0.375, 0.0, 0.375, 0.75};
    real low, high, from, inverse;
    if (level == 0.0) return gain_at(0.0);
    low = level < 0.0 ? level : 0.0;
    high = level < 0.0 ? 0.0 : level;
    from = low;
    inverse = 0.0;
    foreach (breaks[k]) begin
      if (breaks[k] > from && breaks[k] < high) begin
        inverse += inverse_gain_integral(from, breaks[k]);
        from = breaks[k];
      end
    end
    inverse += inverse_gain_integral(from, high);
    return (high - low) / inverse;
  endfunction

  function automatic real expected_held(input real net, input logic wide);
    real t, c_int, loop_gain, ideal, level;
    t = INT_CYCLES * PERIOD * 1e-9;
    c_int = wide ? model.C_A + model.C_B : model.C_A;
    loop_gain = model.GM * model.R_BOLO * c_int / (c_int + model.C_L);
    ideal = net * t / c_int;
    level = ideal;
    repeat (20) level = ideal / (1.0 + 1.0 / loop_gain + t / (2.0 * model.R_BOLO * c_int * ramp_gain(level)));
    return model.A_SH * level + model.V_OS;
  endfunction

  function automatic string phase_name(input logic [4:0] switches);
    case (switches)
      CREF | AZ: return "auto-zero";
      RST | TRK | SEL: return "reset";
      TRK | SEL: return "integrate";
      SEL: return "idle with TRK open";
      OPEN: return "gap or idle stop";
      default: return $sformatf("switch state %b", switches);
    endcase
  endfunction

  // monitor state
  logic [4:0] last_closed = CREF | AZ;
  int phase_edges = 0;
  bit first_autozero = 1'b1;
  bit sel_due = 1'b0;
  bit valid_due = 1'b0;
  bit valid_expected = 1'b0;
  int holds_since_reset = 0;
  bit integrating = 1'b0;
  logic range_latched = 1'b0, line_range;
  int line_pulse = 0, holds_at_start = 0;
  logic expected_range[LINE_STARTS];
  logic [1:0] synchronizer = 2'b00;
  bit flag_last = 1'b0;
  bit leaving = 1'b0;
  string flag_falls = "";
  logic filt_expected = 1'b0;
  event autozero_started, integrate_started, idle_stop_started, reset_started;

  task automatic check_hold();
    real expected;
    logic wanted;
    expected = expected_held(net_current[line_pulse % PULSES], line_range);
    if (holds != holds_at_start + 1)
      fail($sformatf("pulse %0d: the model held %0d times", line_pulse, holds - holds_at_start));
    else if (magnitude(v_held - expected) > TOLERANCE * magnitude(expected) + FLOOR)
      fail($sformatf("pulse %0d: held %.9f V, expected %.9f V for %.1f nA in range %b", line_pulse, v_held,
                     expected, net_current[line_pulse % PULSES] * 1e9, line_range));
    if (rng !== line_range)
      fail($sformatf("pulse %0d: RNG is %b at the hold, latched %b", line_pulse, rng, line_range));
    wanted = expected_range[line_pulse];
    if (!$isunknown(wanted) && line_range !== wanted)
      fail($sformatf("pulse %0d took range %b, expected %b", line_pulse, line_range, wanted));
    lines++;
  endtask

  // reset
  always @(negedge rst_n) begin
    if (integrating) cut_lines++;
    integrating = 1'b0;
    sel_due = 1'b0;
    valid_due = 1'b0;
    valid_expected = 1'b0;
    holds_since_reset = 0;
    first_autozero = 1'b1;
    last_closed = CREF | AZ;
    phase_edges = 0;
    synchronizer = 2'b00;
    flag_last = 1'b0;
    leaving = 1'b0;
    filt_expected = 1'b0;
  end

  // Outputs are compared 1 ns after each rising edge against their values just before it.
  always @(posedge clk) begin
    logic [4:0] before_edge, after_edge, closed, opened;
    logic [8:0] outputs;
    logic rng_before, range_sampled, flag_sampled;
    bit in_reset, flag, waiting, cutting;
    int cycles;
    in_reset = !rst_n;
    before_edge = {cref, az, rst, trk, sel};
    rng_before = rng;
    range_sampled = range_in;
    flag_sampled = bgood;
    #1;
    after_edge = {cref, az, rst, trk, sel};
    closed = after_edge & ~before_edge;
    opened = before_edge & ~after_edge;
    outputs = {cref, az, rst, trk, sel, rng, valid, sync, filt};

    if ($isunknown(outputs)) fail("an output is unknown");
    else if (in_reset) begin
      if (outputs !== {CREF | AZ, 4'b0000}) fail("outputs left the reset state in reset");
    end else begin
      // The sequencer sees the flag through two flops. flag is its view during the cycle that this edge
      // ends, so an edge with flag low neither counts in the first auto-zero nor lets a line go on.
      flag = synchronizer[1];
      synchronizer = {synchronizer[0], flag_sampled};
      waiting = !flag && before_edge == (CREF | AZ);
      cutting = leaving || (!flag && before_edge != (CREF | AZ));
      leaving = cutting;
      if (waiting) begin
        first_autozero = 1'b1;
        phase_edges = 0;
        if (|closed || |opened) fail("the auto-zero ends while the flag is low");
      end else begin
        phase_edges++;
      end
      if (cutting && !(|closed || |opened)) fail("a phase goes on after the flag fell");

      // where each fall of the flag lands
      if (flag_last && !flag) begin
        string phase;
        if (before_edge != OPEN) phase = phase_name(before_edge);
        else if (last_closed == SEL) phase = "idle stop";
        else phase = "gap";
        if (valid_expected) phase = {phase, " with VALID"};
        if (flag_falls != "") flag_falls = {flag_falls, ", "};
        flag_falls = {flag_falls, phase};
      end
      flag_last = flag;

      // filter release
      if (!flag) filt_expected = 1'b0;
      else if (first_autozero && before_edge == (CREF | AZ) && phase_edges == FILTER_CYCLES) filt_expected = 1'b1;
      if (filt !== filt_expected) fail($sformatf("FILT is %b, expected %b", filt, filt_expected));

      // edge rule
      if (|closed && |opened) fail($sformatf("switches %b close while %b open", closed, opened));
      if (az !== cref) fail("AZ differs from CREF");

      // TRK alone, SEL one cycle later
      if (opened & TRK) begin
        if (opened != TRK || |closed || rng !== rng_before) fail("TRK does not open alone");
      end
      if (sel_due && !(opened & SEL)) fail("SEL does not open one cycle after TRK");
      if (!sel_due && (opened & SEL)) fail("SEL opens without TRK opening one cycle before");
      sel_due = |(opened & TRK);

      // range
      if (before_edge == (CREF | AZ) && phase_edges == 1) begin
        range_latched = range_sampled;
        if (rng !== range_sampled)
          fail($sformatf("RNG is %b after the first auto-zero cycle, range input %b", rng, range_sampled));
      end else if (rng !== rng_before) begin
        if (waiting) fail("RNG moves while the flag is low");
        else fail(before_edge == (CREF | AZ) ? "RNG moves after the first auto-zero cycle" : "RNG moves outside auto-zero");
      end
      if (rng !== rng_before && (|closed || |opened)) fail("RNG moves with a switch");

      // phase order and lengths
      if (closed || opened) begin
        cycles = 1;
        case (before_edge)
          CREF | AZ: cycles = first_autozero ? AZ_FIRST_CYCLES : AZ_CYCLES;
          RST | TRK | SEL: cycles = RESET_CYCLES;
          TRK | SEL: cycles = INT_CYCLES;
        endcase
        if (phase_edges != cycles && !cutting)
          fail($sformatf("%s lasted %0d cycles, expected %0d", phase_name(before_edge), phase_edges, cycles));
        case ({before_edge, after_edge})
          {CREF | AZ, OPEN}, {RST | TRK | SEL, TRK | SEL}, {TRK | SEL, SEL}: ;
          {SEL, OPEN}: last_closed = SEL;
          {OPEN, RST | TRK | SEL}: begin
            if (cutting) fail("a reset starts after the flag fell");
            else if (last_closed != (CREF | AZ)) fail("reset starts without an auto-zero before it");
          end
          {OPEN, CREF | AZ}: if (last_closed != SEL && !cutting) fail("auto-zero starts without a line before it");
          default: fail($sformatf("%s goes to %s", phase_name(before_edge), phase_name(after_edge)));
        endcase
        if (before_edge == (CREF | AZ)) begin
          first_autozero = 1'b0;
          last_closed = CREF | AZ;
        end
        if (after_edge == (CREF | AZ) && cutting) begin
          first_autozero = 1'b1;
          leaving = 1'b0;
        end
        phase_edges = 0;
      end

      // line bookkeeping
      if (closed & RST) begin
        line_pulse = pulse;
        line_range = range_latched;
      end
      if (opened & RST) begin
        integrating = 1'b1;
        holds_at_start = holds;
        ->integrate_started;
      end
      if ((opened & TRK) && integrating) begin
        integrating = 1'b0;
        if (cutting) flag_cut_lines++;
        else check_hold();
      end
      if (closed & CREF) ->autozero_started;
      if (closed & RST) ->reset_started;
      if (opened & SEL) ->idle_stop_started;

      // VALID rises one cycle after TRK opens, with SEL, and falls when RST closes. The first SETTLE_LINES
      // holds after a reset or after the flag's fall are never valid, and VALID falls on the first edge
      // that sees the flag low.
      if (valid_due) valid_expected = 1'b1;
      if (closed & RST) valid_expected = 1'b0;
      valid_due = |(opened & TRK) && holds_since_reset >= SETTLE_LINES && !cutting;
      if ((opened & TRK) && !cutting) holds_since_reset++;
      if (!flag) begin
        valid_due = 1'b0;
        valid_expected = 1'b0;
        holds_since_reset = 0;
        if (valid === 1'b1) fail("VALID is high while the flag is low");
      end
      if (valid !== valid_expected) fail($sformatf("VALID is %b, expected %b", valid, valid_expected));

      if (sync !== |(closed & RST)) fail("SYNC is not high for exactly the first reset cycle");
    end
  end

  // stimulus
  task automatic wait_autozero(input int next_pulse);
    do @(autozero_started); while (pulses != next_pulse);
  endtask

  task automatic wait_integrate(input int line);
    do @(integrate_started); while (pulse != line);
  endtask

  task automatic reset_pulse(input realtime low_time);
    if (!integrating) fail("the reset does not fall inside an integration");
    rst_n = 1'b0;
    #(low_time) rst_n = 1'b1;
  endtask

  task automatic report();
    if (lines != COMPLETE_LINES) fail($sformatf("%0d lines complete, expected %0d", lines, COMPLETE_LINES));
    if (cut_lines != CUT_LINES) fail($sformatf("%0d lines cut by reset, expected %0d", cut_lines, CUT_LINES));
    if (flag_cut_lines != FLAG_CUT_LINES)
      fail($sformatf("%0d lines cut by the flag, expected %0d", flag_cut_lines, FLAG_CUT_LINES));
    if (flag_falls != FLAG_FALLS) fail($sformatf("the flag fell in %s, expected %s", flag_falls, FLAG_FALLS));
    $display("lines = %0d", lines);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-up reset, released mid-cycle with the flag still low, and a range request that must wait for it
    #1 rst_n = 1'b0;
    #(2 * PERIOD + 60) rst_n = 1'b1;
    repeat (FLAG_WAIT / 3) @(posedge clk);
    #(PERIOD / 3) range_in = 1'b1;
    repeat (FLAG_WAIT / 3) @(posedge clk);
    #(PERIOD / 3) range_in = 1'b0;
    repeat (FLAG_WAIT / 3) @(posedge clk);
    #(PERIOD / 2) bgood = 1'b1;

    // a change while pulse 0 integrates waits for pulse 1
    expected_range[0] = 1'b0;
    expected_range[1] = 1'b1;
    wait_integrate(0);
    repeat (40) @(posedge clk);
    #(PERIOD / 3) range_in = 1'b1;

    // latched in the first auto-zero cycle, so a change in the second waits for the next pulse
    expected_range[2] = 1'b1;
    expected_range[3] = 1'b0;
    wait_autozero(2);
    @(posedge clk);
    #(PERIOD / 3) range_in = 1'b0;

    // a change inside the first auto-zero cycle applies to its own pulse
    expected_range[4] = 1'b1;
    wait_autozero(4);
    #(PERIOD / 3) range_in = 1'b1;

    // reset for 1.5 cycles while pulse 5 integrates; pulse 6 latches range 1 again after it
    expected_range[6] = 1'b1;
    wait_integrate(5);
    repeat (70) @(posedge clk);
    #(PERIOD / 4) reset_pulse(1.5 * PERIOD);

    // a change while pulse 6 integrates, then a reset of 1.2 cycles while pulse 7 integrates
    expected_range[8] = 1'b0;
    wait_integrate(6);
    repeat (100) @(posedge clk);
    #(PERIOD / 3) range_in = 1'b0;
    wait_integrate(7);
    repeat (100) @(posedge clk);
    #(PERIOD / 5) reset_pulse(1.2 * PERIOD);

    // a change in the idle cycle after pulse 9 applies to pulse 10
    expected_range[9] = 1'b0;
    expected_range[10] = 1'b1;
    expected_range[11] = 1'b1;
    do @(idle_stop_started); while (pulse != 9);
    #(PERIOD / 3) range_in = 1'b1;

    // The flag falls for 40 cycles while pulse 12 integrates, with a range request while it is low. Pulse 13
    // restarts after the first auto-zero and is not valid, pulse 14 is.
    expected_range[13] = 1'b0;
    expected_range[14] = 1'b0;
    wait_integrate(12);
    repeat (60) @(posedge clk);
    #(PERIOD / 3) bgood = 1'b0;
    repeat (20) @(posedge clk);
    #(PERIOD / 3) range_in = 1'b0;
    repeat (20) @(posedge clk);
    #(PERIOD / 3) bgood = 1'b1;

    // the flag falls for 30 cycles in the auto-zero after pulse 14, while VALID is high
    expected_range[15] = 1'b0;
    do @(idle_stop_started); while (pulse != 14);
    repeat (20) @(posedge clk);
    #(PERIOD / 3) bgood = 1'b0;
    repeat (30) @(posedge clk);
    #(PERIOD / 3) bgood = 1'b1;

    // The flag is low for 1.5 cycles in the reset of pulse 16 and high again before the line has closed.
    expected_range[17] = 1'b0;
    wait (pulses == 17);
    @(reset_started);
    @(posedge clk);
    #(PERIOD / 4) bgood = 1'b0;
    #(1.5 * PERIOD) bgood = 1'b1;

    // The flag falls so that the sequencer sees it low in the gap after pulse 18, while VALID is high. The
    // edge that ends the auto-zero is the 136th after CREF closes, and the flag reaches the sequencer two
    // edges after it falls.
    expected_range[18] = 1'b0;
    expected_range[19] = 1'b0;
    expected_range[20] = 1'b0;
    do @(idle_stop_started); while (pulse != 18);
    @(autozero_started);
    repeat (AZ_CYCLES - 2) @(posedge clk);
    #(PERIOD / 3) bgood = 1'b0;
    repeat (10) @(posedge clk);
    #(PERIOD / 3) bgood = 1'b1;

    // run until pulse 21 starts, so that VALID of pulse 20 is seen to its end
    wait (pulses == 22);
    repeat (4) @(posedge clk);
    report();
  end

  initial begin
    #((6000 + 10 * AZ_FIRST_CYCLES) * PERIOD);
    fail("the run did not reach its end");
    report();
  end
endmodule
