// ==========================================================================
// sar_ctrl_cosim.sv    Controller with one vector each way
// ==========================================================================
`timescale 1ns/1ps

// ngspice d_cosim maps its node lists most significant bit first.
module sar_ctrl_cosim (
  input  logic [5:0]  in_vec,
  output logic [27:0] out_vec
);

  sar_ctrl core (
    .clk       (in_vec[5]),
    .rst_n     (in_vec[4]),
    .en        (in_vec[3]),
    .start     (in_vec[2]),
    .full_only (in_vec[1]),
    .cmp       (in_vec[0]),
    .sample    (out_vec[27]),
    .rst_top   (out_vec[26]),
    .b         (out_vec[25:16]),
    .win       (out_vec[15]),
    .strobe    (out_vec[14]),
    .boost     (out_vec[13]),
    .wbias     (out_vec[12]),
    .dout      (out_vec[11:2]),
    .valid     (out_vec[1]),
    .delta     (out_vec[0])
  );

endmodule
