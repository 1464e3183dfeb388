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

  // Sampling switch and the DAC's tracking gates, resistance on a 25 mV
  // grid from 0 to 0.9 V, because both peak within 50 mV at ss_cold.
  localparam int  TABLE_POINTS = 37;
  localparam real TABLE_STEP   = 0.025;
  real r_source      = 1.0e3;
  real r_on [0:TABLE_POINTS-1];
  real r_trk [0:TABLE_POINTS-1];  // bus to bottom plates, for the whole array
  real reset_delay   = 0.0;        // held input behind the bottom plates, s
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

  // table index after a prefix, one or two digits
  function automatic int point(input string name, input int position);
    int index;
    if (name.len() - position == 1)
      index = digit(name, position);
    else if (name.len() - position == 2)
      index = 10 * digit(name, position) + digit(name, position + 1);
    else
      $fatal(1, "stillo_model: unknown parameter %s", name);
    if (index >= TABLE_POINTS) $fatal(1, "stillo_model: unknown parameter %s", name);
    return index;
  endfunction

  function automatic void set_parameter(input string name, input real value);
    if (name.len() == 8 && name.substr(0, 6) == "weight_")
      weight[digit(name, 7)] = value;
    else if (name.len() > 5 && name.substr(0, 4) == "r_on_")
      r_on[point(name, 5)] = value;
    else if (name.len() > 6 && name.substr(0, 5) == "r_trk_")
      r_trk[point(name, 6)] = value;
    else if (name == "reset_delay")       reset_delay = value;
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
    for (int k = 0; k < 10; k++)
      weight[k] = -1.0;
    for (int k = 0; k < TABLE_POINTS; k++) begin
      r_on[k]  = 0.0;
      r_trk[k] = 0.0;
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

  // linear between the points of r_on or r_trk
  function automatic real table_at(input bit tracking_gates, input real v);
    real position, low, high;
    int  index;
    position = v / TABLE_STEP;
    if (position <= 0.0) position = 0.0;
    if (position >= TABLE_POINTS - 1) position = TABLE_POINTS - 1.000001;
    index = $rtoi(position);
    low   = tracking_gates ? r_trk[index] : r_on[index];
    high  = tracking_gates ? r_trk[index + 1] : r_on[index + 1];
    return low + (position - index) * (high - low);
  endfunction

  // vs and the bottom plates follow vin through the source, the switch and
  // the tracking gates while tracking. The bus is mostly the array, so one
  // time constant carries both resistances.
  real vs      = 0.0;
  real vs_rate = 0.0;              // V/ns over the last step
  initial begin : track
    real tau, last;
    #0 vs = vin;
    forever begin
      wait (sample === 1'b1);
      while (sample === 1'b1) begin
        #(step_ns);
        tau = ((r_source + table_at(1'b0, vs)) * c_bus
               + table_at(1'b1, vs) * gain_top * c_top) * 1.0e9;
        last    = vs;
        vs      = vin + (vs - vin) * $exp(-step_ns / tau);
        vs_rate = (vs - last) / step_ns;
      end
      vs_rate = 0.0;
    end
  end

  // ------------------------------------------------------------------------
  // Top plate
  // ------------------------------------------------------------------------

  // The charge on the array freezes when the top plate opens, half a cycle
  // before sample falls, so the held input is vs at that edge. The array's
  // current through the reset switch holds the top plate off vcm while the
  // ref hold carries almost none, which delays the held input by reset_delay.
  real v_held     = 0.0;
  real top_noise  = 0.0;
  real kt;
  always @(negedge rst_top) begin
    kt         = BOLTZMANN * (temp_c + 273.15);
    v_held     = vs - reset_delay * 1.0e9 * vs_rate + draw($sqrt(kt / c_bus));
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
