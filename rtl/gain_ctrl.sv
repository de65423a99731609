// Gain-control register
`timescale 1ns/1ps

module gain_ctrl (
  input  logic       phi1,
  input  logic       rst_n,
  input  logic [2:0] code,
  input  logic       trk_req,
  output logic       g1,
  output logic       g2,
  output logic       g3,
  output logic       g4,
  output logic       trk
);

  // Reset is asserted asynchronously and released without a synchroniser. A release
  // within the recovery window of a phi1 rise can leave the outputs wrong until the next rise.
  always_ff @(posedge phi1 or negedge rst_n) begin
    if (!rst_n) begin
      {g4, g3, g2, g1} <= 4'b0000;
      trk <= 1'b0;
    end else begin
      // thermometer code, saturating at 4
      g1  <= code >= 3'd1;
      g2  <= code >= 3'd2;
      g3  <= code >= 3'd3;
      g4  <= code >= 3'd4;
      trk <= trk_req;
    end
  end

endmodule
