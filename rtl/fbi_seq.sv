// Line sequencer of the column readout. A line runs idle, auto-zero, gap, reset and integrate, and every
// phase boundary is a clock edge on which outputs only close or only open, so level-shifter skew cannot
// overlap two phases. After a reset we sit in a first auto-zero until the synchronised bias-good flag is
// high, count 1024 cycles from its rise with FILT (bias filter in) raised after 256, and then run lines with
// 136-cycle auto-zeros, where VALID marks every held sample but the first. A fall of the flag drops VALID
// and FILT on the next edge and takes the running line back to the first auto-zero through the usual edges.
`timescale 1ns / 1ps

module fbi_seq #(
    parameter int unsigned AZ_FIRST_CYCLES = 1024,
    parameter int unsigned AZ_CYCLES       = 136,
    parameter int unsigned RESET_CYCLES    = 8,
    parameter int unsigned INT_CYCLES      = 128,
    parameter int unsigned SETTLE_LINES    = 1,
    parameter int unsigned FILTER_CYCLES   = 256
) (
    input  logic clk_i,
    input  logic rst_ni,
    input  logic range_i,
    input  logic bgood_i,
    output logic cref_o,
    output logic az_o,
    output logic rst_o,
    output logic sel_o,
    output logic trk_o,
    output logic rng_o,
    output logic valid_o,
    output logic sync_o,
    output logic filt_o
);

  typedef enum logic [2:0] {
    IDLE_TRACK = 3'd0,  // TRK open, currents still on
    IDLE_STOP  = 3'd1,  // SEL low, the row driver ends its pulse
    AUTOZERO   = 3'd2,
    GAP        = 3'd3,
    RESET      = 3'd4,
    INTEGRATE  = 3'd5
  } phase_t;

  localparam int unsigned LONGEST    = AZ_FIRST_CYCLES > AZ_CYCLES ? AZ_FIRST_CYCLES : AZ_CYCLES;
  localparam int unsigned COUNT_BITS = $clog2(LONGEST > INT_CYCLES ? LONGEST : INT_CYCLES);

  if (FILTER_CYCLES == 0 || FILTER_CYCLES >= AZ_FIRST_CYCLES) begin : g_filter_cycles_check
    $error("fbi_seq: FILTER_CYCLES must lie between 1 and AZ_FIRST_CYCLES - 1");
  end

  phase_t phase_q, phase_d;
  logic [COUNT_BITS-1:0] count_q, count_d;
  logic first_q, first_d;
  logic [2:0] settling_q, settling_d;
  logic have_sample_q, have_sample_d;
  logic rng_q, rng_d;
  logic filt_d;
  logic bgood_meta_q, bgood_q;
  logic leave;

  // bias-good synchroniser
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bgood_meta_q <= 1'b0;
      bgood_q      <= 1'b0;
    end else begin
      bgood_meta_q <= bgood_i;
      bgood_q      <= bgood_meta_q;
    end
  end

  // A line that is running when the flag falls is closed by the usual edges, even if the flag comes back
  // meanwhile. first_q is set again by the fall and is otherwise low outside the first auto-zero.
  assign leave = first_q || !bgood_q;

  // phase counter
  always_comb begin
    phase_d       = phase_q;
    count_d       = count_q + 1'b1;
    first_d       = first_q;
    settling_d    = settling_q;
    have_sample_d = have_sample_q;
    rng_d         = rng_q;
    filt_d        = filt_o;

    case (phase_q)
      IDLE_TRACK: begin
        phase_d = IDLE_STOP;
        count_d = '0;
      end
      IDLE_STOP: begin
        phase_d = AUTOZERO;
        count_d = '0;
      end
      AUTOZERO: begin
        if (!bgood_q) begin
          count_d = '0;
        end else begin
          // The range moves one cycle after CREF has closed, on an edge of its own.
          if (count_q == '0) rng_d = range_i;
          if (first_q && count_q == COUNT_BITS'(FILTER_CYCLES - 1)) filt_d = 1'b1;
          if (count_q == COUNT_BITS'((first_q ? AZ_FIRST_CYCLES : AZ_CYCLES) - 1)) begin
            phase_d = GAP;
            count_d = '0;
            first_d = 1'b0;
          end
        end
      end
      GAP: begin
        phase_d = RESET;
        if (leave) phase_d = AUTOZERO;
        count_d = '0;
      end
      RESET: begin
        // TRK must open alone, so a cut reset passes through one cycle of integration.
        if (leave || count_q == COUNT_BITS'(RESET_CYCLES - 1)) begin
          phase_d = INTEGRATE;
          count_d = '0;
        end
      end
      INTEGRATE: begin
        if (leave) begin
          phase_d = IDLE_TRACK;
          count_d = '0;
        end else if (count_q == COUNT_BITS'(INT_CYCLES - 1)) begin
          phase_d       = IDLE_TRACK;
          count_d       = '0;
          have_sample_d = (settling_q == '0);
          if (settling_q != '0) settling_d = settling_q - 1'b1;
        end
      end
      default: begin
        phase_d = AUTOZERO;
        count_d = '0;
      end
    endcase

    // flag low
    if (!bgood_q) begin
      first_d       = 1'b1;
      settling_d    = 3'(SETTLE_LINES);
      have_sample_d = 1'b0;
      filt_d        = 1'b0;
    end
  end

  // Outputs come straight from flops, so no decode glitch can reach a switch.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q       <= AUTOZERO;
      count_q       <= '0;
      first_q       <= 1'b1;
      settling_q    <= 3'(SETTLE_LINES);
      have_sample_q <= 1'b0;
      rng_q         <= 1'b0;
      cref_o        <= 1'b1;
      az_o          <= 1'b1;
      rst_o         <= 1'b0;
      trk_o         <= 1'b0;
      sel_o         <= 1'b0;
      valid_o       <= 1'b0;
      sync_o        <= 1'b0;
      filt_o        <= 1'b0;
    end else begin
      phase_q       <= phase_d;
      count_q       <= count_d;
      first_q       <= first_d;
      settling_q    <= settling_d;
      have_sample_q <= have_sample_d;
      rng_q         <= rng_d;
      cref_o        <= (phase_d == AUTOZERO);
      az_o          <= (phase_d == AUTOZERO);
      rst_o         <= (phase_d == RESET);
      trk_o         <= (phase_d == RESET) || (phase_d == INTEGRATE);
      sel_o         <= (phase_d == RESET) || (phase_d == INTEGRATE) || (phase_d == IDLE_TRACK);
      valid_o       <= have_sample_d && (phase_d == IDLE_STOP || phase_d == AUTOZERO || phase_d == GAP);
      sync_o        <= (phase_d == RESET) && (count_d == '0);
      filt_o        <= filt_d;
    end
  end

  assign rng_o = rng_q;

endmodule
