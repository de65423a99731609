// Gain-control testbench
`timescale 1ns/1ps

module gain_ctrl_tb;

  localparam real PERIOD_NS = 25.0;
  localparam real HIGH_NS = 11.5;

  logic       phi1 = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] code = 3'd0;
  logic       trk_req = 1'b0;
  logic       g1, g2, g3, g4, trk;

  logic [3:0] expected_gain = 4'b0000;
  logic       expected_trk = 1'b0;
  integer     checks = 0;
  integer     failures = 0;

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

  // phi1 of the phase generator, high 11.5 ns of 25 ns
  always begin
    #(PERIOD_NS - HIGH_NS) phi1 = 1'b1;
    #(HIGH_NS) phi1 = 1'b0;
  end

  // reference model
  function automatic logic [3:0] thermometer(input logic [2:0] value);
    case (value)
      3'd0: return 4'b0000;
      3'd1: return 4'b0001;
      3'd2: return 4'b0011;
      3'd3: return 4'b0111;
      default: return 4'b1111;
    endcase
  endfunction

  task automatic compare(input string instant);
    checks = checks + 1;
    if ({g4, g3, g2, g1} !== expected_gain || trk !== expected_trk) begin
      failures = failures + 1;
      if (failures <= 10)
        $display("gain_ctrl_tb: mismatch at %0.1f ns (%s): g4..g1 %b trk %b, expected %b and %b",
                 $realtime, instant, {g4, g3, g2, g1}, trk, expected_gain, expected_trk);
    end
  endtask

  // track the expected outputs and compare after every rise
  always @(posedge phi1) begin
    if (rst_n === 1'b1) begin
      expected_gain = thermometer(code);
      expected_trk = trk_req;
    end
    #2 compare("after the phi1 rise");
  end

  // compare at every fall, where nothing may change
  always @(negedge phi1) begin
    #0.5 compare("after the phi1 fall");
  end

  // clear the model as soon as reset is asserted
  always @(negedge rst_n) begin
    expected_gain = 4'b0000;
    expected_trk = 1'b0;
    #1 compare("after reset assertion");
  end

  // set the inputs a given time after the next phi1 rise
  task automatic drive(input real delay_ns, input logic [2:0] new_code, input logic new_trk);
    @(posedge phi1);
    #(delay_ns);
    code = new_code;
    trk_req = new_trk;
  endtask

  // hold the inputs for a number of cycles
  task automatic hold(input integer cycles);
    repeat (cycles) @(posedge phi1);
  endtask

  integer first, second, step;

  initial begin
    $display("gain_ctrl_tb: reset from time zero");
    hold(2);
    #8 rst_n = 1'b1;

    $display("gain_ctrl_tb: codes 0 to 7, inputs changed while phi1 is high");
    for (step = 0; step < 8; step = step + 1)
      drive(5.0, step[2:0], step[0]);

    $display("gain_ctrl_tb: codes 7 to 0, inputs changed while phi1 is low");
    for (step = 7; step >= 0; step = step - 1)
      drive(18.0, step[2:0], !step[0]);

    $display("gain_ctrl_tb: every transition between two codes");
    for (first = 0; first < 8; first = first + 1)
      for (second = 0; second < 8; second = second + 1) begin
        drive(15.0, first[2:0], 1'b1);
        drive(15.0, second[2:0], 1'b0);
      end

    $display("gain_ctrl_tb: inputs changed 0.2 ns before the rise");
    drive(5.0, 3'd1, 1'b0);
    drive(PERIOD_NS - 0.2, 3'd4, 1'b1);
    drive(PERIOD_NS - 0.2, 3'd2, 1'b0);
    hold(2);

    $display("gain_ctrl_tb: reset asserted in the middle of a cycle");
    drive(5.0, 3'd3, 1'b1);
    hold(1);
    #8 rst_n = 1'b0;
    hold(2);
    #20 rst_n = 1'b1;
    drive(5.0, 3'd6, 1'b1);
    hold(2);

    $display("gain_ctrl_tb: track sequence 5 high, 10 low, 1 high, 10 low, 5 high");
    drive(5.0, 3'd4, 1'b1);
    hold(4);
    drive(5.0, 3'd4, 1'b0);
    hold(3);
    drive(18.0, 3'd2, 1'b0);
    hold(5);
    drive(5.0, 3'd2, 1'b1);
    drive(5.0, 3'd2, 1'b0);
    hold(4);
    drive(5.0, 3'd0, 1'b0);
    hold(4);
    drive(5.0, 3'd0, 1'b1);
    hold(4);
    drive(5.0, 3'd0, 1'b0);
    hold(3);

    if (checks == 0) begin
      $display("gain_ctrl_tb: no comparison was made");
      failures = failures + 1;
    end
    $display("gain_ctrl_tb: done after %0d comparisons", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a bench that hangs before its figure line
  initial begin
    #1ms;
    $display("gain_ctrl_tb: timed out");
    $finish;
  end

endmodule
