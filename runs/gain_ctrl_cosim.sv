// gain_ctrl for d_cosim
`timescale 1ns/1ps

// d_cosim connects its nodes to one input vector and one output vector, most significant
// bit first, so the ports of gain_ctrl are gathered here in the order of the deck's nodes.
module gain_ctrl_cosim (
  input  logic [5:0] in,
  output logic [4:0] out
);

  gain_ctrl register (
    .phi1(in[5]),
    .rst_n(in[4]),
    .code(in[3:1]),
    .trk_req(in[0]),
    .g1(out[4]),
    .g2(out[3]),
    .g3(out[2]),
    .g4(out[1]),
    .trk(out[0])
  );

endmodule
