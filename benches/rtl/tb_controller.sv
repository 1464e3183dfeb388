// ==========================================================================
// tb_controller.sv    Controller testbench around the real-number model
// ==========================================================================
`timescale 1ns/1ps

module tb_controller;

  localparam real PERIOD_NS = 62.5;
  localparam real STEADY_NS = 100.0;
  localparam real LIMIT_NS  = 5.0e6;

  // first boosted cycle of a delta conversion
  localparam int HANDOVER = 5;

  localparam int FULL     = 0;
  localparam int DELTA    = 1;
  localparam int FALLBACK = 2;
  localparam int ANY      = 3;

  localparam int IDLE   = 0;
  localparam int BUSY   = 1;
  localparam int ASLEEP = 2;

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b1;
  logic       en        = 1'b0;
  logic       start     = 1'b0;
  logic       full_only = 1'b0;
  real        vin       = 0.0;
  logic [9:0] dout;
  logic       valid;
  logic       delta;

  stillo_model dut (.*);

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // ------------------------------------------------------------------------
  // Check counting
  // ------------------------------------------------------------------------

  int    checks   = 0;
  int    failures = 0;
  string scene    = "power-up";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s at %0.2f ns", scene, what, $realtime);
    end
  endtask

  task automatic expect_bit(input string name, input logic got, input logic want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: %s is %b, %b expected at %0.2f ns", scene, name, got, want, $realtime);
    end
  endtask

  task automatic expect_word(input string name, input logic [9:0] got, input logic [9:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: %s is %0d, %0d expected at %0.2f ns", scene, name, got, want, $realtime);
    end
  endtask

  // ------------------------------------------------------------------------
  // Schedule and ideal quantiser
  // ------------------------------------------------------------------------

  real lsb = 0.9 / 1024.0;

  function automatic int ideal(input real volts);
    real level;
    level = $floor(volts / lsb);
    if (level < 0.0) return 0;
    if (level > 1023.0) return 1023;
    return $rtoi(level);
  endfunction

  // path of an input, in LSB, against kept MSBs that are valid
  function automatic int window_path(input real position, input int msbs);
    int level;
    level = ideal(position * lsb);
    return (level >= 32 * msbs + 1 && level <= 32 * msbs + 30) ? DELTA : FALLBACK;
  endfunction

  function automatic bit close(input real first, input real second);
    return first - second < 1.0e-3 && second - first < 1.0e-3;
  endfunction

  function automatic int last_cycle(input int route);
    case (route)
      FULL:    return 12;
      DELTA:   return 9;
      default: return 14;
    endcase
  endfunction

  // decisions a conversion takes, also its cycles from sample fall to code
  function automatic int decisions(input int route);
    case (route)
      FULL:    return 10;
      DELTA:   return 7;
      default: return 12;
    endcase
  endfunction

  function automatic string route_name(input int route);
    case (route)
      FULL:     return "full";
      DELTA:    return "delta";
      FALLBACK: return "fallback";
      default:  return "any";
    endcase
  endfunction

  // DAC word while the decision of cycle `at` is taken
  // The window-low test is at 32M + 1, and the window-high test adds the
  // 31 window units to 32M.
  function automatic logic [9:0] trial(input int route, input int at, input int word,
                                       input int msbs);
    int index;
    if (at < 3) return 10'd0;
    if (route != FULL && at == 3) return 10'((msbs << 5) | 1);
    if (route != FULL && at == 4) return 10'(msbs << 5);
    index = last_cycle(route) - at;
    if (index < 0) return 10'd0;
    return 10'(((word >> (index + 1)) << (index + 1)) | (1 << index));
  endfunction

  // ------------------------------------------------------------------------
  // Reference schedule
  // ------------------------------------------------------------------------

  int      state       = IDLE;
  int      cycle       = 0;
  int      path        = FULL;
  int      number      = 0;
  int      run         = 0;
  int      kept        = 0;
  bit      kept_valid  = 1'b0;
  bit      code_out    = 1'b0;
  int      code        = 0;
  bit      in_window   = 1'b0;
  real     held        = 0.0;
  int      held_number = 0;
  int      dout_want   = 0;
  bit      delta_want  = 1'b0;
  int      strobes     = 0;
  logic    en_at_fall  = 1'b0;
  realtime edge_time   = 0;

  int abandoned_cycle  = -1;
  int abandoned_number = -1;
  int resets_in_flight = 0;
  int drops [16];
  int converted [3];
  int guarded [4];
  initial for (int k = 0; k < 16; k++) drops[k] = 0;
  initial for (int k = 0; k < 3; k++) converted[k] = 0;
  initial for (int k = 0; k < 4; k++) guarded[k] = 0;

  always @(negedge rst_n) begin
    if (state == BUSY) resets_in_flight++;
    state      = IDLE;
    kept       = 0;
    kept_valid = 1'b0;
    dout_want  = 0;
    delta_want = 1'b0;
    code_out   = 1'b0;
    run++;
  end

  always @(posedge clk) begin
    edge_time = $realtime;
    code_out  = 1'b0;
    if (rst_n !== 1'b1) begin
      state = IDLE;
    end else if (en !== 1'b1) begin
      if (state == BUSY) begin
        abandoned_cycle  = cycle;
        abandoned_number = number;
        drops[cycle]++;
      end
      state = ASLEEP;
      run++;
    end else if (state != BUSY) begin
      state = IDLE;
      run++;
      if (start === 1'b1) begin
        state   = BUSY;
        cycle   = 0;
        strobes = 0;
        number++;
      end
    end else begin
      if (cycle == 1) path = (kept_valid && full_only !== 1'b1) ? DELTA : FULL;
      if (cycle == 4 && path == DELTA && !in_window) path = FALLBACK;

      // code out
      if (cycle >= 3 && cycle == last_cycle(path)) begin
        check(strobes == decisions(path),
              $sformatf("%0d strobes on the %s path, %0d expected", strobes, route_name(path),
                        decisions(path)));
        code_out   = 1'b1;
        dout_want  = code;
        delta_want = (path == DELTA);
        if (path != FULL && (code >> 5) == kept)
          case (code & 31)
            0:  guarded[0]++;
            1:  guarded[1]++;
            30: guarded[2]++;
            31: guarded[3]++;
            default: ;
          endcase
        kept       = code >> 5;
        kept_valid = 1'b1;
        converted[path]++;
      end

      if (cycle == 15) begin
        if (start === 1'b1) begin
          cycle   = 0;
          strobes = 0;
          number++;
        end else begin
          state = IDLE;
        end
      end else begin
        cycle++;
      end
    end
  end

  // sampling instant, mid cycle 2
  realtime vin_time = 0;
  always @(negedge clk) begin
    real level;
    en_at_fall = en;
    if (rst_n === 1'b1 && state == BUSY && cycle == 2) begin
      check($realtime - vin_time >= STEADY_NS, "input moved less than 100 ns before the sample");
      held        = vin;
      held_number = number;
      code        = ideal(held);
      level       = $floor(held / lsb);
      in_window   = level >= 32.0 * kept + 1.0 && level < 32.0 * kept + 31.0;
    end
  end

  // ------------------------------------------------------------------------
  // Monitors
  // ------------------------------------------------------------------------

  int      strobe_total = 0;
  int      valid_total  = 0;
  realtime sample_fall  = 0;
  realtime valid_rise   = 0;
  realtime last_sample  = 0;
  int      last_run     = -1;

  always @(negedge dut.core.sample) sample_fall = $realtime;
  always @(posedge valid) begin
    valid_rise = $realtime;
    valid_total++;
  end

  always @(posedge dut.core.strobe) begin
    strobe_total++;
    strobes++;
    check(en === 1'b1 && rst_n === 1'b1 && state == BUSY && cycle >= 3 &&
          cycle <= last_cycle(path), $sformatf("strobe in cycle %0d outside a decision", cycle));
  end

  // registered outputs, high phase
  always @(posedge clk) begin
    logic [9:0] b_want;
    logic       sample_want, boost_want, wbias_want, win_want, valid_want;
    #20;
    b_want      = 10'd0;
    win_want    = 1'b0;
    boost_want  = 1'b0;
    wbias_want  = 1'b0;
    valid_want  = 1'b0;
    sample_want = (state == IDLE);
    if (state == BUSY) begin
      sample_want = cycle <= 2 || cycle > last_cycle(path);
      boost_want  = cycle >= (path == FULL ? 2 : HANDOVER) && cycle <= last_cycle(path);
      wbias_want  = path != FULL && cycle >= 2 && cycle < HANDOVER;
      win_want    = cycle == 4 && path == DELTA;
      b_want      = trial(path, cycle, code, kept);
      valid_want  = code_out;
    end
    expect_bit("sample", dut.core.sample, sample_want);
    expect_bit("boost", dut.core.boost, boost_want);
    expect_bit("wbias", dut.core.wbias, wbias_want);
    expect_bit("win", dut.core.win, win_want);
    expect_word("b", dut.core.b, b_want);
    expect_bit("valid", valid, valid_want);
    expect_word("dout", dout, 10'(dout_want));
    expect_bit("delta", delta, delta_want);

    if (code_out) begin
      check(dout === 10'(code), $sformatf("code %0d for %0.3f LSB, %0d expected", dout,
                                          held / lsb, code));
      check(valid_rise == edge_time, "valid did not rise with the code");
      check(close(valid_rise - sample_fall, decisions(path) * PERIOD_NS),
            $sformatf("%s code %0.1f cycles after the sample, %0d expected", route_name(path),
                      (valid_rise - sample_fall) / PERIOD_NS, decisions(path)));
    end

    // constant period within a run of conversions
    if (state == BUSY && cycle == 3) begin
      check(sample_fall == edge_time, "sample did not fall at cycle 3");
      if (last_run == run)
        check(close(edge_time - last_sample, 16.0 * PERIOD_NS),
              $sformatf("conversion period %0.1f ns", edge_time - last_sample));
      last_run    = run;
      last_sample = edge_time;
    end
  end

  // top-plate reset and strobe, low phase
  always @(negedge clk) begin
    #13.75;
    expect_bit("strobe", dut.core.strobe, rst_n === 1'b1 && en === 1'b1 && state == BUSY &&
               cycle >= 3 && cycle <= last_cycle(path));
    if (rst_n !== 1'b1 || (en_at_fall === 1'b1 && (state != BUSY || cycle <= 1)))
      expect_bit("rst_top", dut.core.rst_top, 1'b1);
    else if (en_at_fall !== 1'b1 || cycle <= last_cycle(path))
      expect_bit("rst_top", dut.core.rst_top, 1'b0);
  end

  // ------------------------------------------------------------------------
  // Stimulus tasks
  // ------------------------------------------------------------------------

  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  task automatic set_input(input real position);
    vin      = position * lsb;
    vin_time = $realtime;
  endtask

  // Wait out a sampling instant less than 100 ns away, so that the input
  // and full_only belong wholly to one conversion, and name that conversion.
  task automatic prepare(input real position, input bit only, output int target);
    while (rst_n === 1'b1 && en === 1'b1 && state == BUSY && (cycle == 1 || cycle == 2))
      tick();
    set_input(position);
    full_only = only;
    target    = (state == BUSY && cycle == 0) ? number : number + 1;
  endtask

  task automatic await_code(input int target, input real position, input int want);
    int limit;
    limit = 0;
    while (!(code_out && number == target) && limit < 400) begin
      tick();
      limit++;
    end
    check(code_out && number == target, $sformatf("no code for %0.3f LSB", position));
    check(held_number == target && held == position * lsb,
          $sformatf("conversion did not hold %0.3f LSB", position));
    if (want != ANY)
      check(path == want, $sformatf("%s path for %0.3f LSB, %s expected", route_name(path),
                                    position, route_name(want)));
  endtask

  task automatic convert(input real position, input int want, input bit only);
    int target;
    prepare(position, only, target);
    await_code(target, position, want);
  endtask

  // Wait for cycle `at` of conversion `target`, then into its high or low
  // phase.
  task automatic reach(input int target, input int at, input bit low_phase);
    int limit;
    limit = 0;
    while (!(state == BUSY && number == target && cycle == at) && limit < 100) begin
      tick();
      limit++;
    end
    check(state == BUSY && number == target && cycle == at,
          $sformatf("conversion never reached cycle %0d", at));
    #(low_phase ? 39.0 : 9.0);
  endtask

  // Drop en during cycle `at` of conversion `target`, in its high or low
  // phase, and raise it again after `length` edges with en low.
  task automatic drop_enable(input int target, input int at, input bit low_phase,
                             input int length);
    int   strobe_count, valid_count;
    logic [9:0] saved_dout;
    logic saved_delta;
    reach(target, at, low_phase);
    en           = 1'b0;
    saved_dout   = dout;
    saved_delta  = delta;
    strobe_count = strobe_total;
    valid_count  = valid_total;
    tick();
    check(abandoned_cycle == at && abandoned_number == target,
          $sformatf("en fall in cycle %0d left cycle %0d abandoned", at, abandoned_cycle));
    repeat (length - 1) tick();
    check(dout === saved_dout && delta === saved_delta, "dout or delta moved with en low");
    check(valid_total == valid_count, "valid with en low");
    check(strobe_total == strobe_count, "strobe with en low");
    #(low_phase ? 39.0 : 9.0);
    en = 1'b1;
  endtask

  // Assert rst_n during cycle `at` of conversion `target`.
  task automatic reset_at(input int target, input int at, input bit low_phase, input int length);
    reach(target, at, low_phase);
    rst_n = 1'b0;
    #1;
    check(dout === 10'd0 && valid === 1'b0 && delta === 1'b0, "outputs not cleared by rst_n");
    repeat (length) tick();
    #9;
    rst_n = 1'b1;
  endtask

  task automatic pulse_reset();
    tick();
    #9;
    rst_n = 1'b0;
    repeat (2) tick();
    #9;
    rst_n = 1'b1;
  endtask

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------

  // kinds of abandoned conversion besides DELTA and FALLBACK
  localparam int FORCED = 0;
  localparam int FRESH  = 3;

  int   seed = 7;
  int   target, base, msbs, length, want;
  real  position, near, far, centre;
  int   edges [5]        = '{0, 1, 18, 30, 31};
  int   start_cycles [5] = '{0, 4, 10, 13, 15};
  int   stop_cycle;

  real  burst_inputs [12] = '{455.5, 456.5, 470.5, 480.5, 479.5, 478.5,
                              100.5, 101.5, 1023.5, 1000.5, 0.5, 30.5};
  int   burst_paths [12]  = '{FULL, DELTA, DELTA, FALLBACK, FALLBACK, DELTA,
                              FALLBACK, DELTA, FALLBACK, DELTA, FALLBACK, DELTA};

  initial begin
    #1 lsb = dut.vref / 1024.0;

    // reset and first conversion
    scene = "first conversion after rst_n";
    #4 rst_n = 1'b0;
    #200;
    en = 1'b1;
    #100 rst_n = 1'b1;
    #50 start = 1'b1;
    convert(600.5, FULL, 1'b0);

    // full search
    scene = "full_only search";
    convert(0.3, FULL, 1'b1);
    convert(1.5, FULL, 1'b1);
    convert(511.5, FULL, 1'b1);
    convert(512.5, FULL, 1'b1);
    convert(1022.5, FULL, 1'b1);
    convert(1023.7, FULL, 1'b1);
    for (int i = 0; i < 80; i++)
      convert(($urandom(seed) % 1024) + 0.05 + 0.9 * ($urandom(seed) % 1000) / 1000.0, FULL,
              1'b1);

    // delta readout and fallback
    scene = "delta and fallback";
    convert(644.5, ANY, 1'b0);
    convert(644.5, DELTA, 1'b0);
    convert(650.5, DELTA, 1'b0);
    convert(670.5, DELTA, 1'b0);
    convert(12.5, FALLBACK, 1'b0);
    convert(20.5, DELTA, 1'b0);
    convert(1000.5, FALLBACK, 1'b0);
    convert(1020.5, DELTA, 1'b0);
    convert(1022.5, DELTA, 1'b0);
    convert(1023.5, FALLBACK, 1'b0);
    convert(980.5, FALLBACK, 1'b0);
    convert(5.5, FALLBACK, 1'b0);
    convert(1.5, DELTA, 1'b0);
    convert(0.5, FALLBACK, 1'b0);
    for (int i = 0; i < 60; i++) begin
      position = (dout + 1024 + ($urandom(seed) % 97) - 48) % 1024 + 0.5;
      convert(position, window_path(position, dout >> 5), 1'b0);
    end

    // full_only with the kept MSBs valid
    scene = "full_only forcing full";
    convert(300.5, ANY, 1'b0);
    convert(301.5, FULL, 1'b1);
    convert(302.5, FULL, 1'b1);
    convert(303.5, DELTA, 1'b0);

    // guarded window edges and kept range edges
    // Codes 32M and 32M + 31 fall back and keep M, so the centre that
    // follows them takes the delta path again.
    foreach (edges[i]) begin
      msbs   = edges[i];
      centre = 32.0 * msbs + 16.5;
      scene  = $sformatf("window edges of kept MSBs %0d", msbs);
      convert(centre, ANY, 1'b0);
      convert(32.0 * msbs + 1.02, DELTA, 1'b0);
      convert(32.0 * msbs + 30.98, DELTA, 1'b0);
      convert(32.0 * msbs + 1.5, DELTA, 1'b0);
      convert(32.0 * msbs + 30.5, DELTA, 1'b0);
      convert(32.0 * msbs + 3.5, DELTA, 1'b0);
      convert(32.0 * msbs + 28.5, DELTA, 1'b0);
      convert(32.0 * msbs + 0.98, FALLBACK, 1'b0);
      convert(32.0 * msbs + 0.5, FALLBACK, 1'b0);
      convert(32.0 * msbs + 0.02, FALLBACK, 1'b0);
      convert(centre, DELTA, 1'b0);
      convert(32.0 * msbs + 31.02, FALLBACK, 1'b0);
      convert(32.0 * msbs + 31.5, FALLBACK, 1'b0);
      convert(32.0 * msbs + 31.98, FALLBACK, 1'b0);
      convert(centre, DELTA, 1'b0);
      convert(32.0 * msbs - 0.02, FALLBACK, 1'b0);
      convert(centre, (msbs == 0) ? DELTA : FALLBACK, 1'b0);
      convert(32.0 * msbs - 0.5, FALLBACK, 1'b0);
      convert(centre, (msbs == 0) ? DELTA : FALLBACK, 1'b0);
      convert(32.0 * msbs + 32.02, FALLBACK, 1'b0);
      convert(centre, (msbs == 31) ? DELTA : FALLBACK, 1'b0);
      convert(32.0 * msbs + 32.5, FALLBACK, 1'b0);
      convert(centre, (msbs == 31) ? DELTA : FALLBACK, 1'b0);
    end

    // start low between conversions
    foreach (start_cycles[i]) begin
      stop_cycle = start_cycles[i];
      scene      = $sformatf("start low in cycle %0d", stop_cycle);
      convert(400.5 + i, ANY, 1'b0);
      prepare(401.5 + i, 1'b0, target);
      if (stop_cycle > 10) await_code(target, 401.5 + i, DELTA);
      while (!(state == BUSY && number == target && cycle == stop_cycle)) tick();
      #9 start = 1'b0;
      if (stop_cycle <= 10) await_code(target, 401.5 + i, DELTA);
      repeat (20 + 7 * i) tick();
      check(state == IDLE, "conversions went on with start low");
      #9 start = 1'b1;
      convert(402.5 + i, DELTA, 1'b0);
    end

    // kept MSBs through a long power-down with start high
    scene = "en low for 10 us from cycle 7";
    convert(700.5, ANY, 1'b0);
    prepare(701.5, 1'b0, target);
    drop_enable(target, 7, 1'b0, 160);
    convert(701.5, DELTA, 1'b0);

    // en dropped in every cycle of every path
    for (int kind = 0; kind < 4; kind++)
      for (int at = 0; at < 16; at++)
        for (int phase = 0; phase < 2; phase++) begin
          base   = (37 + 61 * (32 * kind + 2 * at + phase)) % 1024;
          near   = (base & 10'h3e0) + ((7 * at + 3 * phase + 5) % 30) + 1.5;
          far    = (base + 512) % 1024 + 0.5;
          length = 1 + (at % 4) * 5;
          case (kind)
            FORCED:   scene = $sformatf("en low from cycle %0d, phase %0d, full_only", at, phase);
            DELTA:    scene = $sformatf("en low from cycle %0d, phase %0d, delta", at, phase);
            FALLBACK: scene = $sformatf("en low from cycle %0d, phase %0d, fallback", at, phase);
            default:  scene = $sformatf("en low from cycle %0d, phase %0d, after rst_n", at, phase);
          endcase
          convert(base + 0.5, ANY, 1'b0);
          if (kind == FRESH) pulse_reset();
          position = (kind == FALLBACK) ? far : near;
          prepare(position, kind == FORCED, target);
          drop_enable(target, at, phase, length);
          case (kind)
            FORCED:   want = DELTA;
            DELTA:    want = DELTA;
            FALLBACK: want = (at > 14) ? DELTA : FALLBACK;
            default:  want = (at > 12) ? DELTA : FULL;
          endcase
          convert(position, want, 1'b0);
        end

    // rst_n in every cycle of every path
    for (int kind = 0; kind < 3; kind++)
      for (int at = 0; at < 16; at++) begin
        base     = (101 + 83 * (16 * kind + at)) % 1024;
        near     = (base & 10'h3e0) + ((11 * at + 2) % 30) + 1.5;
        far      = (base + 512) % 1024 + 0.5;
        position = (kind == FALLBACK) ? far : near;
        scene    = $sformatf("rst_n in cycle %0d of a %s conversion", at,
                             route_name((kind == FORCED) ? FULL : kind));
        convert(base + 0.5, ANY, 1'b0);
        prepare(position, kind == FORCED, target);
        reset_at(target, at, at % 2, 1 + at % 3);
        convert(position, FULL, 1'b0);
        convert(position, DELTA, 1'b0);
      end

    scene = "rst_n with en low";
    convert(800.5, ANY, 1'b0);
    tick();
    #9 en = 1'b0;
    repeat (5) tick();
    pulse_reset();
    repeat (5) tick();
    #9 en = 1'b1;
    convert(801.5, FULL, 1'b0);
    convert(802.5, DELTA, 1'b0);

    // one reading a burst
    scene = "one-reading bursts";
    pulse_reset();
    foreach (burst_inputs[i]) begin
      scene = $sformatf("one-reading burst %0d", i);
      en    = 1'b1;
      convert(burst_inputs[i], burst_paths[i], 1'b0);
      if (i % 2 == 1) tick();
      #9 en = 1'b0;
      repeat (8 + i) tick();
      #9;
    end
    en = 1'b1;

    // coverage
    scene = "coverage";
    for (int k = 0; k < 16; k++)
      check(drops[k] >= 8, $sformatf("%0d en falls in cycle %0d", drops[k], k));
    check(resets_in_flight >= 48, $sformatf("%0d resets in flight", resets_in_flight));
    for (int route = 0; route < 3; route++)
      check(converted[route] >= 50, $sformatf("%0d %s conversions", converted[route],
                                              route_name(route)));
    foreach (guarded[k])
      check(guarded[k] >= 10, $sformatf("%0d conversions at guarded edge code %0d", guarded[k],
                                        (k < 2) ? k : k + 28));

    $display("conversions_full = %0d", converted[FULL]);
    $display("conversions_delta = %0d", converted[DELTA]);
    $display("conversions_fallback = %0d", converted[FALLBACK]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(LIMIT_NS);
    $display("FAIL time-out at %0.0f ns in %s", $realtime, scene);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
