// ==========================================================================
// tb_reset.sv    Controller outputs known through and after reset
// ==========================================================================
`timescale 1ns/1ps

module tb_reset;

  localparam int  CASES     = 8;
  localparam int  WIDTH     = 28;
  localparam real PERIOD_NS = 62.5;
  localparam real STEP_NS   = 5.0;

  // input levels of each case, case 0 in bit 0
  localparam logic [CASES-1:0] EN          = 8'b1010_1010;
  localparam logic [CASES-1:0] START       = 8'b1100_1100;
  localparam logic [CASES-1:0] FULL_ONLY   = 8'b1111_0000;
  localparam logic [CASES-1:0] CMP         = 8'b1001_0110;
  localparam logic [CASES-1:0] CLOCK_RUNS  = 8'b1110_0100;
  localparam logic [CASES-1:0] CLOCK_HIGH  = 8'b0001_1010;

  logic rst_n       = 1'b1;
  logic clocks_on   = 1'b0;
  logic free_clock  = 1'b0;
  always #(PERIOD_NS / 2.0) free_clock = ~free_clock;

  wire [CASES*WIDTH-1:0] observed;

  for (genvar index = 0; index < CASES; index++) begin : unit
    logic       clk;
    logic       sample, rst_top, win, strobe, boost, wbias, valid, delta;
    logic [9:0] b, dout;

    assign clk = (clocks_on || CLOCK_RUNS[index]) ? free_clock : CLOCK_HIGH[index];

    sar_ctrl dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .en        (EN[index]),
      .start     (START[index]),
      .full_only (FULL_ONLY[index]),
      .cmp       (CMP[index]),
      .sample    (sample),
      .rst_top   (rst_top),
      .b         (b),
      .win       (win),
      .strobe    (strobe),
      .boost     (boost),
      .wbias     (wbias),
      .dout      (dout),
      .valid     (valid),
      .delta     (delta)
    );

    assign observed[index*WIDTH +: WIDTH] =
      {sample, rst_top, b, win, strobe, boost, wbias, dout, valid, delta};
  end

  // ------------------------------------------------------------------------
  // Unknown outputs
  // ------------------------------------------------------------------------

  int               checks = 0;
  logic [WIDTH-1:0] seen [CASES];
  initial foreach (seen[index]) seen[index] = '0;

  function automatic string bit_name(input int position);
    if (position == 27) return "sample";
    if (position == 26) return "rst_top";
    if (position >= 16) return $sformatf("b[%0d]", position - 16);
    if (position == 15) return "win";
    if (position == 14) return "strobe";
    if (position == 13) return "boost";
    if (position == 12) return "wbias";
    if (position >= 2)  return $sformatf("dout[%0d]", position - 2);
    if (position == 1)  return "valid";
    return "delta";
  endfunction

  task automatic look(input string phase);
    logic [WIDTH-1:0] outputs;
    for (int index = 0; index < CASES; index++) begin
      outputs = observed[index*WIDTH +: WIDTH];
      for (int position = 0; position < WIDTH; position++) begin
        checks++;
        if ($isunknown(outputs[position]) && !seen[index][position]) begin
          seen[index][position] = 1'b1;
          $display("FAIL case %0d: %s is %b %s at %0.2f ns", index, bit_name(position),
                   outputs[position], phase, $realtime);
        end
      end
    end
  endtask

  task automatic watch(input real span_ns, input string phase);
    repeat ($rtoi(span_ns / STEP_NS)) begin
      #(STEP_NS);
      look(phase);
    end
  endtask

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------

  int unknowns;

  initial begin
    // Outputs are unknown until rst_n falls, so nothing is looked at before.
    #2 rst_n = 1'b0;
    #1 look("in reset");
    watch(400.0, "in reset");

    // Clocks start in reset, and rst_n is released away from an edge.
    @(negedge free_clock) clocks_on = 1'b1;
    watch(4.0 * PERIOD_NS, "in reset");
    @(posedge free_clock) #10 rst_n = 1'b1;
    watch(40.0 * PERIOD_NS, "after release");

    // second reset in mid-run
    #17 rst_n = 1'b0;
    watch(3.0 * PERIOD_NS, "in reset");
    @(negedge free_clock) #7 rst_n = 1'b1;
    watch(20.0 * PERIOD_NS, "after release");

    unknowns = 0;
    foreach (seen[index])
      for (int position = 0; position < WIDTH; position++)
        unknowns += seen[index][position];
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
