// ==========================================================================
// sar_ctrl.sv    Stillo SAR controller with delta readout
// ==========================================================================
`timescale 1ns/1ps

module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       start,
  input  logic       full_only,
  input  logic       cmp,        // 1: DAC above the input
  output logic       sample,
  output logic       rst_top,
  output logic [9:0] b,
  output logic       win,
  output logic       strobe,
  output logic       boost,
  output logic       wbias,
  output logic [9:0] dout,
  output logic       valid,
  output logic       delta
);

  localparam logic [1:0] FULL     = 2'd0;
  localparam logic [1:0] DELTA    = 2'd1;
  localparam logic [1:0] FALLBACK = 2'd2;
  localparam logic [9:0] MIDSCALE = 10'b10_0000_0000;

  // Boost takes over from the window bias on the edge that starts this
  // cycle of a delta conversion.
  localparam logic [3:0] HANDOVER = 4'd5;

  logic       busy;
  logic [3:0] cycle;
  logic [1:0] path;
  logic [4:0] kept;
  logic       kept_valid;
  logic [9:0] code;
  logic       low_ok;
  logic       decide;

  // search step of the cycle now ending
  logic       searching;
  logic [3:0] bit_index;
  logic       last_decision;
  logic [9:0] resolved;

  always_comb begin
    searching = 1'b0;
    bit_index = 4'd0;
    case (path)
      FULL: begin
        searching = busy && cycle >= 4'd3 && cycle <= 4'd12;
        bit_index = 4'd12 - cycle;
      end
      DELTA: begin
        searching = busy && cycle >= 4'd5 && cycle <= 4'd9;
        bit_index = 4'd9 - cycle;
      end
      FALLBACK: begin
        searching = busy && cycle >= 4'd5 && cycle <= 4'd14;
        bit_index = 4'd14 - cycle;
      end
      default: ;
    endcase
    last_decision = searching && bit_index == 4'd0;

    resolved = code;
    if (searching) begin
      resolved[bit_index] = ~cmp;
      if (bit_index != 4'd0) resolved[bit_index - 4'd1] = 1'b1;
    end
  end

  // conversion schedule
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      cycle      <= 4'd0;
      path       <= FULL;
      kept       <= 5'd0;
      kept_valid <= 1'b0;
      code       <= 10'd0;
      low_ok     <= 1'b0;
      decide     <= 1'b0;
      sample     <= 1'b1;
      b          <= 10'd0;
      win        <= 1'b0;
      boost      <= 1'b0;
      wbias      <= 1'b0;
      dout       <= 10'd0;
      valid      <= 1'b0;
      delta      <= 1'b0;
    end else if (!en) begin
      // abandon the conversion; dout, delta and the kept MSBs stay
      busy   <= 1'b0;
      cycle  <= 4'd0;
      decide <= 1'b0;
      sample <= 1'b0;
      b      <= 10'd0;
      win    <= 1'b0;
      boost  <= 1'b0;
      wbias  <= 1'b0;
      valid  <= 1'b0;
    end else if (!busy) begin
      valid  <= 1'b0;
      sample <= 1'b1;
      b      <= 10'd0;
      win    <= 1'b0;
      boost  <= 1'b0;
      wbias  <= 1'b0;
      decide <= 1'b0;
      if (start) begin
        busy  <= 1'b1;
        cycle <= 4'd0;
      end
    end else begin
      valid <= 1'b0;
      cycle <= cycle + 4'd1;

      // path and bias from cycle 2
      // A delta conversion takes its window decisions at the window bias and
      // is boosted from HANDOVER on; a full search is boosted throughout.
      if (cycle == 4'd1) begin
        if (kept_valid && !full_only) begin
          path  <= DELTA;
          wbias <= 1'b1;
        end else begin
          path  <= FULL;
          boost <= 1'b1;
        end
      end
      if (path != FULL && cycle == HANDOVER - 4'd1) begin
        wbias <= 1'b0;
        boost <= 1'b1;
      end

      // first trial
      if (cycle == 4'd2) begin
        sample <= 1'b0;
        decide <= 1'b1;
        if (path == DELTA) begin
          code <= {kept, 5'd0};
          b    <= {kept, 5'd1};
        end else begin
          {code, b} <= {2{MIDSCALE}};
        end
      end

      // window tests, guarded by one LSB at each end
      // The low test is at 32M + 1 and the high test at 32M + 31, so that a
      // window decision off by less than 2 LSB either falls back or leaves
      // a code that the LSB search still takes within 1 LSB.
      if (path == DELTA && cycle == 4'd3) begin
        low_ok <= ~cmp;
        win    <= 1'b1;
        b      <= {kept, 5'd0};
      end
      if (path == DELTA && cycle == 4'd4) begin
        win <= 1'b0;
        if (low_ok && cmp) begin
          code <= {kept, 5'b10000};
          b    <= {kept, 5'b10000};
        end else begin
          path      <= FALLBACK;
          {code, b} <= {2{MIDSCALE}};
        end
      end

      // binary search
      if (searching) begin
        code <= resolved;
        b    <= resolved;
      end

      // code out, kept MSBs on the same edge
      // The array goes back to tracking at once. Its bottom plates then meet
      // the new input before the top-plate reset closes, so the reset only
      // carries the charge of the input step.
      if (last_decision) begin
        sample     <= 1'b1;
        dout       <= resolved;
        valid      <= 1'b1;
        delta      <= (path == DELTA);
        kept       <= resolved[9:5];
        kept_valid <= 1'b1;
        b          <= 10'd0;
        boost      <= 1'b0;
        wbias      <= 1'b0;
        decide     <= 1'b0;
      end

      // next conversion
      if (cycle == 4'd15) busy <= start;
    end
  end

  // top-plate reset, half a cycle ahead of sampling
  // Reset leaves the array tracking with its top plate at vcm, so that no
  // node of the DAC floats at the operating point.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rst_top <= 1'b1;
    else        rst_top <= en && (!busy || cycle <= 4'd1 || cycle == 4'd15);
  end

  // latch strobe
  // Gated clock and the one timing exception: decide changes just after the
  // rising edge, while clk is high, so its product with the low phase
  // cannot glitch. en enters the gate directly so that no strobe follows
  // its fall; at worst it cuts the strobe of an abandoned decision short.
  assign strobe = decide & en & ~clk;

endmodule
