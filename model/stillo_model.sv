// ==========================================================================
// stillo_model.sv    Real-number model of the Stillo converter
// ==========================================================================
`timescale 1ns/1ps

// The controller is the RTL itself, so the model only stands in for the
// analog blocks. Every parameter starts at its ideal value and is replaced
// from the file named by +stillo_params, one "name value" pair a line, which
// the model bench writes from block runs at its corner.
module stillo_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       start,
  input  logic       full_only,
  input  real        vin,
  output logic [9:0] dout,
  output logic       valid,
  output logic       delta
);

  localparam real BOLTZMANN = 1.380649e-23;

  // ------------------------------------------------------------------------
  // Parameters
  // ------------------------------------------------------------------------

  // reference and top-plate gain
  real vref          = 0.9;
  real gain_top      = 0.49;       // top-plate step per volt of sampled input

  // DAC, top-plate volts per volt on each bottom plate
  real weight [0:9];
  real weight_window;

  // sampling switch, resistance at 0.0, 0.1 ... 0.9 V
  real r_source      = 1.0e3;
  real r_on [0:9];
  real c_bus         = 2.9e-12;    // sampled array on vs
  real step_ns       = 2.0;        // tracking integration step

  // sampled noise
  real c_top         = 5.8e-12;
  real c_ref         = 1.0e-12;
  real temp_c        = 27.0;

  // comparator, at its own input, boosted and at the window bias
  real pedestal        = 0.0;      // top minus ref after sampling, charge injection
  real pedestal_window = 0.0;
  real offset          = 0.0;      // trip point of top minus ref
  real offset_window   = 0.0;
  real noise_rms       = 0.0;
  real noise_window    = 0.0;
  real latch_ns        = 2.0;

  // wake-up
  real wake_ns       = 0.0;        // bias settling after en rises

  // noise generator
  integer noise_on   = 0;
  longint unsigned seed = 64'd1;

  // ------------------------------------------------------------------------
  // Controller
  // ------------------------------------------------------------------------

  logic       cmp;
  logic       sample;
  logic       rst_top;
  logic [9:0] b;
  logic       win;
  logic       strobe;
  logic       boost;
  logic       wbias;

  sar_ctrl core (
    .clk       (clk),
    .rst_n     (rst_n),
    .en        (en),
    .start     (start),
    .full_only (full_only),
    .cmp       (cmp),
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

  // ------------------------------------------------------------------------
  // Parameter file
  // ------------------------------------------------------------------------

  function automatic int digit(input string name, input int position);
    if (name[position] < "0" || name[position] > "9")
      $fatal(1, "stillo_model: unknown parameter %s", name);
    return name[position] - "0";
  endfunction

  function automatic void set_parameter(input string name, input real value);
    if (name.len() == 8 && name.substr(0, 6) == "weight_")
      weight[digit(name, 7)] = value;
    else if (name.len() == 6 && name.substr(0, 4) == "r_on_")
      r_on[digit(name, 5)] = value;
    else if (name == "vref")              vref = value;
    else if (name == "gain_top")          gain_top = value;
    else if (name == "weight_window")     weight_window = value;
    else if (name == "r_source")          r_source = value;
    else if (name == "c_bus")             c_bus = value;
    else if (name == "step_ns")           step_ns = value;
    else if (name == "c_top")             c_top = value;
    else if (name == "c_ref")             c_ref = value;
    else if (name == "temp_c")            temp_c = value;
    else if (name == "pedestal")          pedestal = value;
    else if (name == "pedestal_window")   pedestal_window = value;
    else if (name == "offset")            offset = value;
    else if (name == "offset_window")     offset_window = value;
    else if (name == "noise_rms")         noise_rms = value;
    else if (name == "noise_window")      noise_window = value;
    else if (name == "latch_ns")          latch_ns = value;
    else if (name == "wake_ns")           wake_ns = value;
    else if (name == "noise_on")          noise_on = $rtoi(value);
    else if (name == "seed")              seed = longint'($rtoi(value));
    else $fatal(1, "stillo_model: unknown parameter %s", name);
  endfunction

  initial begin : read_parameters
    string path, name;
    real   value;
    int    handle, count;
    // weights left out of the file stay binary at the file's gain_top
    for (int k = 0; k < 10; k++) begin
      weight[k] = -1.0;
      r_on[k]   = 0.0;
    end
    weight_window = -1.0;
    if ($value$plusargs("stillo_params=%s", path)) begin
      handle = $fopen(path, "r");
      if (handle == 0) $fatal(1, "stillo_model: cannot open %s", path);
      while (!$feof(handle)) begin
        count = $fscanf(handle, "%s %f\n", name, value);
        if (count != 2) $fatal(1, "stillo_model: unparsed line in %s", path);
        set_parameter(name, value);
      end
      $fclose(handle);
    end
    for (int k = 0; k < 10; k++)
      if (weight[k] < 0.0) weight[k] = gain_top * (2.0 ** k) / 1024.0;
    if (weight_window < 0.0) weight_window = gain_top * 31.0 / 1024.0;
    if (seed == 0) seed = 64'd1;
  end

  // ------------------------------------------------------------------------
  // Noise generator
  // ------------------------------------------------------------------------

  // xorshift64*, uniform on (0, 1)
  function automatic real uniform();
    seed ^= seed >> 12;
    seed ^= seed << 25;
    seed ^= seed >> 27;
    return (real'((seed * 64'd2685821657736338717) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller, unit variance
  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  function automatic real draw(input real sigma);
    return (noise_on != 0) ? sigma * gauss() : 0.0;
  endfunction

  // ------------------------------------------------------------------------
  // Sampling switch and bus
  // ------------------------------------------------------------------------

  function automatic real switch_resistance(input real v);
    real position;
    int  index;
    position = v / 0.1;
    if (position <= 0.0) return r_on[0];
    if (position >= 9.0) return r_on[9];
    index = $rtoi(position);
    return r_on[index] + (position - index) * (r_on[index + 1] - r_on[index]);
  endfunction

  // vs follows vin through the source and the switch while tracking
  real vs = 0.0;
  initial begin : track
    real tau;
    #0 vs = vin;
    forever begin
      wait (sample === 1'b1);
      while (sample === 1'b1) begin
        #(step_ns);
        tau = (r_source + switch_resistance(vs)) * c_bus * 1.0e9;
        vs  = vin + (vs - vin) * $exp(-step_ns / tau);
      end
    end
  end

  // ------------------------------------------------------------------------
  // Top plate
  // ------------------------------------------------------------------------

  // The charge on the array freezes when the top plate opens, half a cycle
  // before sample falls, so the held input is vs at that edge.
  real v_held     = 0.0;
  real top_noise  = 0.0;
  real kt;
  always @(negedge rst_top) begin
    kt         = BOLTZMANN * (temp_c + 273.15);
    v_held     = vs + draw($sqrt(kt / c_bus));
    top_noise  = draw($sqrt(kt / c_top)) - draw($sqrt(kt / c_ref));
  end

  // DAC output referred to the converter input
  function automatic real dac_level();
    real level;
    level = win ? weight_window * vref : 0.0;
    for (int k = 0; k < 10; k++)
      if (b[k]) level += weight[k] * vref;
    return level / gain_top;
  endfunction

  // ------------------------------------------------------------------------
  // Comparator
  // ------------------------------------------------------------------------

  // Offset, pedestal and noise are measured at the comparator input, where
  // the input is scaled by gain_top, so they are divided by it here. The
  // window decisions of a delta conversion are taken at the window bias,
  // with its own pedestal, offset and noise.
  realtime en_rise = 0;
  always @(posedge en) en_rise = $realtime;

  real error_in;
  logic decision;
  always @(posedge strobe) begin
    if (wbias)
      error_in = (pedestal_window + top_noise - offset_window + draw(noise_window)) / gain_top;
    else
      error_in = (pedestal + top_noise - offset + draw(noise_rms)) / gain_top;
    if ($realtime - en_rise < wake_ns)
      decision = uniform() < 0.5;                 // bias still settling
    else
      decision = dac_level() - v_held + error_in > 0.0;
    cmp <= #(latch_ns) decision;
  end

  initial cmp = 1'b0;

endmodule
