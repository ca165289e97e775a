`timescale 1ns / 1ps

// ngspice d_cosim wants one input vector and one output vector
module sar_cosim (
    input  logic [3:0]  in,
    output logic [16:0] out
);

  sar core (
      .clk  (in[0]),
      .rst_n(in[1]),
      .start(in[2]),
      .cmp  (in[3]),
      .sel  (out[7:0]),
      .code (out[15:8]),
      .done (out[16])
  );

endmodule
