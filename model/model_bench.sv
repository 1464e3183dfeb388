// ==========================================================================
// model_bench.sv    Stimuli of the model runs, codes to a file
// ==========================================================================
`timescale 1ns/1ps

// +mode=sine     coherent sine in full mode (+bin, +points, +level_dbfs)
// +mode=ramp     slow full-scale ramp in full mode for the code histogram
//                (+per_code conversions a code)
// +mode=delta    the delta bench's ramp, one full and five delta conversions,
//                then the same ramp in full_only mode
// +mode=edges    the part's own kept range 576 to 607, found by bisection in
//                full searches, then inputs 1.1 to 1.5 LSB outside both of
//                its edges, each after an anchor in the range, with delta
//                conversions allowed, then the same inputs in full_only mode
// Each valid code is written to +out as "time_ns code delta".
module model_bench;

  localparam real PERIOD_NS = 62.5;

  logic clk       = 1'b0;
  logic rst_n     = 1'b0;
  logic en        = 1'b0;
  logic start     = 1'b0;
  logic full_only = 1'b0;
  real  vin       = 0.0;
  logic [9:0] dout;
  logic valid, delta;

  stillo_model dut (.*);

  localparam int SINE = 0, RAMP = 1, DELTA = 2, EDGES = 3;

  string mode, out_path;
  int    kind = DELTA;
  int    bin, points, per_code, out;
  real   level_dbfs, vref, stop_ns, lsb;

  // input of the edge sequence, in LSB
  real   position = 592.5;
  real   edge_low, edge_high;
  real   distances [5] = '{1.1, 1.2, 1.3, 1.4, 1.5};

  // clock as in the transistor benches: 1 ns edges, mid-swing 0.5 ns in
  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2.0);
      clk = 1'b0;
      #(PERIOD_NS / 2.0);
    end
  end

  // ------------------------------------------------------------------------
  // Inputs
  // ------------------------------------------------------------------------

  // delta bench ramp, in LSB, piecewise linear, on the model's own time line,
  // whose reset is released 2.5 us later than the bench's
  function automatic real delta_ramp(input real t);
    if (t < 3375.0) return 581.0;
    if (t < 8875.0) return 581.0 + (602.45 - 581.0) * (t - 3375.0) / 5500.0;
    if (t < 8876.0) return 602.45 + (579.054 - 602.45) * (t - 8875.0);
    if (t < 9375.0) return 579.054 + (581.0 - 579.054) * (t - 8876.0) / 499.0;
    if (t < 14875.0) return 581.0 + (602.45 - 581.0) * (t - 9375.0) / 5500.0;
    return 602.45;
  endfunction

  function automatic real input_at(input real t);
    real amplitude, start_ns, span;
    case (kind)
      SINE: begin
        amplitude = 0.5 * vref * 10.0 ** (level_dbfs / 20.0);
        return 0.5 * vref + amplitude * $sin(6.283185307179586 * bin / (points * 1000.0) * t);
      end
      RAMP: begin
        // 16 codes of over-range at each end take up any offset
        start_ns = 4000.0;
        span     = 1056.0 * per_code * 1000.0;
        if (t < start_ns) return -16.0 * lsb;
        return -16.0 * lsb + 1056.0 * lsb * (t - start_ns) / span;
      end
      EDGES:   return position * lsb;
      default: return delta_ramp(t) * lsb;
    endcase
  endfunction

  // vin steps with the model's tracking step
  initial begin : drive
    #0;
    forever begin
      vin = input_at($realtime);
      #(dut.step_ns);
    end
  end

  // ------------------------------------------------------------------------
  // Edge sequence
  // ------------------------------------------------------------------------

  // One conversion of an input in LSB. It is called at a valid edge or
  // before the first conversion, so the next code belongs to a conversion
  // that samples this input.
  task automatic convert_at(input real at, input bit only, output int code);
    position  = at;
    full_only = only;
    @(posedge valid);
    #1 code = dout;
  endtask

  // lowest input, in LSB, that the full search codes as `code_edge` or above
  task automatic find_edge(input int code_edge, input real low, input real high,
                           output real found);
    int code;
    convert_at(low, 1'b1, code);
    if (code >= code_edge) $fatal(1, "model_bench: %0.3f LSB coded %0d, not below %0d", low, code,
                                  code_edge);
    convert_at(high, 1'b1, code);
    if (code < code_edge) $fatal(1, "model_bench: %0.3f LSB coded %0d, not %0d or above", high,
                                 code, code_edge);
    repeat (16) begin
      convert_at((low + high) / 2.0, 1'b1, code);
      if (code >= code_edge) high = (low + high) / 2.0;
      else low = (low + high) / 2.0;
    end
    found = (low + high) / 2.0;
  endtask

  task automatic edge_sequence();
    int  code;
    real anchor;
    find_edge(576, 560.0, 592.0, edge_low);
    find_edge(608, 592.0, 624.0, edge_high);
    anchor = (edge_low + edge_high) / 2.0;
    $display("edge_low = %0.4f", edge_low);
    $display("edge_high = %0.4f", edge_high);
    foreach (distances[k]) begin
      convert_at(anchor, 1'b0, code);
      convert_at(edge_low - distances[k], 1'b0, code);
      convert_at(anchor, 1'b0, code);
      convert_at(edge_high + distances[k], 1'b0, code);
    end
    foreach (distances[k]) begin
      convert_at(edge_low - distances[k], 1'b1, code);
      convert_at(edge_high + distances[k], 1'b1, code);
    end
  endtask

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_bench: no +mode");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_bench: no +out");
    if (!$value$plusargs("bin=%d", bin)) bin = 13;
    if (!$value$plusargs("points=%d", points)) points = 1024;
    if (!$value$plusargs("per_code=%d", per_code)) per_code = 16;
    if (!$value$plusargs("level_dbfs=%f", level_dbfs)) level_dbfs = -1.0;
    #0 vref = dut.vref;
    lsb = vref / 1024.0;
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "model_bench: cannot write %s", out_path);

    if (mode == "sine") begin
      kind      = SINE;
      full_only = 1'b1;
      stop_ns   = 4000.0 + (points + 3) * 1000.0;
    end else if (mode == "ramp") begin
      kind      = RAMP;
      full_only = 1'b1;
      stop_ns   = 4000.0 + (1056.0 * per_code + 2) * 1000.0;
    end else if (mode == "delta") begin
      stop_ns   = 15100.0;
    end else if (mode == "edges") begin
      kind      = EDGES;
      full_only = 1'b1;
    end else begin
      $fatal(1, "model_bench: unknown mode %s", mode);
    end

    // power-up and reset as in the converter benches
    #50.0    en = 1'b1;
    #3050.5  rst_n = 1'b1;
    #50.0    start = 1'b1;
    if (kind == DELTA) begin
      #5750.0 full_only = 1'b1;
    end
    if (kind == EDGES) begin
      edge_sequence();
      #1000.0;
    end else begin
      #(stop_ns - $realtime);
    end
    $fclose(out);
    $finish;
  end

  always @(posedge clk)
    if (valid) $fdisplay(out, "%0.3f %0d %0d", $realtime, dout, delta);

endmodule
