// Gain-control reset test
`timescale 1ns/1ps

module gain_ctrl_reset_tb;

  logic       phi1 = 1'b0;
  logic       run_clock = 1'b0;
  logic       rst_n;
  logic [2:0] code;
  logic       trk_req;
  logic       g1, g2, g3, g4, trk;

  integer checks = 0;
  integer unknown = 0;

  gain_ctrl dut (
    .phi1(phi1),
    .rst_n(rst_n),
    .code(code),
    .trk_req(trk_req),
    .g1(g1),
    .g2(g2),
    .g3(g3),
    .g4(g4),
    .trk(trk)
  );

  // phi1, high 11.5 ns of 25 ns, only while run_clock is set
  always begin
    wait (run_clock);
    #13.5 phi1 = 1'b1;
    #11.5 phi1 = 1'b0;
  end

  // count the outputs that are X or Z
  task automatic count_unknown(input string instant);
    logic [4:0] outputs;
    integer bit_index;
    outputs = {trk, g4, g3, g2, g1};
    checks = checks + 1;
    for (bit_index = 0; bit_index < 5; bit_index = bit_index + 1)
      if ($isunknown(outputs[bit_index])) begin
        unknown = unknown + 1;
        $display("reset_tb: output %0d unknown at %0.1f ns (%s)", bit_index, $realtime, instant);
      end
  endtask

  initial begin
    $display("reset_tb: reset with undriven inputs and no phi1 edge");
    #3 rst_n = 1'b0;
    #2 count_unknown("reset low, no edge");
    #3 rst_n = 1'b1;
    #2 count_unknown("released, no edge");

    $display("reset_tb: inputs driven after release, phi1 started");
    code = 3'd5;
    trk_req = 1'b1;
    run_clock = 1'b1;
    @(posedge phi1) #2 count_unknown("first rise after release");
    @(posedge phi1) #2 count_unknown("second rise after release");

    $display("reset_tb: reset with phi1 edges and unknown inputs");
    code = 3'bxxx;
    trk_req = 1'bx;
    #4 rst_n = 1'b0;
    #1 count_unknown("reset low, inputs unknown");
    repeat (3) @(posedge phi1) #2 count_unknown("rise during reset");
    #5 rst_n = 1'b1;
    #1 count_unknown("released between edges, inputs unknown");

    $display("reset_tb: inputs driven after the second release");
    #1 code = 3'd2;
    trk_req = 1'b0;
    @(posedge phi1) #2 count_unknown("first rise with inputs driven");
    @(posedge phi1) #2 count_unknown("second rise with inputs driven");

    if (checks == 0)
      $display("reset_tb: no output was counted, so no figure is printed");
    else begin
      $display("reset_tb: done after %0d instants", checks);
      $display("unknown_outputs = %0d", unknown);
    end
    $finish;
  end

  // stop a test that hangs before its figure line
  initial begin
    #1ms;
    $display("reset_tb: timed out");
    $finish;
  end

endmodule
