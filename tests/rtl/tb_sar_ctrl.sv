// ==========================================================================
// tb_sar_ctrl.sv    Self-checking controller testbench, Icarus
// ==========================================================================
`timescale 1ns/1ps

module tb_sar_ctrl;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       start = 1'b0;
  logic       full_only = 1'b0;
  logic       cmp = 1'b0;
  logic       sample, rst_top, win, strobe, boost, valid, delta;
  logic [9:0] b, dout;

  sar_ctrl dut (.*);

  always #31.25 clk = ~clk;

  // behavioural comparator
  real input_lsb = 0.0;
  real held_lsb = 0.0;
  always @(negedge sample) held_lsb = input_lsb;
  always @(posedge strobe) cmp <= (real'(b) + (win ? 32.0 : 0.0)) > held_lsb;

  // counters
  integer failures = 0;
  integer strobes = 0;
  integer valids = 0;
  integer cycles_since_sample = 0;
  always @(posedge strobe) strobes = strobes + 1;
  always @(posedge clk) begin
    cycles_since_sample = cycles_since_sample + 1;
    if (valid) valids = valids + 1;
  end
  always @(negedge sample) cycles_since_sample = 0;

  task automatic check(input logic ok, input string what);
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL %s at %0t ns", what, $time);
    end
  endtask

  function automatic integer ideal(input real x);
    integer k;
    k = $rtoi($floor(x));
    if (k < 0) k = 0;
    if (k > 1023) k = 1023;
    return k;
  endfunction

  // one conversion: waits for valid and checks code, path and decisions
  task automatic convert(input real x, input integer want_path);
    integer strobes_at_sample, limit, latency;
    input_lsb = x;
    strobes_at_sample = strobes;
    limit = 0;
    @(negedge sample);
    strobes_at_sample = strobes;
    while (!(valid === 1'b1) && limit < 40) begin
      @(posedge clk);
      #1;
      limit = limit + 1;
    end
    latency = cycles_since_sample;
    check(valid === 1'b1, "no valid");
    check(dout == ideal(held_lsb), $sformatf("code %0d for input %0.2f", dout, held_lsb));
    case (want_path)
      0: begin check(!delta && latency == 10, "full path"); check(strobes - strobes_at_sample == 10, "full decisions"); end
      1: begin check(delta && latency == 7, "delta path"); check(strobes - strobes_at_sample == 7, "delta decisions"); end
      2: begin check(!delta && latency == 12, "fallback path"); check(strobes - strobes_at_sample == 12, "fallback decisions"); end
      default: ;
    endcase
  endtask

  integer i, seed, saved_dout, saved_valids, saved_strobes, x_seen;
  real x;

  initial begin
    seed = 7;

    // reset: no unknown outputs
    #1 rst_n = 1'b0;
    #5;
    x_seen = 0;
    if ($isunknown({sample, rst_top, b, win, strobe, boost, dout, valid, delta})) x_seen = 1;
    check(x_seen == 0, "unknown output in reset");
    #100 rst_n = 1'b1;
    en = 1'b1;
    repeat (3) @(posedge clk);
    if ($isunknown({sample, rst_top, b, win, strobe, boost, dout, valid, delta})) x_seen = 1;
    check(x_seen == 0, "unknown output after reset");
    $display("reset_unknowns = %0d", x_seen);

    // full search over edges and random codes
    start = 1'b1;
    full_only = 1'b1;
    for (i = 0; i < 80; i = i + 1) begin
      case (i)
        0: x = 0.3;   1: x = 1.5;   2: x = 511.5; 3: x = 512.5;
        4: x = 1022.5; 5: x = 1023.7;
        default: x = $urandom(seed) % 1024 + 0.5;
      endcase
      convert(x, 0);
    end

    // delta inside the window, then fallback both ways
    full_only = 1'b0;
    convert(644.5, 3);
    convert(644.5, 3);
    convert(650.5, 1);
    convert(670.5, 1);
    convert(12.5, 2);
    convert(20.5, 1);
    convert(1000.5, 2);
    convert(1020.5, 1);
    convert(1023.5, 1);
    convert(980.5, 2);
    convert(5.5, 2);
    convert(0.5, 1);
    for (i = 0; i < 40; i = i + 1) begin
      x = $urandom(seed) % 1024 + 0.5;
      convert(x, ((dout >> 5) == ($rtoi(x) >> 5)) ? 1 : 2);
    end

    // en falls in cycle 7 for 10 us with start high
    convert(300.5, 2);
    input_lsb = 301.5;
    @(negedge sample);
    repeat (4) @(posedge clk);
    saved_dout = dout;
    saved_valids = valids;
    #2 en = 1'b0;
    saved_strobes = strobes;
    repeat (160) begin
      @(posedge clk);
      #1;
      check(!sample && !strobe && !boost && b == 0 && !win && !rst_top, "activity with en low");
    end
    check(dout == saved_dout && valids == saved_valids, "dout or valid moved with en low");
    check(strobes == saved_strobes, "strobe with en low");
    en = 1'b1;
    convert(301.5, 1);

    // one reading a burst: en falls right after valid
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    for (i = 0; i < 2; i = i + 1) begin
      convert(455.5, (i == 0) ? 0 : 1);
      repeat (i) @(posedge clk);
      #2 en = 1'b0;
      repeat (20) @(posedge clk);
      en = 1'b1;
    end
    convert(456.5, 1);

    // reset marks the kept MSBs invalid
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    convert(456.5, 0);

    // full_only
    full_only = 1'b1;
    convert(457.5, 0);
    convert(458.5, 0);

    $display("failures = %0d", failures);
    if (failures == 0) $display("PASS");
    $finish;
  end

  // guard
  initial begin
    #2_000_000;
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
